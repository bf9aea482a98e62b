"""Matched-pair test layouts."""

import klayout.db as db

from gunlay.layers import layer_map

LAYERS = layer_map("sky130")

# Pair geometry in nanometres
GATE_LENGTH = 150
FINGER_WIDTH = 1000
TERMINAL_WIDTH = 500
PITCH = TERMINAL_WIDTH + GATE_LENGTH
CONTACT = 170
GATE_ROLES = ("dummy", "A", "B", "B", "A", "dummy")
TERMINAL_NETS = ("DA", "DA", "S", "DB", "S", "DA", "DA")

# Ring, marker and label around the pair
RING_INNER = (-800, -1600, 6400, 2500)
RING_WIDTH = 300
RING_GAP_X = 2200
GRID = 5
MARKER = (-400, -1200, 6000, 2100)
LABEL = (2200, 2000)
GROUP = "pair"

# Place the pair away from the origin, so that the checks must flatten
PLACEMENT = (20000, 10000)
SECOND_GROUP_OFFSET = 9000

FAULTS = (
    "turned_gate",
    "missing_dummy",
    "cover",
    "cover_beside",
    "ring_gap",
    "met1_gap",
    "dummy_gate_off_rail",
    "dummy_terminals_split",
    "no_ring",
)


class Sketch:
    """One cell drawn in nanometres through a fixed transformation."""

    def __init__(self, layout, cell, transformation=None):
        self.layout = layout
        self.cell = cell
        self.transformation = transformation or db.Trans()

    def rect(self, layer, box):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.Box(*box).transformed(self.transformation))

    def contact(self, layers, x, y):
        half = CONTACT // 2
        for layer in layers:
            self.rect(layer, (x - half, y - half, x + half, y + half))

    def label(self, text, x, y):
        index = self.layout.layer(*LAYERS["marker"])
        self.cell.shapes(index).insert(db.Text(text, db.Trans(x, y)).transformed(self.transformation))


def ring_bands(inner, width):
    """Return the bottom, top, left and right bands of a ring around a box."""
    left, bottom, right, top = inner
    outer = (left - width, bottom - width, right + width, top + width)
    return [
        (outer[0], outer[1], outer[2], bottom),
        (outer[0], top, outer[2], outer[3]),
        (outer[0], bottom, left, top),
        (right, bottom, outer[2], top),
    ]


def draw_ring(sketch, fault):
    """Draw the p-tap ring with tap, li1 and met1 bands, and cut it for a gap fault."""
    bands = ring_bands(RING_INNER, RING_WIDTH)
    broken = {"ring_gap": ("tap", "li1", "met1"), "met1_gap": ("met1",)}.get(fault, ())
    for layer in ("tap", "li1", "met1"):
        for number, band in enumerate(bands):
            # cut the top band one grid step wide
            if number == 1 and layer in broken:
                sketch.rect(layer, (band[0], band[1], RING_GAP_X, band[3]))
                sketch.rect(layer, (RING_GAP_X + GRID, band[1], band[2], band[3]))
            else:
                sketch.rect(layer, band)

    # tie the three layers together clear of the gap
    middle = RING_WIDTH // 2
    left, bottom, right, top = RING_INNER
    for x in (0, 1000, 3000, 5000):
        sketch.contact(("licon", "mcon"), x, bottom - middle)
        sketch.contact(("licon", "mcon"), x, top + middle)
    for y in (0, 1500):
        sketch.contact(("licon", "mcon"), left - middle, y)
        sketch.contact(("licon", "mcon"), right + middle, y)

    # cover the tap with its implant
    for band in ring_bands((left + 125, bottom + 125, right - 125, top - 125), RING_WIDTH + 250):
        sketch.rect("psdm", band)


