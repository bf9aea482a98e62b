"""Cell drawing on a backend."""

import re
from dataclasses import dataclass

from . import rules
from .backend import get_backend
from .layers import LABEL_LAYERS, PIN_LAYERS, layer_map

# cell names that SPICE, GDS and Magic all take
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


# port directions as orientations in degrees
DIRECTIONS = {"east": 0, "north": 90, "west": 180, "south": 270}


class LayoutError(ValueError):
    """Raised when a generator is given a parameter it cannot draw."""


@dataclass(frozen=True)
class Port:
    """A named point where a wire may join a cell: centre in nm, layer, width in nm, facing direction."""

    name: str
    x: int
    y: int
    layer: str
    width: int
    direction: str


def check_grid(name, box):
    """Stop on a box corner off the manufacturing grid."""
    for value in box:
        if value % rules.GRID:
            raise LayoutError(f"{name}: {box} is off the {rules.GRID} nm grid")


class Drawing:
    """One flat cell, drawn in nanometres, with its shapes kept by layer."""

    def __init__(self, name, backend=None, kit="sky130"):
        if not isinstance(name, str) or not NAME.fullmatch(name):
            raise LayoutError(f"name: {name!r} is not a cell name, a letter and then letters, digits or underscores")
        self.name = name
        self.backend = backend or get_backend()
        self.layers = layer_map(kit)
        self.cell = self.backend.new_cell(name)
        self.shapes = {}
        self.ports = []
        self.port_records = {}
        self.instances = []

    def rect(self, layer, box):
        x0, y0, x1, y1 = box
        box = (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        if box[0] == box[2] or box[1] == box[3]:
            raise LayoutError(f"{self.name}: empty {layer} box {box}")
        check_grid(f"{self.name} {layer}", box)
        self.backend.rect(self.cell, self.layers[layer], box)
        self.shapes.setdefault(layer, []).append(box)
        return box

    def pin(self, name, layer, box, direction=None):
        """Draw a pin shape on the pin purpose of a routing layer, and its text on the label purpose.

        The pin is also kept as a port at the box's centre. A box wider than tall faces north and
        a taller one east, unless a direction is given."""
        pin_layer = PIN_LAYERS[layer]
        box = self.rect(pin_layer, box)
        x = (box[0] + box[2]) // 2
        y = (box[1] + box[3]) // 2
        x -= x % rules.GRID
        y -= y % rules.GRID
        self.backend.label(self.cell, self.layers[LABEL_LAYERS[layer]], name, x, y)
        self.ports.append(name)

        # keep the first pin of a name as its port
        wide = box[2] - box[0] >= box[3] - box[1]
        direction = direction or ("north" if wide else "east")
        if direction not in DIRECTIONS:
            raise LayoutError(f"direction: {direction!r} is not one of {', '.join(DIRECTIONS)}")
        if name not in self.port_records:
            width = box[2] - box[0] if direction in ("north", "south") else box[3] - box[1]
            self.port_records[name] = Port(name, x, y, layer, width, direction)
            self.backend.port(self.cell, name, self.layers[layer], x, y, width, DIRECTIONS[direction])

    def add_port(self, name, layer, box, direction):
        """Keep a port over a box of metal, with no pin shape or text."""
        if name in self.port_records:
            raise LayoutError(f"name: the port name {name} is used twice in {self.name}")
        x = (box[0] + box[2]) // 2
        y = (box[1] + box[3]) // 2
        x -= x % rules.GRID
        y -= y % rules.GRID
        width = box[2] - box[0] if direction in ("north", "south") else box[3] - box[1]
        self.port_records[name] = Port(name, x, y, layer, width, direction)
        self.backend.port(self.cell, name, self.layers[layer], x, y, width, DIRECTIONS[direction])

    def marker(self, name, box):
        """Mark a matched group with a box and its name on the marker layer."""
        self.rect("marker", box)
        x = (box[0] + box[2]) // 2
        y = (box[1] + box[3]) // 2
        self.backend.label(self.cell, self.layers["marker"], name, x - x % rules.GRID, y - y % rules.GRID)

    def extent(self, layers):
        """Return the bounding box of the shapes on the layers given, those of placed instances included."""
        boxes = [box for layer in layers for box in self.shapes.get(layer, [])]
        for instance in self.instances:
            inner = instance.cell.drawing.extent(layers)
            if inner is not None:
                boxes.append(instance.transform_box(inner))
        if not boxes:
            return None
        return (
            min(box[0] for box in boxes),
            min(box[1] for box in boxes),
            max(box[2] for box in boxes),
            max(box[3] for box in boxes),
        )

    def write(self, path):
        self.backend.write(self.cell, str(path))
