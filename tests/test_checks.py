"""Matching check tests."""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from gunlay import checks
from gunlay.backend import GdstkBackend
from gunlay.checks import CHECKS, FlatLayout, check_file
from gunlay.library import matched

from cases import matching_cases as cases

REPOSITORY = Path(__file__).resolve().parent.parent

# Each case past one rule, with the check it must fail and its message
PAST_THE_RULE = [
    ("turned_gate", "orientation", "gates run in more than one direction"),
    ("missing_dummy", "dummies", "no dummy at the right end of row 1"),
    ("missing_dummy_turned_cell", "dummies", "no dummy at the top end of row 1"),
    ("met2_over_diffusion", "metal_over_pair", "met2 over the diffusion"),
    ("ring_gap", "guard_ring", "no closed tap loop around the group"),
    ("met1_ring_gap", "guard_ring", "no closed met1 loop around the group"),
    ("dummy_gate_off_rail", "dummies", "dummy gate not on the off rail"),
    ("dummy_terminals_split", "dummies", "dummy terminals on two nets"),
]

# Each unreadable marker, with the group it names and the reason
UNREADABLE = [
    ("marker_without_text", "holds no text"),
    ("marker_with_two_texts", "holds 2 texts (other, pair)"),
    ("text_outside_marker", "lies outside every marker box"),
    ("marker_not_rectangular", "is not a rectangle"),
    ("marker_without_gate", "holds no gate"),
    ("group_name_with_dash", "is not letters, digits and underscores"),
    ("group_name_twice", "2 marker boxes carry the name pair"),
]


def run(path):
    """Check one file and print its results."""
    results = check_file(path)
    for result in results:
        print(checks.line(path.name, result), flush=True)
    return results


def verdicts(results, group=cases.GROUP):
    return {result.check: result.passed for result in results if result.group == group}


def run_command(*arguments):
    command = [sys.executable, "-m", "gunlay.checks", *map(str, arguments)]
    print("running", " ".join(command), flush=True)
    finished = subprocess.run(command, cwd=REPOSITORY, capture_output=True, text=True, timeout=300)
    print(finished.stdout + finished.stderr, flush=True)
    return finished


@pytest.mark.parametrize("name", ["clean", "clean_turned_cell", "met2_beside_diffusion"])
def test_clean_case_passes_every_check(name, tmp_path):
    print(f"case {name}", flush=True)
    results = run(cases.write(name, tmp_path / f"{name}.gds"))
    assert [result.check for result in results] == list(CHECKS)
    assert all(result.passed for result in results)
    assert all(result.group == cases.GROUP for result in results)


@pytest.mark.parametrize("name, check, message", PAST_THE_RULE, ids=[case[0] for case in PAST_THE_RULE])
def test_case_past_the_rule_fails_its_check_only(name, check, message, tmp_path):
    print(f"case {name} must fail {check} only", flush=True)
    results = run(cases.write(name, tmp_path / f"{name}.gds"))
    expected = {each: each != check for each in CHECKS}
    assert len(results) == len(CHECKS)
    assert verdicts(results) == expected
    failure = next(result for result in results if not result.passed)
    assert message in failure.message


@pytest.mark.parametrize("layer", checks.COVER_LAYERS)
def test_every_cover_layer_over_the_diffusion_fails(layer, tmp_path):
    print(f"{layer} across the diffusion", flush=True)
    path = cases.write_layout(tmp_path / f"{layer}.gds", {cases.GROUP: ("cover", layer)})
    results = run(path)
    assert verdicts(results) == {each: each != "metal_over_pair" for each in CHECKS}
    assert f"{layer} over the diffusion" in results[2].message


def test_gap_names_every_broken_layer(tmp_path):
    results = run(cases.write("ring_gap", tmp_path / "ring_gap.gds"))
    ring = next(result for result in results if result.check == "guard_ring")
    for layer in ("tap", "li1", "met1"):
        assert f"no closed {layer} loop around the group" in ring.message


def test_missing_ring_leaves_no_off_rail(tmp_path):
    results = run(cases.write("no_ring", tmp_path / "no_ring.gds"))
    failures = {result.check: result.message for result in results if not result.passed}
    assert sorted(failures) == ["dummies", "guard_ring"]
    assert "off rail cannot be found" in failures["dummies"]


def test_nets_come_from_connectivity(tmp_path):
    """Probe the nets of the clean case and of the off-rail dummy by hand."""
    flat = FlatLayout(cases.write("clean", tmp_path / "clean.gds"))
    group = checks.find_groups(flat)[0][0]
    ring = checks.enclosing_tap(flat, group)
    rail = flat.nets.net("tap", ring)
    gates = sorted(group.gates, key=lambda gate: gate.bbox().left)
    gate_nets = [flat.nets.net("poly", gate) for gate in gates]
    terminals = sorted(flat.source_drain.overlapping(db.Region(group.rows)).each(), key=lambda piece: piece.bbox().left)
    terminal_nets = [flat.nets.net(checks.SOURCE_DRAIN, piece) for piece in terminals]
    print(f"rail {rail}, gates {gate_nets}, terminals {terminal_nets}", flush=True)

    # compare gates: dummies on the rail, A and B on their own nets
    assert rail is not None
    assert gate_nets[0] == gate_nets[5] == rail
    assert gate_nets[1] == gate_nets[4] != rail
    assert gate_nets[2] == gate_nets[3] not in (rail, gate_nets[1])

    # compare terminals: DA, DA, S, DB, S, DA, DA
    assert None not in terminal_nets
    assert len(set(terminal_nets)) == 3
    assert terminal_nets[0] == terminal_nets[1] == terminal_nets[5] == terminal_nets[6]
    assert terminal_nets[2] == terminal_nets[4] != terminal_nets[1]
    assert terminal_nets[3] not in (terminal_nets[1], terminal_nets[2], rail)

    # cut the left dummy from the rail
    flat = FlatLayout(cases.write("dummy_gate_off_rail", tmp_path / "off_rail.gds"))
    group = checks.find_groups(flat)[0][0]
    rail = flat.nets.net("tap", checks.enclosing_tap(flat, group))
    gates = sorted(group.gates, key=lambda gate: gate.bbox().left)
    assert flat.nets.net("poly", gates[0]) != rail
    assert flat.nets.net("poly", gates[5]) == rail


