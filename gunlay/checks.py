"""Matching checks."""

import argparse
import re
import sys
from dataclasses import dataclass, field
from functools import cached_property
from pathlib import Path

import klayout.db as db

from .layers import layer_map

CHECKS = ("orientation", "dummies", "metal_over_pair", "guard_ring")
COVER_LAYERS = ("met2", "met3", "met4", "met5", "capm", "cap2m")
MIM_LAYERS = ("capm", "cap2m")
RING_LAYERS = ("tap", "li1", "met1")
GROUP_NAME = re.compile(r"[A-Za-z0-9_]+")

# Conductors from poly up to met5, with diff and tap joining through licon
STACK = ("poly", "licon", "li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4", "via4", "met5")
SOURCE_DRAIN = "source_drain"
CONTACTED = (("poly", "licon"), (SOURCE_DRAIN, "licon"), ("tap", "licon")) + tuple(zip(STACK[1:], STACK[2:]))

# MIM top plates, each with the via that lands on it and the metal above. Such
# a via joins the plate to that metal and never the metal under the plate.
TOP_PLATES = {"capm": ("via3", "met4"), "cap2m": ("via4", "met5")}

# Verdicts of one result
PASS, FAIL, SKIP = "pass", "fail", "skip"

# Kinds of group
TRANSISTOR, CAPACITOR = "transistor", "capacitor"

DIRECTIONS = {frozenset(("left", "right")): "vertical", frozenset(("bottom", "top")): "horizontal"}

# Ends of a row, which are also the sides of its gates that face source and drain
ENDS = {"vertical": ("left", "right"), "horizontal": ("bottom", "top")}


@dataclass(frozen=True)
class Result:
    """One line of the report. group is None for a failure of the whole file.

    status is PASS, FAIL or SKIP. A skip is neither a pass nor a failure.
    """

    check: str
    group: str | None
    status: str
    message: str = ""

    @property
    def passed(self):
        return self.status == PASS


class ReadError(Exception):
    """Raised when a file cannot be read as one layout."""


@dataclass
class Group:
    """One matched group. A capacitor group has units and no rows or gates."""

    name: str
    box: db.Box
    rows: list
    gates: list
    units: list = field(default_factory=list)
    kind: str = TRANSISTOR


class FlatLayout:
    """The top cell of a GDS file, flattened, with its layers as regions."""

    def __init__(self, path):
        path = Path(path)
        if not path.exists():
            raise ReadError("no such file")
        if not path.is_file():
            raise ReadError("not a file")
        layout = db.Layout()
        try:
            layout.read(str(path))
        except Exception as error:
            raise ReadError(str(error).removesuffix(" in Layout.read")) from None

        # insist on one top cell
        tops = layout.top_cells()
        if not tops:
            raise ReadError("the file holds no cell")
        if len(tops) > 1:
            names = ", ".join(sorted(cell.name for cell in tops))
            raise ReadError(f"the file holds {len(tops)} top cells ({names}), not one")
        self.top = tops[0]
        self.layout = layout
        self.dbu = layout.dbu
        self.numbers = layer_map("sky130")
        self.regions = {}

    def region(self, name):
        """Return the flattened shapes of one named layer."""
        if name not in self.regions:
            index = self.layout.find_layer(*self.numbers[name])
            self.regions[name] = db.Region() if index is None else db.Region(self.top.begin_shapes_rec(index))
        return self.regions[name]

    def texts(self, name):
        index = self.layout.find_layer(*self.numbers[name])
        return [] if index is None else list(db.Texts(self.top.begin_shapes_rec(index)).each())

    @cached_property
    def merged_diff(self):
        return self.region("diff").merged()

    @cached_property
    def gates(self):
        return (self.region("poly") & self.region("diff")).merged()

    @cached_property
    def source_drain(self):
        return (self.region("diff") - self.region("poly")).merged()

    @cached_property
    def nets(self):
        return Nets(self)

    def um(self, value):
        return f"{value * self.dbu:.4f}".rstrip("0").rstrip(".")

    def at(self, point):
        return f"({self.um(point.x)}, {self.um(point.y)})"

    def span(self, box):
        return f"({self.um(box.left)}, {self.um(box.bottom)}; {self.um(box.right)}, {self.um(box.top)})"


