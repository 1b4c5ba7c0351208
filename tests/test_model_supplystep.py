# ==============================================================================
# test_model_supplystep.py  Loop phase error after a supply step
# ==============================================================================

import math
import pathlib
import sys

import numpy as np
import pytest

from mikstrobeclock.model import DcoTable
from mikstrobeclock.model.figures import LOSS_RUN, REFERENCE_PERIOD, LoopNotLocked, calibrated_logic
from mikstrobeclock.model.logic import UNIT
from mikstrobeclock.model.supplystep import (LANDING_SPAN, RATE_MARGIN, SupplyResponse, fast_cycles, first_order,
                                             landing, longest_equal_run, step_cycles, supply_shift, supply_step)

CASES = pathlib.Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES))

import assumed_noise  # noqa: E402

# Ring noise low enough for the assumed sources to lock, about 4 ps at the detector
PERIOD_JITTER = 0.2e-12
GRID = tuple(10e-9 * 10 ** (index / 10) for index in range(60))
SEEDS = 32


@pytest.fixture(scope="module")
def table():
    return DcoTable.from_csv(CASES / "dco_table_typical.csv")


@pytest.fixture(scope="module")
def noise():
    return assumed_noise.sources(PERIOD_JITTER), assumed_noise.edges()


def flat(ppm_per_mv):
    return SupplyResponse((0.0, 1e-3), (ppm_per_mv, ppm_per_mv), ppm_per_mv)


@pytest.fixture(scope="module")
def steps(table, noise):
    """Responses at 800 MHz to a pure step of 50 ppm up and down, and to none."""
    sources, edges = noise
    return {mv: supply_step(table, sources, edges, 16, flat(5.0), 1.0, step_mv=mv, seeds=SEEDS)
            for mv in (10.0, -10.0, 0.0)}


@pytest.fixture(scope="module")
def poles(table, noise):
    """Responses to 300 ppm that arrive with a pole of 1 us and of 100 us."""
    sources, edges = noise
    return {tau: supply_step(table, sources, edges, 16, first_order(0.0, 30.0, tau, GRID), 1.0, seeds=SEEDS)
            for tau in (1e-6, 100e-6)}


def loop_gains(table):
    logic, _, _, gain = calibrated_logic(table, 16)
    return logic.gears.kp_track / UNIT * gain / 800e6, logic.gears.ki_track / UNIT * gain / 800e6


# ------------------------------------------------------------------------------
# Response and frequency change
# ------------------------------------------------------------------------------

def test_response_holds_its_ends_and_interpolates_between():
    response = SupplyResponse((1e-8, 1e-6, 1e-3), (100.0, 200.0, 390.0), 400.0)
    assert response.at(0.0) == 100.0
    assert response.at(1e-8) == 100.0
    assert response.at(0.505e-6) == pytest.approx(150.0)
    assert response.at(1e-3) == 390.0
    assert response.at(2e-3) == 400.0


def test_first_order_response():
    response = first_order(85.0, 250.0, 1e-6, GRID)
    assert response.ppm_per_mv[0] == pytest.approx(85 + 165 * -math.expm1(-0.01), rel=1e-12)
    assert response.at(1e-6) == pytest.approx(85 + 165 * (1 - math.exp(-1)), rel=2e-3)
    assert response.settled_ppm_per_mv == 250.0


def test_shift_is_exponent_times_step_times_response():
    response = SupplyResponse((0.0, 100e-9, 1e-3), (100.0, 200.0, 200.0), 300.0)
    shift = supply_shift(8, 10.0, response, 0.5)
    assert shift[0] == pytest.approx(0.5 * 10 * 100e-6, rel=1e-12)
    assert shift[1] == pytest.approx(0.5 * 10 * 120e-6, rel=1e-12)
    assert shift[5] == pytest.approx(0.5 * 10 * 200e-6, rel=1e-12)
    assert np.allclose(supply_shift(8, 10.0, response, 1.0), 2 * shift, rtol=1e-12)
    assert np.allclose(supply_shift(8, -10.0, response, 0.5), -shift, rtol=1e-12)
    late = supply_shift(int(1.1e-3 / REFERENCE_PERIOD), 10.0, response, 0.5)
    assert late[-1] == pytest.approx(0.5 * 10 * 300e-6, rel=1e-12)


