# ==============================================================================
# test_jitter.py  Known-answer tests of the jitter measurements
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from mikstrobeclock import jitter
from mikstrobeclock.waveform import read_wrdata

CASES = Path(__file__).resolve().parent / "cases"

F0     = 800e6
T0     = 1 / F0
OMEGA0 = 2 * np.pi * F0
STEP   = 10e-12
SUPPLY = 1.8
RAMP   = 80e-12
PS     = 1e-12

# pytest.approx keeps an absolute tolerance of 1e-12 unless told otherwise,
# which would pass any picosecond figure, so relative checks set abs=0.


# ------------------------------------------------------------------------------
# Signal builders
# ------------------------------------------------------------------------------

def sample_times(stop, seed=None):
    """10 ps steps, moved by up to 3 ps each when seeded, as an adaptive step would."""
    time = np.arange(0, stop, STEP)
    if seed is not None:
        time[1:-1] += np.random.default_rng(seed).uniform(-3 * PS, 3 * PS, time.size - 2)
    return time


def trapezoid(time, rising, falling):
    """0 to 1.8 V clock whose 0.9 V crossings lie exactly on the given edges."""
    corners = sorted([(edge - RAMP / 2, 0.0) for edge in rising] + [(edge + RAMP / 2, SUPPLY) for edge in rising]
                     + [(edge - RAMP / 2, SUPPLY) for edge in falling] + [(edge + RAMP / 2, 0.0) for edge in falling])
    return np.interp(time, [corner[0] for corner in corners], [corner[1] for corner in corners])


def toggled_clock(cycles=64, toggle=1.5 * PS):
    """Rising edges alternate long and short periods, T0 + toggle first, falling edges stay ideal."""
    periods = T0 + toggle * np.where(np.arange(cycles) % 2 == 0, 1, -1)
    rising = 0.3e-9 + np.concatenate(([0], np.cumsum(periods)))
    falling = 0.3e-9 + T0 / 2 + T0 * np.arange(cycles + 1)
    time = sample_times(rising[-1] + T0 / 4, seed=3)
    return time, trapezoid(time, rising, falling), rising


def modulated_crossings(count, depth, cycles_per_tone, centre):
    """Exact rising zero crossings of sin(w0 t + depth cos(w0 (t - centre) / cycles_per_tone))."""
    index = np.arange(count)
    crossing = index * T0
    for _ in range(30):
        tone = OMEGA0 * (crossing - centre) / cycles_per_tone
        residual = OMEGA0 * crossing + depth * np.cos(tone) - 2 * np.pi * index
        slope = OMEGA0 - depth * OMEGA0 / cycles_per_tone * np.sin(tone)
        crossing = crossing - residual / slope
    return crossing


# Phase modulation of 0.02 rad at f0/32 over 1024 cycles, centred on the record
# so that the best-fit line holds no part of it.
DEPTH   = 0.02
TONE    = 32
COUNT   = 1024
CENTRE  = 0.25 * T0 + 0.5 * (COUNT - 1) * T0
START   = 0.25 * T0


@pytest.fixture(scope="module")
def modulated():
    time = sample_times(START + (COUNT - 0.5) * T0, seed=5)
    phase = OMEGA0 * (time - START) + DEPTH * np.cos(OMEGA0 * (time - CENTRE) / TONE)
    value = 0.9 + 0.9 * np.tanh(3 * np.sin(phase))
    crossings = jitter.zero_crossings(time, value, 0.9)
    exact = START + modulated_crossings(COUNT, DEPTH, TONE, CENTRE - START)
    return crossings, exact


# ------------------------------------------------------------------------------
# Zero crossings
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("level", [0.0, 0.5, 0.9])
def test_crossings_of_sine(level):
    time = sample_times(40 * T0, seed=1)
    value = np.sin(OMEGA0 * (time - 0.1 * T0))
    rising = jitter.zero_crossings(time, value, level)
    falling = jitter.zero_crossings(time, value, level, edge="falling")
    angle = np.arcsin(level)
    expected_rising = 0.1 * T0 + (angle + 2 * np.pi * np.arange(40)) / OMEGA0
    expected_falling = 0.1 * T0 + (np.pi - angle + 2 * np.pi * np.arange(40)) / OMEGA0
    expected_falling = expected_falling[expected_falling < time[-1]]
    assert rising.size == 40
    assert np.max(np.abs(rising - expected_rising)) < 0.005 * PS
    assert np.max(np.abs(falling - expected_falling)) < 0.005 * PS


