"""VCELL study against hand calculations"""

import math
import re
import statistics

import numpy
import pytest

from cim import spice, vcell
from cim.inl import CELLS

DEVICES = (vcell.NFET, vcell.PFET, vcell.MIM)

# combined models: 2 fF/um2 on a unit grown by 0.15 um each way
MIM_HAND_PF = vcell.CF_UNITS * 2.0e-3 * (10 + 0.15) ** 2

WINDOW_S = (vcell.RWL_FALL_NS - vcell.RWL_RISE_NS) * 1e-9


def test_netlist_holds_kit_devices_only():
    print("VCELL generator netlist", flush=True)
    text = vcell.netlist()
    lines = [line for line in text.split("\n") if line.strip() and not line.startswith("*")]
    assert lines[0].split() == [".subckt", "vcell", "VCELL", "IREF", "VDD", "VSS"]
    assert lines[-1].split()[0] == ".ends"

    # every element is a kit subcircuit
    for line in lines[1:-1]:
        assert line[0].upper() == "X", f"not a subcircuit: {line}"
        assert line.split()[5 if vcell.MIM not in line else 3] in DEVICES, line

    # the replica and the feed have one unit per replica unit
    assert len(re.findall(r"(?m)^Xreplica\d+ VCELL VCELL VSS VSS", text)) == vcell.SIZES["replica_units"]
    assert len(re.findall(r"(?m)^Xfeed\d+ VCELL mirror VDD VDD", text)) == vcell.SIZES["replica_units"]


def fake_output(garble=None, drop=None, repeat=None):
    """Return a run output that prints every figure, with one garbled, dropped or repeated."""
    conversions = vcell.schedule()
    values = {f"q_{label}": 5e-14 * (len(rows) + 0.1) for label, rows in conversions}
    values.update({f"i_cell{row}": 1e-6 for row in range(CELLS)})
    values.update({"i_quiet0": 1e-11, "supply": 1.6e-5, "vcell_level": 0.866, "vcell_peak": 0.873,
                   "vcell_mean": 0.870, "headroom": 0.5, "gm": 5.8e-6, "cf": 2.06e-12, "cap": 3e-13})
    lines = []
    for name, value in values.items():
        if name == drop:
            continue
        lines.append(f"{name} = {'1.2.3' if name == garble else value}")
        if name == repeat:
            lines.append(f"{name} = {value}")
    return "\n".join(lines) + "\n"


def fake_run(output):
    """Return a stand-in for spice.run that returns an output and records one CPU second."""
    def run(text, folder, timeout=1800, times=None):
        if times is not None:
            times[str(folder)] = 1.0
        return output
    return run


@pytest.mark.parametrize("fault", [
    {"drop": "q_cell3"},
    {"drop": "cf"},
    {"garble": "q_code8"},
    {"garble": "supply"},
    {"repeat": "q_idle16"},
])
def test_study_fails_on_a_bad_output(fault, monkeypatch, tmp_path):
    print(f"study on an output with {fault}", flush=True)
    monkeypatch.setattr(spice, "run", fake_run(fake_output(**fault)))
    with pytest.raises(spice.SimulationError):
        vcell.study(tmp_path, corners=["tt"], samples=0)


def test_study_reads_a_whole_output(monkeypatch, tmp_path):
    print("study on a whole output", flush=True)
    monkeypatch.setattr(spice, "run", fake_run(fake_output()))
    results = vcell.study(tmp_path, corners=["tt"], samples=0)
    assert results["tt"]["step_mv"] == pytest.approx(5e-14 / 2.07e-12 * 1e3)
    assert results["tt"]["bow_steps"] == pytest.approx(0, abs=1e-9)


def test_study_fails_on_a_dead_cell(monkeypatch, tmp_path):
    print("study on an output where cell 5 gives no charge", flush=True)
    output = re.sub(r"(?m)^q_cell5 = .*$", "q_cell5 = 5e-15", fake_output())
    monkeypatch.setattr(spice, "run", fake_run(output))
    with pytest.raises(spice.SimulationError):
        vcell.study(tmp_path, corners=["tt"], samples=0)


