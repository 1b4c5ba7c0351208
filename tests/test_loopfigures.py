# ==============================================================================
# test_loopfigures.py  Phase error and supply power of the lock run
# ==============================================================================

import numpy as np
import pytest

from mikstrobeclock.dcosweep import band_levels, switch_levels
from mikstrobeclock.loopfigures import (balance_point, capture_figures, first_order, mean_power, phase_errors,
                                       steady_frequency, step_response_error, vring_lag)
from mikstrobeclock.waveform import Trace


def test_phase_error_sign_and_size():
    divider = np.arange(10) * 20e-9
    reference = divider[2:5] + np.array([0.5e-9, -0.3e-9, 1.2e-9])
    errors = phase_errors(reference, divider)
    assert errors == pytest.approx([0.5e-9, -0.3e-9, 1.2e-9], abs=1e-15)


def test_phase_error_picks_the_nearest_edge_on_either_side():
    divider = np.array([0.0, 20e-9, 40e-9])
    assert phase_errors([29e-9], divider)[0] == pytest.approx(9e-9, abs=1e-15)
    assert phase_errors([31e-9], divider)[0] == pytest.approx(-9e-9, abs=1e-15)


def test_phase_error_bad_input():
    with pytest.raises(ValueError):
        phase_errors([1e-9], [])
    with pytest.raises(ValueError):
        phase_errors([np.nan], [0.0, 20e-9])
    with pytest.raises(ValueError):
        phase_errors([1e-9], [20e-9, 0.0])


def supplies(current_a, current_d, stop=100e-9, points=1001):
    time = np.linspace(0, stop, points)
    return {"supply_a": Trace(time, np.full(points, -current_a)),
            "supply_d": Trace(time, np.full(points, -current_d))}


def test_power_of_known_currents():
    waves = supplies(2e-3, 5e-3)
    assert mean_power(waves, 10e-9, 90e-9, 1.8) == pytest.approx(1.8 * 7e-3, rel=1e-9)


def test_power_takes_the_window_only():
    waves = supplies(2e-3, 5e-3)
    value = waves["supply_d"].value.copy()
    value[waves["supply_d"].time > 50e-9] *= 3
    waves["supply_d"] = Trace(waves["supply_d"].time, value)
    assert mean_power(waves, 0, 40e-9, 1.8) == pytest.approx(1.8 * 7e-3, rel=1e-9)
    assert mean_power(waves, 60e-9, 100e-9, 1.8) == pytest.approx(1.8 * 17e-3, rel=1e-9)


def test_power_bad_input():
    waves = supplies(2e-3, 5e-3)
    with pytest.raises(ValueError):
        mean_power(waves, 50e-9, 50e-9, 1.8)
    with pytest.raises(ValueError):
        mean_power(waves, 200e-9, 300e-9, 1.8)
    with pytest.raises(ValueError):
        mean_power(supplies(-2e-3, -5e-3), 10e-9, 90e-9, 1.8)
    with pytest.raises(KeyError):
        mean_power({"supply_a": waves["supply_a"]}, 10e-9, 90e-9, 1.8)


def test_switch_levels_thermometer_and_binary():
    unary, binary = switch_levels(512 + 5)
    assert sum(unary) == 16 and unary[15] == 1 and unary[16] == 0
    assert binary == [1, 0, 1, 0, 0]
    unary, binary = switch_levels(1023)
    assert sum(unary) == 31 and binary == [1] * 5
    assert switch_levels(0) == ([0] * 31, [0] * 5)
    for code in (-1, 1024, 3.5):
        with pytest.raises(ValueError):
            switch_levels(code)


def test_band_levels_order():
    assert band_levels(1) == [1, 0, 0, 0, 0]
    assert band_levels(16) == [0, 0, 0, 0, 1]
    with pytest.raises(ValueError):
        band_levels(32)


# ------------------------------------------------------------------------------
# Model error on the step response
# ------------------------------------------------------------------------------
def ramp(start=500e-12, slope=50e-12, cycles=40):
    return np.maximum(start - slope * np.arange(cycles), 0.0)


def test_step_error_of_equal_responses_is_zero():
    assert step_response_error(ramp(), ramp()) == 0.0


def test_step_error_known_value():
    # a model 25 ps high at every edge against a 500 ps step gives 5 %
    assert step_response_error(ramp(), ramp() + 25e-12) == pytest.approx(5.0)


def test_step_error_is_relative_to_the_transistor_step():
    small = ramp(start=250e-12)
    forward = step_response_error(ramp(), small)
    assert forward == pytest.approx(100 * np.sqrt(np.mean((small - ramp()) ** 2)) / 500e-12)
    assert step_response_error(small, ramp()) == pytest.approx(2 * forward)


def test_settled_window_removes_static_offsets():
    offset = ramp() + 47e-12
    assert step_response_error(offset, ramp(), settled_cycles=8) == pytest.approx(0.0, abs=1e-9)
    assert step_response_error(offset, ramp()) == pytest.approx(100 * 47 / 547, rel=1e-6)


def test_step_error_sign_of_step_does_not_matter():
    assert step_response_error(-ramp(), -ramp() - 25e-12) == pytest.approx(5.0)


@pytest.mark.parametrize("transistor, model, settled", [
    (ramp(), ramp()[:-1], 0),
    (ramp()[:1], ramp()[:1], 0),
    (np.zeros(10), np.zeros(10), 0),
    (ramp(), np.full(40, np.nan), 0),
    (ramp(), ramp(), 40),
    (ramp(), ramp(), -1),
])
def test_step_error_bad_input(transistor, model, settled):
    with pytest.raises(ValueError):
        step_response_error(transistor, model, settled)


