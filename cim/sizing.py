"""Read-out sizing"""

import argparse
import math
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from cim import spice, tables

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "spice" / "templates" / "opamp.spice"
NETLIST = ROOT / "spice" / "opamp.spice"
REPORT = ROOT / "doc" / "sizing.rst"
PENDING = ROOT / "signoff" / "pending"
BUILD = ROOT / "build" / "sizing"
BENCHES = ROOT / "benches"

# operating conditions
IBIAS = 5e-6
VBL = 0.9
CELL_CURRENT = 1e-6
INTEGRATE = 50e-9
CELLS = 16
BOOST_BELOW = 0.1

# cap_mim_m3_1 unit, 10 um x 10 um, from the kit's area and perimeter terms
CAP_UNIT_UM = 10
CAP_UNIT = 206.6e-15

# plan budgets that the specification does not hold
RESET_WINDOW = 60e-9
RESET_RESIDUE_STEPS = 0.05
SWITCH_RESISTANCE = 3500
INL_BUDGET = 0.35
BOW_BUDGET = 0.1
MEMORY_BUDGET = 0.02
PHASE_MARGIN_TARGET = 68
LAYOUT_UNITS = 2

# currents chosen from the plan's budget
TAIL_UNITS = 12
SINK_UNITS = 2
OUTPUT_CURRENT = 60e-6
LOAD_UNIT_CURRENT = 2.5e-6
FIXED_LOAD_UNITS = 4

# inversion levels chosen for each group, as gm/Id in 1/V at tt
BIAS_GM_ID = 19.5
PAIR_GM_ID = 20.2
LOAD_GM_ID = 7.9
CASCODE_GM_ID = 15.3
OUTPUT_GM_ID = 9.3
OUTPUT_LOAD_GM_ID = 9.7
SENSE_GM_ID = 9.7

# lengths chosen for each group
LENGTHS = {
    "bias": 2, "pair": 1, "load": 1, "control": 0.5, "cascode": 0.15, "output": 0.5,
    "output_load": 1, "sense": 4,
}

# groups whose drain sits near 0.9 V rather than 0.5 V from their source
HIGH_DRAIN_GROUPS = ("output", "output_load", "sink")

# finger widths that the layout will use
PAIR_FINGER = 5
CASCODE_FINGER = 10

# feedback capacitor from the plan's 25 mV cell step, and the plan's sampling load
STEP_TARGET = 25e-3
FEEDBACK_UNITS = round(CELL_CURRENT * INTEGRATE / STEP_TARGET / CAP_UNIT)
SAMPLING_UNITS = 6

# bitline of 16 read stacks and its wire, from the design review's finding 9
BITLINE = 28e-15


class SizingError(RuntimeError):
    """A size or prediction that cannot be made."""


def density(table, length, gm_id):
    """Return the current per um of width at a gm/Id, taking the strong-inversion side of a second peak."""
    rows = table.rows(length)
    for lower, upper in zip(rows, rows[1:]):
        if (lower["gm_id_per_v"] - gm_id) * (upper["gm_id_per_v"] - gm_id) <= 0 and lower["vgs_v"] > 0.3:
            fraction = (gm_id - lower["gm_id_per_v"]) / (upper["gm_id_per_v"] - lower["gm_id_per_v"])
            return lower["id_per_w_a_um"] + fraction * (upper["id_per_w_a_um"] - lower["id_per_w_a_um"])
    raise SizingError(f"gm/Id {gm_id} is not reached at L = {length} um")


def at_density(table, length, current_per_width):
    """Return every table column at a current per um of width."""
    rows = table.rows(length)
    for lower, upper in zip(rows, rows[1:]):
        if lower["id_per_w_a_um"] <= current_per_width <= upper["id_per_w_a_um"]:
            fraction = (current_per_width - lower["id_per_w_a_um"]) / (upper["id_per_w_a_um"] - lower["id_per_w_a_um"])
            return {key: lower[key] + fraction * (upper[key] - lower[key]) for key in lower}
    raise SizingError(f"{current_per_width:.3g} A/um lies outside the table at L = {length} um")


def snap(value, grid):
    """Round a width to the layout grid, never below the smallest drawn width."""
    return max(0.42, round(value / grid) * grid)


def derive(corner="tt", compensation_units=None):
    """Derive every op-amp size from the currents and inversion levels chosen above."""
    nfet = tables.load("nfet_01v8", corner)
    pfet = tables.load("pfet_01v8", corner)
    sizes = {"cap_unit": CAP_UNIT_UM}

    # bias unit and its copies
    sizes["bias_l"] = LENGTHS["bias"]
    sizes["bias_w"] = snap(IBIAS / density(nfet, LENGTHS["bias"], BIAS_GM_ID), 0.5)
    sizes["tail_m"] = TAIL_UNITS
    sizes["sink_m"] = SINK_UNITS
    sizes["output_reference_m"] = 2
    sizes["load_reference_m"] = 1

    # input pair, split into fingers
    half = TAIL_UNITS * IBIAS / 2
    pair_width = half / density(nfet, LENGTHS["pair"], PAIR_GM_ID)
    sizes["pair_l"] = LENGTHS["pair"]
    sizes["pair_w"] = PAIR_FINGER
    sizes["pair_m"] = 2 * round(pair_width / PAIR_FINGER / 2)

    # stage-1 loads in units of 2.5 uA
    sizes["load_l"] = LENGTHS["load"]
    sizes["load_w"] = snap(LOAD_UNIT_CURRENT / density(pfet, LENGTHS["load"], LOAD_GM_ID), 0.05)
    sizes["load_m"] = FIXED_LOAD_UNITS
    sizes["load_diode_m"] = round(IBIAS / LOAD_UNIT_CURRENT)

    # common-mode controlled loads carry what the fixed part leaves
    sense_tail = IBIAS
    sink = SINK_UNITS * IBIAS
    load_total = half + sink + sense_tail / 2
    sizes["control_l"] = LENGTHS["control"]
    sizes["control_w"] = snap(sizes["load_w"] * LENGTHS["control"] / LENGTHS["load"], 0.01)
    sizes["control_m"] = round((load_total - FIXED_LOAD_UNITS * LOAD_UNIT_CURRENT) / LOAD_UNIT_CURRENT)
    sizes["control_diode_m"] = round(sense_tail / LOAD_UNIT_CURRENT)

    # cascodes in weak inversion, so that gm7 is well above gm1
    sizes["cascode_l"] = LENGTHS["cascode"]
    sizes["cascode_w"] = CASCODE_FINGER
    cascode_width = load_total / density(pfet, LENGTHS["cascode"], CASCODE_GM_ID)
    sizes["cascode_m"] = round(cascode_width / CASCODE_FINGER)

    # cascode bias, a narrow diode at one bias unit
    sizes["cascode_bias_w"] = 0.42
    sizes["cascode_bias_l"] = 0.5

    # stage 2 and its loads
    sizes["output_l"] = LENGTHS["output"]
    sizes["output_w"] = snap(OUTPUT_CURRENT / density(nfet, LENGTHS["output"], OUTPUT_GM_ID), 0.5)
    sizes["output_m"] = 1
    sizes["output_load_l"] = LENGTHS["output_load"]
    reference = sizes["output_reference_m"] * IBIAS
    sizes["output_load_w"] = snap(reference / density(pfet, LENGTHS["output_load"], OUTPUT_LOAD_GM_ID), 0.5)
    sizes["output_load_m"] = round(OUTPUT_CURRENT / reference)

    # common-mode sense devices in strong inversion, to keep that loop slow
    sizes["sense_l"] = LENGTHS["sense"]
    sizes["sense_w"] = snap(sense_tail / 2 / 2 / density(nfet, LENGTHS["sense"], SENSE_GM_ID), 0.5)

    # Draw each sense device as fingers of half its width, so that a sense pair is one row of
    # two-finger units (XP side twice, each VBL half once) in the layout.
    sizes["sense_finger"] = sizes["sense_w"] / 2
    if sizes["sense_finger"] < 0.42:
        raise SizingError(f"a sense finger of {sizes['sense_finger']} um is under the 0.42 um rule")

    # start-up detector, weak on purpose
    sizes["detector_pull_up_w"] = 0.42
    sizes["detector_pull_up_l"] = 4
    sizes["detector_sense_w"] = 2
    sizes["detector_sense_l"] = 0.5
    sizes["detector_pull_down_w"] = 1
    sizes["detector_pull_down_l"] = 0.5

    # ready flag, a minimum inverter
    sizes["logic_n_w"] = 0.42
    sizes["logic_p_w"] = 0.84
    sizes["logic_l"] = 0.15

    # Take the compensation from the phase-margin prediction, and add units for the layout. The hand
    # analysis leaves out the wiring and junctions on VCM, the CMFB tails, TAIL and the bias lines,
    # which cost the common-mode loop about 13 degrees after extraction (doc/opamp_layout.rst). Two
    # units more per side brought the extracted op-amp from 50.0 to 60.2 degrees at ff.
    if compensation_units is None:
        compensation_units = choose_compensation(sizes) + LAYOUT_UNITS
    sizes["compensation_m"] = compensation_units
    return sizes


