# ==============================================================================
# test_model_supplystep.py  Loop phase error after a supply step
# ==============================================================================

import math
import pathlib
import sys

import numpy as np
import pytest

from mikstrobeclock.model import DcoTable
from mikstrobeclock.model.figures import REFERENCE_PERIOD, LoopNotLocked, calibrated_logic
from mikstrobeclock.model.logic import UNIT
from mikstrobeclock.model.supplystep import SUPPLY_TAU, step_cycles, supply_shift, supply_step

CASES = pathlib.Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES))

import assumed_noise  # noqa: E402

# Ring noise low enough for the assumed sources to lock, about 4 ps at the detector
PERIOD_JITTER = 0.2e-12


@pytest.fixture(scope="module")
def table():
    return DcoTable.from_csv(CASES / "dco_table_typical.csv")


@pytest.fixture(scope="module")
def noise():
    return assumed_noise.sources(PERIOD_JITTER), assumed_noise.edges()


@pytest.fixture(scope="module")
def steps(table, noise):
    """Responses at 800 MHz to a fast-only step of 50 ppm up and down, and to none."""
    sources, edges = noise
    return {mv: supply_step(table, sources, edges, 16, 5.0, 5.0, step_mv=mv) for mv in (10.0, -10.0, 0.0)}


def plan_estimate(table, shift):
    """(S - Kp)^2 / (2 Ki) of a reference cycle, from the loop's calibrated gains."""
    logic, _, _, gain = calibrated_logic(table, 16)
    gain_p = logic.gears.kp_track / UNIT * gain / 800e6
    gain_i = logic.gears.ki_track / UNIT * gain / 800e6
    return (shift - gain_p) ** 2 / (2 * gain_i) * REFERENCE_PERIOD


# ------------------------------------------------------------------------------
# Frequency change
# ------------------------------------------------------------------------------

def test_shift_starts_at_the_fast_part_and_ends_at_the_settled_part():
    tau_cycles = round(SUPPLY_TAU / REFERENCE_PERIOD)
    shift = supply_shift(20 * tau_cycles, 10.0, 85.0, 250.0)
    assert shift[0] == pytest.approx(850e-6, rel=1e-12)
    assert shift[tau_cycles] == pytest.approx((85 + 165 * (1 - math.exp(-1))) * 10e-6, rel=1e-9)
    assert shift[-1] == pytest.approx(2500e-6, rel=1e-6)
    assert np.all(np.diff(shift) > 0)


def test_shift_follows_the_sign_of_the_step_and_of_each_part():
    assert supply_shift(10, -10.0, 85.0, 250.0)[0] == pytest.approx(-850e-6, rel=1e-12)
    falling = supply_shift(50000, 10.0, 85.0, -20.0)
    assert falling[0] == pytest.approx(850e-6, rel=1e-12)
    assert falling[-1] == pytest.approx(-200e-6, rel=1e-3)


def test_run_covers_five_time_constants_and_the_catch_up():
    tau_cycles = SUPPLY_TAU / REFERENCE_PERIOD
    assert step_cycles(10.0, 5.0, SUPPLY_TAU, 2e-7, 0.1) == math.ceil(5 * tau_cycles + 50e-6 / 2e-7)
    assert step_cycles(-10.0, 5.0, SUPPLY_TAU, 2e-7, 0.1) == step_cycles(10.0, 5.0, SUPPLY_TAU, 2e-7, 0.1)
    assert step_cycles(10.0, 1e6, SUPPLY_TAU, 2e-7, 0.1) == math.ceil(5 * tau_cycles + 0.1 / 2e-7)


@pytest.mark.parametrize("arguments", [
    (10, 10.0, 85.0, 250.0, -1e-4),
    (10, 10.0, 85.0, 250.0, 0.0),
    (10, 10.0, "85", 250.0, SUPPLY_TAU),
    (10, 10.0, 85.0, math.nan, SUPPLY_TAU),
    (10, math.inf, 85.0, 250.0, SUPPLY_TAU),
    (10, True, 85.0, 250.0, SUPPLY_TAU),
    (0, 10.0, 85.0, 250.0, SUPPLY_TAU),
    (10, 10.0, -1e5, -1e5, SUPPLY_TAU),
])
def test_garbled_shift_raises(arguments):
    with pytest.raises(ValueError):
        supply_shift(*arguments)


# ------------------------------------------------------------------------------
# Loop response
# ------------------------------------------------------------------------------

def test_fast_step_of_50_ppm_gives_the_plan_estimate(table, steps):
    estimate = plan_estimate(table, 50e-6) * 1e12
    assert estimate == pytest.approx(22.5, abs=0.3)
    for mv in (10.0, -10.0):
        assert 0.9 * estimate <= steps[mv].error_ps <= 1.4 * estimate
        assert steps[mv].error_ps == abs(steps[mv].peak_ps)
        assert not steps[mv].loss
        assert steps[mv].slips == 0


def test_step_up_leaves_the_divider_early_and_step_down_late(table, steps):
    estimate = plan_estimate(table, 50e-6) * 1e12
    assert steps[10.0].peak_ps < -0.9 * estimate
    assert steps[-10.0].peak_ps > 0.9 * estimate
    assert abs(steps[10.0].error_ps - steps[-10.0].error_ps) < 0.25 * estimate


def test_no_step_stays_within_the_limit_cycle(steps):
    # The limit cycle is quasi-periodic, so the long run after the step
    # reaches a little past the window that measures it
    still = steps[0.0]
    assert 0.5 < still.limit_cycle_ps < 5
    assert still.error_ps <= 1.02 * still.limit_cycle_ps
    assert not still.loss


def test_settled_part_adds_to_the_error(table, noise, steps):
    sources, edges = noise
    slow = supply_step(table, sources, edges, 16, 5.0, 30.0)
    assert slow.error_ps > steps[10.0].error_ps + 3
    assert slow.cycles > steps[10.0].cycles


@pytest.mark.parametrize("mv", [10.0, -10.0])
def test_step_far_beyond_the_integrator_is_a_loss(table, noise, mv):
    sources, edges = noise
    result = supply_step(table, sources, edges, 16, 200.0, 200.0, step_mv=mv)
    assert result.loss
    assert result.slips >= 1
    assert result.error_ps > 5000


def test_loop_unlocked_before_the_step_raises(table):
    # Ring noise of 1 ps period jitter keeps the assumed loop from locking
    with pytest.raises(LoopNotLocked):
        supply_step(table, assumed_noise.sources(1e-12), assumed_noise.edges(), 16, 5.0, 5.0)


@pytest.mark.parametrize("change", [{"tau": -1e-4}, {"fast_ppm_per_mv": "5"}, {"settled_ppm_per_mv": None},
                                    {"step_mv": math.nan}, {"settle": 100}, {"divide": 15}])
def test_garbled_input_raises(table, noise, change):
    sources, edges = noise
    arguments = {"divide": 16, "fast_ppm_per_mv": 5.0, "settled_ppm_per_mv": 5.0}
    arguments.update(change)
    with pytest.raises(ValueError):
        supply_step(table, sources, edges, **arguments)