def test_study_fails_on_an_unknown_corner(tmp_path):
    print("study of corner nokit", flush=True)
    with pytest.raises(spice.SimulationError):
        vcell.study(tmp_path, corners=["nokit"])


@pytest.fixture(scope="module")
def long_run(tmp_path_factory):
    """Run the study deck once at tt with seed 1 and keep its VCELL, tail and threshold waveforms."""
    folder = tmp_path_factory.mktemp("vcell_long_run")
    conversions = vcell.schedule()
    text = vcell.deck(spice.corner("tt"), 1, vcell.SIZES, conversions)

    # record VCELL, the last cell's tail and its threshold on one time scale
    device = vcell.SOURCE_DEVICE
    save = f"save all {device}[vdsat]"
    assert text.count(save) == 1 and text.count(".endc") == 1
    text = text.replace(save, f"{save} {device}[vth]")
    text = text.replace(".endc", f"set wr_singlescale\nwrdata waves.txt v(vcell) v(xcell{CELLS - 1}.tail) {device}[vth]\n.endc")
    print("running the study deck at tt, seed 1, about half a minute", flush=True)
    output = spice.run(text, folder)

    found = vcell.figures(vcell.measure(output, conversions), conversions)
    waves = numpy.loadtxt(folder / "waves.txt")
    return found, waves, conversions


def at(waves, time_ns, column=1):
    """Return a waveform column at a time."""
    return float(numpy.interp(time_ns * 1e-9, waves[:, 0], waves[:, column]))


def within(value, hand, factor):
    """Return whether a value lies within a factor of its hand value."""
    return hand / factor <= value <= hand * factor


def test_long_run_bow_against_the_vcell_rise(long_run):
    # Each active cell carries gm times the mean VCELL rise over the window more
    # than alone. That grows as k squared, so the sweep sags below the endpoint
    # line by a quarter of the code-16 excess at count 8.
    found, waves, conversions = long_run
    step = found["step_mv"] * 1e-3 * vcell.CF_PF * 1e-12
    excess = CELLS * found["gm_us"] * 1e-6 * found["rise_mv"] * 1e-3 * WINDOW_S / step
    hand = excess / 4
    print(f"bow {found['bow_steps']:.4f} step, hand {hand:.4f} step", flush=True)
    assert within(found["bow_steps"], hand, 1.5)


def test_long_run_memory_against_the_drive_time_constant(long_run):
    # After the fall of a code-16 conversion VCELL sits low and decays with the
    # drive's time constant, read from two points of the waveform. Its mean over
    # the next window, times gm, is what each of the 16 cells reads low.
    found, waves, conversions = long_run
    level = found["vcell_v"]
    startup = [label for label, rows in conversions if label.startswith("start")]
    fall = vcell.start(conversions, startup[-2]) + vcell.RWL_FALL_NS
    early = at(waves, fall + 10) - level
    late = at(waves, fall + 60) - level
    tau = 50 / math.log(early / late)
    lead = vcell.PERIOD_NS + vcell.RWL_RISE_NS - vcell.RWL_FALL_NS - 10
    width = vcell.RWL_FALL_NS - vcell.RWL_RISE_NS
    mean = early * math.exp(-lead / tau) * tau / width * (1 - math.exp(-width / tau))
    step = found["step_mv"] * 1e-3 * vcell.CF_PF * 1e-12
    hand = abs(CELLS * found["gm_us"] * 1e-6 * mean * WINDOW_S / step)
    print(f"memory {found['memory_steps']:.4f} step, hand {hand:.4f} step, time constant {tau:.1f} ns", flush=True)
    assert early < 0
    assert within(found["memory_steps"], hand, 1.5)


