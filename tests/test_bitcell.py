"""Bitcell latch study"""

import math
import re

import pytest

from cim import bitcell, spice

CORNERS = ("tt", "sf")
VDD = 1.8

# sweep of the step inverters, in V
STEPS = [index * 1e-3 for index in range(1801)]


def report(text):
    print(f"bitcell: {text}", flush=True)


@pytest.fixture(scope="module")
def corner_runs(tmp_path_factory):
    """Return the study's figures at tt and sf with the committed sizes."""
    folder = tmp_path_factory.mktemp("bitcell")
    report(f"running the study at {', '.join(CORNERS)} in {folder}")
    return bitcell.study(folder, CORNERS)


# netlist

def test_latch_holds_kit_devices_at_rule_sizes():
    report("latch netlist")
    lines = [line.split() for line in bitcell.latch().split("\n") if line.strip()]
    assert lines[0] == [".subckt", "latch", "Q", "QB", "WWL", "WBL", "WBLB", "VDD", "VSS"]
    assert lines[-1] == [".ends", "latch"]

    # six devices, each a kit fet at or above the logic rules' least size
    devices = lines[1:-1]
    assert len(devices) == 6
    for words in devices:
        assert words[5] in (bitcell.NFET, bitcell.PFET), words
        body = "VDD" if words[5] == bitcell.PFET else "VSS"
        assert words[4] == body, words
        values = dict(word.split("=") for word in words[6:])
        assert set(values) == {"W", "L", "nf"} and values["nf"] == "1", words
        assert float(values["W"]) >= 0.42 and float(values["L"]) >= 0.15, words


# committed sizes

@pytest.mark.parametrize("name", CORNERS)
def test_committed_sizes_write_and_hold(corner_runs, name):
    found = corner_runs[name]
    report(f"{name}: write 1 in {found['write_one_ns']:.3f} ns, write 0 in {found['write_zero_ns']:.3f} ns, "
           f"hold SNM {found['hold_margin_v'] * 1e3:.0f} mV, write margin {found['write_margin_v'] * 1e3:.0f} mV")
    assert bitcell.failures(found) == []
    assert 0 < found["write_one_ns"] <= bitcell.WRITE_BOUND_NS
    assert 0 < found["write_zero_ns"] <= bitcell.WRITE_BOUND_NS
    assert found["hold_margin_v"] > 0 and found["write_margin_v"] > 0


# second simulations

def test_hold_margin_matches_noise_source_sweep(corner_runs, tmp_path):
    corner = spice.corner("tt")
    vdd = corner["vdd"]

    # close the loop through two noise sources that push the cell from 0 toward 1, and sweep them up
    lines = [spice.header(corner), bitcell.half_cell(),
             "Vvdd vdd 0 {vdd}",
             "Vnoise noise 0 0",
             "* ideal sources that put the noise in series with both inverter inputs",
             "Eq qb gate_q noise 0 1",
             "Eqb gate_qb q noise 0 1",
             "Xq gate_q q 0 vdd vdd 0 half",
             "Xqb gate_qb qb 0 0 vdd 0 half",
             f".nodeset v(q)=0 v(qb)={vdd}",
             ".control", "set wr_singlescale", "set wr_vecnames",
             f"dc Vnoise 0 {vdd / 2:g} {bitcell.SWEEP_STEP:g}", "wrdata noise.txt v(q)", ".endc", ".end", ""]
    report("sweeping the series noise sources at tt")
    spice.run("\n".join(lines), tmp_path)
    sweep, columns = bitcell.read_sweep(tmp_path / "noise.txt", ("v(q)",))
    noise = bitcell.flip_level(sweep, columns["v(q)"], vdd / 2, rising=True)

    # The noise at which the cell flips is the side of the largest square in its lobe.
    butterfly = corner_runs["tt"]["hold_margin_v"]
    report(f"flip at {noise * 1e3:.1f} mV of noise, butterfly {butterfly * 1e3:.1f} mV")
    assert noise is not None and abs(noise - butterfly) < 5e-3


