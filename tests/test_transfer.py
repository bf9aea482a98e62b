"""Transfer bench post script on synthetic waveforms"""

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from cim import transfer
from cim.schedule import CELLS, PERIOD_NS, conversions, stop_ns

ROOT = Path(__file__).resolve().parent.parent

# synthetic column
STEP = 0.025
COMMON = 0.9
TAU_NS = 20.0
SUPPLY = 100e-6
VCELL = 0.6
VCELL_RISE = 0.010
VCELL_WRITE = 0.020

# settling of every conversion unless a case says otherwise
CROSSING_NS = 12.0

# residue of the decay at the end of a conversion, 78 ns after the sample edge
FLOOR = math.exp(-(PERIOD_NS - 122) / TAU_NS)


def decay(after):
    """Return a first-order decay from 1 at the sample edge to exactly 0 at the end of the conversion."""
    return (math.exp(-after / TAU_NS) - FLOOR) / (1 - FLOOR)


def kick(crossing, band=STEP / 2):
    """Return the overshoot at the sample edge that comes back inside the band at crossing ns."""
    return band / decay(crossing)


def ramp(time, rise, fall, edge=1.0):
    """Return a pulse of 1 from rise to fall, with linear edges of edge ns before rise and after fall."""
    if time <= rise - edge or time >= fall + edge:
        return 0.0
    if time < rise:
        return (time - rise + edge) / edge
    if time > fall:
        return (fall + edge - time) / edge
    return 1.0


def outputs(time, previous, held, overshoot, ringing):
    """Return OUTP and OUTN at a time in one conversion."""
    targets = (COMMON + held / 2, COMMON - held / 2)

    # leave the last held value, then reset
    if time < 5:
        return tuple(old + (COMMON - old) * time / 5 for old in previous)
    if time <= 70:
        return (COMMON, COMMON)

    # integrate to the held value plus the overshoot
    if time <= 122:
        fraction = (time - 70) / 52
        return tuple(COMMON + fraction * (target + extra - COMMON) for target, extra in zip(targets, overshoot))

    # settle, with the common mode ringing
    after = time - 122
    common = ringing * math.sin(2 * math.pi * after / 10)
    return tuple(target + extra * decay(after) + common for target, extra in zip(targets, overshoot))


def waveform(full=True, gains=None, offsets=None, overshoots=None, ringing=0.0, currents=None, step=STEP):
    """Return the wrdata text of a synthetic transfer run.

    gains holds the step of each cell in units of step, offsets adds steps to the held value of a
    labelled conversion, overshoots gives (OUTP, OUTN) in volts at the sample edge of a labelled
    conversion and currents adds supply current from 20 ns to 120 ns of a labelled conversion.
    """
    gains = gains or [1.0] * CELLS
    offsets = offsets or {}
    overshoots = overshoots or {}
    currents = currents or {}
    default = kick(CROSSING_NS)
    order = conversions(full)

    # sample 1 ns apart, 0.5 ns apart after the sample edge
    grid = sorted(set(range(123)) | {69.5} | {122 + 0.5 * index for index in range(1, 156)})
    lines = []
    previous = (COMMON, COMMON)
    for number, conversion in enumerate(order):
        code = sum(conversion.weights[row] * gains[row] for row in conversion.rows)
        held = step * (code + offsets.get(conversion.label, 0.0))
        overshoot = overshoots.get(conversion.label, (default / 2, -default / 2))
        extra = currents.get(conversion.label, 0.0)
        rise = VCELL_RISE * len(conversion.rows) / CELLS
        times = grid + [PERIOD_NS] if number == len(order) - 1 else grid
        for time in times:
            outp, outn = outputs(time, previous, held, overshoot, ringing)
            vcell = VCELL + rise * ramp(time, 72, 118, 2.0) + VCELL_WRITE * ramp(time, 12, 23, 2.0)
            supply = SUPPLY + extra * ramp(time, 20, 120)
            seconds = (number * PERIOD_NS + time) * 1e-9
            lines.append(f" {seconds:.12e} {outp:.12e} {seconds:.12e} {outn:.12e}"
                         f" {seconds:.12e} {vcell:.12e} {seconds:.12e} {-supply:.12e}")
        previous = outputs(PERIOD_NS, previous, held, overshoot, ringing)
    return "\n".join(lines) + "\n"


