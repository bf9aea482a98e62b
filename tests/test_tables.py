"""Device tables against ngspice"""

import math
from pathlib import Path

import pytest

from cim import spice, tables

ROOT = Path(__file__).resolve().parent.parent

BUILD = ROOT / "build" / "tables" / "tests"

# physical constants
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
PERMITTIVITY = 8.8541878128e-12

# electrical oxide thickness (toxe) of the kit's nfet_01v8 model cards
OXIDE = 4.148e-9

# point regenerated from scratch
POINT = ("nfet_01v8", "tt", 0.5, 0.8)

# points of the second deck, one per device
SECOND = {"nfet_01v8": (1, 0.9), "pfet_01v8": (1, 1.2)}


def report(text):
    print(f"tables test: {text}", flush=True)


def close(found, expected, tolerance):
    return abs(found - expected) <= tolerance * abs(expected)


def second_deck(device, width, l_um, vgs, folder):
    """Run a deck written apart from cim.tables and return its figures at one point.

    The drain sits at |Vds| = 0.5 V through a large inductor and sees a 1 kOhm load through a
    large capacitor, so ngspice refers the noise to the gate with its own gain. Two more
    instances at |Vds| = 0.49 and 0.51 V give gds as a difference quotient, and two at
    0.89 and 0.91 V give it at the table's higher drain voltage.
    """
    sign = 1 if device.startswith("n") else -1
    model = f"sky130_fd_pr__{device}"
    inner = f"msky130_fd_pr__{device}"
    deck = spice.header(spice.corner("tt")) + f"""
* ideal sources, inductor and capacitor stand for the circuit around the device
X1 drain gate 0 0 {model} W={width} L={l_um} nf=1
X2 low gate 0 0 {model} W={width} L={l_um} nf=1
X3 high gate 0 0 {model} W={width} L={l_um} nf=1
X4 upperlow gate 0 0 {model} W={width} L={l_um} nf=1
X5 upperhigh gate 0 0 {model} W={width} L={l_um} nf=1
Vgate gate 0 dc {sign * vgs} ac 1
Vdrain supply 0 dc {sign * 0.5}
Lfeed supply drain 1e3
Cload drain load 1e-6
Rload load 0 1e3
Vlow low 0 dc {sign * 0.49}
Vhigh high 0 dc {sign * 0.51}
Vupperlow upperlow 0 dc {sign * 0.89}
Vupperhigh upperhigh 0 dc {sign * 0.91}
.control
op
print @m.x1.{inner}[id] @m.x1.{inner}[gm] @m.x1.{inner}[vth] @m.x1.{inner}[vdsat] @m.x1.{inner}[cgg]
print @m.x2.{inner}[id] @m.x3.{inner}[id]
print @m.x4.{inner}[id] @m.x5.{inner}[id] @m.x4.{inner}[gm] @m.x5.{inner}[gm]
noise v(drain) vgate lin 1 1e6 1e6 1
print all
.endc
.end
"""
    output = spice.run(deck, folder)
    current = abs(spice.figure(output, f"@m.x1.{inner}[id]"))
    gm = spice.figure(output, f"@m.x1.{inner}[gm]")
    gds = (abs(spice.figure(output, f"@m.x3.{inner}[id]")) - abs(spice.figure(output, f"@m.x2.{inner}[id]"))) / 0.02
    upper = (abs(spice.figure(output, f"@m.x5.{inner}[id]")) - abs(spice.figure(output, f"@m.x4.{inner}[id]"))) / 0.02
    upper_gm = (spice.figure(output, f"@m.x4.{inner}[gm]") + spice.figure(output, f"@m.x5.{inner}[gm]")) / 2
    gain = spice.figure(output, "onoise_spectrum") / spice.figure(output, "inoise_spectrum")
    scale = 1e9 * math.sqrt(width) / gain
    return {
        "id_per_w_a_um": current / width,
        "gm_id_per_v": gm / current,
        "gm_gds": gm / gds,
        "gm_gds_high": upper_gm / upper,
        "vth_v": abs(spice.figure(output, f"@m.x1.{inner}[vth]")),
        "vdsat_v": abs(spice.figure(output, f"@m.x1.{inner}[vdsat]")),
        "cgg_per_w_f_um": spice.figure(output, f"@m.x1.{inner}[cgg]") / width,
        "vn_thermal_nv": spice.figure(output, f"onoise.m.x1.{inner}.id") * scale,
        "vn_flicker_nv": spice.figure(output, f"onoise.m.x1.{inner}.1overf") * scale,
    }


