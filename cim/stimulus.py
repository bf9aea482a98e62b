"""Transfer bench deck"""

import argparse
import sys
from pathlib import Path

from cim import schedule
from cim.schedule import CELLS, EDGE_NS, PERIOD_NS

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "transfer.sp"

VBL = 0.9
IBIAS = "5u"

# largest time step of the block's transients, in ns
MAXIMUM_STEP_NS = 0.5

# operating point guesses, from a tt run of the block
NODESETS = {
    "outp": 0.9, "outn": 0.9, "xdut.xreadout.xp": 0.9, "xdut.xreadout.xn": 0.9,
    "xdut.rbl": 0.9, "xdut.rbl_d": 0.9, "xdut.vcell": 0.75,
    "xdut.xreadout.xopamp.yp": 0.81, "xdut.xreadout.xopamp.yn": 0.81,
    "xdut.xreadout.xopamp.sp": 1.25, "xdut.xreadout.xopamp.sn": 1.25,
    "xdut.xreadout.xopamp.tail": 0.22, "xdut.xreadout.xopamp.det": 0,
}


def edge(time_ns, low, high, rising):
    """Return the two PWL points of one edge centred on a time."""
    first, second = (low, high) if rising else (high, low)
    return [(time_ns - EDGE_NS / 2, first), (time_ns + EDGE_NS / 2, second)]


def pulses(windows, stop_ns, high_at_zero=False):
    """Return the PWL text of a logic signal that is high inside each (start, end) window."""
    points = [(0, "{vdd}" if high_at_zero else "0")]
    for start, end in windows:
        if not (high_at_zero and start == 0):
            points += edge(start, "0", "{vdd}", True)
        if end < stop_ns:
            points += edge(end, "0", "{vdd}", False)
    points.append((stop_ns, points[-1][1]))

    # wrap eight points to a line
    texts = [f"{time:.10g}n {level}" for time, level in points]
    lines = [" ".join(texts[index:index + 8]) for index in range(0, len(texts), 8)]
    return "PWL(" + "\n+ ".join(lines) + ")"


def clocks(order):
    """Return the RST and SMP sources, high from the start of each conversion."""
    stop = schedule.stop_ns(order)
    reset = []
    sample = []
    for number in range(len(order)):
        begin = number * PERIOD_NS
        reset.append((begin + EDGE_NS / 2, begin + schedule.RESET_END_NS))
        sample.append((begin + EDGE_NS / 2, begin + schedule.SAMPLE_EDGE_NS))

    # start both clocks high, so that the operating point is the one of Reset
    reset[0] = (0, reset[0][1])
    sample[0] = (0, sample[0][1])
    return [f"Vrst rst 0 {pulses(reset, stop, True)}", f"Vsmp smp 0 {pulses(sample, stop, True)}"]


def wordlines(order):
    """Return one read wordline source per row."""
    stop = schedule.stop_ns(order)
    lines = []
    for row in range(CELLS):
        windows = [(number * PERIOD_NS + schedule.RWL_RISE_NS, number * PERIOD_NS + schedule.RWL_FALL_NS)
                   for number, conversion in enumerate(order) if row in conversion.rows]
        lines.append(f"Vrwl{row} rwl{row} 0 {pulses(windows, stop)}")
    return lines


def writes(order):
    """Return the write wordline and write bitline sources."""
    stop = schedule.stop_ns(order)
    changes = schedule.writes(order)
    rows = {row: [] for row in range(CELLS)}
    bitline = []
    for number, (ones, zeros) in enumerate(changes):
        begin = number * PERIOD_NS
        for written, (start, end) in ((ones, schedule.WRITE_ONE_NS), (zeros, schedule.WRITE_ZERO_NS)):
            for row in written:
                rows[row].append((begin + start, begin + end))

        # hold WBL high around the ones' window and low around the zeros'
        if ones:
            bitline.append((begin + schedule.WRITE_ONE_NS[0] - 5, begin + schedule.WRITE_ONE_NS[1] + 5))
    return write_sources(rows, bitline, stop)


