"""Pattern bench deck and its post script"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from cim import pattern, readback
from cim.schedule import CELLS, EDGE_NS, PERIOD_NS, RWL_FALL_NS, RWL_RISE_NS, stop_ns

ROOT = Path(__file__).resolve().parent.parent

# supply level that stands for {vdd} in the deck
VDD = 1.8

# synthetic column
STEP = 0.025
OFFSET = 0.004
COMMON = 0.9

# held level of the warm-up, in steps, which the step must leave out
WARM_STEPS = 3.0


def statements(path):
    """Return the lines of a deck without comments, with continuations joined."""
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+"):
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return lines


def sources():
    """Return the (time in ns, level) points of every PWL source in the pattern deck, by node."""
    waves = {}
    for line in statements(pattern.DECK):
        if "PWL(" not in line:
            continue
        node = line.split()[1]
        words = line[line.index("PWL(") + 4:line.rindex(")")].split()
        waves[node] = [(float(time.removesuffix("n")), VDD if level == "{vdd}" else float(level))
                       for time, level in zip(words[::2], words[1::2])]
    return waves


def level_at(points, time):
    """Return a PWL source's level at a time in ns."""
    for (start, first), (end, second) in zip(points, points[1:]):
        if start <= time <= end:
            return first + (second - first) * (time - start) / (end - start)
    raise ValueError(f"{time} ns lies outside the source")


def high_windows(points):
    """Return the (start, end) spans in ns where a PWL source is above 0, edges included."""
    windows = []
    start = points[0][0] if points[0][1] > 0 else None
    for (time, level), (after, following) in zip(points, points[1:]):
        if level == 0 and following > 0:
            start = time
        if level > 0 and following == 0:
            windows.append((start, after))
            start = None
    if start is not None:
        windows.append((start, points[-1][0]))
    return windows


def overlap(first, second):
    """Return whether two (start, end) spans share any time."""
    return first[0] < second[1] and second[0] < first[1]


def pattern_spans(order):
    """Return the (start, end) span in ns of each pattern's conversions, in the order of PATTERNS."""
    spans = []
    for name, _ in pattern.PATTERNS:
        numbers = [number for number, conversion in enumerate(order) if conversion.label.startswith(f"{name}_")]
        spans.append((numbers[0] * PERIOD_NS, (numbers[-1] + 1) * PERIOD_NS))
    return spans


def waveform(offsets=None, stuck=False):
    """Return the wrdata text of a synthetic pattern run.

    offsets adds steps to the held value of a labelled conversion. With stuck, every read gives code 0.
    """
    offsets = offsets or {}
    order = pattern.conversions()
    lines = []

    def line(time, difference):
        seconds = time * 1e-9
        lines.append(f" {seconds:.12e} {COMMON + difference / 2:.12e} {seconds:.12e} {COMMON - difference / 2:.12e}")

    # hold the last value across the end of each conversion, reset, then integrate
    previous = 0.0
    for number, conversion in enumerate(order):
        begin = number * PERIOD_NS
        code = WARM_STEPS if conversion.kind == "warm" else 0 if stuck else conversion.expected
        held = OFFSET + STEP * (code + offsets.get(conversion.label, 0.0))
        for time, difference in ((0, previous), (0.5, previous), (2, 0.0), (70, 0.0), (122, held), (160, held)):
            line(begin + time, difference)
        previous = held
    line(stop_ns(order), previous)
    return "\n".join(lines) + "\n"


def analyse(tmp_path, text):
    """Write a waveform and return its figures and diagnostic lines."""
    path = tmp_path / "pattern.txt"
    path.write_text(text)
    return readback.analyse(readback.read_wave(path))


def run(arguments, environment=None):
    """Run the post script as signoff does, with python3 from the project root."""
    env = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    env.update(environment or {})
    return subprocess.run(["python3", "-m", "cim.readback"] + [str(argument) for argument in arguments],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)


def assert_fails(tmp_path, text, message):
    """Check that the post script exits 1 on a file, with a reason and no figure."""
    path = tmp_path / "pattern.txt"
    if text is not None:
        path.write_text(text)
    finished = run([path])
    print(f"  exit {finished.returncode}: {finished.stderr.strip()}", flush=True)
    assert finished.returncode == 1
    assert " = " not in finished.stdout
    assert message in finished.stderr
    assert len(finished.stderr.strip().splitlines()) == 1


