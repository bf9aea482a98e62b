"""Cascoded mirror tests."""

import re

import pytest

from gunlay import LayoutError, mirror
from gunlay.backend import GdstkBackend
from gunlay.mirror import interleave, mirror_row, unit_order


def devices(netlist):
    return {line.split()[0]: line.split() for line in netlist.splitlines() if line.startswith("X")}


@pytest.mark.parametrize("inputs, outputs, expected", [(1, 1, "AB"), (2, 2, "ABBA"), (2, 4, "BABBAB"), (1, 3, "BABB"), (3, 1, "AABA")])
def test_unit_order(inputs, outputs, expected):
    order = unit_order(inputs, outputs)
    print(f"{inputs}:{outputs} -> {order}", flush=True)
    assert order == expected


def test_interleave_keeps_counts():
    for first in range(1, 6):
        for second in range(1, 6):
            order = interleave(first, second)
            assert (order.count("A"), order.count("B")) == (first, second)


def test_row_stacks_mirror_and_cascode():
    row = mirror_row("AB", 2000, 1000, 500, "VSS")
    print(f"columns {row.columns}", flush=True)
    assert row.columns == ["VSS", "VSS", "D1", "IN", "D1", "VSS", "D2", "OUT", "D2", "VSS", "VSS"]
    assert [gate.net for gate in row.gates] == ["VSS", "IN", "VC", "VC", "IN", "IN", "VC", "VC", "IN", "VSS"]
    assert [gate.length for gate in row.gates] == [1000, 1000, 500, 500, 1000, 1000, 500, 500, 1000, 1000]


@pytest.mark.parametrize("device, rail", [("nfet_01v8", "VSS"), ("pfet_01v8", "VDD")])
def test_netlist(device, rail):
    cell = mirror(device, 2, 1, 0.5, (1, 2), backend=GdstkBackend())
    print(f"netlist of {cell.name}", flush=True)
    assert cell.name == f"mirror_{device}_w2_l1_c0p5_u1x2"
    assert f".subckt {cell.name} IN OUT VC {rail}" in cell.netlist
    lines = devices(cell.netlist)
    assert lines["XM1"][1:5] == ["D1", "IN", rail, rail]
    assert lines["XM2"][1:5] == ["D2", "IN", rail, rail]
    assert lines["XM3"][1:5] == ["IN", "VC", "D1", rail]
    assert lines["XM4"][1:5] == ["OUT", "VC", "D2", rail]
    size = {name: dict(field.split("=") for field in line[6:]) for name, line in lines.items()}
    assert float(size["XM2"]["W"]) == pytest.approx(2 * float(size["XM1"]["W"]))
    assert size["XM3"]["L"] == "0.5" and size["XM1"]["L"] == "1"
    assert lines["XMD1"][1:5] == [rail] * 4 and lines["XMD2"][1:5] == [rail] * 4


BAD = [
    ({"w": 1e9}, "w"),
    ({"cascode_l": True}, "cascode_l"),
    ({"l": 20.005}, "l"),
    ({"name": "lib/mirror"}, "name"),
    ({"units": (0, 1)}, "units"),
    ({"units": (1,)}, "units"),
    ({"units": 2}, "units"),
    ({"units": (1, True)}, "units"),
    ({"cascode_l": 0.1}, "cascode_l"),
    ({"cascode_l": "short"}, "cascode_l"),
    ({"l": 0.1}, "l"),
    ({"w": 0.2}, "w"),
    ({"device": "xfet_01v8"}, "device"),
]


@pytest.mark.parametrize("change, parameter", BAD, ids=[f"{p}={c[p]!r}" for c, p in BAD])
def test_bad_parameter_names_itself(change, parameter):
    parameters = {"device": "nfet_01v8", "w": 2, "l": 1, "cascode_l": 0.5, "units": (1, 1)}
    parameters.update(change)
    print(f"bad parameter {parameter} = {change[parameter]!r}", flush=True)
    with pytest.raises(LayoutError, match=rf"^{re.escape(parameter)}: "):
        mirror(**parameters, backend=GdstkBackend())
