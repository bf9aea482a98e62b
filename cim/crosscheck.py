"""Second calculations of the transfer figures"""

import math
import re
import sys
from pathlib import Path

from cim import schedule, sizing, spice, transfer, vcell
from cim.schedule import CELLS, PERIOD_NS

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "crosscheck"

# schematics in the order that a block deck includes them
CELL_FILES = ["opamp", "stack", "bitcell", "column", "vcell", "bias", "wordline_driver", "sample_pulse",
              "switch_booster", "dummy_booster", "readout", "cim_column"]

# conversions of the short transient: the warm-up, code 16 and code 0
SHORT_CONVERSIONS = schedule.WARM_UP + 2

# bias copies of the block outside the op-amp: the pin's diode, the sink and two pushed copies
BIAS_BRANCHES = 4

# agreement asked of each pair, as a ratio of second over first
BOUNDS = {"step": (0.9, 1.1), "settle": (0.67, 1.5), "supply": (0.9, 1.1)}

# switch size and the 50 % point of the sample edge in the sizing study's conversion deck
SWITCH_WIDTH = 2.0
SWITCH_LENGTH = 0.15
STUDY_EDGE_NS = 122.5

SOURCE_DEVICE = "@m.xdut.xcolumn.xcell{row}.xstack.xsource.msky130_fd_pr__nfet_01v8[id]"


class CrosscheckError(RuntimeError):
    """A second calculation that cannot be made."""


def block_deck(text, corner, seed=None):
    """Return a deck with the corner's models and every block schematic, placed as signoff places them."""
    title, rest = text.split("\n", 1)
    includes = "".join(f".include {ROOT / 'spice' / cell}.spice\n" for cell in CELL_FILES)
    return f"{title}\n{spice.header(corner, seed)}{includes}{rest}"


def transfer_cpu(folder, seed=None, corner="tt"):
    """Run the whole transfer bench and return its CPU seconds and conversions.

    With a seed the run is a mismatch sample and takes the short schedule, as in signoff."""
    text = (ROOT / "benches" / "transfer.sp").read_text()
    switch = ".csparam mismatch={MC_MM_SWITCH}"
    if switch not in text:
        raise CrosscheckError("benches/transfer.sp has no mismatch switch")
    text = text.replace(switch, f".csparam mismatch={0 if seed is None else 1}")
    times = {}
    spice.run(block_deck(text, spice.corner(corner), seed), folder, times=times)
    wave = transfer.read_wave(Path(folder) / transfer.FILE)
    order, _ = transfer.run_order(wave)
    return times[str(folder)], len(order)


def variant_run(folder, conversions, corner="tt", reltol=None, maximum_step_ns=None):
    """Run the transfer bench's first conversions with another tolerance or time step.

    Return {label: held difference in V} and the CPU seconds."""
    text = (ROOT / "benches" / "transfer.sp").read_text()
    order = schedule.conversions(True)[:conversions]
    full = schedule.stop_ns(schedule.conversions(True))
    old = f"  tran 0.1n {full}n 0 0.5n"
    switch = ".csparam mismatch={MC_MM_SWITCH}"
    if old not in text or switch not in text:
        raise CrosscheckError("benches/transfer.sp has no full-run tran line or mismatch switch to change")
    step = 0.5 if maximum_step_ns is None else maximum_step_ns
    text = text.replace(old, f"  tran 0.1n {schedule.stop_ns(order)}n 0 {step:g}n").replace(switch, ".csparam mismatch=0")
    deck = block_deck(text, spice.corner(corner))
    if reltol is not None:
        if spice.OPTIONS not in deck:
            raise CrosscheckError(f"the header holds no {spice.OPTIONS!r} to change")
        deck = deck.replace(spice.OPTIONS, f".option reltol={reltol:g}")
    times = {}
    spice.run(deck, folder, times=times)
    wave = transfer.read_wave(Path(folder) / transfer.FILE)
    if abs(wave["time"][-1] - schedule.stop_ns(order)) > transfer.END_TOLERANCE_NS:
        raise CrosscheckError(f"{folder} ends at {wave['time'][-1]:.1f} ns, not {schedule.stop_ns(order)} ns")
    wave["difference"] = [p - n for p, n in zip(wave["outp"], wave["outn"])]
    held = {conversion.label: transfer.held(wave, order, conversion.label) for conversion in order}
    return held, times[str(folder)]