def test_deck_up_to_date():
    print("benches/pattern.sp against python -m cim.pattern --check", flush=True)
    finished = subprocess.run([sys.executable, "-m", "cim.pattern", "--check"], cwd=ROOT,
                              capture_output=True, text=True, timeout=60)
    assert finished.returncode == 0, finished.stderr


def test_schedule():
    print("77 conversions: warm-up, then two writes, 16 single reads and a whole read per pattern", flush=True)
    order = pattern.conversions()
    assert len(order) == 77
    assert stop_ns(order) == 77 * PERIOD_NS
    assert order[0].kind == "warm" and not order[0].rows and not order[0].writes
    names = [name for name, _ in pattern.PATTERNS]
    assert names == ["zeros", "ones", "checker", "inverse"]
    for index, (name, bits) in enumerate(pattern.PATTERNS):
        group = order[1 + 19 * index:1 + 19 * (index + 1)]
        assert [conversion.kind for conversion in group] == ["write"] * 2 + ["single"] * CELLS + ["whole"]
        assert [row for conversion in group for row, _ in conversion.writes] == list(range(CELLS))
        assert all(bit == bits[row] for conversion in group for row, bit in conversion.writes)
        assert [conversion.rows for conversion in group[2:]] == [(row,) for row in range(CELLS)] + [tuple(range(CELLS))]
        assert [conversion.expected for conversion in group] == [0, 0] + list(bits) + [sum(bits)]
    assert pattern.PATTERNS[2][1][:4] == (1, 0, 1, 0)
    assert all(first + second == 1 for first, second in zip(pattern.PATTERNS[2][1], pattern.PATTERNS[3][1]))


def test_sources_are_ordered():
    print("every PWL source runs from 0 to the stop time with increasing times", flush=True)
    stop = stop_ns(pattern.conversions())
    waves = sources()
    expected = {"rst", "smp", "wbl", "wblb"} | {f"{kind}{row}" for kind in ("rwl", "wwl") for row in range(CELLS)}
    assert set(waves) == expected
    for node, points in waves.items():
        times = [time for time, _ in points]
        assert times[0] == 0 and times[-1] == stop, node
        assert all(after > before for before, after in zip(times, times[1:])), node


def test_one_write_per_row_and_pattern():
    print("one WWL pulse per row and pattern, with WBL at the bit and WBLB at its complement", flush=True)
    order = pattern.conversions()
    waves = sources()
    changes = [time for time, _ in waves["wbl"]] + [time for time, _ in waves["wblb"]]
    for (name, bits), span in zip(pattern.PATTERNS, pattern_spans(order)):
        for row in range(CELLS):
            pulses = [window for window in high_windows(waves[f"wwl{row}"]) if overlap(window, span)]
            assert len(pulses) == 1, (name, row)
            start, end = pulses[0]
            assert end - start == pytest.approx(pattern.WWL_HIGH_NS + EDGE_NS)

            # keep both bitlines still from one edge before the rise to after the fall
            assert not [time for time in changes if start - EDGE_NS < time <= end], (name, row)
            assert level_at(waves["wbl"], start) == VDD * bits[row], (name, row)
            assert level_at(waves["wblb"], start) == VDD * (1 - bits[row]), (name, row)
    for row in range(CELLS):
        assert len(high_windows(waves[f"wwl{row}"])) == len(pattern.PATTERNS)


def test_writes_clear_of_reads():
    print("every WWL pulse inside Reset and apart from every read wordline", flush=True)
    waves = sources()
    resets = high_windows(waves["rst"])
    reads = [window for row in range(CELLS) for window in high_windows(waves[f"rwl{row}"])]
    for row in range(CELLS):
        for start, end in high_windows(waves[f"wwl{row}"]):
            assert any(low + EDGE_NS <= start and end <= high - EDGE_NS for low, high in resets), (row, start)
            assert not [window for window in reads if overlap(window, (start - EDGE_NS, end + EDGE_NS))], (row, start)


def test_reads_follow_schedule():
    print("each conversion raises the read wordlines of its rows, and no others", flush=True)
    order = pattern.conversions()
    waves = sources()
    for row in range(CELLS):
        expected = [(number * PERIOD_NS + RWL_RISE_NS - EDGE_NS / 2, number * PERIOD_NS + RWL_FALL_NS + EDGE_NS / 2)
                    for number, conversion in enumerate(order) if row in conversion.rows]
        assert high_windows(waves[f"rwl{row}"]) == expected, row