def test_committed_tables():
    for entry in spice.corners():
        for device in tables.DEVICES:
            table = tables.load(device, entry["name"])
            report(f"{table.file.name}: lengths {table.lengths}")
            assert table.lengths == list(tables.LENGTHS)
            for length in table.lengths:
                gates = [row["vgs_v"] for row in table.rows(length)]
                assert gates == pytest.approx(tables.GATES, abs=1e-9)


def test_regenerated_point():
    device, corner, length, gate = POINT
    rows, seconds = tables.sweep(device, corner, lengths=(length,), gates=(gate,), folder=BUILD / "point")
    assert len(rows) == 1
    committed = tables.load(device, corner).at_vgs(length, gate)
    report(f"{device} {corner} L = {length} |Vgs| = {gate}, {seconds:.2f} CPU s")
    for name in tables.COLUMNS[2:]:
        report(f"  {name}: run {rows[0][name]:.6g}, table {committed[name]:.6g}")
        assert close(rows[0][name], committed[name], 0.005), name


@pytest.mark.parametrize("device", sorted(SECOND))
def test_second_deck(device):
    length, gate = SECOND[device]
    found = second_deck(device, tables.WIDTH, length, gate, BUILD / f"second_{device}")
    committed = tables.load(device, "tt").at_vgs(length, gate)
    report(f"{device} tt L = {length} |Vgs| = {gate}, second deck at W = {tables.WIDTH}")

    # operating point within 0.5 %, noise within 1 %, gm/gds from the difference quotient within 2 %
    tolerance = {"gm_gds": 0.02, "gm_gds_high": 0.02, "vn_thermal_nv": 0.01, "vn_flicker_nv": 0.01}
    for name, value in found.items():
        report(f"  {name}: deck {value:.6g}, table {committed[name]:.6g}")
        assert close(value, committed[name], tolerance.get(name, 0.005)), name


@pytest.mark.parametrize("device", sorted(SECOND))
def test_noise_width_scaling(device):
    length, gate = SECOND[device]
    found = second_deck(device, 2 * tables.WIDTH, length, gate, BUILD / f"wide_{device}")
    committed = tables.load(device, "tt").at_vgs(length, gate)
    for name in ("vn_thermal_nv", "vn_flicker_nv"):
        report(f"{device} W = {2 * tables.WIDTH} {name} times sqrt(W): {found[name]:.4g}, table {committed[name]:.4g}")
        assert close(found[name], committed[name], 0.05), name


@pytest.mark.parametrize("device", tables.DEVICES)
def test_weak_inversion_slope(device):
    row = tables.load(device, "tt").at_vgs(4, 0.2)
    temperature = spice.corner("tt")["temp"] + 273.15
    slope = CHARGE / (BOLTZMANN * temperature) / row["gm_id_per_v"]
    report(f"{device} tt L = 4 |Vgs| = 0.2: gm/Id {row['gm_id_per_v']:.3f} /V, n = {slope:.3f}")
    assert 1.2 <= slope <= 1.6