def test_run_covers_the_response_and_the_catch_up():
    assert step_cycles(2e-4, 8e-3, 2e-7, 0.1) == math.ceil(8e-3 / REFERENCE_PERIOD + 1000) + 1
    assert step_cycles(-2e-4, 8e-3, 2e-7, 0.1) == step_cycles(2e-4, 8e-3, 2e-7, 0.1)
    assert step_cycles(1.0, 8e-3, 2e-7, 0.1) == math.ceil(8e-3 / REFERENCE_PERIOD + 0.1 / 2e-7) + 1


def test_noisy_runs_cover_the_fast_part_its_catch_up_and_the_loss_rule():
    # Powers of two keep the catch-up counts exact
    gain_i = 2.0 ** -22
    step = np.full(100000, 256 * gain_i)
    assert fast_cycles(step, gain_i, 0.1, 10 ** 6) == 1 + 256 + LOSS_RUN
    assert fast_cycles(-step, gain_i, 0.1, 10 ** 6) == 1 + 256 + LOSS_RUN
    ramp = np.minimum(np.arange(100000) * 2 * gain_i / RATE_MARGIN, 1024 * gain_i)
    end = int(np.argmax(ramp >= 1024 * gain_i)) + 1
    assert end == 2049
    assert fast_cycles(ramp, gain_i, 0.1, 10 ** 6) == end + 1024 + LOSS_RUN
    assert fast_cycles(ramp, gain_i, 512 * gain_i, 10 ** 6) == end + 512 + LOSS_RUN
    slow = np.arange(100000) * 0.5 * gain_i / RATE_MARGIN
    assert fast_cycles(slow, gain_i, 0.1, 10 ** 6) == 1 + LOSS_RUN
    assert fast_cycles(step, gain_i, 0.1, 3000) == 3000


def test_longest_equal_run_in_both_orders():
    assert longest_equal_run([1, 1, 0, 0, 0, 1]) == 3
    assert longest_equal_run([0, 0, 0, 1, 1, 0][::-1]) == 3
    assert longest_equal_run([0, 1, 1, 1, 1]) == 4
    assert longest_equal_run([1, 1, 1, 1, 0]) == 4
    assert longest_equal_run([1]) == 1
    assert longest_equal_run([]) == 0


def test_landing_is_fixed_by_the_seed_and_spread():
    points = [landing(seed) for seed in range(1, 33)]
    assert points == [landing(seed) for seed in range(1, 33)]
    assert all(0 <= point < LANDING_SPAN for point in points)
    assert len(set(points)) > 16


@pytest.mark.parametrize("arguments", [
    (10, 10.0, flat(5.0), 0.0),
    (10, 10.0, flat(5.0), -0.5),
    (10, 10.0, flat(5.0), math.nan),
    (10, 10.0, (5.0, 5.0), 0.5),
    (10, "10", flat(5.0), 0.5),
    (10, True, flat(5.0), 0.5),
    (0, 10.0, flat(5.0), 0.5),
    (10.5, 10.0, flat(5.0), 0.5),
    (10, 10.0, flat(-2e5), 1.0),
])
def test_garbled_shift_raises(arguments):
    with pytest.raises(ValueError):
        supply_shift(*arguments)


@pytest.mark.parametrize("times, values, settled", [
    ((0.0,), (1.0,), 1.0),
    ((0.0, 1e-6), (1.0,), 1.0),
    ((1e-6, 0.0), (1.0, 1.0), 1.0),
    ((0.0, 1e-6), (1.0, math.nan), 1.0),
    ((-1e-9, 1e-6), (1.0, 1.0), 1.0),
    ((0.0, 1e-6), (1.0, 1.0), math.inf),
])
def test_garbled_response_raises(times, values, settled):
    with pytest.raises(ValueError):
        SupplyResponse(times, values, settled)