def test_crossings_merge_repeated_time():
    time = sample_times(8 * T0)
    value = np.sin(OMEGA0 * time + 0.3)
    before = np.flatnonzero((value[:-1] < 0.2) & (value[1:] >= 0.2))[2]
    doubled_time = np.insert(time, before, time[before])
    doubled_value = np.insert(value, before, value[before] + 0.5)
    assert np.allclose(jitter.zero_crossings(doubled_time, doubled_value, 0.2),
                       jitter.zero_crossings(time, value, 0.2), rtol=0, atol=1e-18)


def test_no_crossing_is_empty():
    time = sample_times(4 * T0)
    assert jitter.zero_crossings(time, np.full(time.size, 0.3), 0.9).size == 0


def test_crossings_reject_bad_input():
    time = sample_times(4 * T0)
    value = np.sin(OMEGA0 * time)
    with pytest.raises(ValueError, match="edge"):
        jitter.zero_crossings(time, value, 0.0, edge="rise")
    with pytest.raises(ValueError, match="NaN"):
        jitter.zero_crossings(time, np.where(np.arange(time.size) == 9, np.nan, value), 0.0)
    with pytest.raises(ValueError, match="not finite"):
        jitter.zero_crossings(time, value, float("nan"))
    with pytest.raises(ValueError, match="at least 4"):
        jitter.zero_crossings(time[:3], value[:3], 0.0)
    with pytest.raises(ValueError, match="samples"):
        jitter.zero_crossings(time, value[:-1], 0.0)
    with pytest.raises(ValueError, match="decrease"):
        jitter.zero_crossings(time[::-1], value, 0.0)
    with pytest.raises(ValueError, match="at least 4"):
        jitter.zero_crossings(np.zeros(6), np.arange(6.0), 2.5)


# ------------------------------------------------------------------------------
# Period jitter, frequency and duty cycle
# ------------------------------------------------------------------------------

def test_period_jitter_of_toggled_periods():
    time, value, edges = toggled_clock()
    rising = jitter.zero_crossings(time, value, 0.9)
    falling = jitter.zero_crossings(time, value, 0.9, edge="falling")
    assert np.max(np.abs(rising - edges)) < 0.001 * PS
    assert jitter.period_jitter_pp(rising) == pytest.approx(3.0 * PS, abs=0.01 * PS)
    assert jitter.period_jitter_rms(rising) == pytest.approx(1.5 * PS, abs=0.01 * PS)
    assert jitter.period_jitter_pp(falling) < 0.01 * PS


def test_period_jitter_of_phase_modulation():
    # 1.5 ps of sinusoidal period modulation at f0/16
    depth = 1.5 * PS * OMEGA0 / (2 * np.sin(np.pi / 16))
    exact = modulated_crossings(161, depth, 16, 0.0) + 0.2 * T0
    time = sample_times(exact[-1] + T0 / 4, seed=2)
    phase = OMEGA0 * (time - 0.2 * T0) + depth * np.cos(OMEGA0 * (time - 0.2 * T0) / 16)
    crossings = jitter.zero_crossings(time, 0.9 + 0.9 * np.tanh(3 * np.sin(phase)), 0.9)
    assert crossings.size == exact.size
    assert np.ptp(np.diff(exact)) == pytest.approx(3.0 * PS * np.cos(np.pi / 16), abs=0.01 * PS)
    assert jitter.period_jitter_pp(crossings) == pytest.approx(np.ptp(np.diff(exact)), abs=0.01 * PS)
    assert jitter.period_jitter_rms(crossings) == pytest.approx(1.5 * PS / np.sqrt(2), abs=0.01 * PS)


