"""Matching check tests."""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from gunlay import checks
from gunlay.backend import GdstkBackend
from gunlay.checks import CAPACITOR_SKIPS, CHECKS, FAIL, PASS, SKIP, FlatLayout, Result, check_file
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
    ("marker_without_gate", "holds no gate (poly and diff) and no MIM unit (capm)"),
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


def statuses(results, group=cases.CAPACITOR_GROUP):
    return {result.check: result.status for result in results if result.group == group}


# Statuses of a clean capacitor group
CAPACITOR_CLEAN = {"orientation": SKIP, "dummies": PASS, "metal_over_pair": PASS, "guard_ring": SKIP}

# Each MIM case past one rule, with the check it must fail and its message
MIM_PAST_THE_RULE = [
    ("mim_outline_not_dummy", "dummies", "no dummy unit at row 1, column 3, unit at (-19.5, 11.5): its top and bottom plates are on two nets"),
    ("mim_via3_on_own_plate", "dummies", "no dummy unit at row 2, column 1, unit at (-28.5, 16.5): its top and bottom plates are on two nets"),
    ("mim_missing_plate", "dummies", "no dummy unit at row 1, column 1, unit at (-28.5, 11.5): its bottom plate cannot be found"),
    ("mim_capm_over_diffusion", "metal_over_pair", "capm over diffusion at (-25, 16; -23, 16.4)"),
]


def unit_nets(flat):
    """Return the top and bottom plate nets of each unit of the caps group by row and column."""
    groups, failures = checks.find_groups(flat)
    assert not failures
    group = next(group for group in groups if group.name == cases.CAPACITOR_GROUP)
    assert group.kind == checks.CAPACITOR
    nets = {}
    for unit in group.units:
        corner = unit.bbox().p1
        row = (corner.y - cases.MIM_PLACEMENT[1]) // cases.UNIT_ROW_PITCH
        column = (corner.x - cases.MIM_PLACEMENT[0]) // cases.UNIT_COLUMN_PITCH
        nets[(row, column)] = (flat.nets.net("capm", unit), flat.nets.net("met3", unit))
    return nets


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
    """Probe the nets of the clean case and of the off-rail dummy one by one."""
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
    assert lines[-1] == "matching checks: 4 passed, 0 failed, 0 skipped"


def test_command_fails_a_failing_file(tmp_path):
    clean = cases.write("clean", tmp_path / "clean.gds")
    bad = cases.write("met2_over_diffusion", tmp_path / "met2.gds")
    finished = run_command(clean, bad)
    assert finished.returncode == 1
    assert f"FAIL metal_over_pair: {bad} pair: met2 over the diffusion" in finished.stdout
    assert finished.stdout.splitlines()[-1] == "matching checks: 7 passed, 1 failed, 0 skipped"


def test_command_fails_file_errors(tmp_path):
    missing = tmp_path / "missing.gds"
    unmarked = cases.write("no_marker", tmp_path / "no_marker.gds")
    finished = run_command(missing, unmarked)
    assert finished.returncode == 1
    assert f"FAIL read: {missing}: cannot read: no such file" in finished.stdout
    assert f"FAIL marker: {unmarked}: no matched-group marker" in finished.stdout
    assert finished.stdout.splitlines()[-1] == "matching checks: 0 passed, 2 failed, 0 skipped"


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
    for result in results:
        print(checks.line(path.name, result), flush=True)
    assert sorted(result.check for result in results) == sorted(CHECKS)

    # allow only the capacitor skips, and only on the MIM arrays
    skipped = {result.check for result in results if result.status == SKIP}
    assert skipped == (set(CAPACITOR_SKIPS) if cell.name.startswith("mim_") else set())
    assert all(result.status in (PASS, SKIP) for result in results), [result for result in results if result.status == FAIL]


