"""Multi-finger transistor."""

from dataclasses import dataclass

from . import rules
from .contacts import fit, grid
from .drawing import Drawing, LayoutError
from .guard_ring import guard_ring
from .netlist import mosfet, subcircuit

GATE_SIDES = ("bottom", "both")
PORTS = ("D", "G", "S", "B")

# Space licons like mcons, so that both share one pitch.
CONTACT_SPACE = max(rules.LICON_2_SPACE, rules.MCON_2_SPACE)

# poly contact row, measured from the diffusion edge
POLY_CONTACT_GAP = 260
# metal bus height
BUS = 230


@dataclass
class Cell:
    name: str
    drawing: Drawing
    netlist: str

    def write(self, gds_path, spice_path):
        self.drawing.write(gds_path)
        with open(spice_path, "w") as handle:
            handle.write(self.netlist)


def to_nm(name, value):
    """Convert a length in micrometres to nanometres on the grid."""
    try:
        nanometres = round(float(value) * 1000)
    except (TypeError, ValueError):
        raise LayoutError(f"{name}: {value!r} is not a length in um") from None
    if abs(float(value) * 1000 - nanometres) > 1e-6 or nanometres % rules.GRID:
        raise LayoutError(f"{name}: {value} um is off the {rules.GRID} nm grid")
    return nanometres


def check_parameters(device, width, length, fingers, gate_contacts):
    if device not in rules.DEVICES:
        raise LayoutError(f"device: unknown device {device!r}; choose from {', '.join(rules.DEVICES)}")
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
        raise LayoutError(f"fingers: {fingers!r} is not a finger count of 1 or more")
    if width < rules.MIN_WIDTH[device]:
        raise LayoutError(f"w: {width / 1000} um is under the {rules.MIN_WIDTH[device] / 1000} um rule for {device}")
    if length < rules.MIN_LENGTH[device]:
        raise LayoutError(f"l: {length / 1000} um is under the {rules.MIN_LENGTH[device] / 1000} um rule for {device}")
    if gate_contacts not in GATE_SIDES:
        raise LayoutError(f"gate_contacts: {gate_contacts!r} is not one of {', '.join(GATE_SIDES)}")


def cell_name(device, width, length, fingers, gate_contacts):
    name = f"{device}_w{width / 1000:g}_l{length / 1000:g}_f{fingers}".replace(".", "p")
    return name + ("_g2" if gate_contacts == "both" else "")


