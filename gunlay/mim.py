"""MIM capacitor unit array."""

import re

from . import rules
from .drawing import Drawing, LayoutError
from .netlist import subcircuit, um
from .transistor import MAX_WIDTH, Cell, to_nm

MODEL = "sky130_fd_pr__cap_mim_m3_1"
DUMMY = "VSS"
NAME = re.compile(r"[A-Za-z][A-Za-z0-9]*")

# cap_mim_m3_1 rules, in nm
CAPM_1_WIDTH = 1000
CAPM_3_MET3_ENCLOSURE = 140
CAPM_4_VIA3_ENCLOSURE = 140
CAPM_11_MET3_SPACE = 1340
CAPM_2B_PLATE_SPACE = 1200
VIA2 = rules.VIA2_1A_SIZE
VIA3_1_SIZE = 200
VIA3_2_SPACE = 200
VIA3_5_MET3_ENCLOSURE_ONE_WAY = 90
MET4_2_SPACE = 300
MET4_3_VIA3_ENCLOSURE = 65

# The lip puts each via2 0.205 um from its capm, past the 0.1 um of capm.8.
LIP = rules.MET3_4_VIA2_ENCLOSURE + VIA2 + rules.MET3_4_VIA2_ENCLOSURE
PLATE_BELOW = CAPM_3_MET3_ENCLOSURE + LIP
TOP_TRUNK_HALF = VIA3_1_SIZE // 2 + MET4_3_VIA3_ENCLOSURE
TOP_TRUNK_PITCH = 2 * TOP_TRUNK_HALF + MET4_2_SPACE
BOTTOM_TRUNK_HALF = VIA2 // 2 + rules.VIA2_4_MET2_ENCLOSURE
BOTTOM_TRUNK_PITCH = 2 * BOTTOM_TRUNK_HALF + rules.MET2_2_SPACE
BUS_HALF = VIA3_1_SIZE // 2 + VIA3_5_MET3_ENCLOSURE_ONE_WAY
BUS_PITCH = 2 * BUS_HALF + rules.MET3_2_SPACE
BUS_END = VIA3_1_SIZE // 2 + VIA3_5_MET3_ENCLOSURE_ONE_WAY

# Space the units so that each plate keeps 1.2 um from the next plate and each
# capm 1.34 um from unrelated met3, which includes the lip of the unit above.
COLUMN_GAP = max(CAPM_2B_PLATE_SPACE + 2 * CAPM_3_MET3_ENCLOSURE, CAPM_11_MET3_SPACE + CAPM_3_MET3_ENCLOSURE)
ROW_GAP = max(CAPM_2B_PLATE_SPACE + CAPM_3_MET3_ENCLOSURE + PLATE_BELOW, CAPM_11_MET3_SPACE + PLATE_BELOW)


def least_width(nets):
    """Return the least unit width in nm that carries the trunks of a column with this many nets.

    Every column holds the dummy ring's net as well as its capacitors', so one capacitor to a
    column needs two trunks."""
    top = 2 * CAPM_4_VIA3_ENCLOSURE + nets * 2 * TOP_TRUNK_HALF + (nets - 1) * MET4_2_SPACE
    bottom = (2 * rules.MET3_4_VIA2_ENCLOSURE + nets * VIA2 + (nets - 1) * (BOTTOM_TRUNK_PITCH - VIA2)
              - 2 * CAPM_3_MET3_ENCLOSURE)
    return max(top, bottom, CAPM_1_WIDTH)


