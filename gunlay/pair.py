"""Common-centroid differential pair."""

from . import rules
from .drawing import Drawing, LayoutError
from .netlist import mosfet, subcircuit
from .rows import Gate, MatchedBlock, Row
from .transistor import MAX_LENGTH, MAX_WIDTH, Cell, check_parameters, to_nm

PATTERNS = {"ABBA": 1, "ABBA/BAAB": 2, "ABCA": 1}


def sequences(pattern, units):
    """Return the unit order of each row, bottom row first."""
    if pattern not in PATTERNS:
        raise LayoutError(f"pattern: {pattern!r} is not one of {', '.join(PATTERNS)}")
    if not isinstance(units, int) or isinstance(units, bool) or units < 2 or units % 2:
        raise LayoutError(f"units: {units!r} is not an even count of units per side of 2 or more")
    if pattern == "ABCA":
        return ["ABCA" * (units // 2)]
    if PATTERNS[pattern] == 1:
        return ["ABBA" * (units // 2)]
    first = ("ABBA" * units)[:units]
    second = first.translate(str.maketrans("AB", "BA"))
    return [first, second]


def pair_row(order, width, length):
    """Return one row: a dummy, two fingers per unit around its drain, a dummy.

    Units share their source columns, so the tail runs along the row and each
    end dummy has the tail on both sides.
    """
    gates = [Gate("B", length, "bottom", dummy=True)]
    columns = ["S", "S"]
    for unit in order:
        side = "bottom" if unit == "A" else "top"
        gate = "GA" if unit == "A" else "GB"
        gates += [Gate(gate, length, side), Gate(gate, length, side)]
        columns += [f"D{unit}", "S"]
    gates.append(Gate("B", length, "bottom", dummy=True))
    columns.append("S")
    return Row(width, gates, columns)


def cell_name(device, width, length, units, pattern):
    size = f"w{width / 1000:g}_l{length / 1000:g}_u{units}".replace(".", "p")
    return f"pair_{device}_{size}_{pattern.replace('/', '_').lower()}"


def pair(device, w, l, units=2, pattern="ABBA", name=None, backend=None, group="pair"):
    """Draw a common-centroid differential pair with end dummies in its guard ring.

    w is the width of one finger and l the gate length, both in um. Each unit
    is two fingers around a drain, and units is the count per side. The tail S
    and the dummies' gates (tied to the ring B) are shared by both sides. In
    the pattern ABCA the second side is split into two devices, B and C, which
    share the gate GB but have their own drains, with half the units each, and
    the units of A stand around them. group names the matched group's marker,
    which must differ between the pairs of one layout.
    """
    width = to_nm("w", w, MAX_WIDTH)
    length = to_nm("l", l, MAX_LENGTH)
    check_parameters(device, width, length, 1, "bottom")
    orders = sequences(pattern, units)
    name = cell_name(device, width, length, units, pattern) if name is None else name
    drawing = Drawing(name, backend=backend)

    # draw the rows, the second one above the first
    sides = sorted(set("".join(orders)))
    block = MatchedBlock(drawing, down=["S"], up=[f"D{side}" for side in sides], body="B")
    y = 0
    for order in orders:
        row = pair_row(order, width, length)
        below, above = block.height(row)
        if block.rows:
            y += above + rules.MET1_2_SPACE + below
        block.add(row, y)

    # join the rows at the sides
    if len(orders) == 2:
        block.join(left=["S", "GA"], right=["GB", "DA", "DB"])
    pins = [f"D{side}" for side in sides] + ["GA", "GB", "S"]
    block.finish("ptap" if device == "nfet_01v8" else "ntap", group, pins, "B")

    # write the netlist from the same parameters
    lines = []
    for side in sides:
        fingers = 2 * "".join(orders).count(side)
        gate = "GA" if side == "A" else "GB"
        lines.append(mosfet(f"M{side}", f"D{side}", gate, "S", "B", device, width * fingers, length, fingers))
    dummies = 2 * len(orders)
    lines += [mosfet(f"MD{k + 1}", "S", "B", "S", "B", device, width, length, 1) for k in range(dummies)]
    title = f"{device} pair W={width / 1000:g} L={length / 1000:g} {units} units per side {pattern}, written by gunlay"
    return Cell(name, drawing, subcircuit(name, pins + ["B"], lines, title))
