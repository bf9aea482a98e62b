"""MIM array capacitance against the kit's model."""

import math
import os
import re
import subprocess
import tomllib
from collections import Counter
from pathlib import Path

import pytest

from gunlay.backend import GdstkBackend, get_backend
from gunlay.library import BLOCK_CAPACITORS, MIM_ARRAYS
from gunlay.mim import MODEL, mim_array

from ngspice_run import printed, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/gunlay.toml"

# the block's array of 10 um units
BLOCK_ARRAY = MIM_ARRAYS[2]
CORNER = "tt"
FREQUENCY = 1e6
VOLTAGE = 1.0

# The simulation uses the combined models, whose unit is 2 fF/um2 times
# (w + 0.15 um) * (l + 0.15 um) with no perimeter term. On a 10 um unit that
# is 0.3% under the hand value from the discrete model. The wiring between
# each top and bottom net adds about 0.6% more, so every ratio lands within
# 1% of one. Three percent keeps three times that margin and still fails one
# unit moved on the largest capacitor (10 units, 10%), one on a 2-unit
# capacitor (50%) and a factor of 2.
TOLERANCE = 0.03

# kit files of the discrete model at tt
MODEL_FILE = "sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_mim_m3_1.model.spice"
CORNERS_FILE = "sky130A/libs.tech/ngspice/sky130.lib.spice"
CAPACITANCE_FILE = "r+c/res_typical__cap_typical__lin.spice"
TOLERANCES_FILE = "r+c/res_typical__cap_typical.spice"
BIASES_FILE = "sky130A/libs.tech/ngspice/sky130_fd_pr__model__r+c.model.spice"
COMBINED_MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"

# the model's expressions, which the hand value repeats
MODEL_LINES = (
    ".param wc = 'w+m3_dw*1e6+tol_m3*1e6'",
    ".param lc = 'l+m3_dw*1e6+tol_m3*1e6'",
    ".param carea = 'camimc*(wc)*(lc)'",
    ".param cperim = 'cpmimc*((wc)+(lc))*2'",
)

SUFFIXES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    return Path(root)


def kit_parameter(path, name):
    """Return the one value of a '.param' entry 'name = number[suffix]' in a kit file, in SI units."""
    assert path.is_file(), f"{path} is missing"
    found = re.findall(rf"(?im)^\+?\s*{re.escape(name)}\s*=\s*({NUMBER.pattern})([a-z]*)\s*(?:;.*)?$", path.read_text())
    assert len(found) == 1, f"{path} gives {len(found)} values of {name}, not one"
    number, _, _, suffix = found[0]
    assert suffix.lower() in SUFFIXES, f"{path}: {name} = {number}{suffix} has an unknown suffix"
    return float(number) * SUFFIXES[suffix.lower()]


def unit_capacitance(w, l):
    """Return the discrete model's capacitance of one w x l um unit at tt, in F."""
    root = pdk_root()

    # check that the model still has the expressions repeated here
    model = root / MODEL_FILE
    assert model.is_file(), f"{model} is missing"
    lines = {" ".join(line.split()) for line in model.read_text().split("\n")}
    for line in MODEL_LINES:
        assert " ".join(line.split()) in lines, f"{model} no longer holds {line}"

    # check that tt reads the two corner files
    corners = (root / CORNERS_FILE).read_text()
    section = re.search(r"(?ims)^\.lib\s+tt\s*$(.*?)^\.endl", corners)
    assert section, f"{root / CORNERS_FILE} has no tt section"
    for name in (CAPACITANCE_FILE, TOLERANCES_FILE):
        assert name in section[1], f"the tt section of {root / CORNERS_FILE} does not include {name}"

    # read the parameters, lengths in m and capacitances per um
    folder = (root / CORNERS_FILE).parent
    camimc = kit_parameter(folder / CAPACITANCE_FILE, "camimc")
    cpmimc = kit_parameter(folder / CAPACITANCE_FILE, "cpmimc")
    tol_m3 = kit_parameter(folder / TOLERANCES_FILE, "tol_m3")
    m3_dw = kit_parameter(root / BIASES_FILE, "m3_dw")

    width = w + (m3_dw + tol_m3) * 1e6
    length = l + (m3_dw + tol_m3) * 1e6
    return camimc * width * length + cpmimc * 2 * (width + length)


def hand_values(assignment, unit):
    """Return each capacitor's unit count in the map times the unit's capacitance."""
    counts = Counter(name for row in assignment for name in row)
    return {name: count * unit for name, count in counts.items()}


