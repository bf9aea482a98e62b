"""Transfer bench post script"""

import math
import sys
from bisect import bisect_left, bisect_right

from cim import wrdata
from cim.inl import worst_set_inl
from cim.schedule import (CELLS, PERIOD_NS, RWL_FALL_NS, RWL_RISE_NS, SAMPLE_EDGE_NS, conversions,
                          start_ns, stop_ns)

FILE = "transfer.txt"

# columns after the time, in the order of the deck's wrdata line
VECTORS = ("outp", "outn", "vcell", "supply")

# outputs whose settling is judged, with the names printed for them
SIGNALS = (("difference", "OUTP - OUTN"), ("outp", "OUTP"), ("outn", "OUTN"))

# match of the first and last time to the schedule
END_TOLERANCE_NS = 1.0

# VCELL reference just before the wordlines rise
VCELL_REFERENCE_NS = 69.5


class TransferError(RuntimeError):
    """A transfer waveform that is missing, garbled or cannot be judged."""


def read_wave(path):
    """Read the deck's wrdata file into columns, with times in ns and the supply current positive."""
    columns = wrdata.read_columns(path, VECTORS, TransferError)

    # turn i(vdd) into the current that the supply delivers
    columns["supply"] = [-value for value in columns["supply"]]
    return columns


def run_order(wave):
    """Return the conversions of the run that the waveform covers, and whether it is the full run."""
    first, last = wave["time"][0], wave["time"][-1]
    if abs(first) > END_TOLERANCE_NS:
        raise TransferError(f"the transient starts at {first:.3f} ns, not at 0")
    for full in (True, False):
        order = conversions(full)
        if abs(last - stop_ns(order)) <= END_TOLERANCE_NS:
            return order, full
    lengths = " or ".join(f"{stop_ns(conversions(full))} ns" for full in (True, False))
    raise TransferError(f"the transient ends at {last:.3f} ns, not at {lengths}")


def value_at(times, values, time):
    """Return a column's value at a time in ns, interpolated linearly."""
    return wrdata.value_at(times, values, time, TransferError)


def window(times, values, start, end):
    """Return the (time, value) points from start to end, with both ends interpolated."""
    first = bisect_right(times, start)
    last = bisect_left(times, end)
    inside = list(zip(times[first:last], values[first:last]))
    return [(start, value_at(times, values, start))] + inside + [(end, value_at(times, values, end))]


def settle(times, values, edge, end, tolerance):
    """Return the ns after edge at which values last come back within tolerance of their value at end."""
    points = window(times, values, edge, end)
    final = points[-1][1]

    # find the last point outside the band
    outside = None
    for index in range(len(points) - 1, -1, -1):
        if abs(points[index][1] - final) > tolerance:
            outside = index
            break
    if outside is None:
        return 0.0

    # interpolate the return into the band
    (time, value), (after_time, after_value) = points[outside], points[outside + 1]
    bound = final + tolerance if value > final else final - tolerance
    fraction = (value - bound) / (value - after_value)
    return time + fraction * (after_time - time) - edge


def settle_conversion(wave, start, tolerance):
    """Return (ns, signal name) of the slowest output after the sample edge of one conversion."""
    edge = start + SAMPLE_EDGE_NS
    end = start + PERIOD_NS
    worst = (-1.0, "")
    for name, shown in SIGNALS:
        time = settle(wave["time"], wave[name], edge, end, tolerance)
        if time > worst[0]:
            worst = (time, shown)
    return worst


def average(times, values, start, end):
    """Return the trapezoid average of a column from start to end."""
    points = window(times, values, start, end)
    area = sum((value + before) / 2 * (time - earlier)
               for (earlier, before), (time, value) in zip(points, points[1:]))
    return area / (end - start)


def peak(times, values, start, end):
    """Return the largest value of a column from start to end."""
    return max(value for _, value in window(times, values, start, end))