def test_gate_capacitance():
    row = tables.load("nfet_01v8", "tt").at_vgs(4, 1.3)
    expected = 3.9 * PERMITTIVITY / OXIDE * 4e-6 * 1e-6
    ratio = row["cgg_per_w_f_um"] / expected
    report(f"nfet_01v8 tt L = 4 |Vgs| = 1.3: Cgg/W {row['cgg_per_w_f_um']:.4g} F/um, Cox L {expected:.4g}, ratio {ratio:.3f}")
    assert 1 / 1.5 <= ratio <= 1.5


def test_threshold_extrapolation():
    sweep = tables.load("nfet_01v8", "tt").rows(4)

    # extrapolate sqrt(Id) from its steepest step
    slopes = []
    for lower, upper in zip(sweep, sweep[1:]):
        rise = math.sqrt(upper["id_per_w_a_um"]) - math.sqrt(lower["id_per_w_a_um"])
        slopes.append((rise / (upper["vgs_v"] - lower["vgs_v"]), lower))
    slope, lower = max(slopes, key=lambda pair: pair[0])
    extrapolated = lower["vgs_v"] - math.sqrt(lower["id_per_w_a_um"]) / slope
    report(f"nfet_01v8 tt L = 4: extrapolated threshold {extrapolated:.4f} V, model {lower['vth_v']:.4f} V "
           f"at |Vgs| = {lower['vgs_v']:.3f}")
    assert abs(extrapolated - lower["vth_v"]) <= 0.03


def test_saturation_voltage():
    row = tables.load("nfet_01v8", "tt").at_vgs(4, 1.0)
    ratio = row["vdsat_v"] / (row["vgs_v"] - row["vth_v"])
    report(f"nfet_01v8 tt L = 4 |Vgs| = 1.0: Vdsat {row['vdsat_v']:.4f} V over Vgs - Vth {ratio:.3f}")
    assert 0.6 <= ratio <= 1.0


def test_transconductance_slope():
    table = tables.load("nfet_01v8", "tt")
    below, row, above = (table.at_vgs(1, gate) for gate in (0.875, 0.9, 0.925))
    slope = (math.log(above["id_per_w_a_um"]) - math.log(below["id_per_w_a_um"])) / 0.05
    report(f"nfet_01v8 tt L = 1 |Vgs| = 0.9: gm/Id {row['gm_id_per_v']:.4f} /V, d ln Id / dVgs {slope:.4f} /V")
    assert close(slope, row["gm_id_per_v"], 0.02)


def synthetic(folder):
    """Write a small table of two lengths and return its file; gm/Id at L = 2 peaks twice."""
    rows = []
    for length, values in ((1, (30, 20, 10, 5)), (2, (30, 20, 25, 10))):
        for index, value in enumerate(values):
            gate = 0.2 + 0.1 * index
            rows.append({"l_um": length, "vgs_v": gate, "id_per_w_a_um": 1e-6 * (index + 1),
                         "gm_id_per_v": value, "gm_gds": 10 * (index + 1),
                         "gm_gds_high": 12 * (index + 1), "vth_v": 0.5, "vdsat_v": 0.1 * index,
                         "cgg_per_w_f_um": 1e-15 * (index + 1), "vn_thermal_nv": 10 - index, "vn_flicker_nv": 40 - index})
    file = Path(folder) / "synthetic.csv"
    tables.write(file, rows)
    return file


def test_lookup_interpolates(tmp_path):
    table = tables.read(synthetic(tmp_path))
    assert table.lengths == [1, 2]

    # halfway between the second and third rows
    middle = table.at_vgs(1, 0.35)
    report(f"at_vgs(1, 0.35): {middle}")
    assert middle["id_per_w_a_um"] == pytest.approx(2.5e-6)
    assert middle["gm_id_per_v"] == pytest.approx(15)
    assert middle["vn_flicker_nv"] == pytest.approx(38.5)

    # a quarter of the way from gm/Id 20 to 10
    quarter = table.at_gm_id(1, 17.5)
    report(f"at_gm_id(1, 17.5): {quarter}")
    assert quarter["vgs_v"] == pytest.approx(0.325)
    assert quarter["gm_gds"] == pytest.approx(22.5)

    # both ends are inside the sweep
    assert table.at_vgs(1, 0.2)["gm_id_per_v"] == pytest.approx(30)
    assert table.at_vgs(1, 0.5)["gm_id_per_v"] == pytest.approx(5)
    assert table.at_gm_id(1, 30)["vgs_v"] == pytest.approx(0.2)
    assert table.at_gm_id(1, 5)["vgs_v"] == pytest.approx(0.5)