class Nets:
    """Nets of the flat layout, extracted once and probed by point."""

    def __init__(self, flat):
        self.extractor = db.LayoutToNetlist(flat.top.name, flat.dbu)

        # register every conductor, source and drain without the gates
        self.layers = {name: flat.region(name) for name in STACK + ("tap",) + tuple(TOP_PLATES)}
        self.layers[SOURCE_DRAIN] = flat.source_drain
        joins = list(CONTACTED)

        # split off the vias that land on a top plate
        for plate, (via, upper) in TOP_PLATES.items():
            landed = f"{via}_on_{plate}"
            self.layers[landed] = flat.region(via) & flat.region(plate)
            self.layers[via] = flat.region(via) - flat.region(plate)
            joins += [(plate, landed), (landed, upper)]
        for name, region in self.layers.items():
            self.extractor.register(region, name)
            self.extractor.connect(region)

        # join the layers through their contacts and vias
        for lower, upper in joins:
            self.extractor.connect(self.layers[lower], self.layers[upper])
        self.extractor.extract_netlist()

    def net(self, layer, polygon):
        """Return the identity of the net of a polygon on a layer, or None."""
        net = self.extractor.probe_net(self.layers[layer], interior_point(polygon))
        return None if net is None else net.cluster_id


def interior_point(polygon):
    """Return a point inside a polygon, at the middle of its largest trapezoid."""
    pieces = polygon.decompose_trapezoids()
    piece = max(pieces, key=lambda each: each.area())
    points = list(piece.each_point())
    x = sum(point.x for point in points) / len(points)
    y = sum(point.y for point in points) / len(points)
    return db.Point(round(x), round(y))


def hull(polygon):
    return db.Polygon(list(polygon.each_point_hull()))


def holes(polygon):
    return db.Region([db.Polygon(list(polygon.each_point_hole(index))) for index in range(polygon.holes())])


def loops_around(polygon, box):
    """Tell whether a polygon is a closed loop around a box.

    Cut away what lies inside the box first, so that wiring which joins the
    ring from inside does not fill its hole. What is left must hold the whole
    box in one of its holes, which a gap in the ring prevents.
    """
    outside = (db.Region(polygon) - db.Region(box)).merged()
    for piece in outside.each():
        if (db.Region(box) - holes(piece)).is_empty():
            return True
    return False


def closed_loop(region, box):
    """Return the innermost polygon of a region that loops around a box, or None."""
    loops = [polygon for polygon in region.merged().each() if loops_around(polygon, box)]
    return min(loops, key=lambda polygon: hull(polygon).area(), default=None)


def edge_side(edge):
    """Return the side of a polygon that an edge faces, or slanted."""
    if edge.dx() == 0:
        return "left" if edge.dy() > 0 else "right"
    if edge.dy() == 0:
        return "top" if edge.dx() > 0 else "bottom"
    return "slanted"


def touching(gate, source_drain):
    """Return the source and drain polygons that touch each side of a gate."""
    found = {}
    for edge in gate.each_edge():
        # probe one database unit outside the edge
        probe = db.Edges([edge]).extended_out(1)
        pieces = list(source_drain.overlapping(probe).each())
        if pieces:
            found.setdefault(edge_side(edge), []).extend(pieces)
    return found


def direction(sides):
    """Return vertical, horizontal or None for the sides of a gate that diffusion touches."""
    return DIRECTIONS.get(frozenset(sides))


def describe_sides(sides):
    if not sides:
        return "no side"
    return " and ".join(sorted(sides)) + (" side" if len(sides) == 1 else " sides")


