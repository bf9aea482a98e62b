"""Bitcell latch"""

import argparse
import bisect
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from cim import spice, vcell

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

# Sizes in um
# Every device is at the logic rules' least size. The latch is never read through
# its access devices, so the pull-down needs no width over the access device for
# read stability. With these sizes the slowest write takes 0.21 ns against the
# 5 ns bound, the least write margin is 436 mV of WWL (both at fs) and the least
# hold SNM is 582 mV (sf), from python -m cim.bitcell. A 0.3 um pull-up raises the
# write margin at fs to 540 mV but lowers the hold SNM at sf to 546 mV (python -m
# cim.bitcell --size pull_up_length=0.3), so a longer pfet would only add area.
# In the kit's corner models fs carries the slow nfet and the fast pfet, which is
# why fs and not sf binds the write.
SIZES = {
    "pull_down_width": 0.42,
    "pull_down_length": 0.15,
    "pull_up_width": 0.42,
    "pull_up_length": 0.15,
    "access_width": 0.42,
    "access_length": 0.15,
}

# write pulses (WWL 50 % points) within the 65 ns Reset window, in ns
WRITE_ONE_NS = (10, 25)
WRITE_ZERO_NS = (35, 50)
STOP_NS = 65
EDGE_NS = 0.5

# bitlines change this long before WWL rises and this long after it falls
SETUP_NS = 5
BITLINE_CAPACITANCE = 30e-15

# largest step of the transient, which is also the resolution of the write times
STEP_NS = 0.005

# sample times of the levels, in ns
BEFORE_WRITE_NS = 9
AFTER_ONE_NS = 34
AFTER_ZERO_NS = 64

# bounds
WRITE_BOUND_NS = (WRITE_ONE_NS[1] - WRITE_ONE_NS[0]) / 3
LEVEL_FRACTION = 0.1

# DC sweep step in V
SWEEP_STEP = 0.001

# at most two ngspice runs at a time
PARALLEL = 2

HOLD_FILE = "hold.txt"
MARGIN_FILE = "margin.txt"
HOLD_COLUMNS = ("v(q_ones)", "v(qb_ones)", "v(q_zeros)", "v(qb_zeros)")
MARGIN_COLUMNS = ("v(q_write_one)", "v(q_write_zero)")

# figures printed by the transient
FIGURES = ("write_one", "write_zero", "before_one", "after_one", "after_one_bar", "after_zero", "after_zero_bar",
           "hold_zero_q", "hold_zero_qb", "hold_one_q", "hold_one_qb")


def side(name, output, gate, bitline, sizes=SIZES):
    """Return the three devices of one side of the latch: pull-down, pull-up and access."""
    pull_down = f"W={sizes['pull_down_width']:g} L={sizes['pull_down_length']:g} nf=1"
    pull_up = f"W={sizes['pull_up_width']:g} L={sizes['pull_up_length']:g} nf=1"
    access = f"W={sizes['access_width']:g} L={sizes['access_length']:g} nf=1"
    return [
        f"Xpull_down_{name} {output} {gate} VSS VSS {NFET} {pull_down}",
        f"Xpull_up_{name} {output} {gate} VDD VDD {PFET} {pull_up}",
        f"Xaccess_{name} {output} WWL {bitline} VSS {NFET} {access}",
    ]


def latch(sizes=SIZES):
    """Return the latch as the subcircuit 'latch Q QB WWL WBL WBLB VDD VSS'."""
    lines = [".subckt latch Q QB WWL WBL WBLB VDD VSS"]
    lines += side("q", "Q", "QB", "WBL", sizes)
    lines += side("qb", "QB", "Q", "WBLB", sizes)
    lines.append(".ends latch")
    return "\n".join(lines) + "\n"


def half_cell(sizes=SIZES):
    """Return one side of the latch with its loop cut, as the subcircuit 'half IN OUT WWL BL VDD VSS'."""
    lines = [".subckt half IN OUT WWL BL VDD VSS"]
    lines += side("out", "OUT", "IN", "BL", sizes)
    lines.append(".ends half")
    return "\n".join(lines) + "\n"


def data_gate(name, node):
    """Return the read stack's data device with its gate on a latch node."""
    # Tie its source to VSS, which loads Q with the whole channel when Q is high.
    width, length = vcell.SIZES["data_width"], vcell.SIZES["switch_length"]
    return f"Xdata_{name} rbl {node} 0 0 {NFET} W={width:g} L={length:g} nf=1"