@pytest.mark.parametrize("order", [1, -1])
def test_period_jitter_worst_in_both_orders(order):
    deviations = np.array([0.0, 2.0, 0.5, -1.0, 0.0, 0.25])[::order] * PS
    crossings = np.concatenate(([0], np.cumsum(T0 + deviations)))
    assert jitter.period_jitter_pp(crossings) == pytest.approx(3.0 * PS, abs=1e-6 * PS)
    assert np.allclose(jitter.periods(crossings), T0 + deviations, rtol=0, atol=1e-6 * PS)
    assert jitter.period_jitter_rms(crossings) == pytest.approx(np.std(deviations), abs=1e-6 * PS)


def test_duty_cycle_forty_percent():
    rising = 0.21e-9 + T0 * np.arange(12)
    falling = rising + 0.4 * T0
    time = sample_times(rising[-1] + 0.2 * T0, seed=4)
    value = trapezoid(time, rising, falling)
    up = jitter.zero_crossings(time, value, 0.9)
    down = jitter.zero_crossings(time, value, 0.9, edge="falling")
    assert jitter.duty_cycle(up, down) == pytest.approx(0.40, abs=0.0005)
    assert jitter.duty_cycle(down, up) == pytest.approx(0.60, abs=0.0005)

    # Starting high
    late = time > rising[0] + 0.2 * T0
    up = jitter.zero_crossings(time[late], value[late], 0.9)
    down = jitter.zero_crossings(time[late], value[late], 0.9, edge="falling")
    assert down[0] < up[0]
    assert jitter.duty_cycle(up, down) == pytest.approx(0.40, abs=0.0005)


def test_duty_cycle_needs_alternating_edges():
    rising = T0 * np.arange(4)
    falling = np.sort(np.append(rising[:-1] + 0.4 * T0, 1.7 * T0))
    with pytest.raises(ValueError, match="alternate"):
        jitter.duty_cycle(rising, falling)
    with pytest.raises(ValueError, match="alternate"):
        jitter.duty_cycle(rising, rising[1:3] + 0.5 * T0)


def test_duty_and_frequency_from_wrdata_case():
    traces = read_wrdata(CASES / "clock_named.txt")
    time, clock = traces["v(clk)"]
    rising = jitter.zero_crossings(time, clock, 0.9)
    falling = jitter.zero_crossings(time, clock, 0.9, edge="falling")
    assert rising.size == 4
    assert jitter.frequency(rising) == pytest.approx(800e6, rel=1e-6, abs=0)
    assert jitter.duty_cycle(rising, falling) == pytest.approx(0.40, abs=0.0005)
    time, complement = traces["v(clkb)"]
    assert jitter.duty_cycle(jitter.zero_crossings(time, complement, 0.9),
                             jitter.zero_crossings(time, complement, 0.9, edge="falling")) == pytest.approx(0.60, abs=0.0005)


def test_frequency():
    time = sample_times(30 / 700e6, seed=6)
    crossings = jitter.zero_crossings(time, np.sin(2 * np.pi * 700e6 * time + 1.0), 0.0)
    assert jitter.frequency(crossings) == pytest.approx(700e6, rel=1e-6, abs=0)


# ------------------------------------------------------------------------------
# Absolute and N-cycle jitter
# ------------------------------------------------------------------------------

def test_crossings_of_modulated_clock(modulated):
    crossings, exact = modulated
    assert crossings.size == COUNT
    assert np.max(np.abs(crossings - exact)) < 0.005 * PS


def test_absolute_jitter_of_phase_modulation(modulated):
    crossings, _ = modulated
    index = np.arange(COUNT)
    # A positive phase error moves the edge early (eq. 10)
    expected = -DEPTH / OMEGA0 * np.cos(OMEGA0 * (START + index * T0 - CENTRE) / TONE)
    assert np.max(np.abs(jitter.absolute_jitter(crossings) - expected)) < 0.01 * PS
    assert jitter.absolute_jitter_rms(crossings) == pytest.approx(DEPTH / OMEGA0 / np.sqrt(2), rel=1e-3, abs=0)


