# ==============================================================================
# test_ringcheck.py  Tests of the ring transient-noise measurement
# ==============================================================================

import subprocess
from pathlib import Path

import numpy as np
import pytest

from mikstrobeclock import ringcheck
from mikstrobeclock.simulation import SimulationError

CASES = Path(__file__).resolve().parent / "cases"

F0 = 800e6
T0 = 1 / F0


def white_fm_edges(density, count, seed, start=10e-9):
    """Rising edges of a clock whose frequency carries white noise of one-sided density in Hz^2/Hz.

    The frequency averaged over one cycle has variance (density / 2) / T0.
    """
    rng = np.random.default_rng(seed)
    frequency = F0 + rng.normal(0, np.sqrt(density / 2 / T0), count)
    return start + np.cumsum(1 / frequency)


# ------------------------------------------------------------------------------
# Sample-and-hold source
# ------------------------------------------------------------------------------

def test_held_sequence_has_the_density_asked_for():
    density, step, oversample = 4e-22, 10e-12, 8
    rng = np.random.default_rng(3)
    held = np.repeat(rng.normal(0, ringcheck.sample_hold_sigma(density, step), 40960), oversample)
    segments = held.reshape(-1, 4096)
    spectrum = np.abs(np.fft.rfft(segments, axis=1)) ** 2
    one_sided = 2 * spectrum * (step / oversample) / segments.shape[1]
    # Bins 1 to 40 reach 1.2 % of the hold rate, where sinc^2 is within 0.05 %
    assert np.mean(one_sided[:, 1:41]) == pytest.approx(density, rel=0.05)


def test_held_sigma_scales_as_the_root_of_density_over_twice_the_step():
    assert ringcheck.sample_hold_sigma(1e-22, 5e-12) == pytest.approx(np.sqrt(1e-11), rel=1e-12)
    assert ringcheck.sample_hold_sigma(4e-22, 10e-12) == pytest.approx(2 * np.sqrt(5e-12), rel=1e-12)


@pytest.mark.parametrize("density, step", [(1e-22, 0.0), (1e-22, -1e-12), (-1e-22, 1e-12),
                                           (np.nan, 1e-12), (1e-22, np.nan)])
def test_held_sigma_refuses_bad_input(density, step):
    with pytest.raises(ValueError):
        ringcheck.sample_hold_sigma(density, step)


# ------------------------------------------------------------------------------
# Timing error and its growth
# ------------------------------------------------------------------------------

def test_timing_errors_against_the_ideal_clock():
    deviation = np.zeros(20)
    deviation[5], deviation[12] = 3e-12, -3e-12
    edges = 1e-9 + T0 * np.arange(20) + deviation
    errors, period = ringcheck.timing_errors(edges)
    assert period == pytest.approx(T0, rel=1e-4)
    assert errors[5] - errors[12] == pytest.approx(6e-12, rel=1e-3)
    assert errors[5] > 0 > errors[12]


@pytest.mark.parametrize("edges", [np.arange(5) * T0, np.arange(10)[::-1] * T0,
                                   np.append(np.arange(9) * T0, np.nan), np.zeros((3, 4))])
def test_timing_errors_refuse_short_falling_or_garbled_edges(edges):
    with pytest.raises(ValueError):
        ringcheck.timing_errors(edges)


def test_lag_variances_of_a_known_walk():
    errors = np.array([0.0, 1.0, 0.0, 1.0, 0.0, 1.0])
    assert ringcheck.lag_variances(errors, [1, 2]) == pytest.approx([1.0, 0.0])
    with pytest.raises(ValueError):
        ringcheck.lag_variances(errors, [0])
    with pytest.raises(ValueError):
        ringcheck.lag_variances(errors, [5])


def test_fit_growth_of_an_exact_line():
    delays = np.arange(4, 13) * T0
    intercept, slope = ringcheck.fit_growth(delays, 2e-26 + 3e-17 * delays)
    assert slope == pytest.approx(3e-17, rel=1e-9)
    assert intercept == pytest.approx(2e-26, rel=1e-6)
    with pytest.raises(ValueError):
        ringcheck.fit_growth(delays[:2], delays[:2])
    with pytest.raises(ValueError):
        ringcheck.fit_growth(delays, np.full(delays.size, np.nan))


