"""Pattern bench post script"""

import statistics
import sys

from cim import wrdata
from cim.pattern import conversions
from cim.schedule import CELLS, PERIOD_NS, stop_ns

FILE = "pattern.txt"

# columns after the time, in the order of the deck's wrdata line
VECTORS = ("outp", "outn")

# match of the first and last time to the schedule
END_TOLERANCE_NS = 1.0

# deviation from the expected code that makes a read wrong, in steps
THRESHOLD_STEPS = 0.5


class ReadbackError(RuntimeError):
    """A pattern waveform that is missing, garbled or cannot be judged."""


def read_wave(path):
    """Read the deck's wrdata file into columns, with times in ns."""
    return wrdata.read_columns(path, VECTORS, ReadbackError)


def check_length(wave, order):
    """Raise ReadbackError unless the waveform starts at 0 and ends at the schedule's stop time."""
    first, last = wave["time"][0], wave["time"][-1]
    if abs(first) > END_TOLERANCE_NS:
        raise ReadbackError(f"the transient starts at {first:.3f} ns, not at 0")
    if abs(last - stop_ns(order)) > END_TOLERANCE_NS:
        raise ReadbackError(f"the transient ends at {last:.3f} ns, not at {stop_ns(order)} ns")


def value_at(times, values, time):
    """Return a column's value at a time in ns, interpolated linearly."""
    return wrdata.value_at(times, values, time, ReadbackError)


def calibrate(judged, held):
    """Return (offset, step): the median level of code 0, and the step of code 16 less code 0 over 16.

    The offset is the median over the write conversions and the single reads of a 0, which a few
    wrong reads cannot move. The step is the block's own, from the whole read of every weight 1,
    so that the transfer's bow, which the INL row judges, stays out of every read's deviation."""
    zeros = [level for conversion, level in zip(judged, held)
             if conversion.kind in ("write", "single") and conversion.expected == 0]
    full = [(conversion.expected, level) for conversion, level in zip(judged, held)
            if conversion.kind == "whole" and conversion.expected == CELLS]
    if not zeros or len(full) != 1:
        raise ReadbackError("the run holds no read of code 0, or not one whole read of every weight 1")
    offset = statistics.median(zeros)
    code, level = full[0]
    return offset, (level - offset) / code


def cells_wrong(conversion, deviation):
    """Return the cells that one read counts wrong, 0 when it lies within half a step."""
    if abs(deviation) < THRESHOLD_STEPS:
        return 0
    if conversion.kind == "whole":
        return max(1, round(abs(deviation)))
    return 1


def analyse(wave):
    """Return the figures of a pattern waveform as a dict, and the diagnostic lines as a list."""
    order = conversions()
    check_length(wave, order)
    difference = [p - n for p, n in zip(wave["outp"], wave["outn"])]
    notes = [f"readback: run of {len(order)} conversions to {stop_ns(order)} ns"]

    # take the held difference at the end of every conversion after the warm-up
    judged = [(number, conversion) for number, conversion in enumerate(order) if conversion.kind != "warm"]
    held = [value_at(wave["time"], difference, (number + 1) * PERIOD_NS) for number, _ in judged]

    # size the step as the block defines it
    offset, gain = calibrate([conversion for _, conversion in judged], held)
    if gain <= 0:
        raise ReadbackError(f"the step is {gain * 1e3:.4f} mV, not positive")
    notes.append(f"readback: offset {offset * 1e3:.3f} mV")

    # judge every read against its expected code
    errors = 0
    worst = (-1.0, "", 0.0)
    wrong = []
    for (_, conversion), level in zip(judged, held):
        if conversion.kind == "write":
            continue
        deviation = (level - offset) / gain - conversion.expected
        if abs(deviation) > worst[0]:
            worst = (abs(deviation), conversion.label, deviation)
        cells = cells_wrong(conversion, deviation)
        if cells:
            errors += cells
            wrong.append(f"readback: {conversion.label} is wrong by {deviation:+.3f} steps, "
                         f"expected {conversion.expected}, {cells} cell{'s' if cells > 1 else ''}")
    notes.append(f"readback: worst read {worst[1]} at {worst[2]:+.3f} steps")
    notes += wrong
    figures = {"errors": errors, "step_mv": gain * 1e3, "worst_steps": worst[0]}
    return figures, notes


def main(argv=None):
    return wrdata.post(argv, "readback", "pattern", FILE, read_wave, analyse, ReadbackError)


if __name__ == "__main__":
    sys.exit(main())