def test_lookup_refuses(tmp_path):
    table = tables.read(synthetic(tmp_path))
    cases = [
        ("|Vgs| just below the sweep", lambda: table.at_vgs(1, 0.199)),
        ("|Vgs| just above the sweep", lambda: table.at_vgs(1, 0.501)),
        ("gm/Id just above the sweep", lambda: table.at_gm_id(1, 30.01)),
        ("gm/Id just below the sweep", lambda: table.at_gm_id(1, 4.99)),
        ("L not in the table, at_vgs", lambda: table.at_vgs(1.5, 0.3)),
        ("L not in the table, at_gm_id", lambda: table.at_gm_id(0.15, 20)),
        ("gm/Id met three times", lambda: table.at_gm_id(2, 22)),
    ]
    for name, call in cases:
        with pytest.raises(ValueError) as error:
            call()
        report(f"{name}: {error.value}")

    # met once on either side of the second peak
    assert table.at_gm_id(2, 27.5)["vgs_v"] == pytest.approx(0.225)
    assert table.at_gm_id(2, 17.5)["vgs_v"] == pytest.approx(0.45)


GARBLED = {
    "first line": lambda text: text.replace(tables.FIRST_LINE, "# written by hand", 1),
    "missing column": lambda text: "\n".join(
        ",".join(line.split(",")[:-1]) if index else line for index, line in enumerate(text.split("\n"))),
    "renamed column": lambda text: text.replace("gm_gds", "gm_over_gds", 1),
    "not a number": lambda text: text.replace("2.000000e+01", "2.0e+0x", 1),
    "not finite": lambda text: text.replace("2.000000e+01", "nan", 1),
    "short row": lambda text: text.replace(",4.000000e+01\n", "\n", 1),
    "no rows": lambda text: "\n".join(text.split("\n")[:2]) + "\n",
    "falling gate sweep": lambda text: text.replace("1,0.300", "1,0.150", 1),
    "empty": lambda text: "",
}


@pytest.mark.parametrize("fault", sorted(GARBLED))
def test_garbled_file(tmp_path, fault):
    file = synthetic(tmp_path)
    text = file.read_text()
    garbled = GARBLED[fault](text)
    assert garbled != text
    file.write_text(garbled)
    with pytest.raises(tables.TableError) as error:
        tables.read(file)
    report(f"{fault}: {error.value}")
    assert str(file) in str(error.value)


def test_missing_file(tmp_path):
    with pytest.raises(tables.TableError) as error:
        tables.load("nfet_01v8", "tt", folder=tmp_path)
    report(f"missing: {error.value}")
    assert str(tables.path("nfet_01v8", "tt", tmp_path)) in str(error.value)


def test_unparsed_run():
    device, corner, length, gate = POINT
    rows, _ = tables.sweep(device, corner, lengths=(length,), gates=(gate,), folder=BUILD / "unparsed")
    output = (BUILD / "unparsed" / "deck.log").read_text()
    assert len(tables.parse(output, device, (length,), (gate,))) == 1

    # drop the thermal part, then the point marker
    cases = {
        "thermal part missing": "\n".join(line for line in output.split("\n") if ".id =" not in line.lower()),
        "point missing": "\n".join(line for line in output.split("\n") if not line.startswith("point")),
    }
    for name, text in cases.items():
        with pytest.raises(spice.SimulationError) as error:
            tables.parse(text, device, (length,), (gate,))
        report(f"{name}: {error.value}")