def check_start_up(sizes):
    """Return the margin in A by which the sinks beat the fixed loads with XP and XN low."""
    sinks = sizes["sink_m"] * IBIAS + IBIAS
    return sinks - sizes["load_m"] * LOAD_UNIT_CURRENT


def netlist(sizes, template=TEMPLATE):
    """Return the op-amp netlist with every named size filled in."""
    text = Path(template).read_text()
    try:
        body = text.format(**{name: format_size(value) for name, value in sizes.items()})
    except KeyError as error:
        raise SizingError(f"the template names a size that the sizing code does not give: {error}") from error
    title, rest = body.split("\n", 1)
    return f"{title}\n* generated by python -m cim.sizing from spice/templates/opamp.spice; do not edit\n{rest}"


def format_size(value):
    """Write a size without trailing zeros."""
    if isinstance(value, int):
        return str(value)
    return f"{value:.4f}".rstrip("0").rstrip(".")


def devices(sizes):
    """Return each device group with its current, total width and length."""
    half = sizes["tail_m"] * IBIAS / 2
    sense_tail = IBIAS
    sink = sizes["sink_m"] * IBIAS
    control = sizes["control_m"] * LOAD_UNIT_CURRENT
    load = sizes["load_m"] * LOAD_UNIT_CURRENT
    return {
        "pair": ("nfet_01v8", half, sizes["pair_w"] * sizes["pair_m"], sizes["pair_l"]),
        "tail": ("nfet_01v8", 2 * half, sizes["bias_w"] * sizes["tail_m"], sizes["bias_l"]),
        "load": ("pfet_01v8", load, sizes["load_w"] * sizes["load_m"], sizes["load_l"]),
        "control": ("pfet_01v8", control, sizes["control_w"] * sizes["control_m"], sizes["control_l"]),
        "control_diode": ("pfet_01v8", sense_tail, sizes["control_w"] * sizes["control_diode_m"], sizes["control_l"]),
        "cascode": ("pfet_01v8", load + control, sizes["cascode_w"] * sizes["cascode_m"], sizes["cascode_l"]),
        "sink": ("nfet_01v8", sink, sizes["bias_w"] * sizes["sink_m"], sizes["bias_l"]),
        "sense": ("nfet_01v8", sense_tail / 4, sizes["sense_w"], sizes["sense_l"]),
        "output": ("nfet_01v8", OUTPUT_CURRENT, sizes["output_w"] * sizes["output_m"], sizes["output_l"]),
        "output_load": ("pfet_01v8", OUTPUT_CURRENT, sizes["output_load_w"] * sizes["output_load_m"],
                        sizes["output_load_l"]),
    }


def operating_point(sizes, corner):
    """Return gm, gds, gate capacitance and noise of each device group from the tables at one corner."""
    found = {}
    loaded = {}
    for name, (device, current, width, length) in devices(sizes).items():
        table = loaded.setdefault(device, tables.load(device, corner))
        row = at_density(table, length, current / width)
        gm = row["gm_id_per_v"] * current
        intrinsic = row["gm_gds_high"] if name in HIGH_DRAIN_GROUPS else row["gm_gds"]
        found[name] = {
            "current": current, "width": width, "gm": gm, "gds": gm / intrinsic,
            "cgg": row["cgg_per_w_f_um"] * width, "vdsat": row["vdsat_v"], "vgs": row["vgs_v"],
            "noise": math.hypot(row["vn_thermal_nv"], row["vn_flicker_nv"]) / math.sqrt(width) * 1e-9,
        }
    return found


def capacitances(sizes, point):
    """Return the stage-1 output, cascode source, common-mode gate and summing-node capacitances."""
    junction = 0.6e-15
    stage1 = (point["output"]["cgg"] + junction * (point["pair"]["width"] / 2 + point["cascode"]["width"]
              + point["sink"]["width"] + point["sense"]["width"] * 2) + 10e-15)
    source = junction * (point["load"]["width"] + point["control"]["width"] + point["cascode"]["width"]) + 10e-15
    control_gate = (point["control"]["cgg"] * 2 + point["control_diode"]["cgg"]
                    + junction * (4 * point["sense"]["width"] + CASCODE_FINGER) + 5e-15)
    summing = point["pair"]["cgg"] + point["sense"]["cgg"] * 2 + point["sense"]["cgg"] / 2 + 20e-15
    return {"stage1": stage1, "source": source, "control_gate": control_gate, "summing": summing}


def phase_margin(unity, poles):
    """Return the phase margin in degrees of an integrator crossing at unity rad/s, with extra poles."""
    return 90 - sum(math.degrees(math.atan(unity / pole)) for pole in poles)