def held(wave, order, label):
    """Return the differential output held at the end of a labelled conversion."""
    return value_at(wave["time"], wave["difference"], start_ns(order, label) + PERIOD_NS)


def sweep_inl(wave, order, prefix, steps):
    """Return the worst-set INL of one sweep, prefix "a" or "b", against the single-cell steps."""
    mean = sum(steps) / CELLS
    zero = held(wave, order, f"{prefix}0")
    bow = [(held(wave, order, f"{prefix}{count}") - zero - sum(steps[:count])) / mean
           for count in range(CELLS + 1)]
    return worst_set_inl(steps, bow)


def analyse(wave):
    """Return the figures of a transfer waveform as a dict, and the diagnostic lines as a list."""
    order, full = run_order(wave)
    times = wave["time"]
    wave["difference"] = [p - n for p, n in zip(wave["outp"], wave["outn"])]
    measured = [conversion for conversion in order if not conversion.label.startswith("warm")]
    figures = {}
    notes = [f"transfer: {'full' if full else 'short'} run of {len(order)} conversions to {stop_ns(order)} ns"]

    # size one step from the ends of sweep A
    step = (held(wave, order, f"a{CELLS}") - held(wave, order, "a0")) / CELLS
    if step <= 0:
        raise TransferError(f"the cell step is {step * 1e3:.4f} mV, not positive")
    figures["step_mv"] = step * 1e3

    # check the mean single-cell step before dividing by it
    zero = held(wave, order, "a0")
    steps = [held(wave, order, f"cell{row}") - zero for row in range(CELLS)]
    if sum(steps) <= 0:
        raise TransferError(f"the mean single-cell step is {sum(steps) / CELLS * 1e3:.4f} mV, not positive")

    # take the worse sweep, A alone in the short run
    inl, sweep = sweep_inl(wave, order, "a", steps), "A"
    if full:
        other = sweep_inl(wave, order, "b", steps)
        if other.steps > inl.steps:
            inl, sweep = other, "B"
    figures["inl_steps"] = inl.steps
    figures["inl_count"] = inl.count
    notes.append(f"transfer: worst INL on sweep {sweep} at count {inl.count}")

    # find the slowest settling after the sample edge
    worst = (-1.0, "", "")
    for conversion in measured:
        time, signal = settle_conversion(wave, start_ns(order, conversion.label), step / 2)
        if time > worst[0]:
            worst = (time, conversion.label, signal)
    figures["settle_ns"] = worst[0]
    notes.append(f"transfer: slowest settling in {worst[1]} on {worst[2]}")

    # find the largest average supply current
    largest = (-math.inf, "")
    for conversion in measured:
        start = start_ns(order, conversion.label)
        current = average(times, wave["supply"], start, start + PERIOD_NS)
        if current > largest[0]:
            largest = (current, conversion.label)
    figures["idd_ua"] = largest[0] * 1e6
    notes.append(f"transfer: largest supply current in {largest[1]}")

    # measure the rise of VCELL while every wordline of a16 is high
    start = start_ns(order, f"a{CELLS}")
    reference = value_at(times, wave["vcell"], start + VCELL_REFERENCE_NS)
    figures["vcell_step_mv"] = (peak(times, wave["vcell"], start + RWL_RISE_NS, start + SAMPLE_EDGE_NS)
                                - reference) * 1e3

    # compare codes 16 and 8 after a run of code 16 and after idle conversions
    if full:
        pairs = (("busy16", "idle16"), ("busy8", "idle8"))
        shifts = [abs(held(wave, order, busy) - held(wave, order, idle)) for busy, idle in pairs]
        figures["vcell_memory_steps"] = max(shifts) / step
        notes.append(f"transfer: largest history shift between {' and '.join(pairs[shifts.index(max(shifts))])}")
    return figures, notes


def main(argv=None):
    return wrdata.post(argv, "transfer", "transfer", FILE, read_wave, analyse, TransferError)


if __name__ == "__main__":
    sys.exit(main())
