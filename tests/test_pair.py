"""Common-centroid pair tests."""

import re

import pytest

from gunlay import LayoutError, pair
from gunlay.backend import GdstkBackend
from gunlay.pair import pair_row, sequences


def devices(netlist):
    return [line.split() for line in netlist.splitlines() if line.startswith("X")]


def centroid(order, letter):
    places = [index for index, unit in enumerate(order) if unit == letter]
    return sum(places) / len(places)


@pytest.mark.parametrize("pattern, units", [("ABBA", 2), ("ABBA", 4), ("ABBA", 8), ("ABBA/BAAB", 2), ("ABBA/BAAB", 4), ("ABBA/BAAB", 6)])
def test_sides_share_one_centroid(pattern, units):
    orders = sequences(pattern, units)
    print(f"{pattern} with {units} units per side: {orders}", flush=True)
    for letter in "AB":
        assert sum(order.count(letter) for order in orders) == units
    xs = {letter: sum(centroid(order, letter) * order.count(letter) for order in orders) / units for letter in "AB"}
    ys = {letter: sum(row * order.count(letter) for row, order in enumerate(orders)) / units for letter in "AB"}
    assert xs["A"] == pytest.approx(xs["B"])
    assert ys["A"] == pytest.approx(ys["B"])


def test_row_ends_in_dummies_on_the_tail():
    row = pair_row("ABBA", 1000, 500)
    print(f"columns {row.columns}", flush=True)
    assert row.gates[0].dummy and row.gates[-1].dummy
    assert [gate.net for gate in row.gates[1:-1]] == ["GA", "GA", "GB", "GB", "GB", "GB", "GA", "GA"]
    assert row.columns[:2] == ["S", "S"] and row.columns[-2:] == ["S", "S"]
    assert row.columns[2:-2] == ["DA", "S", "DB", "S", "DB", "S", "DA"]


@pytest.mark.parametrize("pattern, rows", [("ABBA", 1), ("ABBA/BAAB", 2)])
def test_netlist_holds_both_sides_and_shorted_dummies(pattern, rows):
    cell = pair("nfet_01v8", 2, 0.5, 4, pattern, backend=GdstkBackend())
    print(f"netlist of {cell.name}", flush=True)
    assert f".subckt {cell.name} DA DB GA GB S B" in cell.netlist
    lines = devices(cell.netlist)
    assert [line[1:5] for line in lines[:2]] == [["DA", "GA", "S", "B"], ["DB", "GB", "S", "B"]]
    for line in lines[:2]:
        values = dict(field.split("=") for field in line[6:])
        assert float(values["W"]) == pytest.approx(16)
        assert int(values["nf"]) == 8
    dummies = lines[2:]
    assert len(dummies) == 2 * rows
    assert all(line[1:5] == ["S", "B", "S", "B"] for line in dummies)


def test_marker_names_the_group():
    cell = pair("pfet_01v8", 1, 0.5, 2, backend=GdstkBackend())
    assert "marker" in cell.drawing.shapes
    assert sorted(cell.drawing.ports) == ["B", "DA", "DB", "GA", "GB", "S"]


BAD = [
    ({"w": 1e9}, "w"),
    ({"w": True}, "w"),
    ({"w": 30, "units": 16}, "w"),
    ({"name": "pair 1"}, "name"),
    ({"units": 3}, "units"),
    ({"units": 0}, "units"),
    ({"units": True}, "units"),
    ({"units": 2.0}, "units"),
    ({"pattern": "ABAB"}, "pattern"),
    ({"w": 0.3}, "w"),
    ({"l": 0.1}, "l"),
    ({"device": "xfet_01v8"}, "device"),
]


@pytest.mark.parametrize("change, parameter", BAD, ids=[f"{p}={c[p]!r}" for c, p in BAD])
def test_bad_parameter_names_itself(change, parameter):
    parameters = {"device": "nfet_01v8", "w": 1, "l": 0.5, "units": 2, "pattern": "ABBA"}
    parameters.update(change)
    print(f"bad parameter {parameter} = {change[parameter]!r}", flush=True)
    with pytest.raises(LayoutError, match=rf"^{re.escape(parameter)}: "):
        pair(**parameters, backend=GdstkBackend())


def test_split_pair_shares_the_second_gate_between_two_drains():
    cell = pair("nfet_01v8", 0.5, 4, units=2, pattern="ABCA", backend=GdstkBackend())
    lines = [line.split() for line in cell.netlist.split("\n") if line.startswith("XM") and not line.startswith("XMD")]
    print(f"{cell.name}: {[line[:5] for line in lines]}", flush=True)
    assert [line[:5] for line in lines] == [["XMA", "DA", "GA", "S", "B"], ["XMB", "DB", "GB", "S", "B"],
                                            ["XMC", "DC", "GB", "S", "B"]]
    assert [line[6] for line in lines] == ["W=2", "W=1", "W=1"]
    assert sorted(cell.drawing.ports) == ["B", "DA", "DB", "DC", "GA", "GB", "S"]


def test_split_pair_needs_an_even_unit_count():
    with pytest.raises(LayoutError, match="^units: "):
        pair("nfet_01v8", 0.5, 4, units=3, pattern="ABCA", backend=GdstkBackend())