def short_transfer(folder, corner="tt"):
    """Run the transfer bench's first conversions and return its waveform, cut to a whole schedule."""
    text = (ROOT / "benches" / "transfer.sp").read_text()
    stop = SHORT_CONVERSIONS * PERIOD_NS
    full = schedule.stop_ns(schedule.conversions(True))
    old = f"  tran 0.1n {full}n 0 "
    if old not in text or ".csparam mismatch={MC_MM_SWITCH}" not in text:
        raise CrosscheckError("benches/transfer.sp has no full-run tran line or mismatch switch to cut")
    text = text.replace(old, f"  tran 0.1n {stop}n 0 ").replace(".csparam mismatch={MC_MM_SWITCH}", ".csparam mismatch=0")
    times = {}
    spice.run(block_deck(text, spice.corner(corner)), folder, times=times)
    return transfer.read_wave(Path(folder) / transfer.FILE), times[str(folder)]


def short_figures(wave):
    """Return step (V), settling of code 16 (ns), OUTP's lag at the edge (V) and code 16's supply (A)."""
    order = schedule.conversions(True)[:SHORT_CONVERSIONS]
    labels = [conversion.label for conversion in order]
    if labels[-2:] != [f"a{CELLS}", "a0"]:
        raise CrosscheckError(f"the short run ends with {labels[-2:]}, not code 16 and code 0")
    if abs(wave["time"][-1] - schedule.stop_ns(order)) > transfer.END_TOLERANCE_NS:
        raise CrosscheckError(f"the short run ends at {wave['time'][-1]:.1f} ns, not {schedule.stop_ns(order)} ns")
    wave["difference"] = [p - n for p, n in zip(wave["outp"], wave["outn"])]
    step = (transfer.held(wave, order, f"a{CELLS}") - transfer.held(wave, order, "a0")) / CELLS
    start = schedule.start_ns(order, f"a{CELLS}")
    settle, _ = transfer.settle_conversion(wave, start, step / 2)
    edge = start + schedule.SAMPLE_EDGE_NS
    lag = abs(transfer.value_at(wave["time"], wave["outp"], edge)
              - transfer.value_at(wave["time"], wave["outp"], start + PERIOD_NS))
    supply = transfer.average(wave["time"], wave["supply"], start, start + PERIOD_NS)
    return {"step": step, "settle": settle, "lag": lag, "supply": supply}


def cell_current(folder, corner="tt"):
    """Return the mean read-stack current at the operating point with every row selected and set, in A."""
    rows = " ".join("vdd_rail" for _ in range(CELLS))
    saves = " ".join(SOURCE_DEVICE.format(row=row) for row in range(CELLS))
    text = f"""* Read-stack current at the operating point
Vdd vdd_rail 0 {{vdd}}
Vbl vbl 0 {sizing.VBL}
Ibias vdd_rail ibias dc {sizing.IBIAS}
* Hold reset and sample on and every wordline high. The write wordlines stay high with WBL
* high, so that every latch holds 1 at the operating point.
Vrst rst 0 {{vdd}}
Vsmp smp 0 {{vdd}}
Xdut vdd_rail 0 ibias vbl rst smp {rows} {rows} vdd_rail 0 outp outn cim_column
.control
save {saves}
op
let total = 0
"""
    for row in range(CELLS):
        text += f"let total = total + {SOURCE_DEVICE.format(row=row)}\n"
    text += f"let cell_current = total / {CELLS}\nprint cell_current\n.endc\n.end\n"
    output = spice.run(block_deck(text, spice.corner(corner)), folder)
    current = spice.figure(output, "cell_current")
    if not current > 0:
        raise CrosscheckError(f"the read stacks carry {current} A at the operating point")
    return current