def find_groups(flat):
    """Return the readable groups of a layout and the results of the unreadable ones."""
    markers = list(flat.region("marker").merged().each())
    texts = flat.texts("marker")
    failures = []
    if not markers:
        failures.append(Result("marker", None, FAIL, "no matched-group marker"))

    # name each marker by the one text inside it
    named = []
    for polygon in markers:
        inside = [text for text in texts if polygon.inside(text.position())]
        box = polygon.bbox()
        label = inside[0].string if len(inside) == 1 else f"box{flat.span(box).replace(' ', '')}"
        if not polygon.is_box():
            failures.append(unreadable(label, f"the marker at {flat.span(box)} is not a rectangle"))
        elif not inside:
            failures.append(unreadable(label, f"the marker box at {flat.span(box)} holds no text"))
        elif len(inside) > 1:
            names = ", ".join(sorted(text.string for text in inside))
            failures.append(unreadable(label, f"the marker box at {flat.span(box)} holds {len(inside)} texts ({names})"))
        elif not GROUP_NAME.fullmatch(label):
            failures.append(unreadable(label, f"the name {label!r} is not letters, digits and underscores"))
        else:
            named.append((label, box))

    # report texts that no marker holds
    for text in texts:
        if not any(polygon.inside(text.position()) for polygon in markers):
            failures.append(unreadable(text.string, f"the text {text.string!r} at {flat.at(text.position())} lies outside every marker box"))

    # refuse a name used twice
    names = [name for name, _ in named]
    groups = []
    for name, box in named:
        if names.count(name) > 1:
            failures.append(unreadable(name, f"{names.count(name)} marker boxes carry the name {name}"))
            continue

        # take each diffusion strip that reaches into the box whole, with its gates
        rows = sorted(flat.merged_diff.overlapping(db.Region(box)).each(), key=lambda row: (row.bbox().bottom, row.bbox().left))
        gates = list(flat.gates.overlapping(db.Region(rows)).each())
        if gates:
            groups.append(Group(name, box, rows, gates))
            continue

        # take a box without gates as a capacitor group, with each capm as one unit
        units = list(flat.region("capm").merged().overlapping(db.Region(box)).each())
        if not units:
            failures.append(unreadable(name, f"the marker box at {flat.span(box)} holds no gate (poly and diff) and no MIM unit (capm)"))
            continue
        groups.append(Group(name, box, [], [], units, CAPACITOR))
    return groups, failures


def unreadable(label, reason):
    return Result("marker", label, FAIL, f"unreadable group: {reason}")


def check_orientation(flat, group):
    """Return the faults of the orientation check of one group."""
    runs = {"vertical": [], "horizontal": []}
    faults = []
    for gate in group.gates:
        sides = touching(gate, flat.source_drain)
        run = direction(sides)
        if run is None:
            faults.append(f"cannot decide the direction of the gate at {flat.at(gate.bbox().center())}: diffusion touches its {describe_sides(sides)}")
        else:
            runs[run].append(gate)

    # name a few gates of the smaller direction
    if runs["vertical"] and runs["horizontal"]:
        fewer = min(runs.values(), key=len)
        where = ", ".join(flat.at(gate.bbox().center()) for gate in fewer[:4])
        faults.insert(0, f"gates run in more than one direction: {len(runs['vertical'])} vertical, {len(runs['horizontal'])} horizontal, the fewer at {where}")
    return faults


def enclosing_tap(flat, group):
    """Return the tap ring around a group, or None when there is none.

    A closed tap loop is taken first. Failing that, the tap polygon whose extent
    holds the box is taken, so that a broken ring still gives the off rail and
    the gap is left to the guard-ring check.
    """
    taps = flat.region("tap").merged()
    ring = closed_loop(taps, group.box)
    if ring is not None:
        return ring
    around = [polygon for polygon in taps.each() if polygon.bbox().contains(group.box.p1) and polygon.bbox().contains(group.box.p2)]
    return min(around, key=lambda polygon: polygon.bbox().area(), default=None)