def predict(sizes, corner):
    """Return the hand-analysis figures of the op-amp at one corner."""
    point = operating_point(sizes, corner)
    caps = capacitances(sizes, point)
    compensation = compensation_capacitance(sizes)
    feedback = FEEDBACK_UNITS * CAP_UNIT
    sampling = SAMPLING_UNITS * CAP_UNIT
    gm1 = point["pair"]["gm"]
    gm2 = point["output"]["gm"]
    gm7 = point["cascode"]["gm"]

    # DC gain of both stages
    cascode_gain = point["cascode"]["gm"] / point["cascode"]["gds"]
    stage1 = gm1 / (point["pair"]["gds"] + point["sink"]["gds"] + 2 * point["sense"]["gds"]
                    + (point["load"]["gds"] + point["control"]["gds"]) / cascode_gain)
    stage2 = gm2 / (point["output"]["gds"] + point["output_load"]["gds"])
    figures = {"gain_db": 20 * math.log10(stage1 * stage2), "stage1_db": 20 * math.log10(stage1),
               "stage2_db": 20 * math.log10(stage2)}

    # unity-gain frequency of the differential amplifier
    figures["unity_hz"] = gm1 / (2 * math.pi * compensation)

    # loops in reset, integrate and hold
    # A common-mode step moves each sense pair's X side by half its gm. The diode sums both
    # pairs and the controlled loads copy it, while the VBL halves add half a gm to each side.
    sense = point["sense"]["gm"] * 2
    common = sense * (sizes["control_m"] / sizes["control_diode_m"] + 0.5)
    control_pole = point["control_diode"]["gm"] / caps["control_gate"]
    summing = {"reset": caps["summing"] + BITLINE, "integrate": caps["summing"] + BITLINE,
               "hold": caps["summing"]}
    margins = {}
    for phase, node in summing.items():
        if phase == "reset":
            feedback_factor, load = 1.0, sampling + node
        else:
            feedback_factor = feedback / (feedback + node)
            load = sampling + feedback * node / (feedback + node)
        output_pole = gm2 * compensation / (caps["stage1"] * (load + compensation))
        source_pole = gm7 / caps["source"]
        differential = feedback_factor * gm1 / compensation
        common_mode = feedback_factor * common / compensation
        margins[f"{phase}_differential"] = phase_margin(differential, [output_pole, source_pole])
        margins[f"{phase}_common_mode"] = phase_margin(common_mode, [output_pole, source_pole, control_pole])
        figures[f"{phase}_feedback_factor"] = feedback_factor
    figures["margins"] = margins
    figures["pm_deg"] = min(margins.values())

    # input-referred noise at 1 MHz, both halves
    power = 0.0
    for name in ("pair", "load", "control", "sink"):
        power += (point[name]["gm"] / gm1 * point[name]["noise"]) ** 2
    power += 2 * (point["sense"]["gm"] / gm1 * point["sense"]["noise"]) ** 2
    figures["amplifier_noise_nv"] = math.sqrt(2 * power) * 1e9

    # The bench refers the noise to a source at the input pin, so the pair's own gate
    # capacitance raises the noise gain over the signal gain by this factor.
    outside = feedback + BITLINE
    figures["vn_1mhz_nv"] = figures["amplifier_noise_nv"] * (outside + caps["summing"]) / outside

    # reset after code 16: slewing, then linear settling to 0.05 step
    # The summing node jumps up when the reset switch closes, which steers one sense pair
    # fully and the other halfway, so the controlled loads carry three quarters of their
    # largest current while the cascode keeps only the sink's.
    step = CELL_CURRENT * INTEGRATE / feedback
    swing = CELLS * step
    sense_tail = IBIAS
    loads = (sizes["load_m"] * LOAD_UNIT_CURRENT
             + sizes["control_m"] / sizes["control_diode_m"] * 1.5 * sense_tail)
    fall_rate = (loads - point["sink"]["current"]) / compensation
    constant = compensation / gm1
    slewing = swing / fall_rate
    settling = constant * math.log(max(fall_rate * constant, RESET_RESIDUE_STEPS * step) / (RESET_RESIDUE_STEPS * step))
    figures.update(step_mv=step * 1e3, fall_rate_v_us=fall_rate * 1e-6, reset_slewing_ns=slewing * 1e9,
                   reset_ns=(slewing + settling) * 1e9, cascode_least_ua=point["sink"]["current"] * 1e6)

    # Cc current while integrating code 16, against the half tail that the pair can steer
    slope = swing / INTEGRATE
    figures["integrate_cc_ua"] = slope * compensation * 1e6
    figures["half_tail_ua"] = TAIL_UNITS * IBIAS / 2 * 1e6

    # settling after the sample edge: the ramp lag decays for 2.25 ns before the edge
    integrate_constant = compensation / (figures["integrate_feedback_factor"] * gm1)
    hold_constant = compensation / (figures["hold_feedback_factor"] * gm1)
    lag = slope * integrate_constant
    residue = lag * math.exp(-2.25e-9 / integrate_constant)
    figures["lag_mv"] = lag * 1e3
    figures["settle_ns"] = hold_constant * math.log(max(residue, step / 2) / (step / 2)) * 1e9
    figures["point"] = point
    return figures


def compensation_capacitance(sizes):
    """Return the compensation capacitance of one side, scaled by area from the 10 um unit."""
    return sizes["compensation_m"] * CAP_UNIT * (sizes["cap_unit"] / CAP_UNIT_UM) ** 2


def choose_compensation(sizes, corners=None):
    """Return the fewest capacitor units that give every loop the target margin at every corner."""
    names = corners or [entry["name"] for entry in spice.corners()]
    for units in range(1, 21):
        trial = dict(sizes, compensation_m=units)
        if all(predict(trial, name)["pm_deg"] >= PHASE_MARGIN_TARGET for name in names):
            return units
    raise SizingError(f"no compensation up to 20 units gives {PHASE_MARGIN_TARGET} degrees at every corner")


def bench_deck(bench, entry, netlist_file=NETLIST, replace=None):
    """Return a bench deck with the corner's models and the op-amp netlist, as signoff places them."""
    text = (BENCHES / f"{bench}.sp").read_text()
    for old, new in (replace or {}).items():
        if old not in text:
            raise SizingError(f"{bench}.sp holds no {old!r} to replace")
        text = text.replace(old, new)
    title, rest = text.split("\n", 1)
    return f"{title}\n{spice.header(entry)}.include {netlist_file}\n{rest}"


def run_bench(bench, corner, figure, netlist_file=NETLIST, folder=None, replace=None):
    """Run one bench at one corner and return its figure and its ngspice CPU seconds."""
    entry = spice.corner(corner)
    folder = Path(folder or BUILD / bench / corner)
    times = {}
    output = spice.run(bench_deck(bench, entry, netlist_file, replace), folder, times=times)
    return spice.figure(output, figure), times[str(folder)]


def conversion_deck(entry, netlist_file, switch_width, switch_length, boost_below=BOOST_BELOW, code=CELLS):
    """Return a transient of a code conversion followed by a code-0 conversion, at one corner.

    An ideal current source stands for the selected cells, and ideal pulses stand for the boosters.
    """
    step_current = code * CELL_CURRENT
    boost = f"{{{VBL} + vdd - {boost_below}}}"
    devices_saved = " ".join(f"@m.xdut.x{name}.msky130_fd_pr__{kind}_01v8[{value}]"
                             for name, kind in DEVICE_KINDS.items() for value in ("vds", "vdsat", "id"))
    return f"""* Two conversions of the op-amp with its switches and capacitors
{spice.header(entry)}.include {netlist_file}
Vdd vdd 0 {{vdd}}
Vbl vbl 0 {VBL}
Ibias vdd ibias dc {IBIAS}

* reset from 0 to 65 ns and from 200 to 265 ns, sample edge at 122 ns
Vreset reset 0 pwl 0 {boost} 65n {boost} 65.5n 0 200n 0 200.5n {boost} 265n {boost} 265.5n 0
Vsample sample 0 pwl 0 {boost} 122n {boost} 123n 0 200n 0 201n {boost}

* cells of the first conversion, from 70 to 120 ns
Icells rblp 0 pwl 0 0 70n 0 70.5n {step_current} 120n {step_current} 120.5n 0

* capacitors and switches
Xfeedbackp outp xp sky130_fd_pr__cap_mim_m3_1 W={CAP_UNIT_UM} L={CAP_UNIT_UM} m={FEEDBACK_UNITS}
Xfeedbackn outn xn sky130_fd_pr__cap_mim_m3_1 W={CAP_UNIT_UM} L={CAP_UNIT_UM} m={FEEDBACK_UNITS}
Xresetp outp reset xp 0 sky130_fd_pr__nfet_01v8 W={switch_width} L={switch_length} nf=1
Xresetn outn reset xn 0 sky130_fd_pr__nfet_01v8 W={switch_width} L={switch_length} nf=1
Xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 W={CAP_UNIT_UM} L={CAP_UNIT_UM} m={SAMPLING_UNITS}
Xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 W={CAP_UNIT_UM} L={CAP_UNIT_UM} m={SAMPLING_UNITS}
Xswitchp rblp sample xp 0 sky130_fd_pr__nfet_01v8 W={switch_width} L={switch_length} nf=1
Xswitchn rbln sample xn 0 sky130_fd_pr__nfet_01v8 W={switch_width} L={switch_length} nf=1
Xbitlinep rblp 0 sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
Xbitlinen rbln 0 sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
Xdut xp xn outp outn vbl ibias ready vdd 0 opamp
.nodeset v(xp)=0.9 v(xn)=0.9 v(outp)=0.9 v(outn)=0.9 v(rblp)=0.9 v(rbln)=0.9
.nodeset v(xdut.yp)=0.81 v(xdut.yn)=0.81 v(xdut.sp)=1.25 v(xdut.sn)=1.25 v(xdut.tail)=0.22
.nodeset v(xdut.det)=0 v(xdut.dm)=0 v(xdut.tc1)=0.1 v(xdut.tc2)=0.1

.control
save time v(outp) v(outn) v(xp) v(xn) v(xdut.yp) v(xdut.yn) v(xdut.sp) v(xdut.det) i(vdd) {devices_saved}
tran 0.05n 400n
wrdata transient.txt v(outp) v(outn) v(xp) v(xn) v(xdut.yp) v(xdut.yn) v(xdut.sp) v(xdut.det) i(vdd)
wrdata devices.txt {devices_saved}
.endc
.end
"""