def logic(name, node, edges, vdd, start_high=False):
    """Return a PWL source for a logic signal at VDD that toggles at the 50 % times given in ns."""
    level = start_high
    points = [f"0 {vdd if level else 0}"]
    for time in edges:
        points.append(f"{time - EDGE_NS / 2:g}n {vdd if level else 0}")
        level = not level
        points.append(f"{time + EDGE_NS / 2:g}n {vdd if level else 0}")
    return f"V{name} {node} 0 PWL({' '.join(points)})"


def bitline_edges():
    """Return the 50 % times of WBL in ns: ones around the first pulse, zeros around the second."""
    return [WRITE_ONE_NS[0] - SETUP_NS, WRITE_ZERO_NS[0] - SETUP_NS]


class Control:
    """Lines of a control block whose results print as 'name = value'."""

    def __init__(self):
        self.lines = []

    def measure(self, name, specification):
        self.lines += [f"meas tran m_{name} {specification}", f"let {name} = m_{name}", f"print {name}"]

    def extreme(self, name, function, node):
        # Use a vector function, because meas keeps only about seven digits of a level near VDD.
        self.lines += [f"let {name} = {function}({node})", f"print {name}"]

    def crossing(self, name, node, start_ns, level, rising):
        """Print the time from start to the first sample past level, or about 1 s when there is none."""
        # Use vector arithmetic, because a failed meas would void the run instead of failing the write.
        sense = "gt" if rising else "lt"
        self.lines += [
            f"let past_{name} = (time gt {start_ns * 1e-9:.4e}) * ({node} {sense} {level:.6f})",
            f"let {name} = vecmin(time + (1 - past_{name})) - {start_ns * 1e-9:.4e}",
            f"print {name}",
        ]


def deck(corner, sizes=SIZES):
    """Return the bitcell run for one corner: the write transient, then the hold and write sweeps."""
    vdd = corner["vdd"]
    half = vdd / 2
    lines = [f"* Bitcell latch, {corner['name']}", spice.header(corner), latch(sizes), half_cell(sizes)]

    # supply and read bitline
    lines += [
        "* ideal sources for the VDD pin and for RBL held at VBL by the read-out",
        "Vvdd vdd 0 {vdd}",
        f"Vrbl rbl 0 {vcell.VBL}",
    ]

    # write bench
    lines += [
        "* The PWL sources stand for the pin drivers of WWL, WBL and WBLB, 1.8 V logic at VDD with 0.5 ns edges.",
        logic("wwl_write", "wwl_write", [*WRITE_ONE_NS, *WRITE_ZERO_NS], vdd),
        logic("wbl", "wbl", bitline_edges(), vdd),
        logic("wblb", "wblb", bitline_edges(), vdd, start_high=True),
        "Vwwl_hold wwl_hold 0 0",
        f"Cwbl wbl 0 {BITLINE_CAPACITANCE:.3e}",
        f"Cwblb wblb 0 {BITLINE_CAPACITANCE:.3e}",
        "* one written cell and two disturbed cells, holding 0 and 1, each with its data device",
        "Xwrite q_write qb_write wwl_write wbl wblb vdd 0 latch",
        "Xhold_zero q_hold_zero qb_hold_zero wwl_hold wbl wblb vdd 0 latch",
        "Xhold_one q_hold_one qb_hold_one wwl_hold wbl wblb vdd 0 latch",
        data_gate("write", "q_write"),
        data_gate("hold_zero", "q_hold_zero"),
        data_gate("hold_one", "q_hold_one"),
    ]

    # hold sweep
    lines += [
        "* half cells with WWL low and the bitlines at ones or zeros, all driven from one swept input",
        "Vhalf half_in 0 0",
        "Xhalf_q_ones half_in q_ones 0 vdd vdd 0 half",
        "Xhalf_qb_ones half_in qb_ones 0 0 vdd 0 half",
        "Xhalf_q_zeros half_in q_zeros 0 0 vdd 0 half",
        "Xhalf_qb_zeros half_in qb_zeros 0 vdd vdd 0 half",
        data_gate("ones", "q_ones"),
        data_gate("zeros", "q_zeros"),
    ]

    # write sweep
    lines += [
        "* two cells written with the full bitline swing while their WWL is swept up",
        "Vwwl_margin wwl_margin 0 0",
        "Xmargin_one q_write_one qb_write_one wwl_margin vdd 0 vdd 0 latch",
        "Xmargin_zero q_write_zero qb_write_zero wwl_margin 0 vdd vdd 0 latch",
    ]

    # initial states
    states = {"q_write": 0, "qb_write": vdd, "q_hold_zero": 0, "qb_hold_zero": vdd, "q_hold_one": vdd,
              "qb_hold_one": 0, "q_write_one": 0, "qb_write_one": vdd, "q_write_zero": vdd, "qb_write_zero": 0}
    settings = " ".join(f"v({node})={level:g}" for node, level in states.items())
    lines += [f".ic {settings}", f".nodeset {settings}"]

    # write transient
    control = Control()
    control.lines.append(f"tran {STEP_NS}n {STOP_NS}n 0 {STEP_NS}n")
    control.crossing("write_one", "v(q_write)", WRITE_ONE_NS[0], half, rising=True)
    control.crossing("write_zero", "v(q_write)", WRITE_ZERO_NS[0], half, rising=False)
    control.measure("before_one", f"find v(q_write) at={BEFORE_WRITE_NS}n")
    control.measure("after_one", f"find v(q_write) at={AFTER_ONE_NS}n")
    control.measure("after_one_bar", f"find v(qb_write) at={AFTER_ONE_NS}n")
    control.measure("after_zero", f"find v(q_write) at={AFTER_ZERO_NS}n")
    control.measure("after_zero_bar", f"find v(qb_write) at={AFTER_ZERO_NS}n")
    control.extreme("hold_zero_q", "vecmax", "v(q_hold_zero)")
    control.extreme("hold_zero_qb", "vecmin", "v(qb_hold_zero)")
    control.extreme("hold_one_q", "vecmin", "v(q_hold_one)")
    control.extreme("hold_one_qb", "vecmax", "v(qb_hold_one)")

    # hold and write sweeps
    control.lines += [
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc Vhalf 0 {vdd:g} {SWEEP_STEP:g}",
        f"wrdata {HOLD_FILE} {' '.join(HOLD_COLUMNS)}",
        f"dc Vwwl_margin 0 {vdd:g} {SWEEP_STEP:g}",
        f"wrdata {MARGIN_FILE} {' '.join(MARGIN_COLUMNS)}",
    ]
    return "\n".join(lines + [".control", *control.lines, ".endc", ".end", ""])