def test_absolute_jitter_ignores_frequency_and_phase_offset():
    crossings = 0.37e-9 + np.arange(200) / 800.3e6
    assert np.max(np.abs(jitter.absolute_jitter(crossings))) < 1e-6 * PS


@pytest.mark.parametrize("cycles, gain", [(1, 2 * np.sin(np.pi / 32)), (8, np.sqrt(2)), (16, 2.0)])
def test_n_cycle_jitter_of_phase_modulation(modulated, cycles, gain):
    crossings, _ = modulated
    expected = gain * DEPTH / OMEGA0 / np.sqrt(2)
    assert jitter.n_cycle_jitter_rms(crossings, cycles) == pytest.approx(expected, rel=0.005, abs=0)
    assert jitter.n_cycle_jitter(crossings, cycles).size == COUNT - cycles


def test_n_cycle_jitter_of_toggled_periods():
    time, value, edges = toggled_clock()
    rising = jitter.zero_crossings(time, value, 0.9)
    single = jitter.n_cycle_jitter(rising, 1)
    assert single[0] == pytest.approx(1.5 * PS, abs=0.01 * PS)
    assert single[1] == pytest.approx(-1.5 * PS, abs=0.01 * PS)
    assert np.allclose(single, np.diff(rising) - np.mean(np.diff(rising)), rtol=0, atol=0.01 * PS)
    assert np.max(np.abs(jitter.n_cycle_jitter(rising, 2))) < 0.01 * PS
    assert jitter.n_cycle_jitter_rms(rising, 3) == pytest.approx(1.5 * PS, abs=0.01 * PS)


# ------------------------------------------------------------------------------
# Integrated jitter and spurs
# ------------------------------------------------------------------------------

GRID = np.logspace(3, 8, 51)


@pytest.mark.parametrize("method", ["loglog", "linear"])
def test_integrated_jitter_of_flat_density(method):
    density = np.full(GRID.size, 4e-30)
    expected = np.sqrt(4e-30 * (25e6 - 10e3))
    assert jitter.integrated_jitter(GRID, density, 10e3, 25e6, method) == pytest.approx(expected, rel=1e-12, abs=0)
    assert expected == pytest.approx(9.998e-12, rel=1e-4, abs=0)


@pytest.mark.parametrize("power, closed_form", [
    (-2, lambda low, high: 1 / low - 1 / high),
    (-1, lambda low, high: np.log(high / low)),
    (-3, lambda low, high: 0.5 * (low ** -2 - high ** -2)),
])
def test_integrated_jitter_of_power_law(power, closed_form):
    density = 1e-20 * GRID ** power
    expected = np.sqrt(1e-20 * closed_form(10e3, 25e6))
    assert jitter.integrated_jitter(GRID, density, 10e3, 25e6) == pytest.approx(expected, rel=1e-9, abs=0)
    assert jitter.integrated_jitter(GRID, density, 10e3, 25e6, "linear") > 1.002 * expected


def test_integrated_jitter_from_phase_noise():
    # -110 dBc/Hz flat at 800 MHz, 10 kHz to 25 MHz
    phase_density = np.full(GRID.size, 2 * 10 ** (-110 / 10))
    density = jitter.jitter_density(phase_density, F0)
    assert density[0] == pytest.approx(2e-11 / OMEGA0 ** 2, rel=1e-12, abs=0)
    assert jitter.integrated_jitter(GRID, density, 10e3, 25e6) == pytest.approx(4.4476 * PS, abs=0.0001 * PS)


