"""Worst-set INL of the column"""

import math
import numbers
from typing import NamedTuple

CELLS = 16


class Inl(NamedTuple):
    """Largest deviation from the endpoint line, in steps, and the count where it occurs."""

    steps: float
    count: int


def number(value, what):
    """Return a value as a float, and raise ValueError for anything but a finite number."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{what} is {value!r}, not a number")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{what} is {value}")
    return value


def worst_set_inl(cell_steps, bow, fixed_order=False):
    """Return Inl(steps, count), the largest magnitude of deviation and its count.

    cell_steps holds the 16 single-cell steps in any positive unit. bow holds, for each count
    k = 0 to 16 and in units of one mean step, the sweep with the first k cells set, less the sum of
    their own steps. The deviation at count k is taken against the line through counts 0 and 16,
    for the k largest and the k smallest cells, or with fixed_order for the first k cells.
    """
    for what, values in (("cell steps", cell_steps), ("bow", bow)):
        if isinstance(values, (str, bytes)) or not hasattr(values, "__iter__"):
            raise ValueError(f"the {what} are {values!r}, not a sequence of numbers")
    steps = [number(value, f"cell step {index}") for index, value in enumerate(cell_steps)]
    bows = [number(value, f"bow {count}") for count, value in enumerate(bow)]

    # check the counts and the signs
    if len(steps) != CELLS:
        raise ValueError(f"{len(steps)} cell steps given, {CELLS} needed")
    if len(bows) != CELLS + 1:
        raise ValueError(f"{len(bows)} bow points given, {CELLS + 1} needed")
    for index, step in enumerate(steps):
        if step <= 0:
            raise ValueError(f"cell step {index} is {step}, not positive")
    if bows[0] != 0:
        raise ValueError(f"bow 0 is {bows[0]}, not 0")

    # deviate each cell from the mean
    mean = sum(steps) / CELLS
    deviations = [step / mean - 1 for step in steps]

    # pick the extreme sets, or the index order
    if fixed_order:
        sets = [deviations]
    else:
        sets = [sorted(deviations, reverse=True), sorted(deviations)]

    # walk every count and keep the largest magnitude
    worst = Inl(0.0, 0)
    for count in range(CELLS + 1):
        line = bows[count] - bows[CELLS] * count / CELLS
        for ordered in sets:
            deviation = line + sum(ordered[:count])
            if abs(deviation) > worst.steps:
                worst = Inl(abs(deviation), count)
    return worst
