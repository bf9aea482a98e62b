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

# MIM unit array geometry in nanometres, each unit a capm square on a met3 plate
# that reaches PLATE_BELOW under it in a lip for the via2 of the bottom plate
UNIT = 3000
PLATE_AROUND = 140
PLATE_BELOW = 640
UNIT_COLUMN_PITCH = 4500
UNIT_ROW_PITCH = 5000
VIA = 200
TRUNK_WIDTH = 300
TRUNK_PITCH = 600
TOP_TRUNK_START = 450
BOTTOM_TRUNK_START = 300
BUS_WIDTH = 400
BUS_PITCH = 1000
BUS_CLEARANCE = 1500
STRAP = (-2000, -1600)
DUMMY_NET = "VSS"
CAPACITOR_GROUP = "caps"
MIM_PLACEMENT = (-30000, 10000)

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

    def contact_of(self, layer, x, y):
        """Draw one via square of one layer centred on a point."""
        half = VIA // 2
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


def unit_map(rows, columns, capacitors):
    """Return a map of (top, bottom) nets with a dummy ring and the capacitors' units inside.

    capacitors maps (row, column) to a capacitor name, or to a (top, bottom) pair
    of nets for a unit with nets of its own. Rows count from the bottom, from 0.
    """
    grid = [[(DUMMY_NET, DUMMY_NET)] * columns for _ in range(rows)]
    for (row, column), unit in capacitors.items():
        grid[row][column] = (f"{unit}_T", f"{unit}_B") if isinstance(unit, str) else unit
    return grid


# MIM arrays by name, each a unit map
MIM_ARRAYS = {
    "clean": unit_map(3, 3, {(1, 1): "C"}),
    "two_capacitors": unit_map(4, 4, {(1, 1): "A", (1, 2): "B", (2, 1): "B", (2, 2): "A"}),
    "outline_not_dummy": unit_map(3, 3, {(1, 1): "C", (0, 2): "D"}),
    "capm_over_diffusion": unit_map(3, 3, {(1, 1): "C"}),
    "via3_on_own_plate": unit_map(3, 3, {(1, 1): "C", (1, 0): ("LIFTED", DUMMY_NET)}),
    "missing_plate": unit_map(3, 3, {(1, 1): "C"}),
}


