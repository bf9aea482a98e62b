"""MIM array tests."""

import re

import pytest

from gunlay import LayoutError
from gunlay.backend import GdstkBackend
from gunlay.library import BLOCK_CAPACITORS
from gunlay.mim import DUMMY, common_centroid, mim_array


def centroid(grid, name):
    places = [(row, column) for row, names in enumerate(grid) for column, unit in enumerate(names) if unit == name]
    return (sum(place[0] for place in places) / len(places), sum(place[1] for place in places) / len(places))


@pytest.mark.parametrize("counts, columns", [
    ({"A": 2, "B": 2}, 2),
    ({"A": 4, "B": 4, "C": 1}, 3),
    ({"A": 2, "B": 3}, 5),
    (BLOCK_CAPACITORS, 6),
    ({"CFP": 4, "CFN": 4, "CSP": 2, "CSN": 2, "CCP": 2, "CCN": 2}, 4),
])
def test_every_capacitor_shares_the_middle(counts, columns):
    grid = common_centroid(counts, columns)
    rows = len(grid)
    print(f"{counts} on {rows} x {columns}", flush=True)
    middle = ((rows - 1) / 2, (columns - 1) / 2)
    for name, count in counts.items():
        assert sum(row.count(name) for row in grid) == count
        assert centroid(grid, name) == pytest.approx(middle)


@pytest.mark.parametrize("counts, columns, parameter", [
    ({"A": 3, "B": 3}, 2, "counts"),
    ({"A": 3, "B": 3}, 3, "counts"),
    ({"A": 2, "B": 2}, 3, "columns"),
    ({"A": 2, "B": 2}, 0, "columns"),
])
def test_bad_map_request_names_itself(counts, columns, parameter):
    with pytest.raises(LayoutError, match=rf"^{parameter}: "):
        common_centroid(counts, columns)


def test_netlist_has_one_unit_per_line_top_plate_first():
    grid = common_centroid({"A": 2, "B": 2}, 2)
    cell = mim_array(2, 3, grid, backend=GdstkBackend())
    print(f"netlist of {cell.name}", flush=True)
    assert f".subckt {cell.name} A_T A_B B_T B_B {DUMMY}" in cell.netlist
    lines = [line.split() for line in cell.netlist.splitlines() if line.startswith("X")]
    assert len(lines) == 16
    assert all(line[3] == "sky130_fd_pr__cap_mim_m3_1" and line[4:] == ["W=2", "L=3"] for line in lines)
    plates = [tuple(line[1:3]) for line in lines]
    assert plates.count((DUMMY, DUMMY)) == 12
    assert plates.count(("A_T", "A_B")) == 2 and plates.count(("B_T", "B_B")) == 2


def test_array_is_marked():
    cell = mim_array(2, 2, common_centroid({"A": 2, "B": 2}, 2), backend=GdstkBackend())
    assert "marker" in cell.drawing.shapes
    assert sorted(cell.drawing.ports) == sorted(["A_T", "A_B", "B_T", "B_B", DUMMY])


BAD = [
    ({"w": 1e9}, "w"),
    ({"l": True}, "l"),
    ({"name": "array 1"}, "name"),
    ({"w": 0.995}, "w"),
    ({"l": 0.5}, "l"),
    ({"w": "wide"}, "w"),
    ({"assignment": ()}, "assignment"),
    ({"assignment": (("A", "B"), ("A",))}, "assignment"),
    ({"assignment": (("A", "B-"),)}, "assignment"),
    ({"assignment": (("A", DUMMY),)}, "assignment"),
    ({"assignment": 5}, "assignment"),
    ({"w": 1, "assignment": (("A", "B", "C"), ("C", "B", "A"))}, "w"),
]


@pytest.mark.parametrize("change, parameter", BAD, ids=[f"{p}={c[p]!r}" for c, p in BAD])
def test_bad_parameter_names_itself(change, parameter):
    parameters = {"w": 2, "l": 2, "assignment": (("A", "B"), ("B", "A"))}
    parameters.update(change)
    print(f"bad parameter {parameter} = {change[parameter]!r}", flush=True)
    with pytest.raises(LayoutError, match=rf"^{re.escape(parameter)}: "):
        mim_array(**parameters, backend=GdstkBackend())