def test_deck_statements():
    print("latches start high, the block and the run match the transfer bench", flush=True)
    lines = statements(pattern.DECK)
    latches = " ".join(line for line in lines if line.startswith(".nodeset") and "xcell" in line).split()[1:]
    assert latches == [f"v(xdut.xcolumn.xcell{row}.q)={{vdd}}" for row in range(CELLS)]
    assert pattern.PATTERNS[0][1] == (0,) * CELLS
    instances = [[line for line in statements(path) if line.startswith("Xdut")]
                 for path in (pattern.DECK, ROOT / "benches" / "transfer.sp")]
    assert len(instances[0]) == 1 and instances[0] == instances[1]
    assert lines.count(f"tran 0.1n {77 * PERIOD_NS}n 0 {pattern.MAXIMUM_STEP_NS:g}n") == 1
    assert lines.index("set numdgt=15") + 1 == lines.index("wrdata pattern.txt v(outp) v(outn)")


def test_clean_run(tmp_path):
    print("clean run with a warm-up 3 steps high", flush=True)
    figures, notes = analyse(tmp_path, waveform())
    assert figures["errors"] == 0
    assert figures["step_mv"] == pytest.approx(25.0, abs=1e-6)
    assert figures["worst_steps"] == pytest.approx(0.0, abs=1e-6)
    assert "readback: offset 4.000 mV" in notes
    assert any(note.startswith("readback: worst read") for note in notes)


def test_clean_run_from_signoff_folder(tmp_path):
    print("clean run through SIGNOFF_DIR", flush=True)
    (tmp_path / "pattern.txt").write_text(waveform())
    finished = run([], {"SIGNOFF_DIR": str(tmp_path)})
    assert finished.returncode == 0, finished.stderr
    figures = {}
    for line in finished.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    assert list(figures) == ["errors", "step_mv", "worst_steps"]
    assert figures["errors"] == 0
    assert figures["step_mv"] == pytest.approx(25.0, abs=1e-4)


@pytest.mark.parametrize("offset, errors", [(0.51, 1), (0.49, 0)])
def test_single_read_near_half_a_step(tmp_path, offset, errors):
    print(f"ones_row5 off by {offset} step", flush=True)
    figures, notes = analyse(tmp_path, waveform(offsets={"ones_row5": offset}))
    assert figures["errors"] == errors
    assert figures["worst_steps"] == pytest.approx(offset, abs=0.01)
    assert (figures["worst_steps"] >= 0.5) == bool(errors)
    assert notes[2].startswith("readback: worst read ones_row5 at +0.")
    assert len(notes) == 3 + errors


# The all-ones whole read sets the step, so its own error moves into the other reads' deviations.
ONES_SET_THE_STEP = ("listed miss: ones_all sets the step, so its 2.4 steps show up as -1.04 step on checker_all "
                     "and inverse_all, 1 cell each, and ones_all is not blamed")


@pytest.mark.parametrize("label", [
    "zeros_all",
    pytest.param("ones_all", marks=pytest.mark.xfail(strict=True, reason=ONES_SET_THE_STEP)),
    "checker_all",
    "inverse_all",
])
def test_whole_read_off(tmp_path, label):
    print(f"{label} off by 2.4 steps", flush=True)
    figures, notes = analyse(tmp_path, waveform(offsets={label: 2.4}))
    print(f"  {figures}", flush=True)
    assert figures["errors"] == 2
    assert any(note.startswith(f"readback: {label} is wrong by +2.") and note.endswith("2 cells") for note in notes)


@pytest.mark.parametrize("first, second, worst", [(0.7, -0.9, "inverse_row12"), (0.9, -0.7, "ones_row3")])
def test_two_wrong_reads(tmp_path, first, second, worst):
    print(f"ones_row3 off by {first} step and inverse_row12 by {second}", flush=True)
    figures, notes = analyse(tmp_path, waveform(offsets={"ones_row3": first, "inverse_row12": second}))
    assert figures["errors"] == 2
    assert figures["worst_steps"] == pytest.approx(0.9, abs=0.02)
    assert notes[2].startswith(f"readback: worst read {worst} at")
    assert [note.split()[1] for note in notes[3:]] == ["ones_row3", "inverse_row12"]


def test_every_cell_stuck_at_zero(tmp_path):
    print("every cell reads 0", flush=True)
    assert_fails(tmp_path, waveform(stuck=True), "the step is 0.0000 mV, not positive")


