"""Drawing backends."""

import math
import os

from .layers import layer_map

NM_PER_UM = 1000.0


class GdsfactoryBackend:
    """Draws through gdsfactory components."""

    name = "gdsfactory"

    def __init__(self, kit="sky130"):
        import gdsfactory
        from gdsfactory.technology import LayerMap
        from gdsfactory.typings import Layer

        # activate a PDK that holds only the project's layer map
        layers = layer_map(kit)
        members = {name.upper(): pair for name, pair in layers.items()}
        members["__annotations__"] = {name: Layer for name in members}
        self.layer_map = type("GunlayLayers", (LayerMap,), members)
        gdsfactory.Pdk(name=f"gunlay_{kit}", layers=self.layer_map).activate()
        self.gf = gdsfactory

    def new_cell(self, name):
        # replace a cell of the same name, which gdsfactory keeps for the whole process
        layout = self.gf.kcl
        old = layout.layout.cell(name)
        if old is not None:
            layout.delete_cell(old.cell_index())
        return self.gf.Component(name)

    def rect(self, cell, layer, box):
        x0, y0, x1, y1 = (value / NM_PER_UM for value in box)
        cell.add_polygon([(x0, y0), (x1, y0), (x1, y1), (x0, y1)], layer=layer)

    def label(self, cell, layer, text, x, y):
        cell.add_label(text, position=(x / NM_PER_UM, y / NM_PER_UM), layer=layer)

    def place(self, cell, child, name, x, y, rotation, mirror):
        # mirror about x, then rotate, then move, as a GDS reference does
        reference = cell.add_ref(child, name=name)
        reference.trans = self.gf.kdb.Trans(rotation // 90, mirror, x, y)

    def port(self, cell, name, layer, x, y, width, orientation):
        # gdsfactory takes only even port widths in database units
        width -= width % 2
        cell.add_port(name=name, center=(x / NM_PER_UM, y / NM_PER_UM), width=width / NM_PER_UM,
                      orientation=orientation, layer=layer, port_type="electrical")

    def write(self, cell, path):
        cell.write_gds(path, with_metadata=False)


class GdstkBackend:
    """Draws through gdstk, the fallback."""

    name = "gdstk"

    def __init__(self, kit="sky130"):
        import gdstk

        self.gdstk = gdstk

    def new_cell(self, name):
        return self.gdstk.Cell(name)

    def rect(self, cell, layer, box):
        x0, y0, x1, y1 = (value / NM_PER_UM for value in box)
        cell.add(self.gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def label(self, cell, layer, text, x, y):
        cell.add(self.gdstk.Label(text, (x / NM_PER_UM, y / NM_PER_UM), layer=layer[0], texttype=layer[1]))

    def place(self, cell, child, name, x, y, rotation, mirror):
        cell.add(self.gdstk.Reference(child, (x / NM_PER_UM, y / NM_PER_UM), rotation=math.radians(rotation),
                                      x_reflection=mirror))

    def port(self, cell, name, layer, x, y, width, orientation):
        # GDS holds no ports, so gdstk keeps only the pin shapes and texts
        return None

    def write(self, cell, path):
        library = self.gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(cell, *cell.dependencies(True))
        library.write_gds(path)


BACKENDS = {"gdsfactory": GdsfactoryBackend, "gdstk": GdstkBackend}


def get_backend(name=None):
    """Return the backend named, or in GUNLAY_BACKEND, or the first that imports."""
    name = name or os.environ.get("GUNLAY_BACKEND", "")
    if name:
        if name not in BACKENDS:
            raise ValueError(f"backend: unknown backend {name!r}; choose from {', '.join(BACKENDS)}")
        return BACKENDS[name]()

    # fall back to gdstk when gdsfactory is missing
    try:
        return GdsfactoryBackend()
    except ImportError:
        return GdstkBackend()
