"""Multi-finger transistor."""

from dataclasses import dataclass

from . import rules
from .contacts import SPACE, fit, grid
from .drawing import Drawing, LayoutError
from .guard_ring import clear_box, guard_ring, tap_reach
from .netlist import mosfet, subcircuit

GATE_SIDES = ("bottom", "both")
PORTS = ("D", "G", "S", "B")
CONTACT = rules.LICON_1_SIZE

# met1 over one column of mcons, and a gate pad tall enough for its area
METAL_HALF_WIDTH = CONTACT // 2 + rules.MET1_4_MCON_ENCLOSURE
PAD_HEIGHT = 2 * rules.snap(rules.MET1_6_AREA / (4 * METAL_HALF_WIDTH))

# Keep the poly contact row far enough from the diffusion that the gate pad
# clears the met1 of the diffusion columns, which start at the diffusion edge.
POLY_CONTACT_GAP = rules.snap(max(
    rules.LICON_9_POLY_CONTACT_TO_PSDM + rules.NSDM_5A_DIFF_ENCLOSURE,
    rules.LICON_14_POLY_CONTACT_TO_DIFF,
    PAD_HEIGHT // 2 - CONTACT // 2 + rules.MET1_2_SPACE,
))
# Make the buses tall enough to hold a via with its met1 enclosure (via.4a), so that a route can land on one.
BUS_HEIGHT = 260

# largest sizes that the generators accept, in nm and fingers
MAX_WIDTH = 50000
MAX_LENGTH = 20000
MAX_FINGERS = 100


@dataclass
class Cell:
    name: str
    drawing: Drawing
    netlist: str

    def write(self, gds_path, spice_path):
        self.drawing.write(gds_path)
        with open(spice_path, "w") as handle:
            handle.write(self.netlist)


def to_nm(name, value, largest=None):
    """Convert a length in micrometres to nanometres on the grid, refusing one past the largest."""
    if isinstance(value, bool):
        raise LayoutError(f"{name}: {value!r} is not a length in um")
    try:
        nanometres = round(float(value) * 1000)
    except (TypeError, ValueError, OverflowError):
        raise LayoutError(f"{name}: {value!r} is not a length in um") from None
    if largest is not None and nanometres > largest:
        raise LayoutError(f"{name}: {value} um is over the largest {largest / 1000:g} um that gunlay draws")
    if abs(float(value) * 1000 - nanometres) > 1e-6 or nanometres % rules.GRID:
        raise LayoutError(f"{name}: {value} um is off the {rules.GRID} nm grid")
    return nanometres


def check_parameters(device, width, length, fingers, gate_contacts):
    if device not in rules.DEVICES:
        raise LayoutError(f"device: unknown device {device!r}; choose from {', '.join(rules.DEVICES)}")
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
        raise LayoutError(f"fingers: {fingers!r} is not a finger count of 1 or more")
    if fingers > MAX_FINGERS:
        raise LayoutError(f"fingers: {fingers} is over the largest {MAX_FINGERS} fingers that gunlay draws")
    if width < rules.MIN_WIDTH[device]:
        raise LayoutError(f"w: {width / 1000} um is under the {rules.MIN_WIDTH[device] / 1000} um rule for {device}")
    if length < rules.MIN_LENGTH[device]:
        raise LayoutError(f"l: {length / 1000} um is under the {rules.MIN_LENGTH[device] / 1000} um rule for {device}")
    if gate_contacts not in GATE_SIDES:
        raise LayoutError(f"gate_contacts: {gate_contacts!r} is not one of {', '.join(GATE_SIDES)}")


