"""VCELL generator and read stack"""

import json
import math
import statistics
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from cim import spice
from cim.inl import CELLS, worst_set_inl

ROOT = Path(__file__).resolve().parent.parent

# Sizes in um
# The data and access devices are as narrow as the rules allow, which keeps the
# bitline's drain load and leakage and the wordline load small. Their drop still
# leaves the tail 0.33 V above the current-source device's saturation voltage at
# fs, -40 C (python -m cim.vcell). The current-source device is long and narrow,
# so it runs in strong inversion at a low gm/I. That lowers its current mismatch
# for its gate area, and a small gate kicks little charge into VCELL when its
# row turns on. The replica is 15 copies of it, each fed the cell current, so
# VCELL is held by 15 times the gm of one copy.
SIZES = {
    "data_width": 0.42,
    "access_width": 0.42,
    "switch_length": 0.15,
    "source_width": 0.42,
    "source_length": 4.5,
    "replica_units": 15,
    "reference_width": 2,
    "reference_length": 4,
    "reference_units": 5,
    "sink_units": 1,
    "pfet_width": 4,
    "pfet_length": 2,
    "cap_width": 10,
    "cap_length": 4,
    "cap_units": 10,
}

REFERENCE_UA = 5
CF_PF = 2.07
CF_UNITS = 10
VBL = 0.9

PERIOD_NS = 200
RWL_RISE_NS = 70
RWL_FALL_NS = 120
EDGE_NS = 0.5
COUNT_FROM_NS = 65
COUNT_TO_NS = 122
RAMP_NS = 1000

STARTUP_CONVERSIONS = 20
IDLE_CONVERSIONS = 10
SAMPLE_SEEDS = range(1, 21)
PARALLEL = 2

# settled within half a step of code 16
STARTUP_STEPS = 0.5

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"
SOURCE_DEVICE = f"@m.xcell{CELLS - 1}.xsource.m{NFET}"
CAP_DEVICE = f"@m.xvcell.xcap0.m{NFET}"


def netlist(sizes=SIZES):
    """Return the VCELL generator as the subcircuit 'vcell VCELL IREF VDD VSS', fed 5 uA into IREF."""
    source = f"W={sizes['source_width']} L={sizes['source_length']} nf=1"
    reference = f"W={sizes['reference_width']} L={sizes['reference_length']} nf=1"
    pfet = f"W={sizes['pfet_width']} L={sizes['pfet_length']} nf=1"
    lines = [".subckt vcell VCELL IREF VDD VSS", f"* IREF takes {REFERENCE_UA} uA pushed in from the bias input"]

    # mirror the reference into the sink branch
    for unit in range(sizes["reference_units"]):
        lines.append(f"Xreference{unit} IREF IREF VSS VSS {NFET} {reference}")
    for unit in range(sizes["sink_units"]):
        lines.append(f"Xsink{unit} mirror IREF VSS VSS {NFET} {reference}")

    # mirror the sink current up, one unit per replica unit
    for unit in range(sizes["sink_units"]):
        lines.append(f"Xdiode{unit} mirror mirror VDD VDD {PFET} {pfet}")
    for unit in range(sizes["replica_units"]):
        lines.append(f"Xfeed{unit} VCELL mirror VDD VDD {PFET} {pfet}")

    # place the replica, copies of the current-source device
    for unit in range(sizes["replica_units"]):
        lines.append(f"Xreplica{unit} VCELL VCELL VSS VSS {NFET} {source}")

    # decouple VCELL with nfet gates
    for unit in range(sizes["cap_units"]):
        lines.append(f"Xcap{unit} VSS VCELL VSS VSS {NFET} W={sizes['cap_width']} L={sizes['cap_length']} nf=1")

    lines.append(".ends vcell")
    return "\n".join(lines) + "\n"


def stack(sizes=SIZES):
    """Return the read stack as the subcircuit 'stack RBL RWL Q VCELL VSS'."""
    switch = f"L={sizes['switch_length']} nf=1"
    return "\n".join([
        ".subckt stack RBL RWL Q VCELL VSS",
        f"Xdata RBL Q inner VSS {NFET} W={sizes['data_width']} {switch}",
        f"Xaccess inner RWL tail VSS {NFET} W={sizes['access_width']} {switch}",
        f"Xsource tail VCELL VSS VSS {NFET} W={sizes['source_width']} L={sizes['source_length']} nf=1",
        ".ends stack",
        "",
    ])


