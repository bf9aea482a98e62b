"""Conversion schedule of the transfer bench"""

from typing import NamedTuple

CELLS = 16

# conversion timing in ns, each edge 0.5 ns long and centred on its time
PERIOD_NS = 200
RESET_END_NS = 65
RWL_RISE_NS = 70
RWL_FALL_NS = 120
SAMPLE_EDGE_NS = 122
EDGE_NS = 0.5

# write windows inside Reset, ones first, then zeros
WRITE_ONE_NS = (10, 25)
WRITE_ZERO_NS = (35, 50)

# conversions before the first one measured
WARM_UP = 2

# length of each history run
HISTORY = 8


class Conversion(NamedTuple):
    """One conversion: its label, the rows selected and the weight of every row."""

    label: str
    rows: tuple
    weights: tuple


def conversions(full=True):
    """Return the conversions of one transfer run, in order.

    The short run, for mismatch samples, holds the warm-up, sweep A and the single cells. The full
    run adds sweep B and the history cases after them, so the short run is the start of the full one.
    """
    ones = (1,) * CELLS
    every = tuple(range(CELLS))
    counts = [CELLS] + list(range(CELLS))

    # warm up and sweep A, every weight 1 and the first k rows selected, 16 before 0
    order = [Conversion(f"warm{number}", (), ones) for number in range(WARM_UP)]
    order += [Conversion(f"a{count}", tuple(range(count)), ones) for count in counts]

    # read each cell alone
    order += [Conversion(f"cell{row}", (row,), ones) for row in range(CELLS)]
    if not full:
        return order

    # sweep B, every row selected and the first k weights 1
    for count in counts:
        weights = tuple(1 if row < count else 0 for row in range(CELLS))
        order.append(Conversion(f"b{count}", every, weights))

    # read codes 16 and 8 after a run of code 16, then after idle conversions
    half = tuple(range(CELLS // 2))
    order += [Conversion(f"run{number}", every, ones) for number in range(HISTORY - 1)]
    order.append(Conversion("busy16", every, ones))
    order.append(Conversion("busy8", half, ones))
    order += [Conversion(f"quiet{number}", (), ones) for number in range(HISTORY)]
    order.append(Conversion("idle16", every, ones))
    order += [Conversion(f"pause{number}", (), ones) for number in range(HISTORY)]
    order.append(Conversion("idle8", half, ones))
    return order


def start_ns(order, label):
    """Return the start time in ns of a labelled conversion."""
    labels = [conversion.label for conversion in order]
    if label not in labels:
        raise ValueError(f"no conversion labelled {label!r}")
    return labels.index(label) * PERIOD_NS


def stop_ns(order):
    """Return the end of the last conversion in ns."""
    return len(order) * PERIOD_NS


def writes(order):
    """Return, for each conversion, (rows written to 1, rows written to 0) during its Reset.

    Every weight is written in the first conversion, because the latches start from the operating point.
    """
    changes = []
    previous = None
    for conversion in order:
        if previous is None:
            ones = tuple(row for row in range(CELLS) if conversion.weights[row])
            zeros = tuple(row for row in range(CELLS) if not conversion.weights[row])
        else:
            ones = tuple(row for row in range(CELLS) if conversion.weights[row] and not previous[row])
            zeros = tuple(row for row in range(CELLS) if previous[row] and not conversion.weights[row])
        changes.append((ones, zeros))
        previous = conversion.weights
    return changes