def test_integrated_jitter_rejects_bad_input():
    density = np.full(GRID.size, 1e-30)
    cases = [
        ((GRID, density, -10e3, 25e6), "not a valid band"),
        ((GRID, density, 25e6, 10e3), "not a valid band"),
        ((GRID, density, 10e3, 10e3), "not a valid band"),
        ((GRID, density, 100.0, 25e6), "outside the grid"),
        ((GRID, density, 10e3, 1e9), "outside the grid"),
        ((GRID, density[:-1], 10e3, 25e6), "points"),
        ((GRID, np.where(GRID > 1e5, np.nan, density), 10e3, 25e6), "NaN"),
        ((GRID, -density, 10e3, 25e6), "negative"),
        ((GRID[::-1], density, 10e3, 25e6), "increasing"),
        ((GRID, np.where(GRID > 1e5, 0.0, density), 10e3, 25e6), "positive"),
        ((GRID, density, float("nan"), 25e6), "not finite"),
        (([], [], 10e3, 25e6), "at least 2"),
    ]
    for arguments, message in cases:
        with pytest.raises(ValueError, match=message):
            jitter.integrated_jitter(*arguments)
    with pytest.raises(ValueError, match="method"):
        jitter.integrated_jitter(GRID, density, 10e3, 25e6, "simpson")
    with pytest.raises(ValueError, match="negative"):
        jitter.jitter_density(-density, F0)
    with pytest.raises(ValueError, match="positive"):
        jitter.jitter_density(density, 0.0)


def test_spur_jitter_known_values():
    assert jitter.spur_jitter(-40, 800e6) == pytest.approx(2.8135 * PS, abs=0.0001 * PS)
    assert jitter.spur_jitter(-60, 800e6) == pytest.approx(0.28135 * PS, abs=0.00001 * PS)
    assert jitter.spur_jitter(-40, 600e6) == pytest.approx(2.8135 * PS * 4 / 3, abs=0.0001 * PS)


def test_spur_jitter_matches_time_domain(modulated):
    # A tone of depth d in the phase gives two sidebands of (d/2)^2 each
    crossings, _ = modulated
    dbc = 20 * np.log10(DEPTH / 2)
    assert dbc == pytest.approx(-40.0)
    assert jitter.absolute_jitter_rms(crossings) == pytest.approx(jitter.spur_jitter(dbc, F0), rel=1e-3, abs=0)


def test_spur_jitter_rejects_bad_input():
    for dbc, carrier, message in [(0.0, F0, "below 0 dBc"), (40.0, F0, "below 0 dBc"),
                                  (float("nan"), F0, "not finite"), (-40.0, 0.0, "positive"),
                                  (-40.0, -F0, "positive"), ("loud", F0, "not a number")]:
        with pytest.raises(ValueError, match=message):
            jitter.spur_jitter(dbc, carrier)


# ------------------------------------------------------------------------------
# Measurements that cannot be made
# ------------------------------------------------------------------------------

def test_too_few_or_bad_crossings():
    two = np.array([0.0, T0])
    cases = [
        (jitter.periods, (two[:1],), "at least 2"),
        (jitter.frequency, (two[:1],), "at least 2"),
        (jitter.period_jitter_pp, (two,), "at least 3"),
        (jitter.period_jitter_rms, (two,), "at least 3"),
        (jitter.absolute_jitter, (two,), "at least 3"),
        (jitter.absolute_jitter_rms, ([],), "at least"),
        (jitter.n_cycle_jitter, (T0 * np.arange(4), 3), "at least 5"),
        (jitter.n_cycle_jitter, (T0 * np.arange(8), 0), "positive integer"),
        (jitter.n_cycle_jitter, (T0 * np.arange(8), 1.5), "positive integer"),
        (jitter.n_cycle_jitter_rms, (T0 * np.arange(8), True), "positive integer"),
        (jitter.duty_cycle, (two[:1], two), "at least 2"),
        (jitter.duty_cycle, (two, []), "at least"),
        (jitter.period_jitter_pp, (T0 * np.array([0, 2, 1, 3]),), "increasing"),
        (jitter.period_jitter_pp, (T0 * np.array([0, 1, 1, 2]),), "increasing"),
        (jitter.period_jitter_pp, (T0 * np.array([0, 1, np.nan, 3]),), "NaN"),
        (jitter.period_jitter_pp, (np.zeros((2, 3)),), "one-dimensional"),
        (jitter.frequency, (["0", "late"],), "not numeric"),
    ]
    for function, arguments, message in cases:
        with pytest.raises(ValueError, match=message):
            function(*arguments)