def hold_time_constant(folder, corner="tt"):
    """Return the hold-phase time constant in s from the loop bench's crossing, and the loop it came from.

    OUTP's lag at the sample edge is mostly common mode, so the slower of the two hold-phase loops
    is taken."""
    output = spice.run(sizing.bench_deck("loop", spice.corner(corner)), folder)
    crossings = {}
    for line in output.split("\n"):
        match = re.fullmatch(r"\s*phase 3 mode (-?1) crossing_hz (\S+) margin_deg \S+\s*", line)
        if match:
            crossings[int(match[1])] = float(match[2])
    if set(crossings) != {1, -1} or not all(value > 0 for value in crossings.values()):
        raise CrosscheckError(f"the loop bench printed hold-phase crossings {crossings}, not two positive ones")
    mode = min(crossings, key=crossings.get)
    return 1 / (2 * math.pi * crossings[mode]), "common" if mode == 1 else "differential"


def hand_step(current):
    """Return the cell step in V: the stack current over the 50 ns window on Cf's drawn units."""
    window = (schedule.RWL_FALL_NS - schedule.RWL_RISE_NS) * 1e-9
    return current * window / (sizing.FEEDBACK_UNITS * sizing.CAP_UNIT)


def second_settle(folder, step, corner="tt"):
    """Return the settling of code 16 in ns from the sizing study's conversion of the op-amp alone.

    That run has an ideal current source for the cells and ideal pulses for the boosters, so it is a
    second simulation by other means. Its outputs are judged with the block's step, as the post
    script judges them."""
    entry = spice.corner(corner)
    spice.run(sizing.conversion_deck(entry, sizing.NETLIST, SWITCH_WIDTH, SWITCH_LENGTH), folder)
    wave = sizing.read_columns(Path(folder) / "transient.txt",
                               ["outp", "outn", "xp", "xn", "yp", "yn", "sp", "det", "supply"])
    times = [time * 1e9 for time in wave["time"]]
    difference = [p - n for p, n in zip(wave["outp"], wave["outn"])]
    return max(transfer.settle(times, values, STUDY_EDGE_NS, PERIOD_NS, step / 2)
               for values in (wave["outp"], wave["outn"], difference))


def hand_settle(time_constant, lag, step):
    """Return the ns for a first-order lag to fall to half a step, 0 when it starts inside."""
    if lag <= step / 2:
        return 0.0
    return time_constant * math.log(lag / (step / 2)) * 1e9


def hand_supply(opamp_sizes, cells_on=CELLS):
    """Return the supply current in A: the designed branch currents plus the column's mean at a code.

    The op-amp's branches are IBIAS copies (its diode's current comes from the block's bias copy), the
    block's bias has four branches of IBIAS, and the VCELL generator carries one cell current in its
    mirror and one per replica copy."""
    unit = sizing.IBIAS
    output_reference = opamp_sizes["output_reference_m"] * unit
    opamp = unit * (opamp_sizes["load_reference_m"] + 1 + opamp_sizes["output_reference_m"]
                    + opamp_sizes["tail_m"] + 2 * opamp_sizes["sink_m"] + 2)
    opamp += 2 * opamp_sizes["output_load_m"] * output_reference
    cell = sizing.IBIAS / vcell.SIZES["reference_units"]
    generator = cell * vcell.SIZES["sink_units"] * (1 + vcell.SIZES["replica_units"])
    window = (schedule.RWL_FALL_NS - schedule.RWL_RISE_NS) / PERIOD_NS
    return BIAS_BRANCHES * unit + opamp + generator + cells_on * cell * window


