"""Cells placed as instances and joined by routes"""

import re

from . import rules
from .drawing import DIRECTIONS, NAME, Drawing, LayoutError, Port, check_grid
from .transistor import Cell

ROTATIONS = (0, 90, 180, 270)

# routing layers from the lowest, and the cut between each and the next
ROUTING = ("li1", "met1", "met2", "met3", "met4")
CUTS = {"li1": "mcon", "met1": "via", "met2": "via2", "met3": "via3"}
CUT_SIZE = {"mcon": 170, "via": 150, "via2": 200, "via3": 200}

# enclosure of each cut by the layers below and above it, all round and on two opposite sides, in nm
ENCLOSURE = {
    ("mcon", "li1"): (0, 0), ("mcon", "met1"): (30, 60),
    ("via", "met1"): (55, 85), ("via", "met2"): (55, 85),
    ("via2", "met2"): (40, 85), ("via2", "met3"): (65, 65),
    ("via3", "met3"): (60, 90), ("via3", "met4"): (65, 65),
}

# least area of each routing layer, in nm2
AREA = {"li1": rules.LI_6_AREA, "met1": rules.MET1_6_AREA, "met2": 67600, "met3": rules.MET3_6_AREA, "met4": 240000}

# least width and space of each routing layer, in nm
WIDTH = {"li1": 170, "met1": rules.MET1_1_WIDTH, "met2": rules.MET2_1_WIDTH, "met3": rules.MET3_1_WIDTH, "met4": 300}
SPACE = {"li1": 170, "met1": rules.MET1_2_SPACE, "met2": rules.MET2_2_SPACE, "met3": rules.MET3_2_SPACE, "met4": 300}

BENDS = ("horizontal", "vertical")


class Instance:
    """A cell placed in a composition: mirrored about x, then rotated, then moved, as in GDS."""

    def __init__(self, name, cell, x, y, rotation, mirror, nets):
        self.name = name
        self.cell = cell
        self.x = x
        self.y = y
        self.rotation = rotation
        self.mirror = mirror
        self.nets = nets

    def transform(self, x, y):
        """Return a point of the cell in the composition's coordinates."""
        if self.mirror:
            y = -y
        x, y = {0: (x, y), 90: (-y, x), 180: (-x, -y), 270: (y, -x)}[self.rotation]
        return x + self.x, y + self.y

    def transform_box(self, box):
        """Return a box of the cell in the composition's coordinates."""
        corners = [self.transform(box[0], box[1]), self.transform(box[2], box[3])]
        return (min(x for x, _ in corners), min(y for _, y in corners),
                max(x for x, _ in corners), max(y for _, y in corners))

    def port(self, name):
        """Return a port of the placed cell, moved and turned with it."""
        records = self.cell.drawing.port_records
        if name not in records:
            raise LayoutError(f"port: {self.name} ({self.cell.name}) has no port {name!r}; "
                              f"it has {', '.join(sorted(records))}")
        port = records[name]
        x, y = self.transform(port.x, port.y)
        angle = DIRECTIONS[port.direction]
        if self.mirror:
            angle = -angle
        angle = (angle + self.rotation) % 360
        direction = next(key for key, value in DIRECTIONS.items() if value == angle)
        return Port(f"{self.name}.{name}", x, y, port.layer, port.width, direction)


def landing(layer, cuts):
    """Return (along, across) in nm of the least landing on a layer for the cuts that meet it.

    The one-way enclosure lies along the port and the all-round one across it, and the landing
    grows along the port until it meets the layer's area rule."""
    along = max(CUT_SIZE[cut] + 2 * ENCLOSURE[(cut, layer)][1] for cut in cuts)
    across = max(CUT_SIZE[cut] + 2 * ENCLOSURE[(cut, layer)][0] for cut in cuts)
    along, across = max(along, WIDTH[layer]), max(across, WIDTH[layer])
    if along * across <= AREA[layer]:
        along = rules.snap(AREA[layer] / across + 1)
    along += along % (2 * rules.GRID)
    across += across % (2 * rules.GRID)
    return along, across