def compare(extracted, hand):
    """Fail unless every capacitor's extracted value is within TOLERANCE of its hand value."""
    failures = []
    for name in sorted(set(extracted) | set(hand)):
        if name not in extracted or name not in hand:
            failures.append(f"{name} has no {'extracted' if name not in extracted else 'hand'} value")
            continue
        ratio = extracted[name] / hand[name]
        print(f"{name}: extracted {extracted[name] * 1e15:.2f} fF, hand {hand[name] * 1e15:.2f} fF, ratio {ratio:.4f}", flush=True)
        if not (math.isfinite(ratio) and abs(ratio - 1) <= TOLERANCE):
            failures.append(f"{name} at {ratio:.4f} times its hand value")
    assert not failures, f"outside 1 +- {TOLERANCE}: " + "; ".join(failures)


def read_ports(schematic, cell_name):
    """Return the ports of the cell's subcircuit in a schematic."""
    assert schematic.is_file(), f"{schematic} is missing"
    header = re.search(rf"(?im)^\.subckt\s+{re.escape(cell_name)}\s+(.*)$", schematic.read_text())
    assert header, f"{schematic} has no subcircuit {cell_name}"
    return header[1].split()


def check_extracted(path, cell_name, ports):
    """Fail unless the extracted netlist holds the cell with the schematic's ports, MIM units and an end."""
    assert path.is_file(), f"the extracted netlist {path} is missing"
    text = path.read_text()
    header = re.search(rf"(?im)^\.subckt\s+{re.escape(cell_name)}\s+(.*)$", text)
    assert header, f"{path} has no subcircuit {cell_name}"
    assert header[1].split() == ports, f"{path} has the ports {header[1]}, not {' '.join(ports)}"
    assert re.search(rf"(?im)^x\S*\s.*\s{MODEL}\s", text), f"{path} holds no {MODEL}"
    assert re.search(rf"(?im)^\.ends\b", text), f"{path} has no .ends"


def deck(models, netlist, cell_name, ports, names):
    """Return a deck that drives each NAME_T in turn and records the current into NAME_B."""
    sources = [f"v{port.lower()} {port} 0 dc 0 ac 0" for port in ports]
    control = []
    for name in names:
        top, bottom = f"v{name.lower()}_t", f"v{name.lower()}_b"
        control += [
            f"alter @{top}[acmag] = {VOLTAGE}",
            f"ac lin 1 {FREQUENCY} {FREQUENCY}",
            f"let c_{name.lower()} = mag(i({bottom})) / (2 * pi * {FREQUENCY} * {VOLTAGE})",
            f"print c_{name.lower()}",
            f"alter @{top}[acmag] = 0",
        ]
    return "\n".join([
        "* MIM array capacitance, each top plate driven in turn",
        f".lib {models} {CORNER}",
        f'.include "{netlist}"',
        f"xdut {' '.join(ports)} {cell_name}",
        *sources,
        ".control", *control, ".endc",
        ".end",
        "",
    ])


def read_capacitances(output, names):
    """Return {name: C} from the lines 'c_name = number', failing on any missing, repeated or garbled one."""
    values_printed = printed(output)

    values = {}
    for name in names:
        texts = values_printed.get(f"c_{name.lower()}", [])
        assert len(texts) == 1, f"ngspice printed {len(texts)} values of c_{name.lower()}, not one"
        assert NUMBER.fullmatch(texts[0]), f"c_{name.lower()} = {texts[0]!r} is not a number"
        values[name] = float(texts[0])
        assert math.isfinite(values[name]) and values[name] > 0, f"c_{name.lower()} = {texts[0]} is not a positive capacitance"
    return values