def schedule(startup=STARTUP_CONVERSIONS, idle=IDLE_CONVERSIONS):
    """Return the conversions of one run as (label, selected rows), back to back from the supply ramp."""
    every = tuple(range(CELLS))
    half = tuple(range(CELLS // 2))

    # start up into a run of code 16, then code 8
    conversions = [(f"start{number}", every) for number in range(startup)]
    conversions.append(("run8", half))

    # read codes 16 and 8 after idle conversions
    conversions += [(f"quiet{number}", ()) for number in range(idle)]
    conversions.append(("idle16", every))
    conversions += [(f"pause{number}", ()) for number in range(idle)]
    conversions.append(("idle8", half))

    # read each cell alone, then the sweep with the first k cells
    conversions += [(f"cell{row}", (row,)) for row in range(CELLS)]
    conversions += [(f"code{count}", tuple(range(count))) for count in range(CELLS + 1)]
    return conversions


def start(conversions, label):
    """Return the start time in ns of a labelled conversion."""
    labels = [name for name, rows in conversions]
    return labels.index(label) * PERIOD_NS


def level(time_ns):
    """Return the high level of a logic signal at a time, following the supply ramp."""
    return f"{{vdd*{min(1.0, time_ns / RAMP_NS):.6f}}}"


def wordlines(conversions):
    """Return one PWL source per row, rail to rail with 0.5 ns edges."""
    lines = []
    for row in range(CELLS):
        points = ["0 0"]
        for number, (label, rows) in enumerate(conversions):
            if row not in rows:
                continue
            begin = number * PERIOD_NS
            rise = (begin + RWL_RISE_NS - EDGE_NS / 2, begin + RWL_RISE_NS + EDGE_NS / 2)
            fall = (begin + RWL_FALL_NS - EDGE_NS / 2, begin + RWL_FALL_NS + EDGE_NS / 2)
            points += [f"{rise[0]:g}n 0", f"{rise[1]:g}n {level(rise[1])}"]
            points += [f"{fall[0]:g}n {level(fall[0])}", f"{fall[1]:g}n 0"]
        lines.append(f"Vrwl{row} rwl{row} 0 PWL(" + " ".join(points) + ")")
    return lines


def deck(corner, seed=None, sizes=SIZES, conversions=None):
    """Return the study deck for one corner and mismatch seed."""
    conversions = conversions or schedule()
    stop_ns = len(conversions) * PERIOD_NS
    mismatch = "no mismatch" if seed is None else f"mismatch seed {seed}"
    lines = [f"* VCELL generator and read stack, {corner['name']}, {mismatch}", spice.header(corner, seed)]

    # ramp the supply and the reference
    lines += [
        "* Every node starts at 0 V and the supply ramps up in 1 us.",
        f"Vdd vdd 0 PWL(0 0 {RAMP_NS}n {{vdd}})",
        f"* The ideal source stands for the bias input, which pushes {REFERENCE_UA} uA into IREF",
        "* and comes up with the supply.",
        f"Iref 0 iref PWL(0 0 {RAMP_NS}n {REFERENCE_UA}u)",
        netlist(sizes),
        "Xvcell vcell iref vdd 0 vcell",
    ]

    # place the column, every weight 1
    lines += [
        stack(sizes),
        f"* The ideal source holds RBL at VBL = {VBL} V and stands for the virtual ground of the read-out.",
        f"Vbl rbl 0 {VBL}",
        "* Every weight is 1, so each data device's gate Q sits at VDD.",
    ]
    lines += [f"Xcell{row} rbl rwl{row} vdd vcell 0 stack" for row in range(CELLS)]
    lines.append("* The PWL sources stand for the wordline inverters, rail to rail with 0.5 ns edges.")
    lines += wordlines(conversions)

    # load VCELL with the dummy column
    lines.append("* The dummy column's stacks are held off, so their tails sit at VSS.")
    source = f"W={sizes['source_width']} L={sizes['source_length']} nf=1"
    lines += [f"Xdummy{row} 0 vcell 0 0 {NFET} {source}" for row in range(CELLS)]

    # ramp a bank of MIM units to read Cf
    lines += [
        "* Ten MIM units as Cf, ramped at 1 V/us by an ideal source to read their capacitance.",
        f"Vcf cf 0 PWL(0 0 {RAMP_NS}n 0 {RAMP_NS + 100}n 0.1)",
    ]
    lines += [f"Xcf{unit} cf 0 {MIM} W=10 L=10" for unit in range(CF_UNITS)]

    lines += control(conversions, stop_ns)
    return "\n".join(lines) + "\n"


def control(conversions, stop_ns):
    """Return the control block that runs the transient and prints every figure once."""
    lines = [".control", f"save all {SOURCE_DEVICE}[vdsat] {SOURCE_DEVICE}[gm] {CAP_DEVICE}[cgg]"]

    # limit the step to 1 ns
    # Each cell's charge then stays within about 1e-3 of a run at 0.2 ns (tt, seed 1).
    lines.append(f"tran 1n {stop_ns}n 0 1n uic")

    def read(name, text, scale="1"):
        lines.append(f"meas tran m_{name} {text}")
        lines.append(f"let {name} = {scale} * m_{name}")
        lines.append(f"print {name}")

    # count the charge out of the bitline source
    for number, (label, rows) in enumerate(conversions):
        begin = number * PERIOD_NS
        read(f"q_{label}", f"integ i(vbl) from={begin + COUNT_FROM_NS}n to={begin + COUNT_TO_NS}n", "-1")

    # read each cell's settled current, and the leakage of an idle conversion
    labels = [f"cell{row}" for row in range(CELLS)] + ["quiet0"]
    for label in labels:
        begin = start(conversions, label)
        read(f"i_{label}", f"avg i(vbl) from={begin + 90}n to={begin + 118}n", "-1")

    # read the generator's supply current over the idle run
    first = start(conversions, "quiet0")
    last = start(conversions, "idle16")
    read("supply", f"avg i(vdd) from={first}n to={last}n", "-1")
    read("cap", f"avg {CAP_DEVICE}[cgg] from={first}n to={last}n")

    # read VCELL after the idle run, then its kick and mean rise at code 16 of the sweep
    read("vcell_level", f"find v(vcell) at={last + COUNT_FROM_NS}n")
    begin = start(conversions, f"code{CELLS}")
    read("vcell_peak", f"max v(vcell) from={begin + RWL_RISE_NS}n to={begin + COUNT_TO_NS}n")
    read("vcell_mean", f"avg v(vcell) from={begin + RWL_RISE_NS}n to={begin + RWL_FALL_NS}n")

    # check that the last cell's current-source device stays saturated at code 16
    lines.append(f"let margin = v(xcell{CELLS - 1}.tail) - {SOURCE_DEVICE}[vdsat]")
    read("headroom", f"min margin from={begin + 80}n to={begin + 118}n")
    read("gm", f"avg {SOURCE_DEVICE}[gm] from={begin + 100}n to={begin + 118}n")

    # read Cf from the current of a 1 V/us ramp
    read("cf", f"avg i(vcf) from={RAMP_NS + 10}n to={RAMP_NS + 90}n", "-1e-6")

    lines += [".endc", ".end"]
    return lines


def measure(output, conversions):
    """Return the raw figures of a run, and raise SimulationError on any missing or garbled one."""
    labels = [label for label, rows in conversions]
    raw = {"q": {label: spice.figure(output, f"q_{label}") for label in labels}}
    raw["i"] = {label: spice.figure(output, f"i_{label}") for label in [f"cell{row}" for row in range(CELLS)] + ["quiet0"]}
    for name in ("supply", "cap", "vcell_level", "vcell_peak", "vcell_mean", "headroom", "gm", "cf"):
        raw[name] = spice.figure(output, name)
    return raw


def figures(raw, conversions, sizes=SIZES):
    """Return the figures of one run from its raw figures."""
    charge = raw["q"]
    zero = charge["code0"]

    # take each cell's step and the bow at each count
    steps = [charge[f"cell{row}"] - zero for row in range(CELLS)]
    if min(steps) <= 0:
        raise spice.SimulationError(f"a cell step is not positive: {steps}")
    mean = sum(steps) / CELLS
    bow = [(charge[f"code{count}"] - zero - sum(steps[:count])) / mean for count in range(CELLS + 1)]
    line = [bow[count] - bow[CELLS] * count / CELLS for count in range(CELLS + 1)]
    worst = worst_set_inl(steps, bow)
    fixed = worst_set_inl(steps, bow, fixed_order=True)

    # compare codes 16 and 8 after a code-16 run and after idle
    startup = [label for label, rows in conversions if label.startswith("start")]
    memory = max(abs(charge[startup[-1]] - charge["idle16"]), abs(charge["run8"] - charge["idle8"])) / mean

    # find the first start-up conversion after which code 16 stays within half a step
    settled = charge[f"code{CELLS}"]
    ready = math.inf
    for number in reversed(range(len(startup))):
        if abs(charge[startup[number]] - settled) > STARTUP_STEPS * mean:
            break
        ready = (start(conversions, startup[number]) + COUNT_TO_NS) / 1000

    # take the cell current less the idle leakage
    currents = [raw["i"][f"cell{row}"] - raw["i"]["quiet0"] for row in range(CELLS)]
    return {
        "i_cell_ua": statistics.mean(currents) * 1e6,
        "step_mv": mean / (CF_PF * 1e-12) * 1e3,
        "step_cf_mv": mean / raw["cf"] * 1e3,
        "cf_pf": raw["cf"] * 1e12,
        "bow_steps": max(abs(value) for value in line),
        "memory_steps": memory,
        "startup_us": ready,
        "supply_ua": raw["supply"] * 1e6,
        "cap_pf": raw["cap"] * sizes["cap_units"] * 1e12,
        "headroom_mv": raw["headroom"] * 1e3,
        "vcell_v": raw["vcell_level"],
        "kick_mv": (raw["vcell_peak"] - raw["vcell_level"]) * 1e3,
        "rise_mv": (raw["vcell_mean"] - raw["vcell_level"]) * 1e3,
        "gm_us": raw["gm"] * 1e6,
        "inl_steps": worst.steps,
        "inl_count": worst.count,
        "inl_fixed_steps": fixed.steps,
        "deviations": [step / mean - 1 for step in steps],
        "current_deviations": [current / statistics.mean(currents) - 1 for current in currents],
    }


def step_band(limits=spice.LIMITS):
    """Return the specification's least and greatest cell step in mV."""
    rows = [row for row in tomllib.loads(Path(limits).read_text()).get("spec", []) if row.get("name") == "cell_step"]
    if len(rows) != 1 or not {"min", "max"} <= set(rows[0]):
        raise spice.SimulationError(f"{limits} holds no single cell_step row with a min and a max")
    return rows[0]["min"], rows[0]["max"]


def simulate(job):
    """Run one deck and return its figures and the CPU seconds of ngspice."""
    corner, seed, sizes, folder = job
    conversions = schedule()
    times = {}
    output = spice.run(deck(corner, seed, sizes, conversions), folder, times=times)
    found = figures(measure(output, conversions), conversions, sizes)
    if str(folder) not in times:
        raise spice.SimulationError(f"no CPU time was recorded for {folder}")
    found["cpu_s"] = times[str(folder)]
    label = corner["name"] if seed is None else f"{corner['name']} seed {seed}"
    print(f"vcell: {label} done, {found['cpu_s']:.1f} CPU s", flush=True)
    return found


def study(folder, corners=None, samples=20, sizes=SIZES):
    """Run every corner, and mismatch samples at tt, and return the figures of each corner by name.

    At tt the result also holds inl_worst_steps (worst set, worst sample), inl_worst_fixed_steps
    (cells in index order, worst sample) and sigma_percent (cell current mismatch over every sample).
    """
    folder = Path(folder)
    chosen = spice.select(corners)

    # run the corners without mismatch, then the seeded samples at tt
    jobs = [(entry, None, sizes, folder / entry["name"]) for entry in chosen]
    typical = [entry for entry in chosen if entry["name"] == "tt"]
    seeds = list(SAMPLE_SEEDS)[:samples] if typical else []
    jobs += [(typical[0], seed, sizes, folder / f"tt_seed{seed}") for seed in seeds]
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        done = list(pool.map(simulate, jobs))

    # collect the corners, with the cell current that keeps the step in band at the corner's Cf
    low, high = step_band()
    results = {}
    for (entry, seed, *rest), found in zip(jobs, done):
        if seed is None:
            scale = found["i_cell_ua"] / found["step_cf_mv"]
            found["i_band_ua"] = [low * scale, high * scale]
            results[entry["name"]] = found

    # take the worst sample at tt
    sampled = [found for (entry, seed, *rest), found in zip(jobs, done) if seed is not None]
    if sampled:
        worst = max(sampled, key=lambda found: found["inl_steps"])
        squares = sum(value ** 2 for found in sampled for value in found["deviations"])
        results["tt"].update({
            "inl_worst_steps": worst["inl_steps"],
            "inl_worst_count": worst["inl_count"],
            "inl_worst_fixed_steps": max(found["inl_fixed_steps"] for found in sampled),
            "sigma_percent": 100 * math.sqrt(squares / (len(sampled) * (CELLS - 1))),
            "samples": len(sampled),
            "sample_cpu_s": max(found["cpu_s"] for found in sampled),
            "sample_i_cell_ua": [min(found["i_cell_ua"] for found in sampled), max(found["i_cell_ua"] for found in sampled)],
            "sample_bow_steps": max(found["bow_steps"] for found in sampled),
        })

    # keep the figures of every run beside the runs
    every = {f"{entry['name']}" + ("" if seed is None else f"_seed{seed}"): found
             for (entry, seed, *rest), found in zip(jobs, done)}
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "study.json").write_text(json.dumps({"results": results, "runs": every}, indent=1, default=str))
    return results


COLUMNS = [
    ("i_cell_ua", "I_cell uA", "{:.3f}"),
    ("i_band_ua", "I_cell band uA", "{0[0]:.2f} to {0[1]:.2f}"),
    ("step_mv", "step mV", "{:.2f}"),
    ("cf_pf", "Cf pF", "{:.3f}"),
    ("step_cf_mv", "step at Cf mV", "{:.2f}"),
    ("bow_steps", "bow step", "{:.3f}"),
    ("memory_steps", "memory step", "{:.4f}"),
    ("startup_us", "start-up us", "{:.2f}"),
    ("supply_ua", "supply uA", "{:.2f}"),
    ("cap_pf", "VCELL cap pF", "{:.2f}"),
    ("headroom_mv", "headroom mV", "{:.0f}"),
    ("cpu_s", "CPU s", "{:.1f}"),
]


def table(results):
    """Return the study's figures as a text table, one column per corner."""
    names = list(results)
    rows = [["figure"] + names]
    for key, title, form in COLUMNS:
        rows.append([title] + [form.format(results[name][key]) for name in names])
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    text = ["  ".join(cell.rjust(width) for cell, width in zip(row, widths)) for row in rows]

    # add the mismatch samples
    typical = results.get("tt", {})
    if "inl_worst_steps" in typical:
        text += [
            "",
            f"tt, {typical['samples']} mismatch samples:",
            f"  worst-set INL {typical['inl_worst_steps']:.3f} step at count {typical['inl_worst_count']}",
            f"  fixed-order INL {typical['inl_worst_fixed_steps']:.3f} step",
            f"  sigma(I)/I {typical['sigma_percent']:.2f} %",
            f"  I_cell {typical['sample_i_cell_ua'][0]:.3f} to {typical['sample_i_cell_ua'][1]:.3f} uA",
            f"  longest run {typical['sample_cpu_s']:.1f} CPU s",
        ]
    return "\n".join(text)


def main():
    """Run the study into build/vcell and print its table."""
    folder = ROOT / "build" / "vcell" / "study"
    print(f"running the VCELL study into {folder}", flush=True)
    results = study(folder)
    print(table(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