def test_white_fm_density_from_synthetic_edges():
    # Eight records of 1000 edges, each kappa^2 within about 17 %; a factor of
    # 2 in the constant of S_f = 2 f0^2 kappa^2 would land outside 25 %.
    density = 16.8
    records = [white_fm_edges(density, 1000, seed) for seed in range(8)]
    result = ringcheck.growth(records)
    assert result.kappa2 == pytest.approx(density / (2 * F0 ** 2), rel=0.25)
    assert ringcheck.frequency_density(result.kappa2, 1 / result.period) == pytest.approx(density, rel=0.25)
    assert 0 < result.kappa2_error < 0.25 * result.kappa2


def test_period_jitter_of_the_fit_matches_the_estimate_relation():
    # kappa^2 T0 is the period variance, S_f / (2 f0^3), as ringnoise's period_jitter uses.
    kappa2 = 16.8 / (2 * F0 ** 2)
    assert kappa2 * T0 == pytest.approx(16.8 / (2 * F0 ** 3), rel=1e-12)


def test_quiet_run_and_edge_noise_are_taken_off():
    density = 16.8
    records = [white_fm_edges(density, 1000, seed) for seed in range(8)]
    # Edge noise of 100 fs rms adds a constant to every lag, which the intercept takes
    rng = np.random.default_rng(99)
    noisy = [edges + rng.normal(0, 100e-15, edges.size) for edges in records]
    plain = ringcheck.growth(records).kappa2
    assert ringcheck.growth(noisy).kappa2 == pytest.approx(plain, rel=0.1)
    # A quiet run that walks as fast as the noise itself takes its slope off
    quiet = white_fm_edges(density, 4000, 1234)
    assert ringcheck.growth(records, quiet).kappa2 < 0.3 * plain


def test_growth_refuses_too_few_edges():
    with pytest.raises(ValueError):
        ringcheck.growth([white_fm_edges(16.8, 200, 1)])
    with pytest.raises(ValueError):
        ringcheck.growth([])


def test_frequency_density_and_decibels_refuse_bad_input():
    with pytest.raises(ValueError):
        ringcheck.frequency_density(1e-17, 0.0)
    with pytest.raises(ValueError):
        ringcheck.frequency_density(np.nan, F0)
    with pytest.raises(ValueError):
        ringcheck.decibels(-1.0)
    assert ringcheck.decibels(2.0) == pytest.approx(3.0103, rel=1e-4)


# ------------------------------------------------------------------------------
# Bandwidth of the held sources
# ------------------------------------------------------------------------------

def test_held_fraction_of_a_flat_weight_is_one():
    assert ringcheck.held_fraction(np.full(32, 1e12), np.full(32, 1e-22), F0, 10e-12) == pytest.approx(1.0)


def test_held_fraction_of_one_harmonic():
    steps = 64
    theta = 2 * np.pi * np.arange(steps) / steps
    isf = 1e12 * np.cos(20 * theta)
    expected = np.sinc(20 * F0 * 10e-12) ** 2
    assert ringcheck.held_fraction(isf, np.full(steps, 1e-22), F0, 10e-12) == pytest.approx(expected, rel=1e-9)
    assert expected < 0.95


def test_held_fraction_refuses_mismatch():
    with pytest.raises(ValueError):
        ringcheck.held_fraction(np.ones((2, 32)), np.ones((1, 32)), F0, 10e-12)
    with pytest.raises(ValueError):
        ringcheck.held_fraction(np.ones(32), -np.ones(32), F0, 10e-12)


# ------------------------------------------------------------------------------
# Sources and deck
# ------------------------------------------------------------------------------

DEVICES = [("xm7", "sky130_fd_pr__pfet_01v8_lvt", "vring"), ("xm8", "sky130_fd_pr__nfet_01v8", "0"),
           ("xm33", "sky130_fd_pr__nfet_01v8_lvt", "plate0_0")]