def test_write_margin_matches_held_wordline(corner_runs, tmp_path):
    corner = spice.corner("tt")
    vdd = corner["vdd"]
    flip = corner_runs["tt"]["flip_one_v"]

    # hold WWL 20 mV above and below the swept flip level for 200 ns
    lines = [spice.header(corner), bitcell.latch(),
             "Vvdd vdd 0 {vdd}",
             "* ideal sources for the held wordlines",
             f"Vabove above 0 PWL(0 0 1n {flip + 0.02:.4f})",
             f"Vbelow below 0 PWL(0 0 1n {flip - 0.02:.4f})",
             "Xabove q_above qb_above above vdd 0 vdd 0 latch",
             "Xbelow q_below qb_below below vdd 0 vdd 0 latch",
             f".ic v(q_above)=0 v(qb_above)={vdd} v(q_below)=0 v(qb_below)={vdd}",
             ".control", "tran 0.1n 200n 0 0.1n"]
    for name in ("above", "below"):
        lines += [f"meas tran m_{name} find v(q_{name}) at=200n", f"let {name} = m_{name}", f"print {name}"]
    report(f"holding WWL 20 mV either side of {flip:.3f} V at tt")
    output = spice.run("\n".join(lines + [".endc", ".end", ""]), tmp_path)
    above, below = spice.figure(output, "above"), spice.figure(output, "below")
    report(f"Q after 200 ns: {above:.3f} V above the flip level, {below:.3f} V below it")
    assert above > 0.9 * vdd and below < vdd / 2


# judging

def passing():
    """Return the figures of a corner that passes."""
    return {"vdd": VDD, "write_one_ns": 0.2, "write_zero_ns": 0.2, "before_one_v": 0.0, "after_one_v": VDD,
            "after_one_bar_v": 0.0, "after_zero_v": 0.0, "after_zero_bar_v": VDD, "hold_zero_bump_v": 0.01,
            "hold_one_bump_v": 0.01, "hold_margin_v": 0.6, "flip_one_v": 1.1, "flip_zero_v": 1.1,
            "write_margin_v": 0.7}


def test_passing_figures_pass():
    report("judging a passing corner")
    assert bitcell.failures(passing()) == []


@pytest.mark.parametrize("name", ["write_one_ns", "write_zero_ns"])
def test_write_just_past_bound_fails(name):
    report(f"judging {name} at and just past {bitcell.WRITE_BOUND_NS} ns")
    found = passing()
    found[name] = bitcell.WRITE_BOUND_NS
    assert bitcell.failures(found) == []
    found[name] = bitcell.WRITE_BOUND_NS + 0.01
    assert len(bitcell.failures(found)) == 1


@pytest.mark.parametrize("name, value", [
    ("before_one_v", 0.19),
    ("after_one_v", 1.61),
    ("after_one_bar_v", 0.19),
    ("after_zero_v", 0.19),
    ("after_zero_bar_v", 1.61),
])
def test_level_off_its_rail_fails(name, value):
    report(f"judging {name} at {value} V")
    found = passing()
    found[name] = value
    assert len(bitcell.failures(found)) == 1


def raw_figures(**changes):
    """Return printed figures of a passing run, with some replaced."""
    raw = {"write_one": 2e-10, "write_zero": 2e-10, "before_one": 0.0, "after_one": VDD, "after_one_bar": 0.0,
           "after_zero": 0.0, "after_zero_bar": VDD, "hold_zero_q": 0.01, "hold_zero_qb": VDD - 0.01,
           "hold_one_q": VDD - 0.01, "hold_one_qb": 0.01}
    raw.update(changes)
    return raw