def test_mim_plates_come_out_on_their_own_nets(tmp_path):
    """Probe the plates of the clean arrays: each capacitor on two nets of its own."""
    flat = FlatLayout(cases.write("mim_clean", tmp_path / "mim_clean.gds"))
    nets = unit_nets(flat)
    print(f"3 x 3 array: {nets}", flush=True)
    assert len(nets) == 9
    dummy = nets[(0, 0)][0]
    top, bottom = nets[(1, 1)]

    # compare the dummies: both plates of all eight on one net
    assert dummy is not None
    assert all(plates == (dummy, dummy) for place, plates in nets.items() if place != (1, 1))

    # compare the middle unit: two nets, neither the dummies' one
    assert None not in (top, bottom)
    assert len({top, bottom, dummy}) == 3

    # compare two units of each of two capacitors
    flat = FlatLayout(cases.write("mim_two_capacitors", tmp_path / "mim_two_capacitors.gds"))
    nets = unit_nets(flat)
    print(f"4 x 4 array: {nets}", flush=True)
    a_top, a_bottom = nets[(1, 1)]
    b_top, b_bottom = nets[(1, 2)]
    assert nets[(2, 2)] == (a_top, a_bottom)
    assert nets[(2, 1)] == (b_top, b_bottom)
    assert None not in (a_top, a_bottom, b_top, b_bottom)
    assert len({a_top, a_bottom, b_top, b_bottom, nets[(0, 0)][0]}) == 5


def test_library_mim_plates_come_out_on_their_own_nets(tmp_path):
    """Probe the plates of the smallest library array, two capacitors A and B of two units each."""
    cell = next(cell for cell in matched(GdstkBackend()) if cell.name == "mim_w2_l2_2x2_a_b")
    path = tmp_path / f"{cell.name}.gds"
    cell.drawing.write(path)
    flat = FlatLayout(path)
    group = checks.find_groups(flat)[0][0]
    units = sorted(group.units, key=lambda unit: (unit.bbox().bottom, unit.bbox().left))
    plates = [(flat.nets.net("capm", unit), flat.nets.net("met3", unit)) for unit in units]
    print(f"{cell.name}: {plates}", flush=True)
    assert len(plates) == 16

    # split the units, bottom row first, into the dummy ring and the middle 2 x 2
    places = [(row, column) for row in range(4) for column in range(4)]
    middle = [pair for place, pair in zip(places, plates) if set(place) <= {1, 2}]
    ring = [pair for place, pair in zip(places, plates) if not set(place) <= {1, 2}]
    dummy = plates[0][0]
    assert len(ring) == 12
    assert dummy is not None and all(pair == (dummy, dummy) for pair in ring)
    assert all(top != bottom and None not in (top, bottom) for top, bottom in middle)

    # pair the units of each capacitor by their nets
    assert len(set(middle)) == 2
    assert all(middle.count(pair) == 2 for pair in middle)
    assert len({net for pair in middle for net in pair} | {dummy}) == 5


def test_via3_on_capm_does_not_join_the_plate_under_it(tmp_path):
    """Probe the unit whose top plate alone is lifted off the dummy net through via3 on its capm."""
    flat = FlatLayout(cases.write("mim_via3_on_own_plate", tmp_path / "lifted.gds"))
    nets = unit_nets(flat)
    top, bottom = nets[(1, 0)]
    dummy = nets[(0, 0)][0]
    print(f"lifted unit: top {top}, bottom {bottom}, dummy net {dummy}", flush=True)
    assert None not in (top, bottom, dummy)
    assert bottom == dummy
    assert top != bottom

    # probe the met4 on the via3 and the met3 under it
    x = cases.MIM_PLACEMENT[0] + cases.TOP_TRUNK_START + cases.TRUNK_PITCH
    y = cases.MIM_PLACEMENT[1] + cases.UNIT_ROW_PITCH + cases.UNIT // 2
    on_via = db.Polygon(db.Box(x - 50, y - 50, x + 50, y + 50))
    assert not (flat.region("via3") & flat.region("capm") & db.Region(on_via)).is_empty()
    assert flat.nets.net("met4", on_via) == top
    assert flat.nets.net("met3", on_via) == bottom


