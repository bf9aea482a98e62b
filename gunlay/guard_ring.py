"""Guard rings."""

import math

from . import rules
from .contacts import SPACE, fit, grid
from .drawing import LayoutError

KINDS = {"ptap": "psdm", "ntap": "nsdm"}

# Each band carries a row of licon and mcon. A tap needs licon.7 only along the band, li1
# needs li.1, and the met1 strap needs met1.4 on both sides of the mcon, which binds.
WIDTH = max(rules.LICON_1_SIZE, rules.LI_1_WIDTH, rules.MCON_1_SIZE + 2 * rules.MET1_4_MCON_ENCLOSURE)


def corner_clearance(width):
    """Return how far each contact row starts from the inner corner of a ring of this width.

    The last contact of one band and the first of the next face each other across the corner,
    so both their offsets must reach mcon.2 over the square root of 2.
    """
    diagonal = math.ceil(rules.MCON_2_SPACE / math.sqrt(2))
    return max(0, rules.snap(diagonal - (width - rules.LICON_1_SIZE) // 2))


def bands(inner, outer):
    """Return the four sides of a ring as boxes: bottom, top, left, right."""
    return [
        (outer[0], outer[1], outer[2], inner[1]),
        (outer[0], inner[3], outer[2], outer[3]),
        (outer[0], inner[1], inner[0], inner[3]),
        (inner[2], inner[1], outer[2], inner[3]),
    ]


def grow(box, amount):
    return (box[0] - amount, box[1] - amount, box[2] + amount, box[3] + amount)


# clearance of each device layer from a ring's tap, in nm
CLEARANCES = {
    "diff": rules.DIFFTAP_3_SPACE,
    "gate": rules.POLY_6_GATE_TO_TAP,
    "poly": rules.POLY_5_TAP_SPACE,
    # A poly contact keeps licon.14 from the tap, and licon.9 from a p-tap's psdm,
    # which overhangs the tap by psdm.5a.
    "poly_contact": max(rules.LICON_14_POLY_CONTACT_TO_DIFF,
                        rules.LICON_9_POLY_CONTACT_TO_PSDM + rules.NSDM_5A_DIFF_ENCLOSURE),
    # licon.13 holds npc away from the tap's contacts, which sit inside the tap
    "npc": rules.LICON_13_TAP_CONTACT_TO_NPC,
    "li1": rules.LI_3_SPACE,
    "met1": rules.MET1_2_SPACE,
}


def overlap(first, second):
    """Return the overlap of two boxes, or None."""
    box = (max(first[0], second[0]), max(first[1], second[1]), min(first[2], second[2]), min(first[3], second[3]))
    return box if box[0] < box[2] and box[1] < box[3] else None


def boxes_of(drawing, name):
    """Return the boxes of a layer, or of a gate or a poly contact, which are drawn as overlaps."""
    if name == "gate":
        return [box for poly in drawing.shapes.get("poly", []) for diff in drawing.shapes.get("diff", [])
                for box in [overlap(poly, diff)] if box]
    if name == "poly_contact":
        return [licon for licon in drawing.shapes.get("licon", [])
                if any(overlap(licon, poly) == licon for poly in drawing.shapes.get("poly", []))]
    return drawing.shapes.get(name, [])


def clear_box(drawing, clearances=CLEARANCES):
    """Return the least inner box of a ring that keeps each layer its clearance."""
    keep_out = [grow(box, space) for name, space in clearances.items() for box in boxes_of(drawing, name)]
    if not keep_out:
        raise LayoutError(f"{drawing.name}: nothing to put a guard ring around")
    return (
        min(box[0] for box in keep_out),
        min(box[1] for box in keep_out),
        max(box[2] for box in keep_out),
        max(box[3] for box in keep_out),
    )


def contact_rows(inner, width=WIDTH):
    """Return the inner edges of a ring's contact rows: left, bottom, right and top."""
    across = (width - rules.LICON_1_SIZE) // 2
    across -= across % rules.GRID
    return (inner[0] - width + across + rules.LICON_1_SIZE, inner[1] - width + across + rules.LICON_1_SIZE,
            inner[2] + across, inner[3] + across)


def farthest(low, high, first, second):
    """Return the largest distance, over a span from low to high, to the nearer of two lines."""
    middle = min(max((first + second) / 2, low), high)
    return min(middle - first, second - middle)


def tap_reach(boxes, inner, width=WIDTH):
    """Return the largest distance in nm from any point of the boxes to the nearest contact row of a ring.

    Magic's latch-up check grows the tap contacts square by square, so a point is covered by the
    nearest row across, whichever side it lies on.
    """
    left, bottom, right, top = contact_rows(inner, width)
    return max(min(farthest(box[0], box[2], left, right), farthest(box[1], box[3], bottom, top)) for box in boxes)


def guard_ring(drawing, inner, kind, width=WIDTH, pin="B"):
    """Draw a closed tap ring with li1 and met1 straps around a box.

    The ring's tap starts at the inner box. The return value is the box that the
    implant of the ring leaves free inside, for the devices' own implant.
    """
    if kind not in KINDS:
        raise LayoutError(f"kind: {kind!r} is not a guard ring kind; choose ptap or ntap")
    if width < WIDTH or width % rules.GRID:
        raise LayoutError(f"width: a guard ring needs at least {WIDTH} nm on the {rules.GRID} nm grid, not {width}")
    corner = corner_clearance(width)
    if inner[2] - inner[0] < 2 * corner + rules.MCON_1_SIZE or inner[3] - inner[1] < 2 * corner + rules.MCON_1_SIZE:
        raise LayoutError(f"inner: the box {inner} is too small for a guard ring")
    outer = grow(inner, width)

    # draw tap, li1 and met1 bands
    for band in bands(inner, outer):
        drawing.rect("tap", band)
        drawing.rect("li1", band)
        drawing.rect("met1", band)

    # cover the tap with its implant
    implant = KINDS[kind]
    implant_inner = grow(inner, -rules.NSDM_5A_DIFF_ENCLOSURE)
    for band in bands(implant_inner, grow(outer, rules.NSDM_5A_DIFF_ENCLOSURE)):
        drawing.rect(implant, band)

    # put an n-tap ring in its well
    if kind == "ntap":
        drawing.rect("nwell", grow(outer, rules.DIFFTAP_10_NWELL_NTAP_ENCLOSURE))

    # place contact rows clear of the corners
    across = (width - rules.LICON_1_SIZE) // 2
    across -= across % rules.GRID
    xs = fit(inner[0], inner[2], rules.LICON_1_SIZE, SPACE, corner)
    ys = fit(inner[1], inner[3], rules.LICON_1_SIZE, SPACE, corner)
    for layer in ("licon", "mcon"):
        grid(drawing, layer, xs, [outer[1] + across, inner[3] + across], rules.LICON_1_SIZE)
        grid(drawing, layer, [outer[0] + across, inner[2] + across], ys, rules.LICON_1_SIZE)

    # label the body on the bottom band
    if pin:
        drawing.pin(pin, "met1", (inner[0], outer[1], inner[2], inner[1]))
    return implant_inner
