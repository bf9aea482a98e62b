"""Second calculations of the transfer figures"""

import math

import pytest

from cim import crosscheck, sizing, transfer


def report(text):
    print(f"crosscheck: {text}", flush=True)


# bounds

@pytest.mark.parametrize("name", sorted(crosscheck.BOUNDS))
def test_agreement_holds_inside_and_fails_just_past_each_bound(name):
    low, high = crosscheck.BOUNDS[name]
    report(f"{name} bounds {low} to {high}")
    assert crosscheck.agree(name, 1.0, low * 1.001) == pytest.approx(low * 1.001)
    assert crosscheck.agree(name, 1.0, high * 0.999) == pytest.approx(high * 0.999)
    for ratio in (low * 0.999, high * 1.001, 0.5, 2.0):
        with pytest.raises(crosscheck.CrosscheckError):
            crosscheck.agree(name, 1.0, ratio)


@pytest.mark.parametrize("first, second", [(0.0, 1.0), (-1.0, -1.0), (math.nan, 1.0), (1.0, math.inf)])
def test_agreement_fails_on_figures_that_cannot_be_compared(first, second):
    report(f"comparing {first} with {second}")
    with pytest.raises(crosscheck.CrosscheckError):
        crosscheck.agree("step", first, second)


# hand calculations

def test_hand_step_is_current_times_window_over_cf():
    report("1 uA for 50 ns on ten 206.6 fF units")
    assert crosscheck.hand_step(1e-6) == pytest.approx(1e-6 * 50e-9 / (sizing.FEEDBACK_UNITS * sizing.CAP_UNIT))
    assert crosscheck.hand_step(1e-6) == pytest.approx(24.2e-3, rel=0.01)


def test_hand_settle_follows_the_log_of_the_lag():
    report("a lag of e times half a step takes one time constant")
    step = 25e-3
    assert crosscheck.hand_settle(5e-9, math.e * step / 2, step) == pytest.approx(5.0)
    assert crosscheck.hand_settle(5e-9, step / 2, step) == 0.0
    assert crosscheck.hand_settle(5e-9, step / 4, step) == 0.0


def test_hand_supply_adds_the_designed_branches():
    sizes = sizing.derive()
    expected = (20 + 230 + 16 + 4) * 1e-6
    report(f"designed branches at tt, expected {expected * 1e6:.0f} uA")
    assert crosscheck.hand_supply(sizes) == pytest.approx(expected, rel=1e-6)
    assert crosscheck.hand_supply(sizes, cells_on=0) == pytest.approx(expected - 4e-6, rel=1e-6)


# simulations at tt

@pytest.fixture(scope="module")
def short_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("crosscheck")
    report("running the transfer bench's first four conversions at tt")
    wave, seconds = crosscheck.short_transfer(folder / "transfer")
    report(f"four conversions took {seconds:.1f} CPU s")
    return folder, crosscheck.short_figures(wave)


def test_step_agrees_with_the_stack_current(short_run):
    folder, found = short_run
    current = crosscheck.cell_current(folder / "point")
    step = crosscheck.hand_step(current)
    ratio = crosscheck.agree("step", found["step"], step)
    report(f"step {found['step'] * 1e3:.3f} mV simulated, {step * 1e3:.3f} mV from the hand calculation, ratio {ratio:.3f}")


def test_settling_agrees_with_the_op_amp_alone(short_run):
    folder, found = short_run
    second = crosscheck.second_settle(folder / "conversion", found["step"])
    ratio = crosscheck.agree("settle", found["settle"], second)
    report(f"settling {found['settle']:.2f} ns in the block, {second:.2f} ns alone, ratio {ratio:.3f}")


def test_supply_agrees_with_the_branch_currents(short_run):
    folder, found = short_run
    supply = crosscheck.hand_supply(sizing.derive())
    ratio = crosscheck.agree("supply", found["supply"], supply)
    report(f"supply {found['supply'] * 1e6:.1f} uA simulated, {supply * 1e6:.1f} uA from the hand calculation, ratio {ratio:.3f}")


def test_short_run_fails_when_cut_early(short_run, tmp_path):
    folder, _ = short_run
    wave = transfer.read_wave(folder / "transfer" / transfer.FILE)
    keep = sum(1 for time in wave["time"] if time <= 700)
    cut = {name: values[:keep] for name, values in wave.items()}
    report("a short run that stops at 700 ns")
    with pytest.raises(crosscheck.CrosscheckError):
        crosscheck.short_figures(cut)
