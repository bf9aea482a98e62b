"""Guard rings."""

from . import rules
from .contacts import SPACE, fit, grid
from .drawing import LayoutError

KINDS = {"ptap": "psdm", "ntap": "nsdm"}
WIDTH = 290
CORNER_CLEARANCE = 80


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
    "diff": rules.DIFFTAP_NFET_TO_PTAP,
    "poly": rules.DIFFTAP_3_SPACE,
    "npc": rules.NPC_POLY_CONTACT_ENCLOSURE,
    "li1": rules.LI_3_SPACE,
    "met1": rules.MET1_2_SPACE,
}


def clear_box(drawing, clearances=CLEARANCES):
    """Return the least inner box of a ring that keeps each layer its clearance."""
    keep_out = [grow(drawing.extent([layer]), space) for layer, space in clearances.items() if drawing.extent([layer])]
    return (
        min(box[0] for box in keep_out),
        min(box[1] for box in keep_out),
        max(box[2] for box in keep_out),
        max(box[3] for box in keep_out),
    )


def guard_ring(drawing, inner, kind, width=WIDTH, pin="B"):
    """Draw a closed tap ring with li1 and met1 straps around a box.

    The ring's tap starts at the inner box. The return value is the box that the
    implant of the ring leaves free inside, for the devices' own implant.
    """
    if kind not in KINDS:
        raise LayoutError(f"kind: {kind!r} is not a guard ring kind; choose ptap or ntap")
    contact_room = rules.LICON_1_SIZE + 2 * rules.LICON_5C_DIFF_ENCLOSURE_ONE_WAY
    if width < contact_room or width % rules.GRID:
        raise LayoutError(f"width: a guard ring needs at least {contact_room} nm on the {rules.GRID} nm grid, not {width}")
    if inner[2] - inner[0] < 2 * CORNER_CLEARANCE + rules.MCON_1_SIZE or inner[3] - inner[1] < 2 * CORNER_CLEARANCE + rules.MCON_1_SIZE:
        raise LayoutError(f"inner: the box {inner} is too small for a guard ring")
    outer = grow(inner, width)

    # draw tap, li1 and met1 bands
    for band in bands(inner, outer):
        drawing.rect("tap", band)
        drawing.rect("li1", band)
        drawing.rect("met1", band)

    # cover the tap with its implant
    implant = KINDS[kind]
    implant_inner = grow(inner, -rules.NSD_DIFF_ENCLOSURE)
    for band in bands(implant_inner, grow(outer, rules.NSD_DIFF_ENCLOSURE)):
        drawing.rect(implant, band)

    # put an n-tap ring in its well
    if kind == "ntap":
        drawing.rect("nwell", grow(outer, rules.NWELL_NTAP_ENCLOSURE))

    # place contact rows clear of the corners
    across = (width - rules.LICON_1_SIZE) // 2
    across -= across % rules.GRID
    xs = fit(inner[0], inner[2], rules.LICON_1_SIZE, SPACE, CORNER_CLEARANCE)
    ys = fit(inner[1], inner[3], rules.LICON_1_SIZE, SPACE, CORNER_CLEARANCE)
    for layer in ("licon", "mcon"):
        grid(drawing, layer, xs, [outer[1] + across, inner[3] + across], rules.LICON_1_SIZE)
        grid(drawing, layer, [outer[0] + across, inner[2] + across], ys, rules.LICON_1_SIZE)

    # label the body on the bottom band
    if pin:
        drawing.pin(pin, "met1", (inner[0], outer[1], inner[2], inner[1]))
    return implant_inner
