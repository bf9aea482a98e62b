"""Transistor generator tests."""

import re

import pytest

import time

from gunlay import LayoutError, guard_ring, pair, rules, transistor
from gunlay.backend import GdstkBackend
from gunlay.drawing import Drawing
from gunlay.guard_ring import WIDTH as RING_WIDTH
from gunlay.guard_ring import tap_reach
from gunlay.transistor import MAX_FINGERS, MAX_LENGTH, MAX_WIDTH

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
    ({"w": True}, "w"),
    ({"l": True}, "l"),
    ({"w": MAX_WIDTH / 1000 + 0.005}, "w"),
    ({"l": MAX_LENGTH / 1000 + 0.005}, "l"),
    ({"fingers": MAX_FINGERS + 1}, "fingers"),
    ({"name": "my cell"}, "name"),
    ({"name": "lib/cell"}, "name"),
    ({"name": "1cell"}, "name"),
    ({"name": "_cell"}, "name"),
    ({"name": "cell-1"}, "name"),
    ({"name": ""}, "name"),
    ({"name": 7}, "name"),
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


@pytest.mark.parametrize("width", [RING_WIDTH - rules.GRID, RING_WIDTH + 2])
def test_guard_ring_too_narrow_or_off_grid(width):
    drawing = Drawing("ring", backend=GdstkBackend())
    with pytest.raises(LayoutError, match="^width: "):
        guard_ring(drawing, (0, 0, 2000, 2000), "ptap", width=width)


def test_guard_ring_at_its_width_draws():
    drawing = Drawing("ring", backend=GdstkBackend())
    print(f"ring of {RING_WIDTH} nm", flush=True)
    guard_ring(drawing, (0, 0, 2000, 2000), "ptap", width=RING_WIDTH)


def test_guard_ring_box_too_small():
    drawing = Drawing("ring", backend=GdstkBackend())
    with pytest.raises(LayoutError, match="^inner: "):
        guard_ring(drawing, (0, 0, 320, 2000), "ntap")


# largest sizes and latch-up reach

def test_huge_width_raises_within_a_second():
    start = time.perf_counter()
    with pytest.raises(LayoutError, match="^w: "):
        transistor("nfet_01v8", 1e9, 1, backend=GdstkBackend())
    seconds = time.perf_counter() - start
    print(f"w = 1e9 raised after {seconds:.4f} s", flush=True)
    assert seconds < 1


@pytest.mark.parametrize("change", [{"w": MAX_WIDTH / 1000}, {"l": MAX_LENGTH / 1000}, {"fingers": MAX_FINGERS}],
                         ids=["w", "l", "fingers"])
def test_largest_size_draws(change):
    parameters = {"device": "nfet_01v8", "w": 0.42, "l": 0.15, "fingers": 1}
    parameters.update(change)
    print(f"drawing at the largest {change}", flush=True)
    transistor(**parameters, backend=GdstkBackend())


def test_name_of_letters_digits_and_underscores_draws():
    assert transistor("nfet_01v8", 1, 1, name="Cell_2", backend=GdstkBackend()).name == "Cell_2"


def test_pair_refuses_a_bad_name():
    with pytest.raises(LayoutError, match="^name: "):
        pair("nfet_01v8", 1, 1, name="pair 1", backend=GdstkBackend())


# widest w at each finger count and l that the ring's taps still cover
REACH = [
    ("nfet_01v8", 28.045, 1, 40),
    ("pfet_01v8", 28.045, 1, 40),
    ("nfet_01v8", 50, 14, 2),
]


@pytest.mark.parametrize("device, w, l, fingers", REACH)
def test_latch_up_reach_at_the_limit_draws(device, w, l, fingers):
    cell = transistor(device, w, l, fingers, backend=GdstkBackend())
    print(f"{cell.name} draws", flush=True)


@pytest.mark.parametrize("device, w, l, fingers", REACH)
def test_latch_up_reach_just_past_the_limit_raises(device, w, l, fingers):
    past = {"w": w + 0.005} if l < 14 else {"l": l + 1}
    parameters = {"device": device, "w": w, "l": l, "fingers": fingers, **past}
    print(f"{parameters} must raise", flush=True)
    with pytest.raises(LayoutError, match=r"^w: .*latch-up reach of LU\.2 and LU\.3"):
        transistor(**parameters, backend=GdstkBackend())


def test_tap_reach_takes_the_nearer_row_in_both_orders():
    inner = (0, 0, 40000, 10000)
    across = (RING_WIDTH - rules.LICON_1_SIZE) // 2
    wide = [(1000, 1000, 39000, 9000)]
    tall = [(1000, 1000, 9000, 39000)]
    print(f"reach over a wide box {tap_reach(wide, inner)} nm", flush=True)
    assert tap_reach(wide, inner) == 5000 + across
    assert tap_reach(tall, (0, 0, 10000, 40000)) == 5000 + across
    assert tap_reach(wide + [(100, 100, 200, 200)], inner) == tap_reach([(100, 100, 200, 200)] + wide, inner)


# port text on the label purpose

def test_port_text_sits_on_the_label_purpose(tmp_path):
    import klayout.db as db

    cell = transistor("nfet_01v8", 1, 0.5, 2, backend=GdstkBackend())
    path = tmp_path / f"{cell.name}.gds"
    cell.drawing.write(path)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    texts = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each(db.Shapes.STexts):
            texts.setdefault((info.layer, info.datatype), []).append(shape.text_string)
    print(f"texts by layer: {texts}", flush=True)
    assert sorted(texts.get((68, 5), [])) == ["B", "D", "G", "S"]
    assert (68, 16) not in texts
    pins = top.shapes(layout.layer(68, 16))
    assert pins.size() == 4