def test_extracted_capacitance_matches_model(tmp_path):
    # find the kit's models
    models = pdk_root() / COMBINED_MODELS
    assert models.is_file(), f"{models} is missing"

    # check the map against the block's unit counts
    assignment = BLOCK_ARRAY["assignment"]
    cell = mim_array(**BLOCK_ARRAY, backend=GdstkBackend())
    assert Counter(name for row in assignment for name in row) == BLOCK_CAPACITORS, "the map does not hold the block's unit counts"

    # find the cell's files in the configuration
    configuration = tomllib.loads((ROOT / CONFIG).read_text())
    library = configuration["library"]
    assert cell.name in library["cells"], f"{CONFIG} does not list {cell.name}"
    layout = ROOT / library["layout"].format(cell=cell.name)
    schematic = ROOT / library["schematic"].format(cell=cell.name)

    # build the cell when it is missing or its schematic is stale
    if not layout.is_file() or not schematic.is_file() or schematic.read_text() != cell.netlist:
        backend = get_backend()
        print(f"building {cell.name} into {layout.parent} with {backend.name}", flush=True)
        layout.parent.mkdir(parents=True, exist_ok=True)
        schematic.parent.mkdir(parents=True, exist_ok=True)
        mim_array(**BLOCK_ARRAY, backend=backend).write(layout, schematic)
    ports = read_ports(schematic, cell.name)

    # Extract into this test's folder, since the default folder would empty
    # build/signoff/gunlay under a sign-off that is running.
    print(f"extracting {cell.name} with {CONFIG}", flush=True)
    command = ["signoff", "extract", CONFIG, cell.name, "--out", str(tmp_path / "signoff"), "--to", str(tmp_path / "extracted")]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, f"signoff extract exited with {done.returncode}: {(done.stdout + done.stderr)[-2000:]}"
    netlist = tmp_path / "extracted" / f"{cell.name}.spice"
    check_extracted(netlist, cell.name, ports)

    # simulate each capacitor in turn
    names = sorted(BLOCK_CAPACITORS)
    folder = tmp_path / "ngspice"
    folder.mkdir()
    print(f"running ngspice at {CORNER} in {folder}", flush=True)
    extracted = read_capacitances(run_ngspice(deck(models, netlist, cell.name, ports, names), folder), names)

    # compare with the hand values
    unit = unit_capacitance(BLOCK_ARRAY["w"], BLOCK_ARRAY["l"])
    print(f"unit of {BLOCK_ARRAY['w']} x {BLOCK_ARRAY['l']} um: {unit * 1e15:.3f} fF from the kit's model", flush=True)
    compare(extracted, hand_values(assignment, unit))


@pytest.fixture(scope="module")
def hand():
    return hand_values(BLOCK_ARRAY["assignment"], unit_capacitance(BLOCK_ARRAY["w"], BLOCK_ARRAY["l"]))


def test_compare_accepts_the_hand_values(hand):
    compare(hand, hand)


@pytest.mark.parametrize("factor", [1 + TOLERANCE * 1.01, 1 - TOLERANCE * 1.01, 2, 0.5])
def test_compare_fails_past_the_tolerance(hand, factor):
    print(f"CSP at {factor:.4f} times its hand value", flush=True)
    with pytest.raises(AssertionError, match="outside.*CSP"):
        compare({**hand, "CSP": hand["CSP"] * factor}, hand)


@pytest.mark.parametrize("factor", [1 + TOLERANCE * 0.99, 1 - TOLERANCE * 0.99])
def test_compare_accepts_just_inside_the_tolerance(hand, factor):
    compare({**hand, "CSP": hand["CSP"] * factor}, hand)


def test_compare_catches_a_moved_unit(hand):
    # move one CFP unit to CSP
    rows = [list(row) for row in BLOCK_ARRAY["assignment"]]
    row, column = next((r, c) for r, line in enumerate(rows) for c, name in enumerate(line) if name == "CFP")
    rows[row][column] = "CSP"
    moved = hand_values(rows, unit_capacitance(BLOCK_ARRAY["w"], BLOCK_ARRAY["l"]))
    print(f"map with the CFP unit at row {row}, column {column} moved to CSP", flush=True)

    with pytest.raises(AssertionError, match=r"CFP at 1\.1111.*CSP at 0\.857"):
        compare(hand, moved)


def test_compare_catches_a_missing_capacitor(hand):
    with pytest.raises(AssertionError, match="CCN has no extracted value"):
        compare({name: value for name, value in hand.items() if name != "CCN"}, hand)


def test_kit_parameter_reads_suffixes(tmp_path):
    print("reading m3_dw, camimc and a missing cpmimc", flush=True)
    path = tmp_path / "parameters.spice"
    path.write_text(".param\n+ m3_dw = -0.025u\n+ camimc=  2.00e-15  ; Units: farad/micrometer^2\n")
    assert kit_parameter(path, "m3_dw") == pytest.approx(-2.5e-8)
    assert kit_parameter(path, "camimc") == pytest.approx(2e-15)
    with pytest.raises(AssertionError, match="0 values of cpmimc"):
        kit_parameter(path, "cpmimc")