def draw_turned_gate(sketch):
    """Draw a second strip whose one gate runs horizontally, wired as a dummy."""
    sketch.rect("diff", (5000, 0, 5400, FINGER_WIDTH))
    sketch.rect("poly", (4800, 425, 5900, 575))

    # tie the gate to the ring through its pad
    sketch.rect("poly", (5570, 335, 5900, 665))
    sketch.contact(("licon",), 5735, 500)
    sketch.rect("li1", (5600, 380, 5870, 620))
    sketch.rect("li1", (5600, 420, 6500, 580))

    # short the terminals above and below the gate
    sketch.contact(("licon",), 5200, 200)
    sketch.contact(("licon",), 5200, 800)
    sketch.rect("li1", (5100, 60, 5300, 940))


def draw_pair(sketch, fault=None, cover="met2"):
    """Draw an nfet row dummy, A, B, B, A, dummy with its ring, and one fault if asked."""
    if fault is not None and fault not in FAULTS:
        raise ValueError(f"fault: {fault!r} is not one of {', '.join(FAULTS)}")
    roles = GATE_ROLES[:-1] if fault == "missing_dummy" else GATE_ROLES
    nets = TERMINAL_NETS[:len(roles) + 1]
    length = len(roles) * PITCH + TERMINAL_WIDTH
    sketch.rect("diff", (0, 0, length, FINGER_WIDTH))
    sketch.rect("nsdm", (-130, -130, 5530, FINGER_WIDTH + 130))

    # contact every terminal up to met1
    middle = FINGER_WIDTH // 2
    centres = [number * PITCH + TERMINAL_WIDTH // 2 for number in range(len(nets))]
    for x in centres:
        sketch.contact(("licon", "mcon"), x, middle)
        sketch.rect("li1", (x - 150, middle - 150, x + 150, middle + 150))
        sketch.rect("met1", (x - 150, middle - 150, x + 150, middle + 150))

    # run DA, the dummies' outer terminals included, to a bus below
    drains = [x for x, net in zip(centres, nets) if net == "DA"]
    if fault == "dummy_terminals_split":
        drains = drains[1:]
    for x in drains:
        sketch.rect("met1", (x - 100, -600, x + 100, middle + 150))
    sketch.rect("met1", (drains[0] - 100, -600, drains[-1] + 100, -450))

    # run S to a bus above
    sources = [x for x, net in zip(centres, nets) if net == "S"]
    for x in sources:
        sketch.rect("met1", (x - 100, middle - 150, x + 100, 1450))
    sketch.rect("met1", (sources[0] - 100, 1300, sources[-1] + 100, 1450))

    # draw each gate with its contact
    gates = [number * PITCH + TERMINAL_WIDTH for number in range(len(roles))]
    for number, (left, role) in enumerate(zip(gates, roles)):
        right = left + GATE_LENGTH
        x = left + GATE_LENGTH // 2
        if role == "dummy":
            sketch.rect("poly", (left, -1000, right, 1250))
            sketch.rect("poly", (x - 165, -1000, x + 165, -670))
            sketch.contact(("licon",), x, -835)
            sketch.rect("li1", (x - 130, -960, x + 130, -710))
            if not (fault == "dummy_gate_off_rail" and number == 0):
                sketch.rect("li1", (x - 100, -1700, x + 100, -710))
        elif role == "A":
            sketch.rect("poly", (left, -250, right, 1900))
            sketch.rect("poly", (x - 165, 1570, x + 165, 1900))
            sketch.contact(("licon",), x, 1735)
        else:
            sketch.rect("poly", (left, -450, right, 1250))

    # join the A gates in li1 above and the B gates in poly below
    a_gates = [left + GATE_LENGTH // 2 for left, role in zip(gates, roles) if role == "A"]
    sketch.rect("li1", (a_gates[0] - 150, 1600, a_gates[-1] + 150, 1870))
    b_gates = [left for left, role in zip(gates, roles) if role == "B"]
    bridge_middle = (b_gates[0] + b_gates[-1] + GATE_LENGTH) // 2
    sketch.rect("poly", (b_gates[0], -450, b_gates[-1] + GATE_LENGTH, -250))
    sketch.contact(("licon",), bridge_middle, -350)
    sketch.rect("li1", (bridge_middle - 135, -470, bridge_middle + 135, -230))

    # add the faults that draw extra shapes
    if fault == "turned_gate":
        draw_turned_gate(sketch)
    if fault == "cover":
        sketch.rect(cover, (-200, 400, length + 200, 600))
    if fault == "cover_beside":
        sketch.rect(cover, (-200, FINGER_WIDTH, length + 200, FINGER_WIDTH + 200))
    if fault != "no_ring":
        draw_ring(sketch, fault)


def write_layout(path, groups, markers=None, labels=None, rotation=0):
    """Write one GDS file with a pair cell placed for each group.

    groups maps a group name to its fault, to (fault, layer) for a cover fault on
    another layer than met2, or to None for a clean pair. Each pair sits in its
    own cell and is placed in TOP. markers and labels default to the standard box
    and one label per group, given in the pair's own coordinates.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for number, (name, fault) in enumerate(groups.items()):
        cell = layout.create_cell(f"PAIR_{number}")
        cover = "met2"
        if isinstance(fault, tuple):
            fault, cover = fault
        draw_pair(Sketch(layout, cell), fault, cover)

        # place the pair, and draw its marker in TOP at the same spot
        placement = db.Trans(rotation, False, PLACEMENT[0] + number * SECOND_GROUP_OFFSET, PLACEMENT[1])
        top.insert(db.CellInstArray(cell.cell_index(), placement))
        marker = Sketch(layout, top, placement)
        for box in (markers if markers is not None else [MARKER]):
            marker.rect("marker", box)
        for text, x, y in (labels if labels is not None else [(name, *LABEL)]):
            marker.label(text, x, y)
    layout.write(str(path))
    return path


# Cases by name, each a set of arguments of write_layout
CASES = {
    "clean": dict(groups={GROUP: None}),
    "clean_turned_cell": dict(groups={GROUP: None}, rotation=1),
    "turned_gate": dict(groups={GROUP: "turned_gate"}),
    "missing_dummy": dict(groups={GROUP: "missing_dummy"}),
    "missing_dummy_turned_cell": dict(groups={GROUP: "missing_dummy"}, rotation=1),
    "met2_over_diffusion": dict(groups={GROUP: "cover"}),
    "met2_beside_diffusion": dict(groups={GROUP: "cover_beside"}),
    "ring_gap": dict(groups={GROUP: "ring_gap"}),
    "met1_ring_gap": dict(groups={GROUP: "met1_gap"}),
    "dummy_gate_off_rail": dict(groups={GROUP: "dummy_gate_off_rail"}),
    "dummy_terminals_split": dict(groups={GROUP: "dummy_terminals_split"}),
    "no_ring": dict(groups={GROUP: "no_ring"}),
    "no_marker": dict(groups={GROUP: None}, markers=[], labels=[]),
    "marker_without_text": dict(groups={GROUP: None}, labels=[]),
    "marker_with_two_texts": dict(groups={GROUP: None}, labels=[(GROUP, *LABEL), ("other", 2200, 1500)]),
    "text_outside_marker": dict(groups={GROUP: None}, labels=[(GROUP, *LABEL), ("stray", -3000, 0)]),
    "marker_not_rectangular": dict(groups={GROUP: None}, markers=[MARKER, (6000, -1200, 6300, 0)]),
    "marker_without_gate": dict(
        groups={GROUP: None},
        markers=[MARKER, (-3000, -1000, -2000, 0)],
        labels=[(GROUP, *LABEL), ("empty", -2500, -500)],
    ),
    "group_name_with_dash": dict(groups={GROUP: None}, labels=[("pair-1", *LABEL)]),
    "group_name_twice": dict(groups={"first": None, "second": None}, labels=[(GROUP, *LABEL)]),
}


def write(name, path):
    """Write the case of that name to path and return path."""
    return write_layout(path, **CASES[name])