def analyse(tmp_path, text):
    """Write a waveform and return its figures and diagnostic lines."""
    path = tmp_path / "transfer.txt"
    path.write_text(text)
    return transfer.analyse(transfer.read_wave(path))


def run(arguments, environment=None):
    """Run the post script from the project root and return the finished process."""
    env = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    env.update(environment or {})
    return subprocess.run([sys.executable, "-m", "cim.transfer"] + [str(argument) for argument in arguments],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)


def assert_fails(tmp_path, text, message):
    """Check that the post script exits non-zero on a file, with a reason and no figure."""
    path = tmp_path / "transfer.txt"
    if text is not None:
        path.write_text(text)
    finished = run([path])
    print(f"  exit {finished.returncode}: {finished.stderr.strip()}", flush=True)
    assert finished.returncode == 1
    assert " = " not in finished.stdout
    assert message in finished.stderr


def test_clean_full_run(tmp_path):
    print("clean full run", flush=True)
    figures, notes = analyse(tmp_path, waveform())
    assert figures["step_mv"] == pytest.approx(25.0, abs=1e-6)
    assert figures["inl_steps"] == pytest.approx(0.0, abs=1e-6)
    assert figures["settle_ns"] == pytest.approx(CROSSING_NS, abs=0.01)
    assert figures["idd_ua"] == pytest.approx(100.0, abs=1e-6)
    assert figures["vcell_step_mv"] == pytest.approx(10.0, abs=1e-6)
    assert figures["vcell_memory_steps"] == pytest.approx(0.0, abs=1e-6)
    assert any(note.startswith("transfer: slowest settling in") and note.endswith("on OUTP - OUTN") for note in notes)


def test_clean_run_from_signoff_folder(tmp_path):
    print("clean full run through SIGNOFF_DIR", flush=True)
    (tmp_path / "transfer.txt").write_text(waveform())
    finished = run([], {"SIGNOFF_DIR": str(tmp_path)})
    assert finished.returncode == 0, finished.stderr
    figures = {}
    for line in finished.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    assert list(figures) == ["step_mv", "inl_steps", "inl_count", "settle_ns", "idd_ua", "vcell_step_mv",
                             "vcell_memory_steps"]
    assert figures["step_mv"] == pytest.approx(25.0, abs=1e-4)


def test_settling_just_past_half_a_step(tmp_path):
    # The samples lie 0.5 ns apart, so only the interpolated crossing exceeds 50 ns
    print("band left 50.2 ns after the edge", flush=True)
    overshoot = kick(50.2)
    figures, notes = analyse(tmp_path, waveform(overshoots={"a5": (overshoot / 2, -overshoot / 2)}))
    assert figures["settle_ns"] == pytest.approx(50.2, abs=0.01)
    assert figures["settle_ns"] > 50


def test_settling_just_inside(tmp_path):
    print("band left 49.8 ns after the edge", flush=True)
    overshoot = kick(49.8)
    figures, notes = analyse(tmp_path, waveform(overshoots={"a5": (overshoot / 2, -overshoot / 2)}))
    assert figures["settle_ns"] == pytest.approx(49.8, abs=0.01)
    assert figures["settle_ns"] < 50


def test_ringing_common_mode(tmp_path):
    print("common mode ringing 30 mV peak to peak under a clean difference", flush=True)
    figures, notes = analyse(tmp_path, waveform(ringing=0.015))
    assert figures["settle_ns"] > 50
    assert any("on OUTP" in note or "on OUTN" in note for note in notes)


@pytest.mark.parametrize("early, late, worst", [(40.0, 30.0, "a3"), (30.0, 40.0, "cell12")])
def test_settling_early_and_late(tmp_path, early, late, worst):
    print(f"settling {early} ns in a3 and {late} ns in cell12", flush=True)
    overshoots = {label: (kick(crossing) / 2, -kick(crossing) / 2)
                  for label, crossing in (("a3", early), ("cell12", late))}
    figures, notes = analyse(tmp_path, waveform(overshoots=overshoots))
    assert figures["settle_ns"] == pytest.approx(max(early, late), abs=0.01)
    assert f"transfer: slowest settling in {worst} on OUTP - OUTN" in notes