def subcircuit_ports(netlist, name):
    """Return the port names of one subcircuit in a netlist, continuation lines joined."""
    text = re.sub(r"\n\+", " ", netlist)
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s+(.*)$", text)
    if not match:
        raise LayoutError(f"cell: the netlist of {name} holds no subcircuit {name}")
    return match[1].split()


def definitions(netlist):
    """Return [(name, text)] of the subcircuits of a netlist, each with the comment lines above it."""
    found = []
    for match in re.finditer(r"(?ims)((?:^\*[^\n]*\n)*)^\.subckt\s+(\S+).*?^\.ends[^\n]*\n?", netlist):
        found.append((match[2], match[0]))
    return found


def distance(first, second):
    """Return the gap in nm between two boxes, 0 when they touch or overlap."""
    dx = max(first[0] - second[2], second[0] - first[2], 0)
    dy = max(first[1] - second[3], second[1] - first[3], 0)
    return max(dx, dy) if min(dx, dy) == 0 else (dx * dx + dy * dy) ** 0.5


class Composition:
    """A cell made of placed cells and wires, with its own pins and a hierarchical netlist."""

    def __init__(self, name, ports, backend=None):
        self.drawing = Drawing(name, backend=backend)
        self.name = name
        self.pins = list(ports)
        if len(set(self.pins)) != len(self.pins) or not self.pins:
            raise LayoutError(f"ports: {ports!r} is not a list of distinct port names")
        self.instances = {}
        self.wires = {}

    def place(self, cell, name, nets, x=0, y=0, rotation=0, mirror=False):
        """Place a cell and tie each of its ports to a net of this composition."""
        if not isinstance(name, str) or not NAME.fullmatch(name):
            raise LayoutError(f"name: {name!r} is not an instance name")
        if name in self.instances:
            raise LayoutError(f"name: the instance name {name} is used twice")
        if rotation not in ROTATIONS:
            raise LayoutError(f"rotation: {rotation!r} is not one of {', '.join(map(str, ROTATIONS))}")
        if not isinstance(mirror, bool):
            raise LayoutError(f"mirror: {mirror!r} is not True or False")
        for label, value in (("x", x), ("y", y)):
            if not isinstance(value, int) or isinstance(value, bool) or value % rules.GRID:
                raise LayoutError(f"{label}: {value!r} is not a position in nm on the {rules.GRID} nm grid")

        # tie every port of the cell to a net
        ports = subcircuit_ports(cell.netlist, cell.name)
        if not isinstance(nets, dict):
            raise LayoutError(f"nets: {nets!r} is not a map from {cell.name}'s ports to nets")
        unknown = sorted(set(nets) - set(ports))
        if unknown:
            raise LayoutError(f"nets: {cell.name} has no port {', '.join(unknown)}")
        missing = [port for port in ports if port not in nets]
        if missing:
            raise LayoutError(f"nets: port {', '.join(missing)} of {cell.name} has no net")

        instance = Instance(name, cell, x, y, rotation, mirror, dict(nets))
        self.drawing.backend.place(self.drawing.cell, cell.drawing.cell, name, x, y, rotation, mirror)
        self.drawing.instances.append(instance)
        self.instances[name] = instance
        return instance

    def stack(self, x, y, low, high, net, horizontal=True):
        """Draw cuts and landing squares from one routing layer up to another at a point.

        A wire on the port's own layer needs no landing, since it overlaps the port's metal."""
        if low == high:
            return
        first, last = sorted((ROUTING.index(low), ROUTING.index(high)))
        for index in range(first, last + 1):
            layer = ROUTING[index]
            cuts = [CUTS[layer]] if index < last else []
            cuts += [CUTS[ROUTING[index - 1]]] if index > first else []
            along, across = landing(layer, cuts)
            half_x, half_y = (along // 2, across // 2) if horizontal else (across // 2, along // 2)
            self.wire(layer, (x - half_x, y - half_y, x + half_x, y + half_y), net)
            if index < last:
                size = CUT_SIZE[cuts[0]] // 2
                self.drawing.rect(cuts[0], (x - size, y - size, x + size, y + size))

    def wire(self, layer, box, net):
        """Draw one wire box, refusing one that comes closer than the space rule to another net's."""
        check_grid(f"{self.name} {layer}", box)
        for other, other_net in self.wires.get(layer, []):
            if other_net != net and distance(box, other) < SPACE[layer]:
                raise LayoutError(f"route: {net} on {layer} at {box} comes {distance(box, other):.0f} nm from "
                                  f"{other_net} at {other}, under the {SPACE[layer]} nm space rule")
        self.drawing.rect(layer, box)
        self.wires.setdefault(layer, []).append((box, net))

    def route(self, start, end, layer, net, width=None, bend="horizontal"):
        """Join two ports by a straight or L-shaped wire on a layer, with cut stacks at both ends.

        bend says which leg leaves the start port when the ports do not line up."""
        if layer not in ROUTING:
            raise LayoutError(f"layer: {layer!r} is not a routing layer; choose from {', '.join(ROUTING)}")
        for label, port in (("start", start), ("end", end)):
            if not isinstance(port, Port):
                raise LayoutError(f"{label}: {port!r} is not a port")
            if port.layer not in ROUTING:
                raise LayoutError(f"{label}: port {port.name} is on {port.layer}, which no cut stack reaches")
        if bend not in BENDS:
            raise LayoutError(f"bend: {bend!r} is not one of {', '.join(BENDS)}")
        width = WIDTH[layer] if width is None else width
        if not isinstance(width, int) or width < WIDTH[layer] or width % (2 * rules.GRID):
            raise LayoutError(f"width: {width!r} is not an even count of grid steps of at least {WIDTH[layer]} nm")

        # climb to the routing layer at both ends, each landing long along its port
        for port in (start, end):
            self.stack(port.x, port.y, port.layer, layer, net, port.direction in ("north", "south"))

        # run one or two legs, each reaching half a width past its corners
        if start.x == end.x or start.y == end.y:
            corners = [(start.x, start.y), (end.x, end.y)]
        elif bend == "horizontal":
            corners = [(start.x, start.y), (end.x, start.y), (end.x, end.y)]
        else:
            corners = [(start.x, start.y), (start.x, end.y), (end.x, end.y)]
        half = width // 2
        for (x0, y0), (x1, y1) in zip(corners, corners[1:]):
            if (x0, y0) != (x1, y1):
                self.wire(layer, (min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half), net)
        return corners

    def expose(self, name, port, size=None):
        """Draw a pin of this composition over a port, on the port's layer."""
        if name not in self.pins:
            raise LayoutError(f"name: {name!r} is not a port of {self.name}; its ports are {', '.join(self.pins)}")
        if port.layer not in ROUTING:
            raise LayoutError(f"port: {port.name} is on {port.layer}, which carries no pin")
        half = (size or WIDTH[port.layer]) // 2
        half -= half % rules.GRID
        self.drawing.pin(name, port.layer, (port.x - half, port.y - half, port.x + half, port.y + half),
                         port.direction)

    def cell(self, title):
        """Return the composed cell, whose netlist holds its subcells' netlists and one line for each."""
        missing = [pin for pin in self.pins if pin not in self.drawing.port_records]
        if missing:
            raise LayoutError(f"ports: {', '.join(missing)} of {self.name} has no pin drawn")

        # gather each subcell's subcircuits once, deepest first
        seen = {}
        for instance in self.instances.values():
            for name, text in definitions(instance.cell.netlist):
                if name in seen and seen[name] != text:
                    raise LayoutError(f"cell: two different netlists are named {name}")
                seen.setdefault(name, text)

        # write one instance line per placed cell
        lines = []
        for instance in self.instances.values():
            ports = subcircuit_ports(instance.cell.netlist, instance.cell.name)
            nets = " ".join(instance.nets[port] for port in ports)
            lines.append(f"X{instance.name} {nets} {instance.cell.name}")
        body = "\n".join(lines)
        top = f"* {title}\n.subckt {self.name} {' '.join(self.pins)}\n{body}\n.ends {self.name}\n"
        return Cell(self.name, self.drawing, "".join(seen.values()) + top)
