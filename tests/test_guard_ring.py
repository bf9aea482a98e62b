"""Guard ring geometry tests."""

import klayout.db as db
import pytest

from gunlay import transistor
from gunlay.backend import GdstkBackend

from layout_compare import read


def merged(path, pair):
    layout, top = read(path)
    index = layout.find_layer(*pair)
    assert index is not None, f"no {pair} in {path}"
    return db.Region(top.begin_shapes_rec(index)).merged()


@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
def test_ring_is_one_closed_loop_on_every_layer(device, tmp_path):
    cell = transistor(device, 2, 0.5, 4, backend=GdstkBackend())
    path = tmp_path / "cell.gds"
    cell.drawing.write(path)
    diff = merged(path, (65, 20))
    for name, pair in (("tap", (65, 44)), ("li1", (67, 20)), ("met1", (68, 20))):
        print(f"{device}: {name} of the ring", flush=True)
        ring = merged(path, pair)
        if name != "tap":
            ring = ring.interacting(merged(path, (65, 44)))
            ring = db.Region([polygon for polygon in ring.each() if polygon.holes() == 1])
        assert ring.count() == 1
        polygon = next(ring.each())
        assert polygon.holes() == 1
        hole = db.Region(db.Polygon(list(polygon.each_point_hole(0))))
        assert (diff - hole).is_empty()


def test_pfet_well_covers_the_ring(tmp_path):
    cell = transistor("pfet_01v8", 0.42, 0.15, backend=GdstkBackend())
    path = tmp_path / "cell.gds"
    cell.drawing.write(path)
    well = merged(path, (64, 20))
    assert (merged(path, (65, 44)) - well).is_empty()
    assert (merged(path, (65, 20)) - well).is_empty()


def test_nfet_has_no_well(tmp_path):
    cell = transistor("nfet_01v8", 0.42, 0.15, backend=GdstkBackend())
    path = tmp_path / "cell.gds"
    cell.drawing.write(path)
    layout, _ = read(path)
    assert layout.find_layer(64, 20) is None