def draw_gate_contacts(drawing, gate_left, gate_right, y_low, pad_x):
    """Draw a poly bar with its contacts, li1 strap and one met1 pad above y_low."""
    size = rules.LICON_1_SIZE
    centre = (gate_left + gate_right) // 2
    half = size // 2 + rules.LICON_8A_POLY_ENCLOSURE_ONE_WAY
    bar_left = min(gate_left, centre - half - centre % rules.GRID)
    bar_right = max(gate_right, bar_left + 2 * half)
    xs = fit(bar_left, bar_right, size, CONTACT_SPACE, rules.LICON_8A_POLY_ENCLOSURE_ONE_WAY)
    enclosure = rules.LICON_8_POLY_ENCLOSURE
    drawing.rect("poly", (bar_left, y_low, bar_right, y_low + size + 2 * enclosure))
    contact_y = y_low + enclosure
    grid(drawing, "licon", xs, [contact_y], size)

    # npc over the poly contacts
    npc = rules.NPC_POLY_CONTACT_ENCLOSURE
    drawing.rect("npc", (xs[0] - npc, contact_y - npc, xs[-1] + size + npc, contact_y + size + npc))

    # li1 strap out to the pad
    strap = (rules.LI_6_AREA // rules.LI_1_WIDTH - size) // 2 + rules.GRID
    drawing.rect("li1", (
        min(xs[0] - strap, pad_x - size // 2),
        contact_y,
        max(xs[-1] + size + strap, pad_x + size // 2),
        contact_y + size,
    ))

    # mcon and met1 pad
    grid(drawing, "mcon", [pad_x - size // 2], [contact_y], size)
    pad_half = size // 2 + rules.MET1_4_MCON_ENCLOSURE
    pad_height = -(-rules.MET1_6_AREA // (2 * pad_half))
    pad_height += -pad_height % (2 * rules.GRID)
    middle = contact_y + size // 2
    return (pad_x - pad_half, middle - pad_height // 2, pad_x + pad_half, middle + pad_height // 2)


def transistor(device, w, l, fingers=1, gate_contacts="bottom", name=None, backend=None):
    """Draw a multi-finger transistor inside its guard ring.

    w is the width of one finger and l the gate length, both in um. Sources sit
    on the even diffusion columns and drains on the odd ones. S runs to a met1
    bus below the device and D to one above it, and the body is the ring.
    """
    width = to_nm("w", w)
    length = to_nm("l", l)
    check_parameters(device, width, length, fingers, gate_contacts)
    name = name or cell_name(device, width, length, fingers, gate_contacts)
    drawing = Drawing(name, backend=backend)
    size = rules.LICON_1_SIZE

    # gate and diffusion columns along x
    edge = rules.snap(rules.LICON_11_GATE_SPACE + size + rules.LICON_5C_DIFF_ENCLOSURE_ONE_WAY)
    inner = 2 * rules.LICON_11_GATE_SPACE + size
    gates = [edge + i * (length + inner) for i in range(fingers)]
    diff_right = gates[-1] + length + edge
    columns = [edge - rules.LICON_11_GATE_SPACE - size // 2] + [
        gate + length + rules.LICON_11_GATE_SPACE + size // 2 for gate in gates
    ]
    drawing.rect("diff", (0, 0, diff_right, width))

    # diffusion contacts, li1 and met1 columns
    ys = fit(0, width, size, CONTACT_SPACE, rules.LICON_5C_DIFF_ENCLOSURE_ONE_WAY)
    contact_low, contact_high = ys[0], ys[-1] + size
    li_over = rules.LI_5_LICON_ENCLOSURE_ONE_WAY + 2 * rules.GRID
    metal_half = size // 2 + rules.MET1_4_MCON_ENCLOSURE
    metal_over = rules.MET1_5_MCON_ENCLOSURE_ONE_WAY
    for x in columns:
        grid(drawing, "licon", [x - size // 2], ys, size)
        grid(drawing, "mcon", [x - size // 2], ys, size)
        drawing.rect("li1", (x - size // 2, contact_low - li_over, x + size // 2, contact_high + li_over))

    # gate contacts below, and above too for both sides
    gate_low = -POLY_CONTACT_GAP - size - rules.LICON_8_POLY_ENCLOSURE
    bottom_pad = draw_gate_contacts(drawing, gates[0], gates[-1] + length, gate_low, columns[1])
    poly_low = gate_low
    poly_high = width + rules.POLY_8_GATE_EXTENSION
    top_pad = None
    if gate_contacts == "both":
        top_low = width + POLY_CONTACT_GAP - rules.LICON_8_POLY_ENCLOSURE
        top_pad = draw_gate_contacts(drawing, gates[0], gates[-1] + length, top_low, columns[0])
        poly_high = top_low + size + 2 * rules.LICON_8_POLY_ENCLOSURE
    for gate in gates:
        drawing.rect("poly", (gate, poly_low, gate + length, poly_high))
    drawing.rect("met1", bottom_pad)
    drawing.pin("G", "met1", bottom_pad)
    if top_pad:
        drawing.rect("met1", top_pad)

    # source bus below, drain bus above
    source_top = bottom_pad[1] - rules.MET1_2_SPACE
    drain_bottom = max(width + rules.POLY_8_GATE_EXTENSION, (top_pad or bottom_pad)[3]) + rules.MET1_2_SPACE
    drain_bottom += -drain_bottom % rules.GRID
    sources = columns[0::2]
    drains = columns[1::2]
    for x in sources:
        drawing.rect("met1", (x - metal_half, source_top, x + metal_half, contact_high + metal_over))
    for x in drains:
        drawing.rect("met1", (x - metal_half, contact_low - metal_over, x + metal_half, drain_bottom))
    source_bus = (sources[0] - metal_half, source_top - BUS, sources[-1] + metal_half, source_top)
    drain_bus = (drains[0] - metal_half, drain_bottom, drains[-1] + metal_half, drain_bottom + BUS)
    for pin, bus in (("S", source_bus), ("D", drain_bus)):
        drawing.rect("met1", bus)
        drawing.pin(pin, "met1", bus)

    # guard ring clear of every layer of the device
    clearances = {
        "diff": rules.DIFFTAP_NFET_TO_PTAP,
        "poly": rules.DIFFTAP_3_SPACE,
        "npc": rules.NPC_POLY_CONTACT_ENCLOSURE,
        "li1": rules.LI_3_SPACE,
        "met1": rules.MET1_2_SPACE,
    }
    boxes = [drawing.extent([layer]) for layer in clearances]
    ring_inner = (
        min(box[0] - space for box, space in zip(boxes, clearances.values())),
        min(box[1] - space for box, space in zip(boxes, clearances.values())),
        max(box[2] + space for box, space in zip(boxes, clearances.values())),
        max(box[3] + space for box, space in zip(boxes, clearances.values())),
    )
    ring_inner = tuple(value - value % rules.GRID if i < 2 else rules.snap(value) for i, value in enumerate(ring_inner))
    ring_kind = "ptap" if device == "nfet_01v8" else "ntap"
    implant_box = guard_ring(drawing, ring_inner, ring_kind)
    drawing.rect("nsdm" if device == "nfet_01v8" else "psdm", implant_box)

    # netlist from the same parameters
    line = mosfet("M1", "D", "G", "S", "B", device, width * fingers, length, fingers)
    title = f"{device} W={width / 1000:g} L={length / 1000:g} fingers={fingers} in its guard ring, written by gunlay"
    netlist = subcircuit(name, PORTS, [line], title)
    return Cell(name, drawing, netlist)