def check_reach(drawing, inner, width, length, fingers):
    """Refuse a cell whose diffusion lies past the latch-up reach of its ring's taps."""
    reach = tap_reach(drawing.shapes["diff"], inner)
    if reach >= rules.LU_2_TAP_REACH:
        raise LayoutError(
            f"w: {width / 1000:g} um with {fingers} fingers of l = {length / 1000:g} um puts diffusion "
            f"{reach / 1000:.3f} um from the guard ring's tap contacts, past the {rules.LU_2_TAP_REACH / 1000} um "
            f"latch-up reach of LU.2 and LU.3; draw a narrower finger or fewer fingers")


def cell_name(device, width, length, fingers, gate_contacts):
    name = f"{device}_w{width / 1000:g}_l{length / 1000:g}_f{fingers}".replace(".", "p")
    return name + ("_g2" if gate_contacts == "both" else "")


def draw_gate_contacts(drawing, gate_left, gate_right, contact_y, pad_x):
    """Draw a poly bar with a contact row at contact_y, its li1 strap and a met1 pad.

    Return the pad, which sits at pad_x.
    """
    # widen the bar where the gates are too narrow for one contact
    centre = (gate_left + gate_right) // 2
    half = CONTACT // 2 + rules.LICON_8A_POLY_ENCLOSURE_ONE_WAY
    bar_left = min(gate_left, centre - half - centre % rules.GRID)
    bar_right = max(gate_right, bar_left + 2 * half)
    enclosure = rules.LICON_8_POLY_ENCLOSURE
    drawing.rect("poly", (bar_left, contact_y - enclosure, bar_right, contact_y + CONTACT + enclosure))

    # contact the bar under npc
    xs = fit(bar_left, bar_right, CONTACT, SPACE, rules.LICON_8A_POLY_ENCLOSURE_ONE_WAY)
    grid(drawing, "licon", xs, [contact_y], CONTACT)
    npc = rules.LICON_15_NPC_ENCLOSURE
    drawing.rect("npc", (xs[0] - npc, contact_y - npc, xs[-1] + CONTACT + npc, contact_y + CONTACT + npc))

    # Strap the contacts out to the pad in li1, a grid step over the least area,
    # because the deck flags an area equal to the rule.
    strap = rules.snap((rules.LI_6_AREA / rules.LI_1_WIDTH - CONTACT) / 2 + 1)
    drawing.rect("li1", (
        min(xs[0] - strap, pad_x - CONTACT // 2),
        contact_y,
        max(xs[-1] + CONTACT + strap, pad_x + CONTACT // 2),
        contact_y + CONTACT,
    ))

    # drop an mcon to the met1 pad
    grid(drawing, "mcon", [pad_x - CONTACT // 2], [contact_y], CONTACT)
    middle = contact_y + CONTACT // 2
    pad = (pad_x - METAL_HALF_WIDTH, middle - PAD_HEIGHT // 2, pad_x + METAL_HALF_WIDTH, middle + PAD_HEIGHT // 2)
    drawing.rect("met1", pad)
    return pad


def transistor(device, w, l, fingers=1, gate_contacts="bottom", name=None, backend=None):
    """Draw a multi-finger transistor inside its guard ring.

    w is the width of one finger and l the gate length, both in um. Sources sit
    on the even diffusion columns and drains on the odd ones. S runs to a met1
    bus below the device and D to one above it, and the body is the ring.
    """
    width = to_nm("w", w, MAX_WIDTH)
    length = to_nm("l", l, MAX_LENGTH)
    check_parameters(device, width, length, fingers, gate_contacts)
    name = cell_name(device, width, length, fingers, gate_contacts) if name is None else name
    drawing = Drawing(name, backend=backend)

    # place gates and diffusion columns along x
    edge = rules.snap(max(
        rules.POLY_7_DIFF_OVERHANG,
        rules.LICON_11_GATE_SPACE + CONTACT + rules.LICON_5C_DIFF_ENCLOSURE_ONE_WAY,
    ))
    between = max(rules.POLY_2_SPACE, 2 * rules.LICON_11_GATE_SPACE + CONTACT)
    gates = [edge + i * (length + between) for i in range(fingers)]
    columns = [edge - rules.LICON_11_GATE_SPACE - CONTACT // 2] + [
        gate + length + rules.LICON_11_GATE_SPACE + CONTACT // 2 for gate in gates
    ]
    drawing.rect("diff", (0, 0, gates[-1] + length + edge, width))

    # contact every diffusion column
    ys = fit(0, width, CONTACT, SPACE, rules.LICON_5C_DIFF_ENCLOSURE_ONE_WAY)
    contact_low, contact_high = ys[0], ys[-1] + CONTACT
    li_over = rules.LI_5_LICON_ENCLOSURE_ONE_WAY + 2 * rules.GRID
    for x in columns:
        grid(drawing, "licon", [x - CONTACT // 2], ys, CONTACT)
        grid(drawing, "mcon", [x - CONTACT // 2], ys, CONTACT)
        drawing.rect("li1", (x - CONTACT // 2, contact_low - li_over, x + CONTACT // 2, contact_high + li_over))

    # contact the gates below, and above too for both sides
    gate_right = gates[-1] + length
    bottom_row = -POLY_CONTACT_GAP - CONTACT
    bottom_pad = draw_gate_contacts(drawing, gates[0], gate_right, bottom_row, columns[1])
    drawing.pin("G", "met1", bottom_pad)
    poly_low = bottom_row - rules.LICON_8_POLY_ENCLOSURE
    poly_high = width + rules.POLY_8_GATE_EXTENSION
    top_pad = None
    if gate_contacts == "both":
        top_row = width + POLY_CONTACT_GAP
        top_pad = draw_gate_contacts(drawing, gates[0], gate_right, top_row, columns[0])
        poly_high = top_row + CONTACT + rules.LICON_8_POLY_ENCLOSURE
    for gate in gates:
        drawing.rect("poly", (gate, poly_low, gate + length, poly_high))

    # run sources to a bus below and drains to one above
    metal_over = rules.MET1_5_MCON_ENCLOSURE_ONE_WAY
    source_top = bottom_pad[1] - rules.MET1_2_SPACE
    drain_bottom = max(poly_high, (top_pad or bottom_pad)[3]) + rules.MET1_2_SPACE
    sources = columns[0::2]
    drains = columns[1::2]
    for x in sources:
        drawing.rect("met1", (x - METAL_HALF_WIDTH, source_top, x + METAL_HALF_WIDTH, contact_high + metal_over))
    for x in drains:
        drawing.rect("met1", (x - METAL_HALF_WIDTH, contact_low - metal_over, x + METAL_HALF_WIDTH, drain_bottom))
    source_bus = (sources[0] - METAL_HALF_WIDTH, source_top - BUS_HEIGHT, sources[-1] + METAL_HALF_WIDTH, source_top)
    drain_bus = (drains[0] - METAL_HALF_WIDTH, drain_bottom, drains[-1] + METAL_HALF_WIDTH, drain_bottom + BUS_HEIGHT)
    for pin, bus, direction in (("S", source_bus, "south"), ("D", drain_bus, "north")):
        drawing.rect("met1", bus)
        drawing.pin(pin, "met1", bus, direction)

    # ring the device clear of each of its layers
    ring_inner = clear_box(drawing)
    ring_kind = "ptap" if device == "nfet_01v8" else "ntap"
    check_reach(drawing, ring_inner, width, length, fingers)
    implant_box = guard_ring(drawing, ring_inner, ring_kind)
    drawing.rect("nsdm" if device == "nfet_01v8" else "psdm", implant_box)

    # write the netlist from the same parameters
    line = mosfet("M1", "D", "G", "S", "B", device, width * fingers, length, fingers)
    title = f"{device} W={width / 1000:g} L={length / 1000:g} fingers={fingers} in its guard ring, written by gunlay"
    return Cell(name, drawing, subcircuit(name, PORTS, [line], title))