@pytest.mark.parametrize("changes", [
    {"hold_zero_q": 0.91},
    {"hold_zero_qb": 0.89},
    {"hold_one_q": 0.89},
    {"hold_one_qb": 0.91},
])
def test_flipped_disturbed_cell_fails(changes):
    report(f"judging a disturbed cell with {changes}")
    found = passing()
    found.update(bitcell.transient_figures(raw_figures(**changes), VDD))
    assert len(bitcell.failures(found)) == 1


@pytest.mark.parametrize("q, qb, bump", [(0.3, VDD - 0.2, 0.3), (0.2, VDD - 0.3, 0.3)])
def test_bump_takes_larger_excursion_both_orders(q, qb, bump):
    report(f"bump of a cell holding 0 with Q at {q} V and QB at {qb:.2f} V")
    found = bitcell.transient_figures(raw_figures(hold_zero_q=q, hold_zero_qb=qb), VDD)
    assert found["hold_zero_bump_v"] == pytest.approx(bump)
    found = bitcell.transient_figures(raw_figures(hold_one_q=VDD - q, hold_one_qb=VDD - qb), VDD)
    assert found["hold_one_bump_v"] == pytest.approx(bump)


@pytest.mark.parametrize("name, value", [("hold_margin_v", 0.0), ("write_margin_v", 0.0), ("write_margin_v", None)])
def test_margin_not_positive_fails(name, value):
    report(f"judging {name} at {value}")
    found = passing()
    found[name] = value
    assert len(bitcell.failures(found)) == 1


@pytest.mark.parametrize("levels", [(0.9, 1.1), (1.1, 0.9)])
def test_write_margin_takes_higher_flip_level_both_orders(levels):
    report(f"write margin with flip levels {levels}")
    assert bitcell.write_margin(levels, VDD) == pytest.approx(0.7)


@pytest.mark.parametrize("levels", [(None, 0.9), (0.9, None)])
def test_write_margin_of_a_failed_write_is_none(levels):
    report(f"write margin with flip levels {levels}")
    assert bitcell.write_margin(levels, VDD) is None


def test_flip_level_interpolates_and_fails_on_a_bad_start():
    report("flip levels of short sweeps")
    assert bitcell.flip_level([0, 1, 2], [0, 0.4, 1.4], 0.9, rising=True) == pytest.approx(1.5)
    assert bitcell.flip_level([0, 1, 2], [1.8, 1.4, 0.4], 0.9, rising=False) == pytest.approx(1.5)
    assert bitcell.flip_level([0, 1, 2], [0, 0.1, 0.2], 0.9, rising=True) is None
    with pytest.raises(spice.SimulationError):
        bitcell.flip_level([0, 1, 2], [1.0, 1.4, 1.8], 0.9, rising=True)


def step(threshold):
    """Return the curve of an ideal inverter that switches at threshold."""
    return [VDD if level < threshold else 0.0 for level in STEPS]


@pytest.mark.parametrize("forward, backward", [(0.7, 0.9), (0.9, 0.7)])
def test_butterfly_margin_takes_smaller_lobe_both_orders(forward, backward):
    # The lobes of ideal inverters are rectangles, here with squares of 0.7 V and 0.9 V.
    report(f"butterfly of ideal inverters switching at {forward} and {backward} V")
    margin = bitcell.butterfly_margin(STEPS, step(forward), step(backward))
    assert margin == pytest.approx(0.7, abs=2e-3)


def test_butterfly_margin_of_a_stuck_inverter_is_not_positive():
    report("butterfly with one inverter stuck high")
    assert bitcell.butterfly_margin(STEPS, [VDD] * len(STEPS), step(0.9)) <= 0


@pytest.mark.parametrize("ones, zeros", [(0.7, 0.9), (0.9, 0.7)])
def test_hold_margin_takes_smaller_butterfly_both_orders(ones, zeros):
    report(f"hold margin with ideal inverters at {ones} and {zeros} V")
    columns = {"v(q_ones)": step(ones), "v(qb_ones)": step(VDD - ones),
               "v(q_zeros)": step(zeros), "v(qb_zeros)": step(VDD - zeros)}
    assert bitcell.hold_margin(STEPS, columns) == pytest.approx(0.7, abs=2e-3)