def check_dummies(flat, group):
    """Return the faults of the dummies check of one group."""
    ring = enclosing_tap(flat, group)
    if ring is None:
        return ["no tap ring encloses the group, so the off rail cannot be found"]
    rail = flat.nets.net("tap", ring)
    if rail is None:
        return ["the tap ring has no net, so the off rail cannot be found"]
    faults = []
    for number, row in enumerate(group.rows, 1):
        row_name = f"row {number} at {flat.at(row.bbox().p1)}"
        gates = [(gate, touching(gate, flat.source_drain)) for gate in flat.gates.overlapping(db.Region(row)).each()]
        if not gates:
            continue

        # order the gates across their one direction
        runs = {direction(sides) for _, sides in gates}
        if len(runs) != 1 or None in runs:
            faults.append(f"cannot order the gates of {row_name}, because they do not run in one direction")
            continue
        run = runs.pop()
        axis = 0 if run == "vertical" else 1
        gates.sort(key=lambda pair: (pair[0].bbox().center().x, pair[0].bbox().center().y)[axis])

        # test the first and the last gate as dummies
        for end, (gate, sides) in zip(ENDS[run], (gates[0], gates[-1])):
            where = f"the {end} end of {row_name}, gate at {flat.at(gate.bbox().center())}"
            on_rail = flat.nets.net("poly", gate) == rail
            nets = {flat.nets.net(SOURCE_DRAIN, piece) for side in ENDS[run] for piece in sides[side]}
            one_net = len(nets) == 1 and None not in nets
            if not on_rail and not one_net:
                faults.append(f"no dummy at {where}: its gate is not on the off rail and its terminals are on {len(nets)} nets")
            elif not on_rail:
                faults.append(f"dummy gate not on the off rail at {where}")
            elif not one_net:
                faults.append(f"dummy terminals on two nets at {where}")
    return faults


def check_metal_over_pair(flat, group):
    """Return the faults of the metal-over-pair check of one group."""
    diffusion = db.Region(group.rows)
    faults = []
    for name in COVER_LAYERS:
        overlap = flat.region(name) & diffusion
        if not overlap.is_empty():
            faults.append(f"{name} over the diffusion at {flat.span(overlap.bbox())}")
    return faults


def outline(units):
    """Return each unit on the outline of an array with its row and column, counted from 1.

    Rows are the distinct heights of the units' centres, from the bottom, and
    columns the distinct places across, from the left.
    """
    centres = [unit.bbox().center() for unit in units]
    rows = sorted({centre.y for centre in centres})
    columns = sorted({centre.x for centre in centres})
    found = []
    for unit, centre in sorted(zip(units, centres), key=lambda pair: (pair[1].y, pair[1].x)):
        row = rows.index(centre.y) + 1
        column = columns.index(centre.x) + 1
        if row in (1, len(rows)) or column in (1, len(columns)):
            found.append((unit, row, column))
    return found


def check_unit_dummies(flat, group):
    """Return the faults of the dummies check of one capacitor group.

    Each unit on the outline must be a dummy, with its top plate (the capm) and
    its bottom plate (the met3 under the capm) on one net.
    """
    faults = []
    for unit, row, column in outline(group.units):
        where = f"row {row}, column {column}, unit at {flat.at(unit.bbox().center())}"

        # probe the met3 at the middle of the capm for the bottom plate
        top = flat.nets.net("capm", unit)
        bottom = flat.nets.net("met3", unit)
        if top is None or bottom is None:
            missing = " and ".join(plate for plate, net in (("top", top), ("bottom", bottom)) if net is None)
            faults.append(f"no dummy unit at {where}: its {missing} plate cannot be found")
        elif top != bottom:
            faults.append(f"no dummy unit at {where}: its top and bottom plates are on two nets")
    return faults