def test_long_run_startup_against_vcell(long_run):
    # Read VCELL just before each start-up conversion's wordlines rise. A 3 %
    # current error is 0.03 / (gm / I) of VCELL.
    found, waves, conversions = long_run
    level = found["vcell_v"]
    band = 0.03 * found["i_cell_ua"] / found["gm_us"]
    startup = [label for label, rows in conversions if label.startswith("start")]
    ready = math.inf
    for label in reversed(startup):
        begin = vcell.start(conversions, label)
        if abs(at(waves, begin + vcell.RWL_RISE_NS - 1) - level) > band:
            break
        ready = (begin + vcell.COUNT_TO_NS) / 1000
    print(f"start-up {found['startup_us']:.3f} us, from VCELL {ready:.3f} us", flush=True)
    assert math.isfinite(found["startup_us"])
    assert abs(found["startup_us"] - ready) <= vcell.PERIOD_NS / 1000 + 1e-9


def test_long_run_currents_against_the_mirror(long_run):
    # IREF over the reference units, times the sink units, is the cell current.
    # The supply carries that in the sink branch and once per replica unit.
    found, waves, conversions = long_run
    sizes = vcell.SIZES
    cell = vcell.REFERENCE_UA * sizes["sink_units"] / sizes["reference_units"]
    supply = cell * (sizes["sink_units"] + sizes["replica_units"])
    step = found["i_cell_ua"] * 1e-6 * WINDOW_S / (vcell.CF_PF * 1e-12) * 1e3
    print(f"I_cell {found['i_cell_ua']:.3f} uA, hand {cell:.3f} uA", flush=True)
    print(f"supply {found['supply_ua']:.2f} uA, hand {supply:.2f} uA", flush=True)
    print(f"step {found['step_mv']:.2f} mV, hand {step:.2f} mV", flush=True)
    assert within(found["i_cell_ua"], cell, 1.1)
    assert within(found["supply_ua"], supply, 1.1)
    assert within(found["step_mv"], step, 1.1)


def test_long_run_cf_against_the_model(long_run):
    found, waves, conversions = long_run
    print(f"Cf {found['cf_pf']:.4f} pF, hand {MIM_HAND_PF:.4f} pF", flush=True)
    assert within(found["cf_pf"], MIM_HAND_PF, 1.02)


def test_long_run_cap_against_the_oxide(long_run):
    # The kit's nfet_01v8 has toxe = 4.148 nm, so Cox is 3.9 * 8.854 / 4.148
    # fF/um2. A MOS gate a little above threshold gives somewhat less.
    found, waves, conversions = long_run
    sizes = vcell.SIZES
    oxide = 3.9 * 8.854 / 4.148 * sizes["cap_width"] * sizes["cap_length"] * sizes["cap_units"] * 1e-3
    print(f"VCELL cap {found['cap_pf']:.3f} pF, full oxide {oxide:.3f} pF", flush=True)
    assert within(found["cap_pf"], oxide, 1.5)
    assert found["cap_pf"] <= oxide


def test_long_run_headroom_against_the_overdrive(long_run):
    # Take the saturation voltage as VCELL less the threshold, and the tail at
    # its lowest over the code-16 window.
    found, waves, conversions = long_run
    begin = vcell.start(conversions, f"code{CELLS}")
    span = (waves[:, 0] > (begin + 80) * 1e-9) & (waves[:, 0] < (begin + 118) * 1e-9)
    overdrive = waves[span, 1] - waves[span, 3]
    hand = float(numpy.min(waves[span, 2] - overdrive)) * 1e3
    print(f"headroom {found['headroom_mv']:.0f} mV, hand {hand:.0f} mV", flush=True)
    assert found["headroom_mv"] > 0
    assert within(found["headroom_mv"], hand, 1.5)


def test_long_run_mismatch_from_charge_and_current(long_run):
    # The cells' deviations come from their charges, and again from their
    # settled currents.
    found, waves, conversions = long_run
    charge = statistics.pstdev(found["deviations"])
    current = statistics.pstdev(found["current_deviations"])
    print(f"sigma from charge {100 * charge:.2f} %, from current {100 * current:.2f} %", flush=True)
    assert within(charge, current, 1.2)
    assert found["inl_steps"] >= found["inl_fixed_steps"]