def common_centroid(counts, columns):
    """Return a unit map with each capacitor placed in point-symmetric pairs.

    counts maps each capacitor's name to its unit count. Pairs fill the grid
    from the middle outward, and an odd unit takes the middle cell, so at most
    one count may be odd, and only on a grid with a middle cell.
    """
    total = sum(counts.values())
    if not isinstance(columns, int) or isinstance(columns, bool) or columns < 1 or total % columns:
        raise LayoutError(f"columns: {columns!r} does not divide the {total} units into full rows")
    rows = total // columns
    odd = [name for name, count in counts.items() if count % 2]
    if len(odd) > 1 or (odd and (rows * columns) % 2 == 0):
        raise LayoutError(f"counts: {', '.join(odd)} have odd counts, which a common centroid cannot place here")

    # order cells from the middle outward, each with its mirror image
    cells = sorted(
        ((row, column) for row in range(rows) for column in range(columns)),
        key=lambda cell: ((2 * cell[0] - rows + 1) ** 2 + (2 * cell[1] - columns + 1) ** 2, cell),
    )
    grid = [[None] * columns for _ in range(rows)]
    if odd:
        grid[rows // 2][columns // 2] = odd[0]
    queue = [name for name, count in counts.items() for _ in range(count // 2)]
    queue.sort(key=lambda name: (-counts[name], name))
    spread = []
    while queue:
        # deal the names round-robin so that no capacitor clusters
        for name in list(dict.fromkeys(queue)):
            spread.append(name)
            queue.remove(name)
    for row, column in cells:
        if grid[row][column] is not None:
            continue
        mirror = (rows - 1 - row, columns - 1 - column)
        name = spread.pop(0)
        grid[row][column] = name
        grid[mirror[0]][mirror[1]] = name
    return tuple(tuple(row) for row in grid)


def check_assignment(assignment):
    """Stop on a unit map that is not full rows of capacitor names."""
    try:
        rows = [tuple(row) for row in assignment]
    except TypeError:
        rows = []
    if not rows or not rows[0] or any(len(row) != len(rows[0]) for row in rows):
        raise LayoutError("assignment: give full rows of capacitor names, all of one length")
    for row in rows:
        for name in row:
            if not isinstance(name, str) or not NAME.fullmatch(name) or name == DUMMY:
                raise LayoutError(f"assignment: {name!r} is not a capacitor name of letters and digits")
    return rows


def with_dummy_ring(rows):
    """Return the map with a ring of dummy units around it."""
    columns = len(rows[0]) + 2
    return [(DUMMY,) * columns] + [(DUMMY,) + row + (DUMMY,) for row in rows] + [(DUMMY,) * columns]


def ports(rows):
    """Return the terminal nets of each capacitor by name, top plate first."""
    names = sorted({name for row in rows for name in row})
    return {name: (f"{name}_T", f"{name}_B") for name in names}


def cell_name(width, length, rows):
    size = f"w{width / 1000:g}_l{length / 1000:g}".replace(".", "p")
    return f"mim_{size}_{len(rows)}x{len(rows[0])}_" + "_".join(ports(rows)).lower()


def mim_array(w, l, assignment, name=None, backend=None):
    """Draw a cap_mim_m3_1 unit array with a ring of dummy units.

    w and l are the capm size of one unit in um. assignment holds rows of
    capacitor names, bottom row first, one name per unit. Each capacitor NAME
    has its top plate on NAME_T (capm, via3 to met4) and its bottom plate on
    NAME_B (met3), and the dummies have both plates on VSS. Each column carries
    one met4 trunk per top net and one met2 trunk per bottom net, which end on
    met3 buses above and below the array.
    """
    width = to_nm("w", w, MAX_WIDTH)
    length = to_nm("l", l, MAX_WIDTH)
    for parameter, value in (("w", width), ("l", length)):
        if value < CAPM_1_WIDTH:
            raise LayoutError(f"{parameter}: {value / 1000} um is under the {CAPM_1_WIDTH / 1000} um capm rule")
    rows = check_assignment(assignment)
    nets = ports(rows)
    name = cell_name(width, length, rows) if name is None else name
    units = with_dummy_ring(rows)
    drawing = Drawing(name, backend=backend)
    column_pitch = width + COLUMN_GAP
    row_pitch = length + ROW_GAP

    # give each column its trunks
    top_of = {name: pins[0] for name, pins in nets.items()} | {DUMMY: DUMMY}
    bottom_of = {name: pins[1] for name, pins in nets.items()} | {DUMMY: DUMMY}
    columns = []
    for index in range(len(units[0])):
        left = index * column_pitch
        names = list(dict.fromkeys(row[index] for row in units))
        tops = {top_of[n]: left + CAPM_4_VIA3_ENCLOSURE + TOP_TRUNK_HALF + k * TOP_TRUNK_PITCH for k, n in enumerate(names)}
        plate_left = left - CAPM_3_MET3_ENCLOSURE
        bottoms = {bottom_of[n]: plate_left + rules.MET3_4_VIA2_ENCLOSURE + VIA2 // 2 + k * BOTTOM_TRUNK_PITCH for k, n in enumerate(names)}
        if max(tops.values()) + TOP_TRUNK_HALF > left + width - CAPM_4_VIA3_ENCLOSURE:
            raise LayoutError(f"w: {width / 1000:g} um leaves no room for {len(names)} top-plate trunks in column "
                              f"{index}, which need units at least {least_width(len(names)) / 1000:g} um wide")
        if max(bottoms.values()) + VIA2 // 2 > plate_left + width + 2 * CAPM_3_MET3_ENCLOSURE - rules.MET3_4_VIA2_ENCLOSURE:
            raise LayoutError(f"w: {width / 1000:g} um leaves no room for {len(names)} bottom-plate trunks in column "
                              f"{index}, which need units at least {least_width(len(names)) / 1000:g} um wide")
        columns.append((tops, bottoms))

    # draw each unit with its plate, lip and contacts
    lines = []
    reach = {}
    for row_index, row in enumerate(units):
        bottom = row_index * row_pitch
        for column_index, unit in enumerate(row):
            left = column_index * column_pitch
            tops, bottoms = columns[column_index]
            top_net, bottom_net = top_of[unit], bottom_of[unit]
            drawing.rect("capm", (left, bottom, left + width, bottom + length))
            plate = CAPM_3_MET3_ENCLOSURE
            drawing.rect("met3", (left - plate, bottom - PLATE_BELOW, left + width + plate, bottom + length + plate))

            # run via3 along the top net's trunk
            x = tops[top_net]
            span = length - 2 * CAPM_4_VIA3_ENCLOSURE
            count = max(1, (span - VIA3_1_SIZE) // (VIA3_1_SIZE + VIA3_2_SPACE) + 1)
            first = bottom + CAPM_4_VIA3_ENCLOSURE + (span - count * VIA3_1_SIZE - (count - 1) * VIA3_2_SPACE) // 2
            first -= first % rules.GRID
            for k in range(count):
                y = first + k * (VIA3_1_SIZE + VIA3_2_SPACE)
                drawing.rect("via3", (x - VIA3_1_SIZE // 2, y, x + VIA3_1_SIZE // 2, y + VIA3_1_SIZE))
            low, high = reach.get(("top", column_index, top_net), (first, first))
            reach[("top", column_index, top_net)] = (min(low, first), max(high, y + VIA3_1_SIZE))

            # drop a via2 from the lip to the bottom net's trunk
            x = bottoms[bottom_net]
            y = bottom - PLATE_BELOW + rules.MET3_4_VIA2_ENCLOSURE
            drawing.rect("via2", (x - VIA2 // 2, y, x + VIA2 // 2, y + VIA2))
            low, high = reach.get(("bottom", column_index, bottom_net), (y, y + VIA2))
            reach[("bottom", column_index, bottom_net)] = (min(low, y), max(high, y + VIA2))

            # write the unit, top plate first
            number = len(lines) + 1
            lines.append(f"XC{number} {top_net} {bottom_net} {MODEL} W={um(width)} L={um(length)}")

    # place the buses clear of every capm
    array_top = (len(units) - 1) * row_pitch + length
    array_bottom = -PLATE_BELOW
    top_nets = list(dict.fromkeys(net for tops, _ in columns for net in tops))
    bottom_nets = list(dict.fromkeys(net for _, bottoms in columns for net in bottoms))
    top_level = {net: array_top + CAPM_11_MET3_SPACE + BUS_HALF + k * BUS_PITCH for k, net in enumerate(top_nets)}
    bottom_level = {net: -CAPM_11_MET3_SPACE - BUS_HALF - k * BUS_PITCH for k, net in enumerate(bottom_nets)}
    if bottom_level[bottom_nets[0]] + BUS_HALF > array_bottom - rules.MET3_2_SPACE:
        raise LayoutError("l: the bottom buses come too close to the lips")

    # run the trunks to their buses
    spans = {}
    for column_index, (tops, bottoms) in enumerate(columns):
        for net, x in tops.items():
            low, _ = reach[("top", column_index, net)]
            level = top_level[net]
            half = TOP_TRUNK_HALF
            drawing.rect("met4", (x - half, low - MET4_3_VIA3_ENCLOSURE, x + half, level + VIA3_1_SIZE // 2 + MET4_3_VIA3_ENCLOSURE))
            drawing.rect("via3", (x - VIA3_1_SIZE // 2, level - VIA3_1_SIZE // 2, x + VIA3_1_SIZE // 2, level + VIA3_1_SIZE // 2))
            start, stop = spans.get(("top", net), (x, x))
            spans[("top", net)] = (min(start, x), max(stop, x))
        for net, x in bottoms.items():
            _, high = reach[("bottom", column_index, net)]
            level = bottom_level[net]
            half = BOTTOM_TRUNK_HALF
            end = rules.VIA2_5_MET2_ENCLOSURE_ONE_WAY
            drawing.rect("met2", (x - half, level - VIA2 // 2 - end, x + half, high + end))
            drawing.rect("via2", (x - VIA2 // 2, level - VIA2 // 2, x + VIA2 // 2, level + VIA2 // 2))
            start, stop = spans.get(("bottom", net), (x, x))
            spans[("bottom", net)] = (min(start, x), max(stop, x))

    # join the dummies' two buses by a met3 strap left of the array
    strap = -CAPM_3_MET3_ENCLOSURE - CAPM_11_MET3_SPACE - rules.MET3_1_WIDTH
    for side in ("top", "bottom"):
        start, stop = spans[(side, DUMMY)]
        spans[(side, DUMMY)] = (min(start, strap + BUS_END), stop)
    drawing.rect("met3", (strap, bottom_level[DUMMY] - BUS_HALF, strap + rules.MET3_1_WIDTH, top_level[DUMMY] + BUS_HALF))

    # Draw the buses and label them. A net whose units all sit in one column has a bus as short
    # as its via landing, so widen such a bus about its middle to the met3 area rule.
    least = rules.snap(rules.MET3_6_AREA / (2 * BUS_HALF) + rules.GRID)
    for (side, net), (start, stop) in spans.items():
        level = top_level[net] if side == "top" else bottom_level[net]
        extra = max(0, least - (stop - start + 2 * BUS_END))
        extra += extra % (2 * rules.GRID)
        box = (start - BUS_END - extra // 2, level - BUS_HALF, stop + BUS_END + extra // 2, level + BUS_HALF)
        drawing.rect("met3", box)
        if side == "top" or net != DUMMY:
            drawing.pin(net, "met3", box)

    # mark the array as one matched group
    drawing.marker("caps", drawing.extent(["capm"]))

    pins = [pin for pair in nets.values() for pin in pair] + [DUMMY]
    title = f"cap_mim_m3_1 array of {width / 1000:g} x {length / 1000:g} um units, {len(rows)} x {len(rows[0])} with a dummy ring, written by gunlay"
    return Cell(name, drawing, subcircuit(name, pins, lines, title))