# ------------------------------------------------------------------------------
# Loop response
# ------------------------------------------------------------------------------

def test_pure_step_without_noise_gives_the_plan_estimate(table, steps):
    gain_p, gain_i = loop_gains(table)
    estimate = (50e-6 - gain_p) ** 2 / (2 * gain_i) * REFERENCE_PERIOD * 1e12
    assert estimate == pytest.approx(58.8, abs=0.3)
    assert -1.4 * estimate <= steps[10.0].noiseless_peak_ps <= -0.9 * estimate
    assert 0.9 * estimate <= steps[-10.0].noiseless_peak_ps <= 1.4 * estimate


def test_pure_step_ensemble_keeps_the_sign_and_the_size(table, steps):
    gain_p, gain_i = loop_gains(table)
    estimate = (50e-6 - gain_p) ** 2 / (2 * gain_i) * REFERENCE_PERIOD * 1e12
    assert steps[10.0].peak_ps < -0.9 * estimate
    assert steps[-10.0].peak_ps > 0.9 * estimate
    for mv in (10.0, -10.0):
        assert steps[mv].error_ps == abs(steps[mv].peak_ps)
        assert steps[mv].error_ps < 2 * estimate
        assert not steps[mv].loss
        assert steps[mv].slips == 0
        assert steps[mv].runs == SEEDS
        assert steps[mv].equal_run < LOSS_RUN


def test_no_step_stays_near_the_limit_cycle(steps):
    still = steps[0.0]
    assert 0.5 < still.limit_cycle_ps < 5
    assert still.noiseless_ps <= 1.02 * still.limit_cycle_ps
    # The mean of 32 noisy runs still wanders with the loop's own noise,
    # 5.6 ps at the tracking step of 2.0e-5 against 2.7 ps at 2.8e-5
    assert still.error_ps < 8
    assert not still.loss


def test_fast_pole_gives_far_more_error_than_a_slow_one(poles):
    fast, slow = poles[1e-6], poles[100e-6]
    assert fast.noiseless_ps > 1000
    assert slow.noiseless_ps < 10
    assert fast.error_ps > 30 * slow.error_ps
    assert fast.cycles == slow.cycles
    assert fast.noisy_cycles < fast.cycles


@pytest.mark.parametrize("mv", [10.0, -10.0])
def test_step_far_beyond_the_integrator_is_a_loss(table, noise, mv):
    sources, edges = noise
    result = supply_step(table, sources, edges, 16, flat(200.0), 1.0, step_mv=mv, seeds=2)
    assert result.loss
    assert result.slips >= 1
    assert result.noiseless_ps > 5000


def test_loop_unlocked_before_the_step_raises(table):
    # Ring noise of 1 ps period jitter keeps the assumed loop from locking
    with pytest.raises(LoopNotLocked):
        supply_step(table, assumed_noise.sources(1e-12), assumed_noise.edges(), 16, flat(5.0), 1.0, seeds=2)


@pytest.mark.parametrize("change", [{"exponent": -0.5}, {"exponent": "0.5"}, {"step_mv": math.nan},
                                    {"settle": 100}, {"divide": 15}, {"seeds": 0}, {"first_seed": -1}])
def test_garbled_input_raises(table, noise, change):
    sources, edges = noise
    arguments = {"divide": 16, "response": flat(5.0), "exponent": 1.0, "seeds": 2}
    arguments.update(change)
    with pytest.raises(ValueError):
        supply_step(table, sources, edges, **arguments)


def test_settled_end_does_not_lengthen_the_noisy_runs(table, noise):
    # The transient ends 1 % short of the DC change, a step the noisy runs must not chase
    sources, edges = noise
    response = SupplyResponse((0.0, 10e-6, 1e-3), (5.0, 5.0, 5.0), 5.05)
    result = supply_step(table, sources, edges, 16, response, 1.0, seeds=2)
    assert result.noisy_cycles < 10000
    assert result.cycles > 1e-3 / REFERENCE_PERIOD