def check_plates_over_diffusion(flat, group):
    """Return the faults of the metal-over-pair check of one capacitor group."""
    faults = []
    for name in MIM_LAYERS:
        plates = flat.region(name).merged().overlapping(db.Region(group.box))
        overlap = plates & flat.merged_diff
        if not overlap.is_empty():
            faults.append(f"{name} over diffusion at {flat.span(overlap.bbox())}")
    return faults


def check_guard_ring(flat, group):
    """Return the faults of the guard-ring check of one group."""
    return [f"no closed {name} loop around the group" for name in RING_LAYERS if closed_loop(flat.region(name), group.box) is None]


CHECK_FUNCTIONS = {
    "orientation": check_orientation,
    "dummies": check_dummies,
    "metal_over_pair": check_metal_over_pair,
    "guard_ring": check_guard_ring,
}

# Checks of a capacitor group, and the reason for each check it skips
CAPACITOR_CHECK_FUNCTIONS = {
    "dummies": check_unit_dummies,
    "metal_over_pair": check_plates_over_diffusion,
}
CAPACITOR_SKIPS = {
    "orientation": "capacitor group, no gates",
    "guard_ring": "capacitor group, no guard ring is drawn around a capacitor array",
}


def run_check(check, flat, group):
    """Run one check on one group. A crash is a failure, never a pass."""
    if group.kind == CAPACITOR and check in CAPACITOR_SKIPS:
        return Result(check, group.name, SKIP, CAPACITOR_SKIPS[check])
    functions = CAPACITOR_CHECK_FUNCTIONS if group.kind == CAPACITOR else CHECK_FUNCTIONS
    try:
        faults = functions[check](flat, group)
    except Exception as error:
        return Result(check, group.name, FAIL, f"the check crashed: {type(error).__name__}: {error}")
    return Result(check, group.name, FAIL if faults else PASS, "; ".join(faults))


def check_file(path):
    """Run the four checks on every group of one GDS file and return the results."""
    try:
        flat = FlatLayout(path)
    except ReadError as error:
        return [Result("read", None, FAIL, f"cannot read: {error}")]
    except Exception as error:
        return [Result("read", None, FAIL, f"cannot read: {type(error).__name__}: {error}")]
    try:
        groups, results = find_groups(flat)
    except Exception as error:
        return [Result("marker", None, FAIL, f"the markers cannot be read: {type(error).__name__}: {error}")]
    for group in groups:
        outcomes = [run_check(check, flat, group) for check in CHECKS]
        results += outcomes

        # fail a group whose every check was skipped, since nothing was checked
        if all(result.status == SKIP for result in outcomes):
            results.append(Result("group", group.name, FAIL, "every check was skipped, so nothing of the group was checked"))
    return results


def line(path, result):
    """Format one result as a line of the report."""
    verdict = result.status.upper()
    if result.group is None:
        return f"{verdict} {result.check}: {path}: {result.message}"
    text = f"{verdict} {result.check}: {path} {result.group}"
    return text if result.passed else f"{text}: {result.message}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gunlay.checks", description="Run the matching checks on GDS files.")
    parser.add_argument("files", nargs="+", metavar="FILE.gds", help="GDS file to check")
    options = parser.parse_args(argv)

    # report every result of every file
    counts = {PASS: 0, FAIL: 0, SKIP: 0}
    checked = set()
    for path in options.files:
        for result in check_file(path):
            print(line(path, result), flush=True)
            counts[result.status] += 1
            if result.check in CHECKS and result.status == PASS:
                checked.add(path)

    # exit with 1 unless each file passed a check and nothing failed
    print(f"matching checks: {counts[PASS]} passed, {counts[FAIL]} failed, {counts[SKIP]} skipped", flush=True)
    return 0 if counts[FAIL] == 0 and checked == set(options.files) else 1


if __name__ == "__main__":
    sys.exit(main())
