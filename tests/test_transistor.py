"""Transistor generator tests."""

import re

import pytest

from gunlay import LayoutError, guard_ring, transistor
from gunlay.backend import GdstkBackend
from gunlay.drawing import Drawing

SIZES = [
    ("nfet_01v8", 0.42, 0.15, 1, 0.42),
    ("pfet_01v8", 0.42, 0.15, 1, 0.42),
    ("nfet_01v8", 2, 0.5, 4, 8),
    ("pfet_01v8", 1, 2, 2, 2),
    ("nfet_01v8", 0.55, 0.25, 3, 1.65),
]


def device_line(netlist):
    lines = [line for line in netlist.splitlines() if line.startswith("X")]
    assert len(lines) == 1, netlist
    return lines[0]


@pytest.mark.parametrize("device, w, l, fingers, total", SIZES)
def test_netlist(device, w, l, fingers, total):
    cell = transistor(device, w, l, fingers, backend=GdstkBackend())
    print(f"netlist of {cell.name}", flush=True)
    assert f".subckt {cell.name} D G S B" in cell.netlist
    fields = device_line(cell.netlist).split()
    assert fields[1:5] == ["D", "G", "S", "B"]
    assert fields[5] == f"sky130_fd_pr__{device}"
    values = dict(field.split("=") for field in fields[6:])
    assert float(values["W"]) == pytest.approx(total)
    assert float(values["L"]) == pytest.approx(l)
    assert int(values["nf"]) == fingers


def test_cell_names_carry_the_size():
    cell = transistor("pfet_01v8", 2, 0.5, 4, gate_contacts="both", backend=GdstkBackend())
    assert cell.name == "pfet_01v8_w2_l0p5_f4_g2"


def test_ports_are_labelled():
    cell = transistor("nfet_01v8", 1, 0.15, 2, backend=GdstkBackend())
    assert sorted(cell.drawing.ports) == ["B", "D", "G", "S"]


BAD = [
    ({"fingers": 0}, "fingers"),
    ({"fingers": -2}, "fingers"),
    ({"fingers": 1.5}, "fingers"),
    ({"fingers": True}, "fingers"),
    ({"w": 0.415}, "w"),
    ({"w": 0.4213}, "w"),
    ({"w": "wide"}, "w"),
    ({"w": "inf"}, "w"),
    ({"w": "nan"}, "w"),
    ({"l": 0.145}, "l"),
    ({"l": None}, "l"),
    ({"device": "xfet_01v8"}, "device"),
    ({"gate_contacts": "left"}, "gate_contacts"),
]


@pytest.mark.parametrize("change, parameter", BAD, ids=[f"{p}={c[p]!r}" for c, p in BAD])
def test_bad_parameter_names_itself(change, parameter):
    parameters = {"device": "nfet_01v8", "w": 1, "l": 0.15, "fingers": 2}
    parameters.update(change)
    print(f"bad parameter {parameter} = {change[parameter]!r}", flush=True)
    with pytest.raises(LayoutError, match=rf"^{re.escape(parameter)}: "):
        transistor(**parameters, backend=GdstkBackend())


def test_smallest_legal_sizes_draw():
    transistor("nfet_01v8", 0.42, 0.15, 1, backend=GdstkBackend())
    transistor("pfet_01v8", 0.42, 0.15, 1, backend=GdstkBackend())


def test_guard_ring_bad_kind():
    drawing = Drawing("ring", backend=GdstkBackend())
    with pytest.raises(LayoutError, match="^kind: "):
        guard_ring(drawing, (0, 0, 2000, 2000), "xtap")


def test_guard_ring_too_narrow():
    drawing = Drawing("ring", backend=GdstkBackend())
    with pytest.raises(LayoutError, match="^width: "):
        guard_ring(drawing, (0, 0, 2000, 2000), "ptap", width=285)


def test_guard_ring_box_too_small():
    drawing = Drawing("ring", backend=GdstkBackend())
    with pytest.raises(LayoutError, match="^inner: "):
        guard_ring(drawing, (0, 0, 320, 2000), "ntap")
