"""Bitcell and column layout"""

import re

import pytest

from cim import column_layout
from cim.column_layout import BITCELL_SCHEMATIC, ROWS, STACK_SCHEMATIC, Plan, read_sizes
from gunlay.backend import GdsfactoryBackend, GdstkBackend
from gunlay.drawing import LayoutError

from layout_compare import hierarchy, labels, xor_differences


def report(text):
    print(f"column layout: {text}", flush=True)


@pytest.fixture(scope="module")
def built():
    report("drawing the stack, bitcell, dummy stack and column with gdstk")
    return column_layout.build(GdstkBackend())


@pytest.fixture(scope="module")
def plan():
    return Plan(read_sizes(STACK_SCHEMATIC.read_text(), BITCELL_SCHEMATIC.read_text()))


def device_signature(text):
    """Return the sorted (nodes, model, W, L) of the kit devices in a netlist."""
    found = []
    for name, (model, nodes, width, length) in column_layout.device_lines(text).items():
        found.append((tuple(nodes), model, width, length))
    return sorted(found)


def test_stack_is_drawn_at_the_schematic_sizes(built):
    schematic = STACK_SCHEMATIC.read_text()
    drawn = built["stack"].netlist
    report(f"stack devices: {device_signature(drawn)}")
    assert device_signature(drawn) == device_signature(schematic)


def test_sizes_follow_the_schematics(plan):
    sizes = plan.sizes
    report(f"sizes read from the schematics: {sizes}")
    assert (sizes.stack_width, sizes.data_length, sizes.access_length, sizes.source_length) == (420, 150, 150, 4500)
    assert plan.source[1] - plan.source[0] == sizes.source_length
    assert plan.stack[1] - plan.stack[0] == sizes.stack_width


def test_rows_stack_up_in_order(plan):
    levels = [plan.ptap, plan.vcell_contact, plan.rwl_contact, plan.stack, plan.q_contact, plan.n_strip,
              plan.qb_contact, plan.p_strip, plan.wwl_contact, plan.ntap]
    report(f"row levels {levels}, height {plan.height} nm")
    for lower, upper in zip(levels, levels[1:]):
        assert lower[1] < upper[0], f"{lower} does not lie below {upper}"
    assert plan.ntap[1] < plan.height
    assert plan.nwell_low > plan.n_strip[1] and plan.nwell_high > plan.ntap[1]


@pytest.mark.parametrize("edit, reason", [
    (("XSOURCE TAIL VCELL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42", "XSOURCE TAIL VCELL VSS VSS sky130_fd_pr__nfet_01v8 W=0.84"),
     "differ in width"),
    (("XDATA RBL Q INNER VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15", "XDATA RBL Q INNER VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2"),
     "differ in length"),
    (("XACCESS", "XOTHER"), "no device XACCESS"),
    (("W=0.42 L=4.5", "W=0.42"), "can't read W and L"),
    (("L=4.5", "L=4.5003"), "off the 5 nm grid"),
])
def test_sizes_the_drawing_cannot_take_are_refused(edit, reason):
    old, new = edit
    stack = STACK_SCHEMATIC.read_text()
    assert old in stack, f"the stack schematic no longer holds {old!r}"
    report(f"reading a stack with {new!r}")
    with pytest.raises(LayoutError, match=reason):
        read_sizes(stack.replace(old, new), BITCELL_SCHEMATIC.read_text())


def test_latch_lengths_must_match_the_data_gate():
    bitcell = BITCELL_SCHEMATIC.read_text()
    old = "XPULLUPQ Q QB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15"
    assert old in bitcell
    with pytest.raises(LayoutError, match="differ in length"):
        read_sizes(STACK_SCHEMATIC.read_text(), bitcell.replace(old, old.replace("L=0.15", "L=0.3")))


def test_every_row_is_the_same_drawing(built, plan):
    column = built["column"]
    instances = column.drawing.instances
    cells = [instance for instance in instances if instance.cell.name == "bitcell"]
    dummies = [instance for instance in instances if instance.cell.name == "dummy_stack"]
    report(f"{len(cells)} bitcells and {len(dummies)} dummy stacks at a pitch of {plan.height} nm")
    assert len(cells) == ROWS and len(dummies) == ROWS
    for row, (cell, dummy) in enumerate(zip(cells, dummies)):
        assert (cell.x, cell.y, cell.rotation, cell.mirror) == (0, row * plan.height, 0, False)
        assert (dummy.x, dummy.y, dummy.rotation, dummy.mirror) == (0, row * plan.height, 180, True)
        assert cell.cell is cells[0].cell and dummy.cell is dummies[0].cell


def test_dummy_bitline_mirrors_the_bitline(built, plan):
    column = built["column"]
    dummy = next(instance for instance in column.drawing.instances if instance.cell.name == "dummy_stack")
    x, _ = dummy.transform(plan.bitline, 0)
    report(f"RBL at {plan.bitline} nm and RBL_D at {x} nm")
    assert x == -plan.bitline


def test_column_netlist_ties_each_row(built):
    netlist = built["column"].netlist
    lines = re.search(r"(?ms)^\.subckt column .*?\n(.*?)^\.ends", netlist)[1].split("\n")
    cells = {line.split()[0]: line.split()[1:] for line in lines if line.startswith("XCELL")}
    dummies = [line.split()[1:] for line in lines if line.startswith("XDUMMY")]
    assert len(cells) == ROWS and len(dummies) == ROWS
    for row in range(ROWS):
        assert cells[f"XCELL{row}"] == ["RBL", f"RWL[{row}]", f"WWL[{row}]", "WBL", "WBLB", "VCELL", "VDD", "VSS",
                                        "bitcell"]
    assert all(words == ["RBL_D", "VCELL", "VDD", "VSS", "dummy_stack"] for words in dummies)
    dummy = re.search(r"(?ms)^\.subckt dummy_stack .*?\n(.*?)^\.ends", netlist)[1]
    assert dummy.split() == ["XSTACK", "RBL_D", "VSS", "VSS", "VCELL", "VSS", "stack"]


def test_column_pins_are_the_schematic_ports(built):
    schematic = (column_layout.ROOT / "spice" / "column.spice").read_text()
    header = re.search(r"(?ms)^\.subckt column (.*?)\n(?!\+)", schematic)[1]
    ports = header.replace("\n+", " ").split()
    pins = built["column"].drawing.ports
    report(f"{len(pins)} pins against {len(ports)} ports of the schematic")
    assert sorted(pins) == sorted(ports) == sorted(column_layout.COLUMN_PORTS)


def test_both_backends_draw_the_same_column(tmp_path):
    written = {}
    for backend in (GdstkBackend(), GdsfactoryBackend()):
        folder = tmp_path / backend.name
        folder.mkdir()
        report(f"drawing with {backend.name}")
        for name, cell in column_layout.build(backend).items():
            if name in ("bitcell", "column"):
                cell.drawing.write(folder / f"{name}.gds")
        written[backend.name] = folder
    for name in ("bitcell", "column"):
        first, second = (written[backend] / f"{name}.gds" for backend in ("gdstk", "gdsfactory"))
        assert xor_differences(first, second) == {}, f"{name} differs between the backends"
        assert labels(first) == labels(second)
        assert hierarchy(first) == hierarchy(second)
    report("both backends write the same bitcell and column")