@pytest.mark.parametrize("outp, outn, worst", [(1.0, 0.5, "OUTP"), (0.5, 1.0, "OUTN")])
def test_settling_on_each_output(tmp_path, outp, outn, worst):
    # Overshoots of one sign move the common mode, so one output settles slower than the difference
    print(f"overshoot {outp} and {outn} of the 45 ns kick on OUTP and OUTN", flush=True)
    overshoot = kick(45.0)
    figures, notes = analyse(tmp_path, waveform(overshoots={"b9": (outp * overshoot, outn * overshoot)}))
    assert figures["settle_ns"] == pytest.approx(45.0, abs=0.01)
    assert f"transfer: slowest settling in b9 on {worst}" in notes


def test_warm_up_left_out(tmp_path):
    print("slow settling and large current in the warm-up only", flush=True)
    overshoot = kick(70.0)
    figures, notes = analyse(tmp_path, waveform(overshoots={"warm1": (overshoot / 2, -overshoot / 2)},
                                                currents={"warm0": 1e-3}))
    assert figures["settle_ns"] == pytest.approx(CROSSING_NS, abs=0.01)
    assert figures["idd_ua"] == pytest.approx(100.0, abs=1e-6)


@pytest.mark.parametrize("early, late, largest", [(40e-6, 20e-6, "a1"), (20e-6, 40e-6, "idle8")])
def test_supply_current_early_and_late(tmp_path, early, late, largest):
    # The extra current lasts 100 ns plus two 0.5 ns halves of its edges in a 200 ns conversion
    print(f"extra supply current {early * 1e6:.0f} uA in a1 and {late * 1e6:.0f} uA in idle8", flush=True)
    figures, notes = analyse(tmp_path, waveform(currents={"a1": early, "idle8": late}))
    assert figures["idd_ua"] == pytest.approx(100 + 40 * 101 / 200, abs=1e-6)
    assert f"transfer: largest supply current in {largest}" in notes


@pytest.mark.parametrize("code16, code8, pair", [(0.5, 0.3, "busy16 and idle16"), (0.3, 0.5, "busy8 and idle8")])
def test_memory_from_each_pair(tmp_path, code16, code8, pair):
    print(f"history shift {code16} step at code 16 and {code8} step at code 8", flush=True)
    figures, notes = analyse(tmp_path, waveform(offsets={"busy16": code16, "idle8": -code8}))
    assert figures["vcell_memory_steps"] == pytest.approx(0.5, abs=1e-6)
    assert f"transfer: largest history shift between {pair}" in notes


@pytest.mark.parametrize("sweep_a, sweep_b, count, sweep", [(0.3, 0.2, 8, "A"), (0.2, 0.3, 5, "B")])
def test_inl_from_each_sweep(tmp_path, sweep_a, sweep_b, count, sweep):
    print(f"bow {sweep_a} step at a8 and {sweep_b} step at b5", flush=True)
    figures, notes = analyse(tmp_path, waveform(offsets={"a8": sweep_a, "b5": sweep_b}))
    assert figures["inl_steps"] == pytest.approx(0.3, abs=1e-6)
    assert figures["inl_count"] == count
    assert f"transfer: worst INL on sweep {sweep} at count {count}" in notes


def test_known_bow(tmp_path):
    # Cell 0 is 0.1 step strong and the other 15 share -0.1 step. Count 8 carries an extra 0.2 step.
    # The strongest eight cells add 0.1 - 7 * 0.1 / 15 to it.
    print("extra 0.2 step at a8 with one strong cell", flush=True)
    gains = [1.1] + [1 - 0.1 / 15] * 15
    figures, notes = analyse(tmp_path, waveform(gains=gains, offsets={"a8": 0.2}))
    assert figures["step_mv"] == pytest.approx(25.0, abs=1e-6)
    assert figures["inl_steps"] == pytest.approx(0.2 + 0.1 - 7 * 0.1 / 15, abs=1e-6)
    assert figures["inl_count"] == 8


def test_short_run(tmp_path):
    print("short run of 7000 ns with a bow of 0.2 step at a8", flush=True)
    text = waveform(full=False, offsets={"a8": 0.2})
    figures, notes = analyse(tmp_path, text)
    assert "vcell_memory_steps" not in figures
    assert figures["inl_steps"] == pytest.approx(0.2, abs=1e-6)
    assert "transfer: worst INL on sweep A at count 8" in notes
    finished = run([tmp_path / "transfer.txt"])
    assert finished.returncode == 0, finished.stderr
    assert "vcell_memory_steps" not in finished.stdout
    assert "inl_steps = 0.2" in finished.stdout


