"""Contact rows."""

from . import rules
from .drawing import LayoutError

# Space licons like mcons, so that both rows share one pitch.
SPACE = max(rules.LICON_2_SPACE, rules.MCON_2_SPACE)


def fit(start, stop, size, space, enclosure):
    """Return the lower edges of the contacts that fit in a span, centred."""
    room = stop - start - 2 * enclosure
    if room < size:
        raise LayoutError(f"contacts: {stop - start} nm holds no {size} nm contact with {enclosure} nm enclosure")
    count = (room - size) // (size + space) + 1
    used = count * size + (count - 1) * space
    offset = (room - used) // 2
    offset -= offset % rules.GRID
    first = start + enclosure + offset
    return [first + i * (size + space) for i in range(count)]


def grid(drawing, layer, xs, ys, size):
    """Draw a contact at every pair of lower edges."""
    for x in xs:
        for y in ys:
            drawing.rect(layer, (x, y, x + size, y + size))
