"""GDS comparison for the tests."""

import klayout.db as db


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cells()
    if len(top) != 1:
        raise AssertionError(f"{path}: expected one top cell, found {len(top)}")
    return layout, top[0]


def xor_differences(first, second):
    """Return {(layer, datatype): area in dbu^2} of the XOR of two GDS files, empty if equal."""
    layout_a, top_a = read(first)
    layout_b, top_b = read(second)
    if layout_a.dbu != layout_b.dbu:
        return {"dbu": (layout_a.dbu, layout_b.dbu)}
    if top_a.name != top_b.name:
        return {"name": (top_a.name, top_b.name)}
    pairs = {(info.layer, info.datatype) for layout in (layout_a, layout_b) for info in (layout.get_info(i) for i in layout.layer_indexes())}
    differences = {}
    for layer, datatype in sorted(pairs):
        regions = []
        for layout, top in ((layout_a, top_a), (layout_b, top_b)):
            index = layout.find_layer(layer, datatype)
            region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
            regions.append(region)
        xor = regions[0] ^ regions[1]
        if not xor.is_empty():
            differences[(layer, datatype)] = xor.area()
    return differences


def labels(path):
    """Return the sorted labels of a GDS file as (text, layer, datatype, x, y)."""
    layout, top = read(path)
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each(db.Shapes.STexts):
            text = shape.text
            found.append((text.string, info.layer, info.datatype, text.x, text.y))
    return sorted(found)


def hierarchy(path):
    """Return the sorted cell tree of a GDS file as (parent, child, transformation) for every instance."""
    layout, top = read(path)
    found = []
    for cell in layout.each_cell():
        for instance in cell.each_inst():
            found.append((cell.name, layout.cell(instance.cell_index).name, str(instance.trans)))
    return sorted(found)