def agree(name, first, second):
    """Return second over first, and raise when it lies outside the bounds of that pair."""
    low, high = BOUNDS[name]
    if not (math.isfinite(first) and math.isfinite(second)) or first <= 0:
        raise CrosscheckError(f"{name}: {first} and {second} cannot be compared")
    ratio = second / first
    if not low <= ratio <= high:
        raise CrosscheckError(f"{name}: second over first is {ratio:.3f}, outside {low} to {high}")
    return ratio


def cpu():
    """Run the transfer bench at tt, whole and as mismatch sample 1, and print the CPU seconds of each."""
    for name, seed in (("corner", None), ("sample", 1)):
        print(f"crosscheck: transfer bench at tt as a {name} run", flush=True)
        seconds, count = transfer_cpu(BUILD / f"cpu_{name}", seed)
        print(f"cpu: {name} run of {count} conversions took {seconds:.1f} CPU s, {seconds / count:.2f} s a conversion")
    return 0


def accuracy(conversions=9):
    """Print how far the held codes move with a tighter tolerance and with a 0.05 ns step, at tt and ff."""
    for corner in ("tt", "ff"):
        print(f"crosscheck: accuracy runs at {corner}", flush=True)
        base, seconds = variant_run(BUILD / f"accuracy_{corner}", conversions, corner)
        step = (base[f"a{CELLS}"] - base["a0"]) / CELLS
        print(f"accuracy: {corner} reltol 1e-4, 0.5 ns step, {seconds:.1f} CPU s")
        for name, options in (("reltol 1e-5", {"reltol": 1e-5}), ("0.05 ns step", {"maximum_step_ns": 0.05})):
            held, seconds = variant_run(BUILD / f"accuracy_{corner}_{name.replace(' ', '_')}", conversions,
                                        corner, **options)
            shifts = {label: (held[label] - base[label]) * 1e3 for label in base}
            worst = max(shifts, key=lambda label: abs(shifts[label]))
            print(f"accuracy: {corner} {name}, {seconds:.1f} CPU s, largest shift {shifts[worst]:+.3f} mV "
                  f"({shifts[worst] / (step * 1e3):+.4f} step) in {worst}")
    return 0


def main():
    """Run the three second calculations at tt and print them."""
    if sys.argv[1:] == ["--cpu"]:
        return cpu()
    if sys.argv[1:] == ["--accuracy"]:
        return accuracy()
    if sys.argv[1:]:
        print("usage: python -m cim.crosscheck [--cpu | --accuracy]", file=sys.stderr)
        return 2
    print(f"crosscheck: short transfer at tt into {BUILD}", flush=True)
    wave, seconds = short_transfer(BUILD / "transfer")
    found = short_figures(wave)
    print(f"crosscheck: {SHORT_CONVERSIONS} conversions took {seconds:.1f} CPU s", flush=True)

    current = cell_current(BUILD / "point")
    step = hand_step(current)
    print(f"step: {found['step'] * 1e3:.3f} mV simulated, {step * 1e3:.3f} mV from {current * 1e6:.4f} uA, "
          f"ratio {agree('step', found['step'], step):.3f}")

    second = second_settle(BUILD / "conversion", found["step"])
    print(f"settle: {found['settle']:.2f} ns in the block, {second:.2f} ns with the op-amp alone, "
          f"ratio {agree('settle', found['settle'], second):.3f}")

    # print the first-order estimate from the loop bench, which is not held to a bound
    tau, loop = hold_time_constant(BUILD / "loop")
    estimate = hand_settle(tau, found["lag"], found["step"])
    print(f"settle: {estimate:.2f} ns from the {tau * 1e9:.2f} ns of the {loop} loop's crossing and a "
          f"{found['lag'] * 1e3:.1f} mV lag of OUTP, {estimate / found['settle']:.2f} times the block's")

    supply = hand_supply(sizing.derive())
    print(f"supply: {found['supply'] * 1e6:.1f} uA simulated at code 16, {supply * 1e6:.1f} uA from the "
          f"branch currents, ratio {agree('supply', found['supply'], supply):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