def write_sources(rows, bitline, stop):
    """Return the WWL sources of every row, and WBL high in the bitline windows with WBLB its complement."""
    lines = [f"Vwwl{row} wwl{row} 0 {pulses(rows[row], stop)}" for row in range(CELLS)]
    lines.append(f"Vwbl wbl 0 {pulses(bitline, stop)}")

    # drive WBLB as the complement of WBL, high from the start
    complement = []
    last = 0
    for start, end in bitline:
        complement.append((last, start))
        last = end
    complement.append((last, stop))
    lines.append(f"Vwblb wblb 0 {pulses([window for window in complement if window[1] > window[0]], stop, True)}")
    return lines


def wrap(words, width=96):
    """Return words joined into SPICE lines of about a width, continued with '+'."""
    lines = [""]
    for word in words:
        if lines[-1] and len(lines[-1]) + len(word) + 1 > width:
            lines.append("+")
        lines[-1] = f"{lines[-1]} {word}".lstrip()
    return "\n".join(lines)


def supplies():
    """Return the supply, bitline level and bias lines that every deck of the block starts with."""
    return [
        "* supply, bitline level and bias",
        "Vdd vdd 0 {vdd}",
        f"Vbl vbl 0 {VBL}",
        "* The ideal source stands for the chip's bias generator, which pushes 5 uA from VDD into",
        "* IBIAS, so the supply current counts it.",
        f"Ibias vdd ibias dc {IBIAS}",
        "",
    ]


def block():
    """Return the block's instance line and the nodesets of its operating point."""
    rows = " ".join(f"rwl{row}" for row in range(CELLS))
    writes_ports = " ".join(f"wwl{row}" for row in range(CELLS))
    nodesets = " ".join(f"v({net})={level:g}" for net, level in NODESETS.items())
    return [wrap(f"Xdut vdd 0 ibias vbl rst smp {rows} {writes_ports} wbl wblb outp outn cim_column".split()),
            wrap(f".nodeset {nodesets}".split())]


def deck():
    """Return the text of benches/transfer.sp."""
    full = schedule.conversions(True)
    short = schedule.conversions(False)
    latches = " ".join(f"v(xdut.xcolumn.xcell{row}.q)=0" for row in range(CELLS))
    lines = [
        "* Transfer of the compute-in-memory column",
        "* generated by python -m cim.stimulus from cim/schedule.py; do not edit",
        "",
        *supplies(),
        "* The PWL sources stand for the logic that drives the block's inputs, rail to rail with",
        f"* {EDGE_NS:g} ns edges. RST and SMP start high, in Reset.",
        *clocks(full),
        *wordlines(full),
        *writes(full),
        "",
        *block(),
        wrap(f".nodeset {latches}".split()),
        "",
        "* Run the short schedule in a mismatch sample. It leaves out sweep B and the history cases,",
        "* which come last in the full schedule.",
        ".csparam mismatch={MC_MM_SWITCH}",
        ".control",
        "save v(outp) v(outn) v(xdut.vcell) i(vdd)",
        "if mismatch > 0.5",
        f"  tran 0.1n {schedule.stop_ns(short)}n 0 {MAXIMUM_STEP_NS:g}n",
        "else",
        f"  tran 0.1n {schedule.stop_ns(full)}n 0 {MAXIMUM_STEP_NS:g}n",
        "end",
        "set numdgt=15",
        "wrdata transfer.txt v(outp) v(outn) v(xdut.vcell) i(vdd)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def publish(argv, name, path, text, source):
    """Write a generated deck, or with --check fail when the committed one differs, and return the exit code."""
    parser = argparse.ArgumentParser(description=f"Write {path.relative_to(ROOT)} from {source}.")
    parser.add_argument("--check", action="store_true", help=f"fail when {path.relative_to(ROOT)} is stale")
    arguments = parser.parse_args(argv)
    shown = path.relative_to(ROOT)
    if arguments.check:
        if not path.is_file() or path.read_text() != text:
            print(f"{name}: {shown} is stale, run python -m cim.{name}", file=sys.stderr)
            return 1
        print(f"{name}: {shown} matches the schedule", flush=True)
        return 0
    path.write_text(text)
    print(f"{name}: wrote {shown}", flush=True)
    return 0


def main(argv=None):
    return publish(argv, "stimulus", DECK, deck(), "cim/schedule.py")


if __name__ == "__main__":
    sys.exit(main())
