"""Bitline study of the column"""

import pytest

from cim import bitline
from cim.bitline import BitlineError
from cim.spice import SimulationError


def report(text):
    print(f"bitline: {text}", flush=True)


# a bitline of three pieces: pin to a (100), a to b (100), a to c (200)
NETWORK = """Rw0 RBL RBL__a 100
Rw1 RBL__a RBL__b 100
Rw2 RBL__a RBL__c 200
Rw3 VSS VSS__a 5
"""


def test_drain_resistances_of_a_known_network():
    values = bitline.drain_resistances(NETWORK, "RBL", ["RBL__a", "RBL__b", "RBL__c", "RBL"])
    report(f"resistances {values}")
    assert values == pytest.approx([100, 200, 300, 0])


def test_drain_drops_add_the_shared_wiring():
    # each drain draws 1 mA: a carries 3 mA through 100 Ohm, b and c add their own legs
    drops = bitline.drain_drops(NETWORK, "RBL", ["RBL__a", "RBL__b", "RBL__c"], 1e-3)
    report(f"drops {drops}")
    assert drops == pytest.approx([0.3, 0.4, 0.5])


@pytest.mark.parametrize("text, drains, reason", [
    (NETWORK, ["RBL__d"], "not in the wiring"),
    (NETWORK.replace("Rw0 RBL RBL__a", "Rw0 RBL__x RBL__a"), ["RBL__a"], "reaches its pin"),
    (NETWORK + "Rw4 RBL__e RBL__f 10\n", ["RBL__a"], "does not reach its pin"),
    (NETWORK.replace("100\nRw1", "1OO\nRw1"), ["RBL__a"], "can't read the resistor"),
    (NETWORK.replace("200", "0"), ["RBL__a"], "holds no resistance"),
    ("", ["RBL__a"], "not in the wiring"),
])
def test_bad_networks_fail(text, drains, reason):
    report(f"a network that must fail with {reason!r}")
    with pytest.raises((BitlineError, SimulationError), match=reason):
        bitline.drain_resistances(text, "RBL", drains)


CAPACITORS = """Cw0 RBL__a VSS 1e-15
Cw1 RBL RBL_D__b 2e-15
Cw2 RBL__b xcell0_xstack_inner 3e-15
Cw3 VDD VSS 4e-15
"""


def test_wiring_sums_every_piece_of_a_net():
    assert bitline.wiring(CAPACITORS, ["RBL"]) == pytest.approx(6e-15)
    assert bitline.wiring(CAPACITORS, ["RBL"], exclude=["RBL_D"]) == pytest.approx(4e-15)
    assert bitline.wiring(CAPACITORS, ["RBL_D"]) == pytest.approx(2e-15)
    assert bitline.wiring(CAPACITORS, ["RBL", "RBL_D"]) == pytest.approx(4e-15)


@pytest.mark.parametrize("text, reason", [
    ("Cw0 RBL VSS\n", "can't read the capacitor"),
    ("Cw0 RBL VSS one\n", "can't read the capacitor"),
    ("Cw0 RBL VSS -1e-15\n", "holds no capacitance"),
    ("Cw0 RBL VSS nan\n", "holds no capacitance"),
    ("Rw0 RBL VSS 10\n", "holds no capacitor"),
])
def test_bad_capacitors_fail(text, reason):
    with pytest.raises(SimulationError, match=reason):
        bitline.wiring(text, ["RBL"])


@pytest.mark.parametrize("values", [[3.0, 1.0, 2.0], [1.0, 2.0, 3.0], [3.0, 2.0, 1.0]])
def test_spread_in_any_order(values):
    assert bitline.spread(values) == (1.0, 3.0, 2.0)


def test_spread_of_nothing_fails():
    with pytest.raises(BitlineError):
        bitline.spread([])


def stack_line(row, role):
    """Return one extracted device line of a row's stack."""
    nodes = {"data": f"RBL xcell{row}_q xcell{row}_xstack_inner",
             "access": f"xcell{row}_xstack_inner RWL[{row}] xcell{row}_xstack_tail",
             "source": f"xcell{row}_xstack_tail VCELL VSS"}[role]
    return f"X{row}{role} {nodes} VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15"


def test_stack_devices_finds_every_row():
    text = "\n".join(stack_line(row, role) for row in range(16) for role in ("data", "access", "source"))
    rows = bitline.stack_devices(text)
    assert sorted(rows) == list(range(16))
    assert rows[7]["access"][0][1] == "RWL[7]"


def test_a_missing_stack_device_fails():
    text = "\n".join(stack_line(row, role) for row in range(16) for role in ("data", "access", "source")
                     if (row, role) != (9, "source"))
    with pytest.raises(BitlineError, match=r"rows \[9\]"):
        bitline.stack_devices(text)


def test_a_garbled_device_parameter_fails():
    text = stack_line(0, "data").replace("ad=0.1", "ad=0.l")
    with pytest.raises(BitlineError, match="can't read"):
        bitline.devices(text)


@pytest.mark.parametrize("output, reason", [
    ("c_rbl = 1.9e-14\n", "printed no c_rbl_d"),
    ("c_rbl = 1.9e-14\nc_rbl_d = 1.9e-14\nc_rbl_d = 1.8e-14\n", "2 times"),
    ("c_rbl = 1.9e-14\nc_rbl_d = nan\n", "not a number"),
    ("c_rbl = 0\nc_rbl_d = 1.9e-14\n", "not a capacitance"),
])
def test_bad_run_output_fails(output, reason):
    with pytest.raises(BitlineError, match=reason):
        bitline.read_capacitances(output)


def parts(ratio):
    return {("RBL", "0"): (1.0, ratio, ratio), ("RBL_D", "1"): (1.0, 1.0, 1.0)}


@pytest.mark.parametrize("ratio", [1 + bitline.SUM_TOLERANCE * 1.01, 1 - bitline.SUM_TOLERANCE * 1.01, 2, 0.5])
def test_a_sum_past_the_tolerance_fails(ratio):
    report(f"a sum of parts at {ratio:.4f} of its AC figure")
    with pytest.raises(BitlineError, match="RBL with weights 0"):
        bitline.check_sums(parts(ratio))


@pytest.mark.parametrize("ratio", [1 + bitline.SUM_TOLERANCE * 0.99, 1 - bitline.SUM_TOLERANCE * 0.99])
def test_a_sum_inside_the_tolerance_passes(ratio):
    bitline.check_sums(parts(ratio))


def test_study_at_tt_adds_up(tmp_path):
    # extract the built column and compare each AC figure with its sum of parts
    report(f"running the study at tt in {tmp_path}")
    figures = bitline.study(tmp_path, ["tt"])
    found = bitline.sum_of_parts(figures, "tt")
    for (net, state), (measured, total, ratio) in sorted(found.items()):
        report(f"{net} with weights {state}: AC {measured * 1e15:.2f} fF, sum {total * 1e15:.2f} fF")
    bitline.check_sums(found)

    # a weight of 1 joins the INNER nodes to RBL only
    assert found[("RBL", "1")][0] > found[("RBL", "0")][0] + 5e-15
    assert found[("RBL_D", "1")][0] == pytest.approx(found[("RBL_D", "0")][0], rel=1e-3)

    # every row's own wiring is the same drawing
    rows = figures["rows"]
    for key in ("inner", "tail", "rbl"):
        least, greatest, width = bitline.spread([row[key] for row in rows])
        assert width <= 0.01 * greatest, f"{key} spreads by {width:.3g} F over the rows"
