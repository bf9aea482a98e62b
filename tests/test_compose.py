"""Composition of placed cells and routes"""

import re

import pytest

from gunlay import LayoutError, transistor
from gunlay.backend import GdsfactoryBackend, GdstkBackend
from gunlay.buffer import buffer
from gunlay.compose import Composition, landing
from gunlay.drawing import Port

from layout_compare import hierarchy, labels, xor_differences

NETS = {"D": "OUT", "G": "IN", "S": "VSS", "B": "VSS"}


def report(text):
    print(f"compose: {text}", flush=True)


def small(backend=None, name="demo"):
    """Return a composition with one nfet placed, and the nfet."""
    backend = backend or GdstkBackend()
    nfet = transistor("nfet_01v8", 1, 0.5, backend=backend)
    composition = Composition(name, ["IN", "OUT", "VSS"], backend=backend)
    return composition, nfet


@pytest.mark.parametrize("rotation", [0, 90, 180, 270])
@pytest.mark.parametrize("mirror", [False, True])
def test_ports_turn_with_the_instance(rotation, mirror):
    composition, nfet = small()
    instance = composition.place(nfet, "M1", NETS, 1000, 2000, rotation, mirror)
    drain = nfet.drawing.port_records["D"]
    x, y = drain.x, -drain.y if mirror else drain.y
    expected = {0: (x, y), 90: (-y, x), 180: (-x, -y), 270: (y, -x)}[rotation]
    port = instance.port("D")
    report(f"rotation {rotation}, mirror {mirror}: D at {port.x}, {port.y} facing {port.direction}")
    assert (port.x, port.y) == (expected[0] + 1000, expected[1] + 2000)
    facing = {0: "north", 90: "west", 180: "south", 270: "east"}[rotation]
    if mirror:
        facing = {0: "south", 90: "east", 180: "north", 270: "west"}[rotation]
    assert port.direction == facing


def test_backends_write_the_same_hierarchy(tmp_path):
    paths = []
    for backend in (GdsfactoryBackend(), GdstkBackend()):
        cell = buffer(2, 0.42, 0.84, 0.15, backend=backend)
        path = tmp_path / f"{backend.name}.gds"
        cell.drawing.write(path)
        paths.append(path)
    report(f"{cell.name}: {len(hierarchy(paths[0]))} instances")
    assert hierarchy(paths[0]) == hierarchy(paths[1])
    assert any("r180" in entry[2] for entry in hierarchy(paths[0]))
    assert xor_differences(*paths) == {}
    assert labels(paths[0]) == labels(paths[1])


def test_gdsfactory_ports_follow_the_pins():
    cell = buffer(1, 1, 2, 0.5, backend=GdsfactoryBackend())
    names = sorted(port.name for port in cell.drawing.cell.ports)
    report(f"gdsfactory ports of {cell.name}: {names}")
    assert names == ["IN", "OUT", "VDD", "VSS"]
    record = cell.drawing.port_records["OUT"]
    port = cell.drawing.cell.ports["OUT"]
    assert (round(port.center[0] * 1000), round(port.center[1] * 1000)) == (record.x, record.y)


def test_netlist_holds_each_subcell_once_and_one_line_per_instance():
    cell = buffer(2, 0.42, 0.84, 0.15, backend=GdstkBackend())
    names = re.findall(r"(?m)^\.subckt (\S+)", cell.netlist)
    report(f"subcircuits {names}")
    assert names == ["nfet_01v8_w0p42_l0p15_f1", "pfet_01v8_w0p84_l0p15_f1", cell.name]
    body = cell.netlist.split(f".subckt {cell.name}")[1]
    assert "XMN0 N1 IN VSS VSS nfet_01v8_w0p42_l0p15_f1" in body
    assert "XMP1 OUT N1 VDD VDD pfet_01v8_w0p84_l0p15_f1" in body


def test_straight_and_bent_routes():
    composition, nfet = small()
    first = composition.place(nfet, "M1", NETS, 0, 0)
    second = composition.place(nfet, "M2", NETS, 8000, 0)
    straight = composition.route(first.port("D"), second.port("D"), "met2", "OUT")
    bent = composition.route(first.port("G"), Port("corner", -2000, 5000, "met2", 0, "north"), "met2", "IN",
                             bend="horizontal")
    report(f"straight {straight}, bent {bent}")
    assert len(straight) == 2 and len(bent) == 3
    assert bent[1] == (-2000, first.port("G").y)
    assert "via" in composition.drawing.shapes


def test_landings_meet_enclosure_and_area():
    for layer, cuts, size in (("met1", ["via"], (320, 260)), ("met2", ["via", "via2"], (370, 280)),
                              ("met3", ["via2", "via3"], (730, 330))):
        along, across = landing(layer, cuts)
        report(f"{layer} landing for {cuts}: {along} x {across} nm")
        assert (along, across) == size


BAD = [
    ("unknown port", lambda c, i: i.port("Q"), "port"),
    ("route on poly", lambda c, i: c.route(i.port("D"), i.port("S"), "poly", "OUT"), "layer"),
    ("port on capm", lambda c, i: c.route(Port("x", 0, 0, "capm", 0, "north"), i.port("D"), "met2", "OUT"), "start"),
    ("name used twice", lambda c, i: c.place(i.cell, "M1", NETS), "name"),
    ("rotation of 45", lambda c, i: c.place(i.cell, "M2", NETS, rotation=45), "rotation"),
    ("off the grid", lambda c, i: c.place(i.cell, "M2", NETS, x=1002), "x"),
    ("missing net", lambda c, i: c.place(i.cell, "M2", {"D": "OUT"}), "nets"),
    ("unknown net port", lambda c, i: c.place(i.cell, "M2", dict(NETS, Q="X")), "nets"),
    ("narrow wire", lambda c, i: c.route(i.port("D"), i.port("S"), "met2", "OUT", width=100), "width"),
    ("bad bend", lambda c, i: c.route(i.port("D"), i.port("G"), "met2", "OUT", bend="diagonal"), "bend"),
    ("two nets too close", lambda c, i: (c.route(i.port("D"), Port("a", 4000, i.port("D").y, "met2", 0, "north"),
                                                 "met2", "OUT"),
                                         c.route(i.port("G"), Port("b", 4000, i.port("D").y + 250, "met2", 0, "north"),
                                                 "met2", "IN", bend="vertical")), "route"),
    ("pin not a port", lambda c, i: c.expose("VDD", i.port("S")), "name"),
    ("pin left undrawn", lambda c, i: c.cell("demo"), "ports"),
]


@pytest.mark.parametrize("case, action, parameter", BAD, ids=[case for case, _, _ in BAD])
def test_bad_input_names_its_parameter(case, action, parameter):
    composition, nfet = small()
    instance = composition.place(nfet, "M1", NETS)
    report(f"{case} must raise on {parameter}")
    with pytest.raises(LayoutError, match=rf"^{parameter}: "):
        action(composition, instance)


def test_wires_of_one_net_may_touch():
    composition, nfet = small()
    instance = composition.place(nfet, "M1", NETS)
    composition.route(instance.port("D"), Port("a", 4000, instance.port("D").y, "met2", 0, "north"), "met2", "OUT")
    composition.route(Port("b", 4000, instance.port("D").y + 250, "met2", 0, "north"),
                      Port("c", 4000, instance.port("D").y, "met2", 0, "north"), "met2", "OUT")
    report("two wires of OUT 250 nm apart are drawn")


def test_bad_stage_count():
    for stages in (0, 1.5, True):
        with pytest.raises(LayoutError, match="^stages: "):
            buffer(stages, 1, 2, 0.5, backend=GdstkBackend())