PORTS = ["A_T", "A_B", "B_T", "B_B", "VSS"]
CELL = "mim_test"
HEADER = f".subckt {CELL} {' '.join(PORTS)}\n"
DEVICES = f"X0 A_T A_B {MODEL} l=10 w=10\nX1 B_T B_B {MODEL} l=10 w=10\n"
GOOD_NETLIST = HEADER + DEVICES + "Cw0 A_T B_B 1e-15\nCw1 A_T A_B 2e-15\n.ends\n"
GARBLED_NETLISTS = [
    ("", "no subcircuit"),
    (f".subckt {CELL} A_B A_T B_T B_B VSS\n" + DEVICES + ".ends\n", "has the ports"),
    (HEADER + "Cw0 A_T A_B 1e-15\n.ends\n", f"holds no {MODEL}"),
    (HEADER + DEVICES, "has no .ends"),
]


def test_missing_extracted_netlist_fails(tmp_path):
    print("checking a netlist that was never written", flush=True)
    with pytest.raises(AssertionError, match="is missing"):
        check_extracted(tmp_path / f"{CELL}.spice", CELL, PORTS)


@pytest.mark.parametrize("text, reason", GARBLED_NETLISTS)
def test_garbled_extracted_netlist_fails(tmp_path, text, reason):
    path = tmp_path / f"{CELL}.spice"
    path.write_text(text)
    print(f"checking a netlist that should fail with '{reason}'", flush=True)
    with pytest.raises(AssertionError, match=reason):
        check_extracted(path, CELL, PORTS)


# A stand-in for the kit's library gives 1 fF/um2 with no perimeter, so that
# the deck and its reading run in well under a second.
STAND_IN = f""".lib {CORNER}
.subckt {MODEL} c0 c1 w=1 l=1
c1 c0 c1 {{w*l*1e-15}}
.ends {MODEL}
.endl {CORNER}
"""


def test_deck_measures_top_to_bottom_only(tmp_path):
    # simulate the small netlist on the stand-in models
    models = tmp_path / "stand_in.lib"
    models.write_text(STAND_IN)
    netlist = tmp_path / f"{CELL}.spice"
    netlist.write_text(GOOD_NETLIST)
    check_extracted(netlist, CELL, PORTS)
    print(f"running ngspice on the stand-in in {tmp_path}", flush=True)
    values = read_capacitances(run_ngspice(deck(models, netlist, CELL, PORTS, ["A", "B"]), tmp_path), ["A", "B"])

    # Expect each unit plus its own wiring. A_T to B_B stays out of B only if
    # A's source went back to zero, so this also checks the reset.
    print(f"A: {values['A'] * 1e15:.4f} fF, B: {values['B'] * 1e15:.4f} fF", flush=True)
    assert values["A"] == pytest.approx(102e-15, rel=1e-6)
    assert values["B"] == pytest.approx(100e-15, rel=1e-6)


def test_ngspice_error_fails(tmp_path):
    # drop a node from a unit
    models = tmp_path / "stand_in.lib"
    models.write_text(STAND_IN)
    netlist = tmp_path / f"{CELL}.spice"
    netlist.write_text(GOOD_NETLIST.replace("X1 B_T B_B", "X1 B_T"))
    print(f"running a deck with a broken unit in {tmp_path}", flush=True)
    with pytest.raises(AssertionError, match="ngspice"):
        run_ngspice(deck(models, netlist, CELL, PORTS, ["A", "B"]), tmp_path)


GOOD_OUTPUT = "c_a = 1.0200000000e-13\nc_b = 1.0000000000e-13\n"
GARBLED_OUTPUTS = [
    ("No. of Data Rows : 1\n", "printed 0 values of c_a"),
    ("c_a = 1.0200000000e-13\n", "printed 0 values of c_b"),
    (GOOD_OUTPUT + "c_b = 1.0000000000e-13\n", "printed 2 values of c_b"),
    ("c_a = \nc_b = 1e-13\n", "is not a number"),
    ("c_a = 1.02O0e-13\nc_b = 1e-13\n", "is not a number"),
    ("c_a = nan\nc_b = 1e-13\n", "is not a number"),
    ("c_a = 1e999\nc_b = 1e-13\n", "not a positive capacitance"),
    ("c_a = 0.0\nc_b = 1e-13\n", "not a positive capacitance"),
]


@pytest.mark.parametrize("output, reason", GARBLED_OUTPUTS)
def test_missing_or_garbled_output_fails(output, reason):
    print(f"reading {output!r}", flush=True)
    with pytest.raises(AssertionError, match=reason):
        read_capacitances(output, ["A", "B"])


def test_good_output_is_read():
    print(f"reading {GOOD_OUTPUT!r}", flush=True)
    assert read_capacitances(GOOD_OUTPUT, ["A", "B"]) == {"A": 1.02e-13, "B": 1e-13}
