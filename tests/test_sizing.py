"""Sizing code against ngspice"""

import math
from pathlib import Path

import pytest

from cim import sizing, spice
from cim import switches

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def report(text):
    print(f"sizing: {text}", flush=True)


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    """Run the benches and the conversion transients once at tt."""
    sizes = sizing.derive()
    folder = tmp_path_factory.mktemp("sizing")
    report("running the benches and the conversions at tt")
    width = switches.SIZES["reset_width"]
    length = switches.SIZES["switch_length"]
    _, simulated = sizing.simulate_corner("tt", sizes, width, length, folder=folder)
    return sizes, sizing.predict(sizes, "tt"), simulated


# netlist

def test_committed_netlist_is_current():
    report("deriving the sizes and comparing with spice/opamp.spice")
    assert sizing.netlist(sizing.derive()) == (ROOT / "spice" / "opamp.spice").read_text()


def test_template_size_missing_fails():
    sizes = sizing.derive(compensation_units=7)
    del sizes["pair_w"]
    with pytest.raises(sizing.SizingError, match="pair_w"):
        sizing.netlist(sizes)


def test_netlist_holds_kit_devices_only():
    text = (ROOT / "spice" / "opamp.spice").read_text()
    kinds = set()
    for line in text.split("\n"):
        words = line.split()
        if words and words[0][0] in "XxRrCcLlVvIiEeGgFfHhBb":
            if words[0][0] in "Xx":
                kinds.add(next(word for word in words[1:] if word.startswith("sky130_fd_pr__")))
            else:
                kinds.add(words[0][0].upper())
    report(f"devices in the op-amp: {sorted(kinds)}")
    assert kinds == {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__cap_mim_m3_1"}


def test_start_up_margin():
    margin = sizing.check_start_up(sizing.derive(compensation_units=7))
    report(f"sinks beat the fixed loads by {margin * 1e6:.1f} uA with the summing nodes low")
    assert margin > 0


# predictions against ngspice at tt

def test_gain(typical):
    _, predicted, simulated = typical
    report(f"gain predicted {predicted['gain_db']:.1f} dB, simulated {simulated['gain_db']:.1f} dB")
    assert abs(predicted["gain_db"] - simulated["gain_db"]) < 3


def test_unity_gain_frequency(typical):
    _, predicted, simulated = typical
    ratio = predicted["unity_hz"] / simulated["unity_hz"]
    report(f"unity-gain frequency predicted {predicted['unity_hz'] / 1e6:.1f} MHz, "
           f"simulated {simulated['unity_hz'] / 1e6:.1f} MHz, ratio {ratio:.2f}")
    assert 0.75 < ratio < 1.33


def test_phase_margin_in_reset(typical):
    _, predicted, simulated = typical
    margins = simulated["design_margins"]
    simulated_reset = min(margins[(1, 1)], margins[(1, -1)])
    predicted_reset = min(predicted["margins"]["reset_differential"], predicted["margins"]["reset_common_mode"])
    report(f"reset margin predicted {predicted_reset:.1f} deg, simulated {simulated_reset:.1f} deg")
    assert abs(predicted_reset - simulated_reset) < 15


def test_noise(typical):
    _, predicted, simulated = typical
    ratio = predicted["vn_1mhz_nv"] / simulated["vn_1mhz_nv"]
    report(f"noise predicted {predicted['vn_1mhz_nv']:.2f}, simulated {simulated['vn_1mhz_nv']:.2f} nV/sqrt(Hz)")
    assert 0.75 < ratio < 1.33


def test_reset_fall_rate(typical):
    _, predicted, simulated = typical
    measured = simulated["design_conversion"]["fall_rate_v_us"]
    ratio = predicted["fall_rate_v_us"] / measured
    report(f"fall rate across Cc predicted {predicted['fall_rate_v_us']:.1f} V/us, simulated {measured:.1f} V/us")
    assert 0.67 < ratio < 1.5


def test_reset_time(typical):
    _, predicted, simulated = typical
    measured = simulated["design_conversion"]["reset_ns"]
    ratio = predicted["reset_ns"] / measured
    report(f"reset to 0.05 step predicted {predicted['reset_ns']:.1f} ns, simulated {measured:.1f} ns")
    assert 0.67 < ratio < 1.5


def test_cascode_kept_on(typical):
    _, predicted, simulated = typical
    measured = simulated["design_conversion"]["cascode_least_ua"]
    report(f"least cascode current in reset predicted {predicted['cascode_least_ua']:.1f} uA, "
           f"simulated {measured:.1f} uA")
    assert measured > 0.5 * predicted["cascode_least_ua"]


# worst-corner pick

def test_worst_picks_least_in_both_orders():
    assert sizing.worst({"tt": 60.5, "ss": 58.0}, "min") == ("ss", 58.0)
    assert sizing.worst({"ss": 58.0, "tt": 60.5}, "min") == ("ss", 58.0)


def test_worst_picks_greatest_in_both_orders():
    assert sizing.worst({"tt": 19.1, "ss": 22.9}, "max") == ("ss", 22.9)
    assert sizing.worst({"ss": 22.9, "tt": 19.1}, "max") == ("ss", 22.9)


@pytest.mark.parametrize("values", [{}, {"tt": float("nan")}, {"tt": "19.1"}, {"tt": None}, {"tt": True}])
def test_worst_refuses_a_missing_or_garbled_value(values):
    with pytest.raises(sizing.SizingError):
        sizing.worst(values, "max")


def test_worst_refuses_an_unknown_sense():
    with pytest.raises(sizing.SizingError):
        sizing.worst({"tt": 1.0}, "largest")


# checks against limits

def test_judge_just_past_a_limit():
    checks = [{"name": "gain", "source": "test", "unit": "dB", "min": 60, "values": {"tt": 59.99}}]
    misses, _ = sizing.judge(checks, set())
    assert len(misses) == 1 and "gain" in misses[0]
    checks[0]["values"] = {"tt": 60.0}
    assert sizing.judge(checks, set())[0] == []


def test_judge_holds_a_pending_miss():
    checks = [{"name": "noise", "source": "test", "unit": "nV", "max": 25, "values": {"ss": 25.01},
               "pending": "cim_column:spec:input_noise/schematic"}]
    misses, lines = sizing.judge(checks, {"cim_column:spec:input_noise/schematic"})
    assert misses == [] and lines[0][-1] == "pending"


def test_pending_list_missing_fails(tmp_path):
    with pytest.raises(sizing.SizingError):
        sizing.pending_keys(tmp_path / "pending")


# wave reading

def test_columns_garbled_fail(tmp_path):
    file = tmp_path / "wave.txt"
    file.write_text("0 1.0 0 2.0\n1e-9 1.1 1e-9 oops\n")
    with pytest.raises(sizing.SizingError, match="not all numbers"):
        sizing.read_columns(file, ["a", "b"])
    file.write_text("0 1.0 0\n")
    with pytest.raises(sizing.SizingError, match="fields"):
        sizing.read_columns(file, ["a", "b"])
    file.write_text("")
    with pytest.raises(sizing.SizingError, match="empty"):
        sizing.read_columns(file, ["a", "b"])
    with pytest.raises(sizing.SizingError, match="not written"):
        sizing.read_columns(tmp_path / "none.txt", ["a"])


def test_settle_time_small_cases():
    times = [0, 1, 2, 3, 4, 5]
    values = [0.0, 0.5, 0.9, 1.05, 0.98, 1.0]
    assert sizing.settle_time(times, values, 0, 5, 1.0, 0.03) == 3
    assert sizing.settle_time(times, values, 0, 5, 1.0, 0.2) == 1
    assert sizing.settle_time(times, values, 4, 5, 1.0, 0.03) == 0


def test_loop_printout_missing_margin_fails():
    text = "phase 1 mode 1 crossing_hz 1e7 margin_deg 60\n"
    with pytest.raises(sizing.SizingError, match="printed 1 margins"):
        sizing.margins_printed(text)


# the loop probe on a loop whose gain is known

def probe_formula():
    """Return the lines of the loop bench that combine the two probe runs."""
    lines = (ROOT / "benches" / "loop.sp").read_text().split("\n")
    first = next(i for i, line in enumerate(lines) if "let voltagereturn" in line)
    last = next(i for i, line in enumerate(lines) if "let loopgain" in line)
    return "\n".join(line.strip() for line in lines[first:last + 1])


def test_probe_on_a_known_loop(tmp_path):
    deck = (CASES / "tian_loop.sp").read_text().replace("{FORMULA}", probe_formula())
    output = spice.run(deck, tmp_path)
    for frequency in ("1k", "1meg", "100meg", "1g"):
        ratio = spice.figure(output, f"ratio_{frequency}")
        phase = spice.figure(output, f"phase_{frequency}")
        report(f"probe over the known loop gain at {frequency}Hz: magnitude {ratio:.5f}, phase {phase:.4f} deg")
        assert abs(ratio - 1) < 1e-3 and abs(phase) < 0.1


# benches against the study

@pytest.mark.parametrize("bench", ["loop", "noise"])
def test_bench_loads_follow_the_study(bench):
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    unit = sizing.CAP_UNIT_UM
    switch = f"W={switches.SIZES['reset_width']:g} L={switches.SIZES['switch_length']:g}"
    report(f"{bench}.sp: Cf of {sizing.FEEDBACK_UNITS} units, Cs of {sizing.SAMPLING_UNITS}, switches {switch}")
    assert text.count(f"cap_mim_m3_1 W={unit} L={unit} m={sizing.FEEDBACK_UNITS}") == 2
    assert text.count(f"cap_mim_m3_1 W={unit} L={unit} m={sizing.SAMPLING_UNITS}") == 2
    assert text.count(f"nfet_01v8 {switch} nf=1") == 4


def test_loop_bench_fails_when_a_margin_is_not_a_number(tmp_path):
    figure, _ = sizing.run_bench("loop", "tt", "pm_deg", folder=tmp_path, replace={
        "let margin = 180 + phase_at_crossing": "let margin = (180 + phase_at_crossing) * 1e400"})
    report(f"loop bench with infinite margins prints pm_deg = {figure}")
    assert figure < sizing.LIMITS["phase_margin"]