def measure(output):
    """Return the printed figures of a run, and raise SimulationError on any missing or garbled one."""
    return {name: spice.figure(output, name) for name in FIGURES}


def read_sweep(path, columns):
    """Return (sweep, {column: values}) of a wrdata file, and raise SimulationError on anything unreadable."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"{path} is missing")
    rows = [line.split() for line in path.read_text().split("\n") if line.strip()]
    if len(rows) < 3:
        raise spice.SimulationError(f"{path} holds no sweep")

    # match the header to the columns asked for
    header = [name.lower() for name in rows[0]]
    if header[1:] != [name.lower() for name in columns]:
        raise spice.SimulationError(f"{path} has the columns {rows[0]}, not {list(columns)}")

    # read every value
    values = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise spice.SimulationError(f"{path} line {number} has {len(row)} values, not {len(header)}")
        try:
            numbers = [float(text) for text in row]
        except ValueError as error:
            raise spice.SimulationError(f"{path} line {number} is not a row of numbers") from error
        if not all(map(math.isfinite, numbers)):
            raise spice.SimulationError(f"{path} line {number} holds a value that is not a number")
        values.append(numbers)
    sweep = [row[0] for row in values]
    if any(later <= earlier for earlier, later in zip(sweep, sweep[1:])):
        raise spice.SimulationError(f"{path} does not sweep upward")
    return sweep, {name: [row[index] for row in values] for index, name in enumerate(columns, start=1)}


def interpolate(points, position):
    """Return the value at position on a curve of (position, value) points sorted by position."""
    index = bisect.bisect_left(points, (position, -math.inf))
    if index == len(points) or (index == 0 and points[0][0] != position):
        raise spice.SimulationError(f"{position} lies outside the curve")
    right, high = points[index]
    if right == position:
        return high
    left, low = points[index - 1]
    return low + (high - low) * (position - left) / (right - left)


def butterfly_margin(sweep, forward, backward):
    """Return the static noise margin of a butterfly, the side of the smaller of the two largest squares.

    forward gives QB for each swept Q, backward gives Q for each swept QB. A result at or below zero
    means that a lobe is missing, so the latch holds only one state."""
    # rotate both curves by 45 degrees, u across and v along the squares' diagonals
    root = math.sqrt(2)
    first = sorted(((x - y) / root, (x + y) / root) for x, y in zip(sweep, forward))
    second = sorted(((x - y) / root, (x + y) / root) for y, x in zip(sweep, backward))

    # take the diagonal between the curves where both are defined
    start = max(first[0][0], second[0][0])
    stop = min(first[-1][0], second[-1][0])
    if stop <= start:
        raise spice.SimulationError("the two curves of the butterfly do not overlap")
    positions = sorted({u for u, _ in first + second if start <= u <= stop})
    gaps = [interpolate(first, u) - interpolate(second, u) for u in positions]

    # A square's side is its diagonal over root 2.
    return min(max(gaps), max(-gap for gap in gaps)) / root


def flip_level(sweep, levels, threshold, rising):
    """Return the swept level at which a node first crosses threshold, or None when it never does.

    The node must start on the other side of the threshold."""
    past = [(level > threshold) if rising else (level < threshold) for level in levels]
    if past[0]:
        raise spice.SimulationError("the node starts past the threshold, so the sweep decides nothing")
    for index in range(1, len(levels)):
        if past[index]:
            before, after = levels[index - 1], levels[index]
            return sweep[index - 1] + (sweep[index] - sweep[index - 1]) * (threshold - before) / (after - before)
    return None


def flip_levels(sweep, columns, vdd):
    """Return the WWL levels at which the write of 1 and the write of 0 succeed, None for one that never does."""
    return (flip_level(sweep, columns["v(q_write_one)"], vdd / 2, rising=True),
            flip_level(sweep, columns["v(q_write_zero)"], vdd / 2, rising=False))


def write_margin(levels, vdd):
    """Return VDD less the higher of the WWL levels at which the writes succeed, None when one never does."""
    if None in levels:
        return None
    return vdd - max(levels)


def hold_margin(sweep, columns):
    """Return the least hold noise margin of the butterflies with the bitlines at ones and at zeros."""
    return min(butterfly_margin(sweep, columns["v(qb_ones)"], columns["v(q_ones)"]),
               butterfly_margin(sweep, columns["v(qb_zeros)"], columns["v(q_zeros)"]))


def transient_figures(raw, vdd):
    """Return the write and disturb figures of one corner from its printed figures."""
    return {
        "vdd": vdd,
        "write_one_ns": raw["write_one"] * 1e9,
        "write_zero_ns": raw["write_zero"] * 1e9,
        "before_one_v": raw["before_one"],
        "after_one_v": raw["after_one"],
        "after_one_bar_v": raw["after_one_bar"],
        "after_zero_v": raw["after_zero"],
        "after_zero_bar_v": raw["after_zero_bar"],
        "hold_zero_bump_v": max(raw["hold_zero_q"], vdd - raw["hold_zero_qb"]),
        "hold_one_bump_v": max(vdd - raw["hold_one_q"], raw["hold_one_qb"]),
    }


def figures(raw, folder, corner):
    """Return the figures of one corner from its printed figures and its sweep files."""
    vdd = corner["vdd"]
    found = transient_figures(raw, vdd)
    hold_sweep, hold_columns = read_sweep(Path(folder) / HOLD_FILE, HOLD_COLUMNS)
    margin_sweep, margin_columns = read_sweep(Path(folder) / MARGIN_FILE, MARGIN_COLUMNS)
    levels = flip_levels(margin_sweep, margin_columns, vdd)
    found.update({
        "hold_margin_v": hold_margin(hold_sweep, hold_columns),
        "flip_one_v": levels[0],
        "flip_zero_v": levels[1],
        "write_margin_v": write_margin(levels, vdd),
    })
    return found


def failures(found):
    """Return the reasons why one corner fails, an empty list when it passes."""
    vdd = found["vdd"]
    low, high = LEVEL_FRACTION * vdd, (1 - LEVEL_FRACTION) * vdd
    reasons = []

    # writes
    if not found["before_one_v"] <= low:
        reasons.append(f"the written cell starts at {found['before_one_v']:.3f} V, not at 0")
    for name in ("write_one_ns", "write_zero_ns"):
        if not found[name] <= WRITE_BOUND_NS:
            reasons.append(f"{name} is {found[name]:.3g} ns, over {WRITE_BOUND_NS:g} ns")
    if not (found["after_one_v"] >= high and found["after_one_bar_v"] <= low):
        reasons.append(f"after writing 1, Q is {found['after_one_v']:.3f} V and QB {found['after_one_bar_v']:.3f} V")
    if not (found["after_zero_v"] <= low and found["after_zero_bar_v"] >= high):
        reasons.append(f"after writing 0, Q is {found['after_zero_v']:.3f} V and QB {found['after_zero_bar_v']:.3f} V")

    # disturbed cells
    for name in ("hold_zero_bump_v", "hold_one_bump_v"):
        if not found[name] < vdd / 2:
            reasons.append(f"the disturbed cell flips, {name} is {found[name]:.3f} V")

    # margins
    if not found["hold_margin_v"] > 0:
        reasons.append(f"the hold margin is {found['hold_margin_v']:.3f} V")
    if found["write_margin_v"] is None:
        reasons.append("a write fails with WWL at VDD")
    elif not found["write_margin_v"] > 0:
        reasons.append(f"the write margin is {found['write_margin_v']:.3f} V")
    return reasons


def simulate(job):
    """Run one corner and return its figures."""
    corner, sizes, folder = job

    # remove sweep files of an earlier run, which would otherwise stand in for a sweep that never ran
    for name in (HOLD_FILE, MARGIN_FILE):
        (Path(folder) / name).unlink(missing_ok=True)

    output = spice.run(deck(corner, sizes), folder)
    found = figures(measure(output), folder, corner)
    print(f"bitcell: {corner['name']} done", flush=True)
    return found


def study(folder, corners=None, sizes=SIZES):
    """Run the chosen corners, every corner by default, and return the figures of each by name."""
    chosen = spice.select(corners)
    jobs = [(entry, sizes, Path(folder) / entry["name"]) for entry in chosen]
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        done = list(pool.map(simulate, jobs))
    return {entry["name"]: found for entry, found in zip(chosen, done)}


def millivolts(value):
    """Return a margin in mV, or the word for a write that never succeeds."""
    return "never" if value is None else f"{value * 1e3:.0f}"


ROWS = [
    ("VDD (V)", lambda found: f"{found['vdd']:.2f}"),
    ("write 1 (ns)", lambda found: f"{found['write_one_ns']:.3f}"),
    ("write 0 (ns)", lambda found: f"{found['write_zero_ns']:.3f}"),
    ("Q after write 1 (V)", lambda found: f"{found['after_one_v']:.3f}"),
    ("QB after write 1 (V)", lambda found: f"{found['after_one_bar_v']:.3f}"),
    ("Q after write 0 (V)", lambda found: f"{found['after_zero_v']:.3f}"),
    ("QB after write 0 (V)", lambda found: f"{found['after_zero_bar_v']:.3f}"),
    ("disturbed cell holding 0, bump (uV)", lambda found: f"{found['hold_zero_bump_v'] * 1e6:.1f}"),
    ("disturbed cell holding 1, bump (uV)", lambda found: f"{found['hold_one_bump_v'] * 1e6:.1f}"),
    ("hold SNM (mV)", lambda found: millivolts(found["hold_margin_v"])),
    ("write margin, VDD less WWL flip (mV)", lambda found: millivolts(found["write_margin_v"])),
    ("passes", lambda found: "yes" if not failures(found) else "NO"),
]


def table(results):
    """Return the study's figures as a text table, one column per corner."""
    names = list(results)
    width = max(len(label) for label, _ in ROWS)
    lines = [f"{'':{width}}" + "".join(f"{name:>9}" for name in names)]
    for label, form in ROWS:
        lines.append(f"{label:{width}}" + "".join(f"{form(results[name]):>9}" for name in names))
    return "\n".join(lines)


def main(arguments=None):
    """Run the study into build/bitcell, print its table, and return 1 when a corner fails."""
    parser = argparse.ArgumentParser(description="Write, disturb and margin study of the bitcell latch")
    parser.add_argument("--size", action="append", default=[], metavar="NAME=UM",
                        help="replace one entry of SIZES, for a comparison run")
    options = parser.parse_args(arguments)

    # apply the replaced sizes
    sizes = dict(SIZES)
    for text in options.size:
        name, _, value = text.partition("=")
        if name not in SIZES:
            parser.error(f"no size named {name!r}")
        try:
            sizes[name] = float(value)
        except ValueError:
            parser.error(f"{text!r} gives no number of um")

    folder = spice.ROOT / "build" / "bitcell" / "study"
    print(f"running the bitcell study into {folder} with {sizes}", flush=True)
    results = study(folder, sizes=sizes)
    print(table(results))

    # list every failure
    reasons = [f"{name}: {reason}" for name, found in results.items() for reason in failures(found)]
    for reason in reasons:
        print(f"FAIL {reason}")
    return 1 if reasons else 0


if __name__ == "__main__":
    sys.exit(main())
