"""Worst-set INL against worked cases"""

import math

import pytest

from cim.inl import CELLS, worst_set_inl

# INL target of the read stack sizing
LIMIT = 0.35


def cells(deviations):
    """Return steps of mean 1 from deviations that sum to 0."""
    assert abs(sum(deviations)) < 1e-12
    return [1 + deviation for deviation in deviations]


def sag(depth):
    """Return a parabolic bow that is 0 at both ends and -depth at count 8."""
    return [-depth * count * (CELLS - count) / 64 for count in range(CELLS + 1)]


def test_flat_column():
    print("equal steps of 2 and no bow", flush=True)
    result = worst_set_inl([2.0] * CELLS, [0.0] * (CELLS + 1))
    assert result.steps == 0
    assert result.count == 0


def test_one_strong_and_one_weak_cell():
    # Deviations +0.1, -0.1 and 14 zeros. One cell alone is off by 0.1 either
    # way, and so are 15 cells, which leave out one of the two. Count 1 comes first.
    print("one cell 10 % strong, one 10 % weak", flush=True)
    result = worst_set_inl(cells([0.1, -0.1] + [0.0] * 14), [0.0] * (CELLS + 1))
    assert result.steps == pytest.approx(0.1)
    assert result.count == 1


def test_bow_alone():
    # A sag of 0.4 at count 8 on equal steps. The line through counts 0 and 16
    # is flat, so the worst is the sag, whatever the order.
    print("bow of -0.4 step at count 8", flush=True)
    steps = [1.0] * CELLS
    assert worst_set_inl(steps, sag(0.4)) == pytest.approx((0.4, 8))
    assert worst_set_inl(steps, sag(0.4), fixed_order=True) == pytest.approx((0.4, 8))


def test_bow_tilted_by_the_endpoint():
    # A bow that rises linearly to 0.32 at count 16 lies on the endpoint line,
    # so it adds nothing.
    print("linear bow lies on the endpoint line", flush=True)
    bow = [0.02 * count for count in range(CELLS + 1)]
    assert worst_set_inl([1.0] * CELLS, bow).steps == pytest.approx(0.0, abs=1e-12)


def test_weak_set_adds_to_the_sag():
    # Cells 0 to 7 at -0.02, cells 8 to 15 at +0.02, sag 0.1. At count 8 the
    # eight weak cells give -0.16 and the sag -0.1, so -0.26. At counts 7 and 9
    # the sag is 0.1 * 63 / 64 and the weak cells give -0.14, so -0.238.
    print("eight weak cells on a sag of 0.1", flush=True)
    result = worst_set_inl(cells([-0.02] * 8 + [0.02] * 8), sag(0.1))
    assert result.steps == pytest.approx(0.26)
    assert result.count == 8


def test_forward_and_reversed_listing():
    # Deviations 0.004 * (i - 7.5) are all unequal. The eight weakest sum to
    # 0.004 * (28 - 60) = -0.128, and with the sag of 0.1 give -0.228 at count 8.
    # Listed forward, index order adds the weak cells first and finds the same.
    # Listed reversed, index order adds the strong cells first: at count 8 it
    # finds +0.128 - 0.1 = +0.028, and less at every other count.
    print("unequal deviations, forward and reversed", flush=True)
    forward = cells([0.004 * (index - 7.5) for index in range(CELLS)])
    reverse = list(reversed(forward))
    bow = sag(0.1)

    assert worst_set_inl(forward, bow) == pytest.approx((0.228, 8))
    assert worst_set_inl(reverse, bow) == pytest.approx((0.228, 8))
    assert worst_set_inl(forward, bow, fixed_order=True) == pytest.approx((0.228, 8))
    assert worst_set_inl(reverse, bow, fixed_order=True) == pytest.approx((0.028, 8))


def test_fixed_order_misses_the_worst_set():
    # Deviations alternate +0.05, -0.05 in index order, so the running sum never
    # leaves 0.05. The eight strong cells together sum to 0.4.
    print("alternating cells: fixed order 0.05, worst set 0.4", flush=True)
    steps = cells([0.05, -0.05] * 8)
    bow = [0.0] * (CELLS + 1)
    fixed = worst_set_inl(steps, bow, fixed_order=True)
    worst = worst_set_inl(steps, bow)
    assert fixed == pytest.approx((0.05, 1))
    assert worst == pytest.approx((0.4, 8))
    assert fixed.steps < worst.steps


@pytest.mark.parametrize("spread, expected", [(0.018875, 0.351), (0.018625, 0.349)])
def test_just_past_and_just_under_the_limit(spread, expected):
    # A sag of 0.2 and eight weak cells at -spread: 0.2 + 8 * spread.
    print(f"sag 0.2 and eight cells at -{spread}: {expected} step", flush=True)
    result = worst_set_inl(cells([-spread] * 8 + [spread] * 8), sag(0.2))
    assert result.steps == pytest.approx(expected)
    assert (result.steps > LIMIT) == (expected > LIMIT)


GOOD_STEPS = [1.0] * CELLS
GOOD_BOW = [0.0] * (CELLS + 1)

BAD = {
    "15 cells": ([1.0] * 15, GOOD_BOW),
    "17 cells": ([1.0] * 17, GOOD_BOW),
    "no cells": ([], GOOD_BOW),
    "16 bow points": (GOOD_STEPS, [0.0] * 16),
    "18 bow points": (GOOD_STEPS, [0.0] * 18),
    "step as text": (["1.0"] + [1.0] * 15, GOOD_BOW),
    "bow as None": (GOOD_STEPS, [0.0, None] + [0.0] * 15),
    "step as a flag": ([True] + [1.0] * 15, GOOD_BOW),
    "steps as a string": ("1" * 16, GOOD_BOW),
    "steps missing": (None, GOOD_BOW),
    "bow as one number": (GOOD_STEPS, 0.0),
    "NaN step": ([math.nan] + [1.0] * 15, GOOD_BOW),
    "NaN bow": (GOOD_STEPS, [0.0] * 16 + [math.nan]),
    "infinite step": ([math.inf] + [1.0] * 15, GOOD_BOW),
    "zero step": ([0.0] + [1.0] * 15, GOOD_BOW),
    "negative step": ([-1.0] + [1.0] * 15, GOOD_BOW),
    "bow 0 not 0": (GOOD_STEPS, [0.001] + [0.0] * 16),
}


@pytest.mark.parametrize("case", list(BAD))
def test_bad_input_fails(case):
    print(f"bad input: {case}", flush=True)
    steps, bow = BAD[case]
    with pytest.raises(ValueError):
        worst_set_inl(steps, bow)