def test_via4_on_cap2m_does_not_join_the_plate_under_it(tmp_path):
    """Probe a cap2m plate with via4 on it, over a met4 plate that a via4 beside it ties to met5."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    sketch = cases.Sketch(layout, top)
    sketch.rect("met4", (0, -1000, 4000, 3140))
    sketch.rect("cap2m", (140, 140, 3140, 3140))
    sketch.contact_of("via4", 1000, 1500)
    sketch.rect("met5", (500, 1000, 1500, 2000))
    sketch.contact_of("via4", 3600, -600)
    sketch.rect("met5", (3300, -900, 3900, -300))
    path = tmp_path / "cap2m.gds"
    layout.write(str(path))

    flat = FlatLayout(path)
    plate = next(flat.region("cap2m").each())
    top_net = flat.nets.net("cap2m", plate)
    bottom_net = flat.nets.net("met4", plate)
    pads = sorted(flat.region("met5").each(), key=lambda pad: pad.bbox().bottom)
    print(f"cap2m {top_net}, met4 {bottom_net}, met5 pads {[flat.nets.net('met5', pad) for pad in pads]}", flush=True)
    assert None not in (top_net, bottom_net)
    assert top_net != bottom_net
    assert flat.nets.net("met5", pads[1]) == top_net
    assert flat.nets.net("met5", pads[0]) == bottom_net


@pytest.mark.parametrize("name", ["mim_clean", "mim_two_capacitors"])
def test_clean_capacitor_group_passes_two_checks_and_skips_two(name, tmp_path):
    print(f"case {name}", flush=True)
    results = run(cases.write(name, tmp_path / f"{name}.gds"))
    assert [result.check for result in results] == list(CHECKS)
    assert statuses(results) == CAPACITOR_CLEAN
    skips = {result.check: result.message for result in results if result.status == SKIP}
    assert skips == {
        "orientation": "capacitor group, no gates",
        "guard_ring": "capacitor group, no guard ring is drawn around a capacitor array",
    }


@pytest.mark.parametrize("name, check, message", MIM_PAST_THE_RULE, ids=[case[0] for case in MIM_PAST_THE_RULE])
def test_mim_case_past_the_rule_fails_its_check_only(name, check, message, tmp_path):
    print(f"case {name} must fail {check} only", flush=True)
    results = run(cases.write(name, tmp_path / f"{name}.gds"))
    assert len(results) == len(CHECKS)
    assert statuses(results) == CAPACITOR_CLEAN | {check: FAIL}
    failure = next(result for result in results if result.status == FAIL)
    assert failure.message == message


def test_pair_and_capacitor_group_are_checked_apart(tmp_path):
    results = run(cases.write("pair_beside_mim", tmp_path / "pair_beside_mim.gds"))
    assert statuses(results, cases.GROUP) == {check: PASS for check in CHECKS}
    assert statuses(results) == CAPACITOR_CLEAN


def test_group_of_only_skips_fails(tmp_path, monkeypatch, capsys):
    """Skip every check of the capacitor group, which must fail the group and the command."""
    monkeypatch.setattr(checks, "CAPACITOR_SKIPS", {check: "skipped by the test" for check in CHECKS})
    path = cases.write("mim_clean", tmp_path / "mim_clean.gds")
    results = run(path)
    assert statuses(results) == {check: SKIP for check in CHECKS} | {"group": FAIL}
    assert "every check was skipped" in results[-1].message

    # run the command in this process, where the patch holds
    assert checks.main([str(path)]) == 1
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines), flush=True)
    assert lines[-1] == "matching checks: 0 passed, 1 failed, 4 skipped"


def test_file_of_only_skips_fails(tmp_path, monkeypatch, capsys):
    """Report only skips for a file, with no failure beside them, which must still exit with 1."""
    path = cases.write("mim_clean", tmp_path / "mim_clean.gds")
    skips = [Result(check, cases.CAPACITOR_GROUP, SKIP, "skipped by the test") for check in CHECKS]
    monkeypatch.setattr(checks, "check_file", lambda path: skips)
    assert checks.main([str(path)]) == 1
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines), flush=True)
    assert lines[-1] == "matching checks: 0 passed, 0 failed, 4 skipped"


def test_command_counts_skips_apart(tmp_path):
    path = cases.write("mim_clean", tmp_path / "mim_clean.gds")
    finished = run_command(path)
    assert finished.returncode == 0
    assert finished.stdout.splitlines() == [
        f"SKIP orientation: {path} caps: capacitor group, no gates",
        f"PASS dummies: {path} caps",
        f"PASS metal_over_pair: {path} caps",
        f"SKIP guard_ring: {path} caps: capacitor group, no guard ring is drawn around a capacitor array",
        "matching checks: 2 passed, 0 failed, 2 skipped",
    ]


def test_command_fails_a_failing_capacitor_group(tmp_path):
    clean = cases.write("mim_clean", tmp_path / "mim_clean.gds")
    bad = cases.write("mim_capm_over_diffusion", tmp_path / "capm.gds")
    finished = run_command(clean, bad)
    assert finished.returncode == 1
    assert f"FAIL metal_over_pair: {bad} caps: capm over diffusion at" in finished.stdout
    assert finished.stdout.splitlines()[-1] == "matching checks: 3 passed, 1 failed, 4 skipped"