@pytest.mark.parametrize("kind", ["missing", "truncated", "text", "empty"])
def test_unreadable_file_fails(kind, tmp_path):
    path = tmp_path / f"{kind}.gds"
    if kind == "truncated":
        whole = cases.write("clean", tmp_path / "clean.gds").read_bytes()
        path.write_bytes(whole[: len(whole) // 2])
    elif kind == "text":
        path.write_text("This is a note and not a layout.\n" * 40)
    elif kind == "empty":
        path.write_bytes(b"")
    print(f"{kind} file", flush=True)
    results = run(path)
    assert len(results) == 1
    assert (results[0].check, results[0].group, results[0].passed) == ("read", None, False)
    assert results[0].message.startswith("cannot read")


def test_no_marker_fails(tmp_path):
    results = run(cases.write("no_marker", tmp_path / "no_marker.gds"))
    assert [(result.check, result.passed, result.message) for result in results] == [
        ("marker", False, "no matched-group marker"),
    ]


@pytest.mark.parametrize("name, reason", UNREADABLE, ids=[case[0] for case in UNREADABLE])
def test_unreadable_group_fails(name, reason, tmp_path):
    print(f"case {name}", flush=True)
    results = run(cases.write(name, tmp_path / f"{name}.gds"))
    failures = [result for result in results if result.check == "marker"]
    assert failures
    assert all(not result.passed and result.message.startswith("unreadable group") for result in failures)
    assert any(reason in result.message for result in failures)


@pytest.mark.parametrize("fault", ["cover", "missing_dummy"])
@pytest.mark.parametrize("bad", ["first", "second"])
def test_bad_group_is_reported_beside_a_clean_one(bad, fault, tmp_path):
    groups = {"first": None, "second": None}
    groups[bad] = fault
    print(f"{fault} in the {bad} of two groups", flush=True)
    results = run(cases.write_layout(tmp_path / "two.gds", groups))
    target = "metal_over_pair" if fault == "cover" else "dummies"
    clean = "second" if bad == "first" else "first"
    assert verdicts(results, clean) == {check: True for check in CHECKS}
    assert verdicts(results, bad) == {check: check != target for check in CHECKS}


def test_crash_inside_a_check_is_a_failure(tmp_path, monkeypatch):
    def crash(flat, group):
        raise RuntimeError("probe lost")

    monkeypatch.setitem(checks.CHECK_FUNCTIONS, "dummies", crash)
    results = run(cases.write("clean", tmp_path / "clean.gds"))
    assert verdicts(results) == {check: check != "dummies" for check in CHECKS}
    assert "the check crashed: RuntimeError: probe lost" in results[1].message


def test_command_passes_the_clean_case(tmp_path):
    path = cases.write("clean", tmp_path / "clean.gds")
    finished = run_command(path)
    assert finished.returncode == 0
    lines = finished.stdout.splitlines()
    assert lines[:4] == [f"PASS {check}: {path} pair" for check in CHECKS]
    assert lines[-1] == "matching checks: 4 passed, 0 failed"


def test_command_fails_a_failing_file(tmp_path):
    clean = cases.write("clean", tmp_path / "clean.gds")
    bad = cases.write("met2_over_diffusion", tmp_path / "met2.gds")
    finished = run_command(clean, bad)
    assert finished.returncode == 1
    assert f"FAIL metal_over_pair: {bad} pair: met2 over the diffusion" in finished.stdout
    assert finished.stdout.splitlines()[-1] == "matching checks: 7 passed, 1 failed"


def test_command_fails_file_errors(tmp_path):
    missing = tmp_path / "missing.gds"
    unmarked = cases.write("no_marker", tmp_path / "no_marker.gds")
    finished = run_command(missing, unmarked)
    assert finished.returncode == 1
    assert f"FAIL read: {missing}: cannot read: no such file" in finished.stdout
    assert f"FAIL marker: {unmarked}: no matched-group marker" in finished.stdout
    assert finished.stdout.splitlines()[-1] == "matching checks: 0 passed, 2 failed"


def test_command_without_files_is_a_usage_error():
    finished = run_command()
    assert finished.returncode == 2
    assert "usage" in finished.stderr


@pytest.mark.parametrize("cell", list(matched(GdstkBackend())), ids=lambda cell: cell.name)
def test_library_cells_pass_every_check(cell, tmp_path):
    path = tmp_path / f"{cell.name}.gds"
    cell.drawing.write(path)
    results = check_file(path)
    print(f"{cell.name}: {len(results)} results", flush=True)
    assert sorted(result.check for result in results) == sorted(CHECKS)
    assert all(result.passed for result in results), [result for result in results if not result.passed]
