# ==============================================================================
# test_coldstart.py  Ring load fit and cold-start settling figures
# ==============================================================================

import math

import numpy as np
import pytest

from mikstrobeclock.coldstart import (ColdStartError, crossing, largest_error, ring_load, settle_time,
                                      settling_error, value_at, window_mean)
from mikstrobeclock.waveform import Trace

MICRO = 1e-6


def decay(amplitude, tau, stop=200 * MICRO, points=4001, offset=0.0):
    time = np.linspace(0.0, stop, points)
    return Trace(time, offset + amplitude * np.exp(-time / tau))


# ------------------------------------------------------------------------------
# Means and the ring load
# ------------------------------------------------------------------------------
def test_window_mean_of_a_ramp():
    time = np.linspace(0.0, 4.0, 9)
    assert window_mean(Trace(time, 2 * time), 1.0, 3.0) == pytest.approx(4.0)
    assert window_mean(Trace(time, 2 * time), 1.2, 1.7) == pytest.approx(2.9)


def test_window_mean_outside_the_trace_fails():
    time = np.linspace(0.0, 1.0, 5)
    with pytest.raises(ColdStartError):
        window_mean(Trace(time, time), 0.5, 1.5)
    with pytest.raises(ColdStartError):
        window_mean(Trace(time, time), 0.6, 0.4)


def test_ring_load_of_a_straight_line():
    voltages = np.array([1.1, 1.2, 1.3, 1.4])
    currents = (voltages - 0.88) / 250.0
    v0, ohms, misfit = ring_load(voltages, currents)
    assert v0 == pytest.approx(0.88)
    assert ohms == pytest.approx(250.0)
    assert misfit == pytest.approx(0.0, abs=1e-12)
    assert ring_load(voltages[::-1], currents[::-1])[:2] == pytest.approx((0.88, 250.0))


def test_ring_load_reports_its_misfit():
    voltages = np.array([1.0, 1.1, 1.2])
    currents = np.array([0.0, 1e-3, 1e-3])
    assert ring_load(voltages, currents)[2] == pytest.approx(1e-3 / 3)


@pytest.mark.parametrize("voltages, currents", [
    ([1.1, 1.2], [2e-3, 1e-3]),
    ([1.1, 1.1], [1e-3, 2e-3]),
    ([1.1], [1e-3]),
    ([1.1, 1.2], [1e-3]),
    ([1.1, float("nan")], [1e-3, 2e-3]),
])
def test_ring_load_rejects_bad_input(voltages, currents):
    with pytest.raises(ColdStartError):
        ring_load(voltages, currents)


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------
def test_crossings_of_a_triangle():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = Trace(time, np.array([0.0, 1.8, 0.0, 1.8, 0.0]))
    assert crossing(wave, 0.9, "rising") == pytest.approx(0.5)
    assert crossing(wave, 0.9, "falling") == pytest.approx(1.5)
    assert crossing(wave, 0.9, "rising", after=0.6) == pytest.approx(2.5)
    assert crossing(wave, 0.45, "falling", after=2.0) == pytest.approx(3.75)
    assert crossing(wave, 0.9, "rising", after=2.6) is None


def test_crossing_needs_an_edge():
    time = np.array([0.0, 1.0])
    with pytest.raises(ColdStartError):
        crossing(Trace(time, time), 0.5, "both")


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------
def test_settling_error_in_units():
    current = decay(2e-6, 20 * MICRO, offset=1.3e-3)
    error = settling_error(current, 180 * MICRO, 200 * MICRO, 0.25e-6)
    assert value_at(error, 0.0) == pytest.approx(8.0, abs=1e-3)
    assert value_at(error, 20 * MICRO) == pytest.approx(8.0 / math.e, abs=1e-3)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settle_time_of_a_decay(sign):
    error = decay(sign * 3.0, 10 * MICRO)
    expected = 10 * MICRO * math.log(3.0 / 0.25)
    assert settle_time(error, 0.25, 0.0, 200 * MICRO) == pytest.approx(expected, rel=2e-3)
    assert settle_time(error, 0.25, 5 * MICRO, 200 * MICRO) == pytest.approx(expected - 5 * MICRO, rel=2e-3)
    assert settle_time(error, 0.5, 0.0, 200 * MICRO) == pytest.approx(10 * MICRO * math.log(6.0), rel=2e-3)


def test_settle_time_inside_from_the_start_and_never():
    assert settle_time(decay(0.1, 10 * MICRO), 0.25, 0.0, 200 * MICRO) == 0.0
    time = np.linspace(0.0, 200 * MICRO, 101)
    assert settle_time(Trace(time, np.full_like(time, 0.3)), 0.25, 0.0, 200 * MICRO) is None


def test_settle_time_sees_a_late_excursion():
    time = np.linspace(0.0, 100 * MICRO, 101)
    value = np.zeros_like(time)
    value[60] = -0.4
    assert settle_time(Trace(time, value), 0.25, 0.0, 100 * MICRO) == pytest.approx(61 * MICRO)


@pytest.mark.parametrize("first, second", [(0.3, -0.5), (-0.3, 0.5)])
def test_largest_error_keeps_its_sign(first, second):
    time = np.array([0.0, 1.0, 2.0, 3.0])
    error = Trace(time, np.array([0.0, first, second, 0.0]))
    assert largest_error(error, 0.0, 3.0) == pytest.approx(second)
    assert largest_error(Trace(time, -error.value), 0.0, 3.0) == pytest.approx(-second)
    assert largest_error(error, 0.0, 1.5) == pytest.approx(first)


# ------------------------------------------------------------------------------
# Garbled traces
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("trace", [
    Trace(np.array([0.0, 2.0, 1.0]), np.array([0.0, 1.0, 2.0])),
    Trace(np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0])),
    Trace(np.array([0.0]), np.array([0.0])),
    Trace(np.array([0.0, 1.0]), np.array([0.0, float("inf")])),
    (np.array([0.0, 1.0]), np.array([0.0, 1.0])),
])
def test_garbled_traces_fail(trace):
    with pytest.raises(ColdStartError):
        settle_time(trace, 0.25, 0.0, 0.5)
    with pytest.raises(ColdStartError):
        crossing(trace, 0.5, "rising")


def test_bad_unit_and_threshold_fail():
    error = decay(1.0, 10 * MICRO)
    with pytest.raises(ColdStartError):
        settling_error(error, 180 * MICRO, 200 * MICRO, 0.0)
    with pytest.raises(ColdStartError):
        settle_time(error, -0.25, 0.0, 200 * MICRO)
    with pytest.raises(ColdStartError):
        value_at(error, 300 * MICRO)
