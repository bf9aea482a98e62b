"""Block schematics and the transfer bench's stimulus"""

import re

import pytest

from cim import schedule, schematics, sizing, stimulus

KIT_DEVICES = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__cap_mim_m3_1"}
PINS = (["VDD", "VSS", "IBIAS", "VBL", "RST", "SMP"] + [f"RWL[{row}]" for row in range(16)]
        + [f"WWL[{row}]" for row in range(16)] + ["WBL", "WBLB", "OUTP", "OUTN"])


def report(text):
    print(f"schematics: {text}", flush=True)


def joined_lines(text):
    """Return the SPICE lines of a text with '+' continuations joined and comments dropped."""
    lines = []
    for line in text.split("\n"):
        if not line.strip() or line.startswith("*"):
            continue
        if line.startswith("+"):
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Return {name: (ports, [instance lines])} of a SPICE text."""
    found = {}
    current = None
    for line in joined_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1]
            found[current] = (words[2:], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(line)
    return found


@pytest.fixture(scope="module")
def cells():
    texts = dict(schematics.texts())
    texts["opamp"] = sizing.netlist(sizing.derive())
    found = {}
    for name, text in texts.items():
        found.update(subcircuits(text))
    return found


def test_committed_schematics_hold_the_derived_sizes():
    report("comparing spice/ with the templates and the sizing code")
    assert schematics.main(["--check"]) == 0


def test_every_subcircuit_holds_kit_devices_and_own_cells_only(cells):
    for name, (ports, lines) in cells.items():
        for line in lines:
            words = line.split()
            assert words[0][0].upper() == "X", f"{name}: {line!r} is not a subcircuit instance"
            models = [word for word in words if word in KIT_DEVICES or word in cells]
            assert len(models) == 1, f"{name}: {line!r} names {models}"
        report(f"{name}: {len(lines)} instances of kit devices and own cells")


def test_instances_match_the_ports_of_their_cells(cells):
    for name, (ports, lines) in cells.items():
        for line in lines:
            words = line.split()
            model = next(word for word in words if word in cells or word in KIT_DEVICES)
            if model in cells:
                nodes = words[1:words.index(model)]
                assert len(nodes) == len(cells[model][0]), f"{name}: {words[0]} gives {len(nodes)} nodes to {model}"
    report("every instance of an own cell gives it as many nodes as it has ports")


def test_block_has_exactly_the_pins_of_the_plan(cells):
    ports, _ = cells["cim_column"]
    report(f"cim_column has {len(ports)} pins")
    assert ports == PINS


def test_column_holds_sixteen_cells_and_sixteen_dummy_stacks(cells):
    _, lines = cells["column"]
    cells_placed = [line for line in lines if line.split()[-1] == "bitcell"]
    dummies = [line for line in lines if line.split()[-1] == "stack"]
    assert len(cells_placed) == 16 and len(dummies) == 16
    assert all(line.split()[1:4] == ["RBL_D", "VSS", "VSS"] for line in dummies), "a dummy stack is not held off"
    rows = [line.split()[2] for line in cells_placed]
    assert rows == [f"RWL[{row}]" for row in range(16)]
    report("16 bitcells on RBL in row order, 16 dummy stacks held off on RBL_D")


def test_a_template_with_an_unknown_size_fails(tmp_path, monkeypatch):
    template = tmp_path / "broken.spice"
    template.write_text("* Broken\n.subckt broken A B\nX1 A B VSS VSS sky130_fd_pr__nfet_01v8 W={nowidth} L=1\n.ends\n")
    monkeypatch.setattr(schematics, "TEMPLATES", tmp_path)
    report("a template that names a size nobody gives")
    with pytest.raises(sizing.SizingError):
        schematics.fill("broken.spice", {})


def test_a_stale_schematic_is_found(tmp_path, monkeypatch):
    for cell, text in schematics.texts().items():
        (tmp_path / f"{cell}.spice").write_text(text)
    (tmp_path / "readout.spice").write_text(schematics.texts()["readout"].replace("m=10", "m=9"))
    monkeypatch.setattr(schematics, "SCHEMATICS", tmp_path)
    report("a readout with one feedback unit fewer")
    assert schematics.main(["--check"]) == 1


# stimulus

def sources(text):
    """Return {source name: [(time ns, level text)]} of the PWL sources of a deck."""
    found = {}
    for line in joined_lines(text):
        match = re.fullmatch(r"(V\w+) \S+ 0 PWL\((.*)\)", line)
        if match:
            words = match[2].split()
            found[match[1]] = [(float(words[index].rstrip("n")), words[index + 1]) for index in range(0, len(words), 2)]
    return found


def windows(points):
    """Return the (start, end) times in ns where a PWL source sits high, from its edges' midpoints."""
    found = []
    start = 0.0 if points[0][1] != "0" else None
    for (time, level), (next_time, next_level) in zip(points, points[1:]):
        if level == "0" and next_level != "0":
            start = (time + next_time) / 2
        elif level != "0" and next_level == "0":
            found.append((start, (time + next_time) / 2))
            start = None
    return found


def test_committed_deck_matches_the_schedule():
    report("comparing benches/transfer.sp with cim/schedule.py")
    assert stimulus.main(["--check"]) == 0


def test_deck_times_increase_and_end_at_the_full_run():
    full = schedule.stop_ns(schedule.conversions(True))
    for name, points in sources(stimulus.deck()).items():
        times = [time for time, _ in points]
        assert all(later > earlier for earlier, later in zip(times, times[1:])), f"{name} goes back in time"
        assert times[-1] == full, f"{name} ends at {times[-1]} ns"
    report(f"every PWL source rises in time and ends at {full} ns")


def test_wordlines_follow_the_selected_rows():
    found = sources(stimulus.deck())
    order = schedule.conversions(True)
    for row in range(schedule.CELLS):
        expected = [(number * schedule.PERIOD_NS + schedule.RWL_RISE_NS, number * schedule.PERIOD_NS + schedule.RWL_FALL_NS)
                    for number, conversion in enumerate(order) if row in conversion.rows]
        found_windows = [time for window in windows(found[f"Vrwl{row}"]) for time in window]
        assert found_windows == pytest.approx([time for window in expected for time in window]), f"row {row}"
    report("each RWL is high from 70 to 120 ns of every conversion that selects its row")


def test_clocks_and_writes_keep_out_of_the_read():
    found = sources(stimulus.deck())
    reset = windows(found["Vrst"])
    sample = windows(found["Vsmp"])
    assert len(reset) == len(sample) == len(schedule.conversions(True))
    assert all(end - start == pytest.approx(schedule.RESET_END_NS - schedule.EDGE_NS / 2) for start, end in reset[1:])
    assert all(end % schedule.PERIOD_NS == pytest.approx(schedule.SAMPLE_EDGE_NS) for _, end in sample)
    for row in range(schedule.CELLS):
        for start, end in windows(found[f"Vwwl{row}"]):
            assert start % schedule.PERIOD_NS >= 0 and end % schedule.PERIOD_NS <= schedule.RESET_END_NS, \
                f"row {row} is written at {start} to {end} ns, outside Reset"
    report("RST and SMP follow the plan's timing, and every write lies inside Reset")


def test_write_bitlines_are_complementary():
    found = sources(stimulus.deck())
    high = windows(found["Vwbl"])
    low = windows(found["Vwblb"])
    for start, end in high:
        assert not any(other_start < end and start < other_end for other_start, other_end in low), \
            f"WBL and WBLB are both high near {start} ns"
    report(f"WBL is high in {len(high)} windows and WBLB never with it")