def test_missing_file(tmp_path):
    print("missing file", flush=True)
    assert_fails(tmp_path, None, "was not written")


def test_no_file_named():
    print("no file given and no SIGNOFF_DIR", flush=True)
    finished = run([])
    assert finished.returncode == 1
    assert "SIGNOFF_DIR" in finished.stderr


def test_empty_file(tmp_path):
    print("empty file", flush=True)
    assert_fails(tmp_path, "\n", "is empty")


@pytest.mark.parametrize("line, field, text, message", [
    (200, 3, "8.99e-0l", ":201 is not all numbers"),
    (90, 1, "nan", ":91 holds a value that is not finite"),
])
def test_garbled_value(tmp_path, line, field, text, message):
    print(f"{text} in line {line + 1}", flush=True)
    lines = waveform().splitlines()
    fields = lines[line].split()
    fields[field] = text
    lines[line] = " ".join(fields)
    assert_fails(tmp_path, "\n".join(lines), message)


def test_wrong_field_count(tmp_path):
    print("line with three fields", flush=True)
    lines = waveform().splitlines()
    lines[30] = " ".join(lines[30].split()[:3])
    assert_fails(tmp_path, "\n".join(lines), ":31 holds 3 fields, not 4")


def test_times_disagree(tmp_path):
    print("second time column off by 1 ns", flush=True)
    lines = waveform().splitlines()
    fields = lines[40].split()
    fields[2] = f"{float(fields[2]) + 1e-9:.12e}"
    lines[40] = " ".join(fields)
    assert_fails(tmp_path, "\n".join(lines), ":41 has time columns that disagree")


def test_time_not_increasing(tmp_path):
    print("two lines swapped", flush=True)
    lines = waveform().splitlines()
    lines[70], lines[71] = lines[71], lines[70]
    assert_fails(tmp_path, "\n".join(lines), ":72 is at")


def test_late_start(tmp_path):
    print("run that starts at 2 ns", flush=True)
    lines = [line for line in waveform().splitlines() if float(line.split()[0]) >= 2e-9]
    assert_fails(tmp_path, "\n".join(lines), "starts at 2.000 ns")


def test_truncated_run(tmp_path):
    print("run that ends at 10000 ns", flush=True)
    lines = [line for line in waveform().splitlines() if float(line.split()[0]) <= 10000e-9]
    assert_fails(tmp_path, "\n".join(lines), "ends at 10000.000 ns, not at 15400 ns")


@pytest.mark.xfail(strict=True, reason="listed miss: the stuck cells shrink the step that ones_all sets to 13/16, "
                   "so ones_all reads right, inverse_all blames 1 cell of 2, and 8 of the 12 wrong cells are counted")
def test_three_stuck_cells_are_counted_alone(tmp_path):
    # rows 2, 7 and 11 read 0 through the ones pattern, single and whole reads alike
    offsets = {f"ones_row{row}": -1.0 for row in (2, 7, 11)}
    offsets["ones_all"] = -3.0
    offsets.update({f"checker_row{row}": -1.0 for row in (2,)})
    offsets["checker_all"] = -1.0
    offsets.update({f"inverse_row{row}": -1.0 for row in (7, 11)})
    offsets["inverse_all"] = -2.0
    print("rows 2, 7 and 11 stuck at 0", flush=True)
    figures, notes = analyse(tmp_path, waveform(offsets=offsets))
    print(f"  {figures}", flush=True)
    assert figures["errors"] == 3 + 3 + 1 + 1 + 2 + 2
    assert figures["worst_steps"] == pytest.approx(3.0, abs=1e-6)


def test_bow_of_the_transfer_is_no_error(tmp_path):
    # a working column whose code 16 lies 0.6 step above 16 single cells, and code 8 0.15 above 8
    offsets = {"ones_all": 0.6, "checker_all": 0.15, "inverse_all": 0.15}
    print("transfer bowed by 0.6 step at code 16", flush=True)
    figures, notes = analyse(tmp_path, waveform(offsets=offsets))
    print(f"  {figures}", flush=True)
    assert figures["errors"] == 0
    assert figures["step_mv"] == pytest.approx(25.0 * 16.6 / 16, rel=1e-6)
    assert figures["worst_steps"] == pytest.approx(8 - 8.15 / (16.6 / 16), abs=1e-6)