# ------------------------------------------------------------------------------
# Loop physics for the model
# ------------------------------------------------------------------------------
# A capture after twelve early decisions, then the limit cycle of three and three
CAPTURED = [1] * 12 + [0, 0, 0, 1, 1, 1, 0, 0, 0, 1, 1]


def test_capture_figures_known_answer():
    assert capture_figures(CAPTURED, 6) == (12, 10)
    assert capture_figures(1 - np.array(CAPTURED), 6) == (12, 10)
    assert capture_figures(CAPTURED[6:], 6) == (6, 10)


def test_capture_figures_stop_at_a_slew():
    # One swing back and a run of nine late decisions, so the loop slews away
    decisions = [1] * 5 + [0, 1] + [0] * 9
    assert capture_figures(decisions, 6) == (5, 1)
    assert capture_figures(decisions, 9) == (5, 10)
    assert capture_figures([1] * 5 + [0] * 8, 6) == (5, 0)


def test_capture_figures_without_a_change():
    assert capture_figures([1] * 24, 6) == (None, 0)


@pytest.mark.parametrize("decisions, longest", [([], 6), ([1], 6), ([[1, 0], [0, 1]], 6), ([1, 0, 2, 1], 6),
                                                ([1.0, np.nan, 0.0], 6), ([1, 0, 1], 0)])
def test_capture_figures_bad_input(decisions, longest):
    with pytest.raises(ValueError):
        capture_figures(decisions, longest)


def test_steady_frequency_reads_the_periods_after_the_start():
    edges = np.concatenate([[1e-9, 3e-9], 10e-9 + np.arange(12) * 20e-9])
    assert steady_frequency(edges, 5e-9, 10) == pytest.approx(50e6, rel=1e-12)
    assert steady_frequency(edges * 2, 10e-9, 10) == pytest.approx(25e6, rel=1e-12)


def test_steady_frequency_bad_input():
    edges = 10e-9 + np.arange(12) * 20e-9
    with pytest.raises(ValueError):
        steady_frequency(edges, 5e-9, 12)
    with pytest.raises(ValueError):
        steady_frequency(edges[::-1], 5e-9, 10)
    with pytest.raises(ValueError):
        steady_frequency(np.append(edges, np.nan), 5e-9, 10)


def test_balance_point_brackets_the_threshold():
    errors = np.array([500, 450, 120, 60, 52, 40, -10, -80, 30, 55]) * 1e-12
    decisions = (errors > 47e-12).astype(int)
    point, low, high, wrong = balance_point(errors, decisions)
    assert (low, high) == (pytest.approx(40e-12), pytest.approx(52e-12))
    assert point == pytest.approx(46e-12)
    assert wrong == 0

    # Order of the pairs does not matter, and a swapped sense moves the point
    assert balance_point(errors[::-1], decisions[::-1])[0] == pytest.approx(46e-12)
    assert balance_point(-errors, decisions)[0] != pytest.approx(46e-12)


def test_balance_point_counts_a_decision_on_the_wrong_side():
    errors = np.array([-60, -20, 10, 20, 30, 80, 90]) * 1e-12
    decisions = np.array([0, 0, 1, 0, 1, 1, 1])
    point, low, high, wrong = balance_point(errors, decisions)
    assert wrong == 1
    assert -20e-12 <= low < high <= 30e-12


def test_balance_point_bad_input():
    with pytest.raises(ValueError):
        balance_point([10e-12, 20e-12], [1, 1])
    with pytest.raises(ValueError):
        balance_point([10e-12, 20e-12], [0, 2])
    with pytest.raises(ValueError):
        balance_point([10e-12, np.nan], [0, 1])
    with pytest.raises(ValueError):
        balance_point([10e-12, 20e-12, 30e-12], [0, 1])


def lagged_vring(tau, ripple=1e-3):
    steps = np.arange(20) * 20e-9 + 1e-9
    codes = np.where(np.arange(20) % 3 == 0, 410.0, 370.0)
    line = (1.195, 64e-6)
    times = np.arange(0, 400e-9, 10e-12)
    clean = first_order(times, line[0] + line[1] * 390, steps, line[0] + line[1] * codes, tau)
    clean[times < steps[0]] = line[0] + line[1] * 390
    return times, clean + 0.4e-3 + ripple * np.sin(2 * np.pi * 800e6 * times), steps, codes, line


@pytest.mark.parametrize("tau", [3e-9, 6e-9])
def test_vring_lag_recovers_the_time_constant_under_ripple(tau):
    times, vring, steps, codes, line = lagged_vring(tau)
    assert vring_lag(times, vring, steps, codes, line, 1.25e-9) == pytest.approx(tau, rel=0.05)


def test_vring_lag_bad_input():
    times, vring, steps, codes, line = lagged_vring(3e-9)
    with pytest.raises(ValueError):
        vring_lag(times, vring, steps, np.full(codes.size, 400.0), line, 1.25e-9)
    with pytest.raises(ValueError):
        vring_lag(times, vring[:-1], steps, codes, line, 1.25e-9)
    with pytest.raises(ValueError):
        vring_lag(times, np.where(times > 100e-9, np.nan, vring), steps, codes, line, 1.25e-9)
    with pytest.raises(ValueError):
        vring_lag(times, vring, steps[::-1], codes, line, 1.25e-9)