# devices whose headroom is reported, by instance name and kind
DEVICE_KINDS = {
    "mt": "nfet", "m1a": "nfet", "m1b": "nfet", "m5a": "pfet", "m5b": "pfet", "m9a": "pfet", "m9b": "pfet",
    "m7a": "pfet", "m7b": "pfet", "m8a": "nfet", "m8b": "nfet", "m2a": "nfet", "m2b": "nfet",
    "m6a": "pfet", "m6b": "pfet", "mct1": "nfet", "mct2": "nfet", "mc1": "nfet", "mc2": "nfet",
    "mc3": "nfet", "mc4": "nfet", "mc5": "nfet", "mc6": "nfet", "mce": "pfet", "mcd": "pfet",
    "mb1": "nfet", "mb2": "nfet", "mb3": "pfet", "mb3c": "pfet", "mb4": "nfet", "mb5": "pfet", "mb6": "nfet",
    "mb7": "pfet",
}


def group(name):
    """Return the instance name without its side letter."""
    return name[:-1] if name[-1] in "ab" and name[:-1] in ("m1", "m2", "m5", "m6", "m7", "m8", "m9") else name


def read_columns(file, names):
    """Read a wrdata file into {name: [values]} with one time column, and raise on a garbled file."""
    file = Path(file)
    if not file.is_file():
        raise SizingError(f"{file} was not written")
    columns = {name: [] for name in ["time"] + list(names)}
    for number, line in enumerate(file.read_text().split("\n"), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * len(names):
            raise SizingError(f"{file}:{number} holds {len(fields)} fields, not {2 * len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise SizingError(f"{file}:{number} is not all numbers") from error
        columns["time"].append(values[0])
        for index, name in enumerate(names):
            columns[name].append(values[2 * index + 1])
    if not columns["time"]:
        raise SizingError(f"{file} is empty")
    return columns


def at_time(columns, name, time):
    """Return a column's value at a time, interpolated linearly."""
    times = columns["time"]
    for index in range(1, len(times)):
        if times[index] >= time:
            fraction = (time - times[index - 1]) / (times[index] - times[index - 1])
            return columns[name][index - 1] + fraction * (columns[name][index] - columns[name][index - 1])
    raise SizingError(f"the transient ends before {time * 1e9:.1f} ns")


def settle_time(times, values, start, end, final, tolerance):
    """Return the time after start at which values last leave final +- tolerance before end."""
    last = start
    for time, value in zip(times, values):
        if start <= time <= end and abs(value - final) > tolerance:
            last = time
    return last - start


def analyse_conversion(folder, step):
    """Return the reset, settling, latch and headroom figures of a conversion transient."""
    wave = read_columns(Path(folder) / "transient.txt",
                        ["outp", "outn", "xp", "xn", "yp", "yn", "sp", "det", "supply"])
    times = wave["time"]
    difference = [p - n for p, n in zip(wave["outp"], wave["outn"])]
    wave["difference"] = difference
    figures = {}

    # settling after the sample edge at 122.5 ns, to half a step of the value at 200 ns
    held = at_time(wave, "difference", 200e-9)
    figures["held_mv"] = held * 1e3
    figures["settle_ns"] = settle_time(times, difference, 122.5e-9, 200e-9, held, step / 2) * 1e9

    # reset after the code: settled to 0.05 step of the value at 265 ns
    cleared = at_time(wave, "difference", 264.9e-9)
    figures["reset_ns"] = settle_time(times, difference, 200e-9, 264.9e-9, cleared,
                                      RESET_RESIDUE_STEPS * step) * 1e9
    figures["reset_residue_steps"] = abs(cleared - at_time(wave, "difference", 60e-9)) / step

    # fastest fall across the compensation capacitor during reset, over 1 ns
    across = [p - s for p, s in zip(wave["outp"], wave["sp"])]
    wave["across"] = across
    falls = [(at_time(wave, "across", start) - at_time(wave, "across", start + 1e-9)) / 1e-9
             for start in (200e-9 + 0.25e-9 * k for k in range(240))]
    figures["fall_rate_v_us"] = max(falls) * 1e-6

    # lowest output and summing node while resetting, and the detector
    window = [i for i, time in enumerate(times) if 200e-9 <= time <= 265e-9]
    figures["lowest_output_v"] = min(min(wave["outp"][i], wave["outn"][i]) for i in window)
    figures["lowest_summing_v"] = min(min(wave["xp"][i], wave["xn"][i]) for i in window)
    figures["detector_v"] = max(wave["det"])

    # stage-1 outputs at the lowest and highest OUTP
    figures["stage1_reset_v"] = at_time(wave, "yp", 60e-9)
    figures["stage1_code_v"] = min(at_time(wave, "yp", 195e-9), at_time(wave, "yn", 195e-9))

    # average supply current over the two conversions
    supply = [-value for value in wave["supply"]]
    total = sum((supply[i] + supply[i - 1]) / 2 * (times[i] - times[i - 1]) for i in range(1, len(times)))
    figures["supply_ua"] = total / (times[-1] - times[0]) * 1e6

    # cascode currents during reset, and headroom at both output levels
    names = [f"{name}_{value}" for name in DEVICE_KINDS for value in ("vds", "vdsat", "id")]
    device = read_columns(Path(folder) / "devices.txt", names)
    window = [i for i, time in enumerate(device["time"]) if 200e-9 <= time <= 265e-9]
    figures["cascode_least_ua"] = min(min(abs(device["m7a_id"][i]), abs(device["m7b_id"][i])) for i in window) * 1e6
    headroom = {}
    for name in DEVICE_KINDS:
        margins = [abs(at_time(device, f"{name}_vds", time)) - abs(at_time(device, f"{name}_vdsat", time))
                   for time in (60e-9, 195e-9)]
        headroom[name] = margins
    figures["headroom"] = headroom
    return figures


def quarter(sizes):
    """Return the sizes with each compensation capacitor cut to a quarter of its area."""
    return dict(sizes, cap_unit=CAP_UNIT_UM / 2)


def margins_printed(output):
    """Return {(phase, mode): margin} from the loop bench's lines, and raise when one is missing."""
    found = {}
    for line in output.split("\n"):
        words = line.split()
        if len(words) == 8 and words[0] == "phase" and words[6] == "margin_deg":
            found[(int(words[1]), int(words[3]))] = float(words[7])
    if len(found) != 6:
        raise SizingError(f"the loop bench printed {len(found)} margins, not 6")
    return found


def simulate_corner(corner, sizes, switch_width, switch_length, folder=BUILD):
    """Run the benches and the conversion transients at one corner and return their figures."""
    entry = spice.corner(corner)
    folder = Path(folder) / corner
    netlists = {"design": sizes, "quarter": quarter(sizes)}
    times = {}
    figures = {}
    for name, trial in netlists.items():
        path = folder / name / "opamp.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(netlist(trial))

        # loop gain in every phase and mode
        output = spice.run(bench_deck("loop", entry, path), folder / name / "loop", times=times)
        figures[f"{name}_pm_deg"] = spice.figure(output, "pm_deg")
        figures[f"{name}_margins"] = margins_printed(output)

        # conversion of code 16, then code 0
        run = folder / name / "conversion"
        spice.run(conversion_deck(entry, path, switch_width, switch_length), run, times=times)
        figures[f"{name}_conversion"] = analyse_conversion(run, CELL_CURRENT * INTEGRATE / (FEEDBACK_UNITS * CAP_UNIT))
    design = folder / "design" / "opamp.spice"

    # gain and gain-bandwidth
    output = spice.run(bench_deck("openloop", entry, design, replace={
        "meas ac gain_db find gain at = 10": "meas ac gain_db find gain at = 10\nmeas ac gain_1mhz find gain at = 1meg"}),
        folder / "openloop", times=times)
    figures["gain_db"] = spice.figure(output, "gain_db")
    figures["unity_hz"] = 10 ** (spice.figure(output, "gain_1mhz") / 20) * 1e6

    # noise at 1 MHz
    output = spice.run(bench_deck("noise", entry, design), folder / "noise", times=times)
    figures["vn_1mhz_nv"] = spice.figure(output, "vn_1mhz_nv")
    figures["cpu"] = times
    return corner, figures


def worst(values, sense):
    """Return (corner, value) of the worst value in {corner: value}, the least for 'min' and the greatest for 'max'."""
    if not values:
        raise SizingError("no values to pick the worst from")
    if sense not in ("min", "max"):
        raise SizingError(f"unknown sense {sense!r}")
    for corner, value in values.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool) or value != value:
            raise SizingError(f"the value at {corner} is not a number: {value!r}")
    pick = min if sense == "min" else max
    corner = pick(values, key=lambda name: values[name])
    return corner, values[corner]


def pending_keys(file=PENDING):
    """Return the keys of the rows in signoff/pending."""
    file = Path(file)
    if not file.is_file():
        raise SizingError(f"{file} is missing")
    keys = set()
    for line in file.read_text().split("\n"):
        words = line.split()
        if words and not words[0].startswith("#"):
            keys.add(words[0])
    return keys


def judge(checks, pending):
    """Return the misses of a list of checks that signoff/pending does not hold, and every result line."""
    lines = []
    misses = []
    for check in checks:
        corner, value = worst(check["values"], "min" if "min" in check else "max")
        limit = check.get("min", check.get("max"))
        met = value >= limit if "min" in check else value <= limit
        held = check.get("pending") in pending
        result = "met" if met else ("pending" if held else "missed")
        lines.append((check["name"], check["source"], f"{value:.4g}", corner,
                      f"{'at least' if 'min' in check else 'at most'} {limit:g} {check['unit']}".strip(), result))
        if not met and not held:
            misses.append(f"{check['name']}: {value:.4g} {check['unit']} at {corner}, "
                          f"{'under' if 'min' in check else 'over'} {limit:g} ({check['source']})")
    return misses, lines


def rst_table(header, rows):
    """Return a reStructuredText list table."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append("   * - " + str(row[0]))
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def number(value, digits=3):
    """Write a figure with a few significant digits."""
    return f"{value:.{digits}g}"


GROUP_NAMES = {
    "pair": "Input pair", "tail": "Tail", "load": "Stage-1 load, fixed", "control": "Stage-1 load, controlled",
    "control_diode": "Common-mode diode", "cascode": "Stage-1 cascode", "sink": "Stage-1 sink",
    "sense": "Common-mode sense, each half", "output": "Stage-2 device", "output_load": "Stage-2 load",
}


def opamp_checks(simulated, predicted):
    """Return the checks of the op-amp's figures against the specification and the plan."""
    corners = list(simulated)
    design = {corner: simulated[corner]["design_conversion"] for corner in corners}
    return [
        {"name": "open-loop gain", "source": "openloop bench, schematic", "unit": "dB", "min": LIMITS["open_loop_gain"],
         "values": {c: simulated[c]["gain_db"] for c in corners}, "pending": "cim_column:spec:open_loop_gain/schematic"},
        {"name": "phase margin", "source": "loop bench, schematic", "unit": "deg", "min": LIMITS["phase_margin"],
         "values": {c: simulated[c]["design_pm_deg"] for c in corners}, "pending": "cim_column:spec:phase_margin/schematic"},
        {"name": "noise at 1 MHz", "source": "noise bench, schematic", "unit": "nV/sqrt(Hz)", "max": LIMITS["input_noise"],
         "values": {c: simulated[c]["vn_1mhz_nv"] for c in corners}, "pending": "cim_column:spec:input_noise/schematic"},
        {"name": "open-loop gain", "source": "hand analysis", "unit": "dB", "min": LIMITS["open_loop_gain"],
         "values": {c: predicted[c]["gain_db"] for c in corners}, "pending": "cim_column:spec:open_loop_gain/schematic"},
        {"name": "phase margin", "source": "hand analysis", "unit": "deg", "min": LIMITS["phase_margin"],
         "values": {c: predicted[c]["pm_deg"] for c in corners}, "pending": "cim_column:spec:phase_margin/schematic"},
        {"name": "noise at 1 MHz", "source": "hand analysis", "unit": "nV/sqrt(Hz)", "max": LIMITS["input_noise"],
         "values": {c: predicted[c]["vn_1mhz_nv"] for c in corners}, "pending": "cim_column:spec:input_noise/schematic"},
        {"name": "settling after the sample edge", "source": "conversion transient", "unit": "ns",
         "max": LIMITS["settling"], "values": {c: design[c]["settle_ns"] for c in corners},
         "pending": "cim_column:spec:settling"},
        {"name": "reset after code 16 to 0.05 step", "source": "conversion transient, plan budget", "unit": "ns",
         "max": RESET_WINDOW * 1e9, "values": {c: design[c]["reset_ns"] for c in corners}},
        {"name": "least stage-1 cascode current in reset", "source": "conversion transient, plan budget", "unit": "uA",
         "min": 1.0, "values": {c: design[c]["cascode_least_ua"] for c in corners}},
        {"name": "lowest output in reset", "source": "conversion transient, no latch", "unit": "V",
         "min": 0.5, "values": {c: design[c]["lowest_output_v"] for c in corners}},
        {"name": "start-up detector while converting", "source": "conversion transient, no false start", "unit": "V",
         "max": 0.3, "values": {c: design[c]["detector_v"] for c in corners}},
        {"name": "Cc current integrating code 16", "source": "hand analysis, no slewing", "unit": "uA",
         "max": TAIL_UNITS * IBIAS / 2 * 1e6, "values": {c: predicted[c]["integrate_cc_ua"] for c in corners}},
        {"name": "least Vds - Vdsat of any op-amp device", "source": "conversion transient, plan budget", "unit": "V",
         "min": 0.0, "values": {c: min(min(pair) for pair in design[c]["headroom"].values()) for c in corners}},
    ]


def switch_checks(switches):
    """Return the checks of the switch study against the plan."""
    corners = list(switches)
    return [
        {"name": "reset switch R_on", "source": "switch study, plan budget", "unit": "Ohm", "max": SWITCH_RESISTANCE,
         "values": {c: switches[c]["r_on_reset_ohm"] for c in corners}},
        {"name": "virtual-ground switch R_on", "source": "switch study, plan budget", "unit": "Ohm",
         "max": SWITCH_RESISTANCE, "values": {c: switches[c]["r_on_vg_ohm"] for c in corners}},
        {"name": "booster device voltage over VDD", "source": "switch study, steady states", "unit": "V", "max": 0.001,
         "values": {c: switches[c]["stress_v"] - switches[c]["vdd"] for c in corners}},
        {"name": "device voltage over VDD before READY", "source": "switch study, steady states", "unit": "V",
         "max": 0.001, "values": {c: switches[c]["hold_stress_v"] - switches[c]["vdd"] for c in corners}},
    ]


def read_limits(file=spice.LIMITS):
    """Return {row: limit} of the specification."""
    table = tomllib.loads(Path(file).read_text())
    limits = {}
    for row in table.get("spec", []):
        if "min" in row and "max" in row:
            limits[row["name"]] = (row["min"], row["max"])
        else:
            limits[row["name"]] = row.get("min", row.get("max"))
    for name in ("open_loop_gain", "phase_margin", "input_noise", "settling", "supply_current", "inl", "startup",
                 "cell_step"):
        if limits.get(name) is None:
            raise SizingError(f"the specification has no limit for {name}")
    return limits


LIMITS = read_limits()


def cell_checks(cells):
    """Return the checks of the read-stack and VCELL study against the plan and the specification."""
    corners = list(cells)
    typical = cells["tt"]
    return [
        {"name": "worst-set INL with bow, worst of the samples", "source": "VCELL study at tt, plan budget",
         "unit": "step", "max": INL_BUDGET, "values": {"tt": typical["inl_worst_steps"]}},
        {"name": "VCELL bow", "source": "VCELL study, plan budget", "unit": "step", "max": BOW_BUDGET,
         "values": {c: cells[c]["bow_steps"] for c in corners}},
        {"name": "VCELL memory of code 16", "source": "VCELL study, plan budget", "unit": "step",
         "max": MEMORY_BUDGET, "values": {c: cells[c]["memory_steps"] for c in corners}},
        {"name": "VCELL start-up after a 1 us ramp", "source": "VCELL study", "unit": "us",
         "max": LIMITS["startup"], "values": {c: cells[c]["startup_us"] for c in corners},
         "pending": "cim_column:spec:startup"},
        {"name": "cell step with the corner's own Cf", "source": "VCELL study", "unit": "mV", "min": LIMITS["cell_step"][0],
         "values": {c: cells[c]["step_cf_mv"] for c in corners}, "pending": "cim_column:spec:cell_step"},
        {"name": "cell step with the corner's own Cf", "source": "VCELL study", "unit": "mV", "max": LIMITS["cell_step"][1],
         "values": {c: cells[c]["step_cf_mv"] for c in corners}, "pending": "cim_column:spec:cell_step"},
    ]


def supply_estimate(simulated, cells, switches):
    """Return the supply current at tt in uA, item by item, from the op-amp transient and the studies."""
    items = [
        ("op-amp, two conversions", simulated["tt"]["design_conversion"]["supply_ua"]),
        ("VCELL generator and reference", cells["tt"]["supply_ua"]),
        ("column at code 16, averaged over a conversion", CELLS * cells["tt"]["i_cell_ua"] * INTEGRATE / 200e-9),
        ("boosters, three per side, one turn-on per conversion",
         6 * switches["tt"]["boost_charge_fc"] * 1e-15 / 200e-9 * 1e6),
    ]
    return items


def write_report(file, sizes, predicted, quartered, simulated, switches, cells, lines, run):
    """Write doc/sizing.rst from the study's figures."""
    corners = list(predicted)
    typical_predicted = predicted["tt"]
    typical = simulated["tt"]
    text = ["Read-out sizing", "===============", "",
            ".. This file is generated by python -m cim.sizing (make sizing) from cim/sizing.py; do not edit.", ""]

    # design
    text += ["The op-amp", "----------", "",
             "The read-out's op-amp is a fully differential two-stage amplifier. An NMOS pair (XP, XN) drives "
             "stage-1 outputs that are loaded by cascoded PMOS sources, and each stage-1 output drives an NMOS "
             "common-source stage with a PMOS load. The compensation capacitor runs from each output to the "
             "source of the stage-1 PMOS cascode on its own side, so there is no right-half-plane zero and no "
             "nulling device.", "",
             "Each stage-1 load is split in two. A fixed part takes its gate from the bias, and a larger part "
             "takes its gate from the common-mode feedback, which compares XP and XN with VBL in two long NMOS "
             "pairs. When the summing nodes sit above VBL the controlled part carries more current and the "
             "outputs fall. The pairs' VBL halves sink a little current from the stage-1 outputs, and a fixed "
             "NMOS sink on each stage-1 output keeps its cascode on while the output falls. With XP and XN near "
             "0 V the controlled loads turn off, so the sinks pull the stage-1 outputs down and the outputs rise. "
             "A start-up detector adds a strong pull-down while both summing nodes sit below an NMOS threshold.",
             "",
             f"Every size comes from cim/sizing.py. A device group's width follows from its current and the gm/Id "
             f"chosen for it at tt, read from the device tables. The compensation capacitor is the fewest "
             f"{CAP_UNIT_UM} um units for which the hand analysis gives every loop {PHASE_MARGIN_TARGET} degrees "
             f"at every corner, and {LAYOUT_UNITS} units more for the layout's parasitics on the common-mode "
             f"path, which that analysis leaves out (doc/opamp_layout.rst).", ""]
    rows = []
    for name, (device, current, width, length) in devices(sizes).items():
        rows.append([GROUP_NAMES[name], device, number(width), number(length), number(current * 1e6)])
    text += [rst_table(["Group", "Device", "Total W (um)", "L (um)", "Current (uA)"], rows)]
    text += [f"The compensation capacitor is {sizes['compensation_m']} units of cap_mim_m3_1, "
             f"{number(compensation_capacitance(sizes) * 1e12)} pF per side. The benches load the op-amp with "
             f"Cf of {FEEDBACK_UNITS} units ({number(FEEDBACK_UNITS * CAP_UNIT * 1e12)} pF), Cs of "
             f"{SAMPLING_UNITS} units and a bitline of {number(BITLINE * 1e15)} fF. The start-up margin, the "
             f"sinks' current less the fixed loads' with the summing nodes low, is "
             f"{number(check_start_up(sizes) * 1e6)} uA.", ""]

    # comparison at tt
    text += ["Predicted and simulated at tt", "-----------------------------", "",
             f"The simulated figures come from {run}. The predictions use the device tables and the formulas of "
             "cim/sizing.py.", ""]
    simulated_reset = min(typical["design_margins"][(1, 1)], typical["design_margins"][(1, -1)])
    predicted_reset = min(typical_predicted["margins"]["reset_differential"],
                          typical_predicted["margins"]["reset_common_mode"])
    pairs = [
        ("DC gain (dB)", typical_predicted["gain_db"], typical["gain_db"], "openloop bench"),
        ("Unity-gain frequency (MHz)", typical_predicted["unity_hz"] / 1e6, typical["unity_hz"] / 1e6,
         "openloop bench, gain times frequency at 1 MHz"),
        ("Phase margin in reset (deg)", predicted_reset, simulated_reset, "loop bench, phase 1"),
        ("Noise at 1 MHz (nV/sqrt(Hz))", typical_predicted["vn_1mhz_nv"], typical["vn_1mhz_nv"], "noise bench"),
        ("Fall rate across Cc in reset (V/us)", typical_predicted["fall_rate_v_us"],
         typical["design_conversion"]["fall_rate_v_us"], "conversion transient"),
        ("Reset after code 16 to 0.05 step (ns)", typical_predicted["reset_ns"],
         typical["design_conversion"]["reset_ns"], "conversion transient"),
        ("Least cascode current in reset (uA)", typical_predicted["cascode_least_ua"],
         typical["design_conversion"]["cascode_least_ua"], "conversion transient"),
    ]
    text += [rst_table(["Figure", "Predicted", "Simulated", "Simulated by"],
                       [[name, number(p), number(s), where] for name, p, s, where in pairs])]
    text += ["The hand analysis of the phase margin treats the cascode source as an ideal current buffer and "
             "adds the common-mode feedback's mirror pole to the common-mode loop. It reads the differential "
             "loop low and the common-mode loop high, and the least of the two lands near the simulated one. "
             "The noise is referred to a source at the op-amp's input pin, so the pair's gate capacitance "
             "raises it over the amplifier's own by the ratio of the summing node's capacitance with and "
             "without that gate.", ""]

    # predictions at every corner
    text += ["Predicted figures at each corner", "--------------------------------", ""]
    keys = [("DC gain (dB)", "gain_db"), ("Stage 1 (dB)", "stage1_db"), ("Stage 2 (dB)", "stage2_db"),
            ("Unity-gain frequency (MHz)", "unity_hz"), ("Noise at 1 MHz (nV/sqrt(Hz))", "vn_1mhz_nv"),
            ("Cc current integrating code 16 (uA)", "integrate_cc_ua"), ("Half tail (uA)", "half_tail_ua"),
            ("Fall rate across Cc (V/us)", "fall_rate_v_us"), ("Reset to 0.05 step (ns)", "reset_ns"),
            ("Ramp lag at code 16 (mV)", "lag_mv"), ("Settling after the sample edge (ns)", "settle_ns")]
    rows = []
    for title, key in keys:
        scale = 1e-6 if key == "unity_hz" else 1
        rows.append([title] + [number(predicted[c][key] * scale) for c in corners])
    for loop in typical_predicted["margins"]:
        rows.append([f"Margin, {loop.replace('_', ' ')} (deg)"] + [number(predicted[c]["margins"][loop]) for c in corners])
    text += [rst_table(["Figure"] + corners, rows)]

    # simulations at every corner
    text += ["Simulated figures at each corner", "--------------------------------", "",
             "The benches are the ones that sign-off runs on the schematic. The conversion transient runs a "
             "code-16 conversion and then a code-0 conversion with the op-amp, Cf, Cs, the switches and the "
             "bitline capacitance, with an ideal current source standing for the cells and ideal pulses for the "
             "boosters.", ""]
    phase_names = {1: "reset", 2: "integrate", 3: "hold"}
    mode_names = {1: "common mode", -1: "differential"}
    rows = [["DC gain (dB)"] + [number(simulated[c]["gain_db"]) for c in corners],
            ["Noise at 1 MHz (nV/sqrt(Hz))"] + [number(simulated[c]["vn_1mhz_nv"]) for c in corners]]
    for (phase, mode) in sorted(typical["design_margins"]):
        rows.append([f"Margin, {phase_names[phase]}, {mode_names[mode]} (deg)"]
                    + [number(simulated[c]["design_margins"][(phase, mode)]) for c in corners])
    conversion = [("Held output at code 16 (mV)", "held_mv"), ("Settling after the sample edge (ns)", "settle_ns"),
                  ("Reset to 0.05 step (ns)", "reset_ns"), ("Fall rate across Cc (V/us)", "fall_rate_v_us"),
                  ("Least cascode current in reset (uA)", "cascode_least_ua"),
                  ("Lowest output in reset (V)", "lowest_output_v"), ("Highest detector output (V)", "detector_v"),
                  ("Stage-1 output in reset (V)", "stage1_reset_v"),
                  ("Stage-1 output at code 16 (V)", "stage1_code_v"), ("Op-amp supply current (uA)", "supply_ua")]
    for title, key in conversion:
        rows.append([title] + [number(simulated[c]["design_conversion"][key]) for c in corners])
    text += [rst_table(["Figure"] + corners, rows)]

    # a quarter of Cc
    text += ["Compensation cut to a quarter", "-----------------------------", "",
             "Each compensation capacitor is drawn at half its side, a quarter of its area, in a copy of the "
             "netlist.", ""]
    rows = [["Least margin, predicted (deg)"] + [number(quartered[c]["pm_deg"]) for c in corners],
            ["Least margin, loop bench (deg)"] + [number(simulated[c]["quarter_pm_deg"]) for c in corners],
            ["Differential margin in reset, loop bench (deg)"]
            + [number(simulated[c]["quarter_margins"][(1, -1)]) for c in corners],
            ["Common-mode margin in reset, loop bench (deg)"]
            + [number(simulated[c]["quarter_margins"][(1, 1)]) for c in corners],
            ["Settling after the sample edge, predicted (ns)"] + [number(quartered[c]["settle_ns"]) for c in corners],
            ["Settling after the sample edge, transient (ns)"]
            + [number(simulated[c]["quarter_conversion"]["settle_ns"]) for c in corners]]
    text += [rst_table(["Figure"] + corners, rows)]
    text += ["With a quarter of Cc the common-mode loop is close to oscillation, and the outputs ring together in "
             "hold. The ringing is common to both outputs, so the held difference still settles within half a "
             "step, as the design review's finding 5 expects. The phase-margin row catches the cut capacitor, "
             "and the settling row does not.", ""]

    # headroom
    text += ["Headroom", "--------", "",
             "Each entry is the least Vds - Vdsat in volts at the lowest output (reset, 60 ns) and at the highest "
             "(code 16 held, 195 ns), over the device's two sides where it has two. The start-up detector's "
             "devices are left out, because they work as switches and sit in triode or cut off by design.", ""]
    rows = []
    for name in sorted({group(name) for name in DEVICE_KINDS}):
        members = [key for key in DEVICE_KINDS if group(key) == name]
        cells_row = []
        for c in corners:
            head = simulated[c]["design_conversion"]["headroom"]
            low = min(head[key][0] for key in members)
            high = min(head[key][1] for key in members)
            cells_row.append(f"{low:.3f} / {high:.3f}")
        rows.append([name.upper()] + cells_row)
    text += [rst_table(["Device"] + corners, rows)]

    # switches
    text += ["Switches and boosters", "---------------------", "",
             "The figures come from cim/switches.py, with each switch's gate at the level that the booster "
             "reaches at that corner. The last two rows come from a copy of SW_VG's booster with READY low and "
             "its switches at 0 V, as at power-up.", ""]
    keys = [("R_on, reset switch (Ohm)", "r_on_reset_ohm", 3), ("R_on, virtual-ground switch (Ohm)", "r_on_vg_ohm", 3),
            ("R_on x Cf (ns)", "reset_tau_ns", 3), ("Boosted gate (V)", "boost_v", 4),
            ("Below VBL + VDD (V)", "boost_margin_v", 3), ("VBL charge per turn-on (fC)", "boost_charge_fc", 3),
            ("Bitline step at the sample edge (mV)", "kickback_edge_mv", 3),
            ("Bitline step at the end of the dummy pulse (mV)", "kickback_pulse_end_mv", 3),
            ("SW_VG gate before READY (V)", "hold_v", 4), ("VBL current before READY (uA)", "hold_vbl_ua", 3)]
    rows = [[title] + [number(switches[c][key], digits) for c in corners] for title, key, digits in keys]
    text += [rst_table(["Figure"] + corners, rows)]
    from cim import switches as switch_study
    text += [f"Both switches are {switch_study.SIZES['reset_width']}/{switch_study.SIZES['switch_length']} "
             f"nfet_01v8, and the antiphase dummy is {switch_study.SIZES['dummy_width']}/"
             f"{switch_study.SIZES['switch_length']}. Each booster's capacitor is a cap_mim_m3_1 square of "
             f"{switch_study.SIZES['boost_capacitor_side']} um side ({switch_study.SIZES['dummy_boost_capacitor_side']}"
             f" um for the dummy's), with a pump capacitor of {switch_study.SIZES['pump_capacitor_side']} um. "
             f"At fs, -40 C, R_on is "
             f"{number(switches['fs']['r_on_vg_ohm'])} Ohm against the plan's {SWITCH_RESISTANCE} Ohm.", ""]

    # cells and VCELL
    from cim import vcell
    typical_cells = cells["tt"]
    text += ["Read stack and VCELL", "--------------------", "",
             "The figures come from cim/vcell.py, where an ideal source holds the bitline at VBL in place of the "
             "read-out.", ""]
    keys = [("Cell current (uA)", "i_cell_ua"), ("Cell step with Cf (mV)", "step_mv"), ("Bow (step)", "bow_steps"),
            ("Memory of code 16 (step)", "memory_steps"), ("VCELL ready after a 1 us ramp (us)", "startup_us"),
            ("VCELL generator supply (uA)", "supply_ua")]
    rows = [[title] + [number(cells[c][key]) for c in corners] for title, key in keys]
    text += [rst_table(["Figure"] + corners, rows)]
    text += [f"The current-source device is {vcell.SIZES['source_width']}/{vcell.SIZES['source_length']} nfet_01v8. "
             f"The replica is {vcell.SIZES['replica_units']} copies of it in parallel, so VCELL is driven by their "
             f"summed gm, and VCELL carries {vcell.SIZES['cap_units']} nfet_01v8 gates of "
             f"{vcell.SIZES['cap_width']}/{vcell.SIZES['cap_length']} as its capacitor. "
             f"Over {typical_cells['samples']} mismatch samples at tt its current varies by "
             f"{number(typical_cells['sigma_percent'])} % (one sigma). The worst set of cells with the bow gives "
             f"{number(typical_cells['inl_worst_steps'])} step in the worst sample, against the plan's "
             f"{INL_BUDGET} step, and cells added in index order give {number(typical_cells['inl_worst_fixed_steps'])} "
             f"step.", ""]

    # supply
    items = supply_estimate(simulated, cells, switches)
    total = sum(value for _, value in items)
    text += ["Supply current at tt", "--------------------", ""]
    text += [rst_table(["Item", "Current (uA)"], [[name, number(value)] for name, value in items]
                       + [["Total", number(total)]])]

    # checks
    text += ["Checks", "------", "",
             "Each figure is held to the specification's limit or the plan's budget at its worst corner. A miss "
             "that signoff/pending holds is marked pending.", ""]
    text += [rst_table(["Check", "Source", "Worst", "At", "Limit", "Result"], [list(line) for line in lines])]
    Path(file).write_text("\n".join(text))


def simulate_all(sizes, corners, switch_width, switch_length, folder):
    """Run the op-amp benches and transients at every corner, two corners at a time."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(simulate_corner, corner, sizes, switch_width, switch_length, folder) for corner in corners]
        return dict(job.result() for job in jobs)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cim.sizing", description="Size the read-out.")
    parser.add_argument("--netlist", action="store_true", help="write spice/opamp.spice and stop")
    parser.add_argument("--check-netlist", action="store_true", help="fail when spice/opamp.spice is stale, and stop")
    parser.add_argument("--report", default=str(REPORT), help="where to write the report")
    parser.add_argument("--samples", type=int, default=20, help="mismatch samples of the VCELL study")
    arguments = parser.parse_args(argv)

    # derive the sizes, and write or compare the schematic
    sizes = derive()
    print(f"sizing: {sizes['compensation_m']} compensation units", flush=True)
    if arguments.netlist:
        NETLIST.write_text(netlist(sizes))
        print(f"sizing: wrote {NETLIST.relative_to(ROOT)}", flush=True)
        return 0
    if not NETLIST.is_file() or NETLIST.read_text() != netlist(sizes):
        print(f"sizing: {NETLIST.relative_to(ROOT)} differs from the derived sizes, run make sizing", flush=True)
        return 1
    print(f"sizing: {NETLIST.relative_to(ROOT)} holds the derived sizes", flush=True)
    if arguments.check_netlist:
        return 0
    corners = [entry["name"] for entry in spice.corners()]

    # predict from the hand analysis at every corner
    predicted = {corner: predict(sizes, corner) for corner in corners}
    quartered = {corner: predict(quarter(sizes), corner) for corner in corners}
    print("sizing: predictions made at " + ", ".join(corners), flush=True)

    # simulate the op-amp, the switches and the cells
    from cim import switches as switch_study
    from cim import vcell
    width = switch_study.SIZES["reset_width"]
    length = switch_study.SIZES["switch_length"]
    print("sizing: running the op-amp benches and conversions", flush=True)
    simulated = simulate_all(sizes, corners, width, length, BUILD / "opamp")
    print("sizing: running the switch study", flush=True)
    switches = switch_study.study(BUILD / "switches")
    print("sizing: running the read-stack and VCELL study", flush=True)
    cells = vcell.study(BUILD / "vcell", samples=arguments.samples)

    # judge every figure
    items = supply_estimate(simulated, cells, switches)
    checks = opamp_checks(simulated, predicted) + switch_checks(switches) + cell_checks(cells)
    checks.append({"name": "supply current", "source": "op-amp transient and studies", "unit": "uA",
                   "max": LIMITS["supply_current"], "values": {"tt": sum(value for _, value in items)},
                   "pending": "cim_column:spec:supply_current"})
    misses, lines = judge(checks, pending_keys())

    # name the run and its CPU time
    cpu = simulated["tt"]["cpu"]
    seconds = ", ".join(f"{Path(folder).parent.name + ' ' if Path(folder).parent.name in ('design', 'quarter') else ''}"
                        f"{Path(folder).name} {value:.1f} s" for folder, value in cpu.items())
    run = (f"the run of make sizing that wrote this file, whose ngspice runs at tt took {seconds} of CPU time, "
           f"and the switch and VCELL studies {switches['tt']['cpu_s_booster']:.1f} s and "
           f"{cells['tt']['cpu_s']:.1f} s for one run each")
    write_report(arguments.report, sizes, predicted, quartered, simulated, switches, cells, lines, run)
    print(f"sizing: wrote {arguments.report}", flush=True)
    for line in lines:
        print("sizing: " + " | ".join(line), flush=True)
    for miss in misses:
        print(f"sizing: MISSED {miss}", flush=True)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