def draw_mim(sketch, name):
    """Draw a MIM unit array with met4 trunks to the top plates and met2 trunks to the lips.

    Each net has one trunk in each column where it has a unit, and its trunks
    end on a met3 bus, top nets above the array and bottom nets below. A met3
    strap left of the array joins the two buses of the dummy net.
    """
    grid = MIM_ARRAYS[name]
    rows, columns = len(grid), len(grid[0])
    array_top = (rows - 1) * UNIT_ROW_PITCH + UNIT
    lip_bottom = -PLATE_BELOW

    # order the nets, the dummy net first, so that its buses lie nearest the array
    tops = list(dict.fromkeys([DUMMY_NET] + [unit[0] for row in grid for unit in row]))
    bottoms = list(dict.fromkeys([DUMMY_NET] + [unit[1] for row in grid for unit in row]))
    top_level = {net: array_top + BUS_CLEARANCE + number * BUS_PITCH for number, net in enumerate(tops)}
    bottom_level = {net: lip_bottom - BUS_CLEARANCE - number * BUS_PITCH for number, net in enumerate(bottoms)}
    spans = {}

    for column in range(columns):
        left = column * UNIT_COLUMN_PITCH
        column_units = [(row, grid[row][column]) for row in range(rows)]
        top_nets = list(dict.fromkeys(unit[0] for _, unit in column_units))
        bottom_nets = list(dict.fromkeys(unit[1] for _, unit in column_units))
        top_x = {net: left + TOP_TRUNK_START + number * TRUNK_PITCH for number, net in enumerate(top_nets)}
        bottom_x = {net: left + BOTTOM_TRUNK_START + number * TRUNK_PITCH for number, net in enumerate(bottom_nets)}

        # draw each unit with its via3 on the capm and its via2 in the lip
        for row, (top, bottom) in column_units:
            base = row * UNIT_ROW_PITCH
            sketch.rect("capm", (left, base, left + UNIT, base + UNIT))

            # leave the bottom left unit a bare capm for the missing-plate case
            if name == "missing_plate" and (row, column) == (0, 0):
                continue
            sketch.rect("met3", (left - PLATE_AROUND, base - PLATE_BELOW, left + UNIT + PLATE_AROUND, base + UNIT + PLATE_AROUND))
            sketch.contact_of("via3", top_x[top], base + UNIT // 2)
            sketch.contact_of("via2", bottom_x[bottom], base - (PLATE_BELOW + PLATE_AROUND) // 2)

        # run each top trunk from its lowest unit up to its bus
        half = TRUNK_WIDTH // 2
        for net, x in top_x.items():
            lowest = min(row for row, unit in column_units if unit[0] == net) * UNIT_ROW_PITCH + UNIT // 2
            sketch.rect("met4", (x - half, lowest - half, x + half, top_level[net] + half))
            sketch.contact_of("via3", x, top_level[net])
            spans.setdefault(("top", net), []).append(x)

        # run each bottom trunk from its bus up to its highest lip
        for net, x in bottom_x.items():
            highest = max(row for row, unit in column_units if unit[1] == net) * UNIT_ROW_PITCH - (PLATE_BELOW + PLATE_AROUND) // 2
            sketch.rect("met2", (x - half, bottom_level[net] - half, x + half, highest + half))
            sketch.contact_of("via2", x, bottom_level[net])
            spans.setdefault(("bottom", net), []).append(x)

    # draw the buses, the dummy net's out to the strap
    for (side, net), places in spans.items():
        level = top_level[net] if side == "top" else bottom_level[net]
        start = STRAP[0] if net == DUMMY_NET else min(places) - TRUNK_WIDTH
        sketch.rect("met3", (start, level - BUS_WIDTH // 2, max(places) + TRUNK_WIDTH, level + BUS_WIDTH // 2))
    sketch.rect("met3", (STRAP[0], bottom_level[DUMMY_NET] - BUS_WIDTH // 2, STRAP[1], top_level[DUMMY_NET] + BUS_WIDTH // 2))

    # add a diffusion strip under the middle unit
    if name == "capm_over_diffusion":
        middle = (columns // 2 * UNIT_COLUMN_PITCH, rows // 2 * UNIT_ROW_PITCH)
        sketch.rect("diff", (middle[0] + 500, middle[1] + 1000, middle[0] + 2500, middle[1] + 1400))
    return (0, 0, (columns - 1) * UNIT_COLUMN_PITCH + UNIT, array_top)


def write_layout(path, groups, markers=None, labels=None, rotation=0, mim=None):
    """Write one GDS file with a pair cell placed for each group.

    groups maps a group name to its fault, to (fault, layer) for a cover fault on
    another layer than met2, or to None for a clean pair. Each pair sits in its
    own cell and is placed in TOP. markers and labels default to the standard box
    and one label per group, given in the pair's own coordinates. mim names a
    MIM array of MIM_ARRAYS to place beside the pairs, marked as the group caps.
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

    # place the MIM array, and mark its capm extent in TOP
    if mim is not None:
        cell = layout.create_cell("MIM")
        extent = draw_mim(Sketch(layout, cell), mim)
        placement = db.Trans(*MIM_PLACEMENT)
        top.insert(db.CellInstArray(cell.cell_index(), placement))
        marker = Sketch(layout, top, placement)
        marker.rect("marker", extent)
        marker.label(CAPACITOR_GROUP, (extent[0] + extent[2]) // 2, (extent[1] + extent[3]) // 2)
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
    "mim_clean": dict(groups={}, mim="clean"),
    "mim_two_capacitors": dict(groups={}, mim="two_capacitors"),
    "mim_outline_not_dummy": dict(groups={}, mim="outline_not_dummy"),
    "mim_capm_over_diffusion": dict(groups={}, mim="capm_over_diffusion"),
    "mim_via3_on_own_plate": dict(groups={}, mim="via3_on_own_plate"),
    "mim_missing_plate": dict(groups={}, mim="missing_plate"),
    "pair_beside_mim": dict(groups={GROUP: None}, mim="clean"),
}


def write(name, path):
    """Write the case of that name to path and return path."""
    return write_layout(path, **CASES[name])