def test_run_length_limits():
    print("run ends just inside and just past 1 ns from each length", flush=True)
    for full in (True, False):
        stop = stop_ns(conversions(full))
        for end in (stop - 0.9, stop + 0.9):
            assert transfer.run_order({"time": [0.0, end]})[1] is full
        for end in (stop - 1.1, stop + 1.1):
            with pytest.raises(transfer.TransferError, match="ends at"):
                transfer.run_order({"time": [0.0, end]})
    with pytest.raises(transfer.TransferError, match="starts at"):
        transfer.run_order({"time": [1.1, 7000.0]})


def test_settle_of_one_signal():
    print("settling of a linear return, none and at once", flush=True)
    times = [0.0, 10.0, 20.0, 30.0]
    assert transfer.settle(times, [1.0, 0.6, 0.2, 0.0], 0.0, 30.0, 0.5) == pytest.approx(12.5)
    assert transfer.settle(times, [-1.0, -0.6, -0.2, 0.0], 0.0, 30.0, 0.5) == pytest.approx(12.5)
    assert transfer.settle(times, [0.5, 0.2, 0.1, 0.0], 0.0, 30.0, 0.5) == 0.0
    assert transfer.settle(times, [1.0, 0.6, 0.2, 0.0], 5.0, 30.0, 0.5) == pytest.approx(7.5)


def test_held_value():
    # The difference steps from 0 to 1 across the end of a16 at 600 ns
    print("held value interpolated at the end of a conversion", flush=True)
    wave = {"time": [0.0, 599.5, 600.5, 7000.0], "difference": [0.0, 0.0, 1.0, 1.0]}
    assert transfer.held(wave, conversions(False), "a16") == pytest.approx(0.5)
    with pytest.raises(transfer.TransferError, match="outside the transient"):
        transfer.value_at(wave["time"], wave["difference"], 7000.5)


def test_missing_file(tmp_path):
    print("missing file", flush=True)
    assert_fails(tmp_path, None, "was not written")


def test_no_file_named(tmp_path):
    print("no file given and no SIGNOFF_DIR", flush=True)
    finished = run([])
    assert finished.returncode == 1
    assert "SIGNOFF_DIR" in finished.stderr


def test_empty_file(tmp_path):
    print("empty file", flush=True)
    assert_fails(tmp_path, "\n", "is empty")


def test_garbled_number(tmp_path):
    print("garbled number", flush=True)
    lines = waveform().splitlines()
    fields = lines[5000].split()
    fields[3] = "8.99e-0l"
    lines[5000] = " ".join(fields)
    assert_fails(tmp_path, "\n".join(lines), ":5001 is not all numbers")


def test_wrong_field_count(tmp_path):
    print("line with seven fields", flush=True)
    lines = waveform().splitlines()
    lines[300] = " ".join(lines[300].split()[:7])
    assert_fails(tmp_path, "\n".join(lines), ":301 holds 7 fields")


def test_not_finite(tmp_path):
    print("value that is not a number", flush=True)
    lines = waveform().splitlines()
    fields = lines[900].split()
    fields[5] = "nan"
    lines[900] = " ".join(fields)
    assert_fails(tmp_path, "\n".join(lines), ":901 holds a value that is not finite")


def test_time_not_increasing(tmp_path):
    print("two lines swapped", flush=True)
    lines = waveform().splitlines()
    lines[700], lines[701] = lines[701], lines[700]
    assert_fails(tmp_path, "\n".join(lines), ":702 is at")


def test_truncated_run(tmp_path):
    print("run that ends at 6000 ns", flush=True)
    lines = [line for line in waveform().splitlines() if float(line.split()[0]) <= 6000e-9]
    assert_fails(tmp_path, "\n".join(lines), "ends at 6000.000 ns")


def test_dead_cell(tmp_path):
    print("cell 5 gives no step", flush=True)
    gains = [1.0] * CELLS
    gains[5] = 0.0
    assert_fails(tmp_path, waveform(gains=gains), "cell step 5 is 0.0, not positive")


def test_inverted_step(tmp_path):
    print("staircase that falls", flush=True)
    assert_fails(tmp_path, waveform(step=-STEP), "not positive")