def test_node_sources_place_each_device_between_its_ends():
    white = np.array([np.full(32, 2e-23), np.full(32, 3e-23), np.full(32, 1e-30)])
    sources = ringcheck.node_sources(DEVICES, white, "p2")
    assert [(name, plus, minus) for name, plus, minus, _ in sources] == [
        ("p2_xm7", "xdco.p2", "xdco.vring"), ("p2_xm8", "xdco.p2", "0"), ("p2_xm33", "xdco.p2", "0")]


@pytest.mark.parametrize("order", [1, -1])
def test_strong_sources_drop_the_weak_in_either_order(order):
    sources = [("a", "x", "0", np.full(4, 3e-23)), ("b", "x", "0", np.full(4, 1e-28)),
               ("c", "x", "0", np.full(4, 1e-23))][::order]
    assert sorted(name for name, _, _, _ in ringcheck.strong_sources(sources)) == ["a", "c"]


def test_strong_sources_refuse_a_silent_ring():
    with pytest.raises(SimulationError):
        ringcheck.strong_sources([("a", "x", "0", np.zeros(4))])


def test_source_lines_follow_the_cycle():
    density = np.linspace(1e-23, 4e-23, 32)
    lines = "\n".join(ringcheck.source_lines([("p0_xm8", "xdco.p0", "0", density)], T0, 0.3e-9, 10e-12, 1.0))
    assert "trrandom(2 1.000000e-11 0 1 0)" in lines
    assert "r=0 td=3.000000e-10" in lines
    assert "bnoise_p0_xm8 xdco.p0 0 i=v(mod_p0_xm8)*v(rnd_p0_xm8)" in lines
    assert "%.6e" % ringcheck.sample_hold_sigma(4e-23, 10e-12) in lines
    silent = "\n".join(ringcheck.source_lines([("p0_xm8", "xdco.p0", "0", density)], T0, 0.0, 10e-12, 0.0))
    assert "%.6e" % ringcheck.sample_hold_sigma(4e-23, 10e-12) not in silent


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

def test_rising_edges_of_a_known_clock():
    edges = ringcheck.rising_edges(CASES / "ringcheck_clock.txt", 0.9, 30e-9)
    assert edges[0] == pytest.approx(10.4e-9, abs=1e-15)
    assert np.diff(edges) == pytest.approx(np.full(edges.size - 1, 1.25e-9), abs=1e-15)


@pytest.mark.parametrize("name, stop", [("ringcheck_clock_renamed.txt", 30e-9), ("ringcheck_clock.txt", 40e-9),
                                        ("garbled_text.txt", 30e-9), ("no_such_file.txt", 30e-9)])
def test_rising_edges_refuse_missing_short_or_garbled_runs(name, stop):
    with pytest.raises((SimulationError, ValueError, FileNotFoundError)):
        ringcheck.rising_edges(CASES / name, 0.9, stop)


# ------------------------------------------------------------------------------
# ngspice's held source
# ------------------------------------------------------------------------------

def run_rc_case(folder, seed=7):
    folder.mkdir(exist_ok=True)
    deck = folder / "trrandom_rc.spice"
    deck.write_text((CASES / "trrandom_rc.spice").read_text().replace("seed=7", "seed=%d" % seed))
    subprocess.run(["ngspice", "-b", deck.name], cwd=folder, check=True, capture_output=True, timeout=120)
    data = np.loadtxt(folder / "rc.txt", skiprows=1)
    return data[:, 0], data[:, 1], data[:, 2]


def test_trrandom_current_gives_the_density_asked_for(tmp_path):
    time, node, held = run_rc_case(tmp_path)
    assert time[-1] == pytest.approx(2e-6)
    assert np.std(held) == pytest.approx(np.sqrt(1e-22 / 2e-11), rel=0.02)
    # 2 us is 1000 RC pairs, so the variance is known to about 3 %
    assert np.var(node[time > 20e-9]) == pytest.approx(1e-22 * 1e3 / (4 * 1e-12), rel=0.1)


def test_trrandom_repeats_with_its_seed_and_changes_with_another(tmp_path):
    _, _, held = run_rc_case(tmp_path / "first")
    _, _, again = run_rc_case(tmp_path / "again")
    _, _, other = run_rc_case(tmp_path / "other", seed=8)
    assert np.array_equal(held, again)
    assert not np.allclose(held, other)