# bad inputs

def fake_output(garble=None, drop=None, repeat=None):
    """Return a run output that prints every figure, with one garbled, dropped or repeated."""
    lines = []
    for name, value in raw_figures().items():
        if name == drop:
            continue
        lines.append(f"{name} = {'1.2.3' if name == garble else value}")
        if name == repeat:
            lines.append(f"{name} = {value}")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("fault", [{"drop": "write_one"}, {"drop": "hold_one_qb"}, {"garble": "write_zero"},
                                   {"garble": "after_one"}, {"repeat": "hold_zero_q"}])
def test_bad_figure_fails(fault):
    report(f"reading an output with {fault}")
    assert bitcell.measure(fake_output()) == raw_figures()
    with pytest.raises(spice.SimulationError):
        bitcell.measure(fake_output(**fault))


def sweep_text(header=None, rows=None):
    """Return a wrdata file of the write sweep."""
    header = header or "v-sweep v(q_write_one) v(q_write_zero)"
    rows = rows or ["0 0 1.8", "0.9 0 1.8", "1.8 1.8 0"]
    return "\n".join([header, *rows]) + "\n"


@pytest.mark.parametrize("text", [
    "",
    sweep_text(header="v-sweep v(q_write_one)"),
    sweep_text(header="v-sweep v(q_write_zero) v(q_write_one)"),
    sweep_text(rows=["0 0 1.8", "0.9 0", "1.8 1.8 0"]),
    sweep_text(rows=["0 0 1.8", "0.9 0 1.8.1", "1.8 1.8 0"]),
    sweep_text(rows=["0 0 1.8", "0.9 nan 1.8", "1.8 1.8 0"]),
    sweep_text(rows=["0 0 1.8", "1.8 0 1.8", "0.9 1.8 0"]),
])
def test_bad_sweep_file_fails(text, tmp_path):
    report(f"reading a sweep file of {len(text)} characters")
    path = tmp_path / "margin.txt"
    path.write_text(sweep_text())
    assert bitcell.read_sweep(path, bitcell.MARGIN_COLUMNS)[0] == [0, 0.9, 1.8]
    path.write_text(text)
    with pytest.raises(spice.SimulationError):
        bitcell.read_sweep(path, bitcell.MARGIN_COLUMNS)


def test_missing_sweep_file_fails(tmp_path):
    report("reading a sweep file that is not there")
    with pytest.raises(spice.SimulationError, match="missing"):
        bitcell.read_sweep(tmp_path / "margin.txt", bitcell.MARGIN_COLUMNS)


def test_study_fails_when_a_sweep_was_not_written(monkeypatch, tmp_path):
    report("study on a run that left an earlier run's sweep files and wrote none")
    for name in (bitcell.HOLD_FILE, bitcell.MARGIN_FILE):
        (tmp_path / "tt").mkdir(exist_ok=True)
        (tmp_path / "tt" / name).write_text(sweep_text())
    monkeypatch.setattr(spice, "run", lambda text, folder, timeout=1800, times=None: fake_output())
    with pytest.raises(spice.SimulationError, match="missing"):
        bitcell.study(tmp_path, ["tt"])


@pytest.mark.parametrize("found, code", [(passing(), 0), (dict(passing(), write_margin_v=None), 1)])
def test_main_exits_one_on_a_failure(found, code, monkeypatch, capsys):
    report(f"main on a study whose write margin is {found['write_margin_v']}")
    monkeypatch.setattr(bitcell, "study", lambda folder, sizes: {"tt": found, "sf": passing()})
    assert bitcell.main([]) == code
    printed = capsys.readouterr().out
    assert re.search(r"(?m)^passes\s+(yes|NO)\s+yes$", printed)
    assert ("FAIL tt" in printed) == bool(code)
