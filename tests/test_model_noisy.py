# ==============================================================================
# test_model_noisy.py  Seeded noise sequences and the noisy plant
# ==============================================================================

import math

import numpy as np
import pytest

from mikstrobeclock.model import DcoTable, Plant
from mikstrobeclock.model import noisy
from mikstrobeclock.model.noise import EdgeNoise, FrequencyNoise
from mikstrobeclock.model.noisy import (cycle_density, density, edge_density, edge_offsets, free_timing_density,
                                        noise_inputs, phase_steps)

PERIOD    = 20e-9
CARRIER   = 800e6
TOLERANCE = 0.1


def white(period_jitter=1e-12, name="ring_white"):
    level = 2 * CARRIER ** 3 * period_jitter ** 2
    return FrequencyNoise(name, CARRIER, (1e3, 1e9), (level, level))


def flicker_and_white():
    """1/f frequency noise down to a 1 MHz corner, white above it, 0.2 ps of period jitter."""
    level = 2 * CARRIER ** 3 * 0.2e-24
    return FrequencyNoise("ring", CARRIER, (1e2, 1e6, 1e9), (level * 1e4, level, level))


def band_ratios(frequency, measured, expected, bands):
    ratios = []
    for low, high in bands:
        inside = (frequency >= low) & (frequency < high)
        assert np.count_nonzero(inside) >= 5
        ratios.append(np.mean(measured[inside] / expected[inside]))
    return np.array(ratios)


def within(ratios, tolerance=TOLERANCE):
    return bool(np.all(np.abs(ratios - 1) < tolerance))


# ------------------------------------------------------------------------------
# DCO frequency noise
# ------------------------------------------------------------------------------

def test_white_noise_gives_its_period_jitter_over_a_reference_cycle():
    # 16 DCO periods of 1 ps each add as a random walk
    steps = phase_steps(white(1e-12), PERIOD, 1 << 15, seed=3)
    assert np.std(steps / (2 * math.pi * CARRIER)) == pytest.approx(4e-12, rel=0.02, abs=0)
    assert abs(np.mean(steps)) < 1e-3 * np.std(steps)


def test_cycle_density_of_white_noise_is_flat_to_half_the_rate():
    # The sinc^2 of the cycle average and the folded images sum to one
    frequency = np.linspace(1e3, 25e6, 40)
    level = white().density[0]
    assert cycle_density(white(), PERIOD, frequency) == pytest.approx(np.full(40, level), rel=1e-5, abs=0)


BANDS = [(1e4, 1e5), (1e5, 1e6), (1e6, 2e6)]


def synthesised_frequency(source, seeds=(5, 6, 7, 8)):
    """Density of the cycle-averaged frequency, the mean over four seeds."""
    powers = []
    for seed in seeds:
        steps = phase_steps(source, PERIOD, 1 << 16, seed)
        frequency, power = density(steps / (2 * math.pi * PERIOD), PERIOD, 1 << 13)
        powers.append(power)
    return frequency, np.mean(powers, axis=0)


def test_synthesised_frequency_noise_matches_its_source():
    # Below 2 MHz the cycle average and the images change the density by under 3 %
    frequency, measured = synthesised_frequency(flicker_and_white())
    expected = flicker_and_white().at(np.maximum(frequency, 1.0))
    ratios = band_ratios(frequency, measured, expected, BANDS)
    assert within(ratios)
    assert not within(ratios / 2) and not within(ratios * 2)


def test_a_shaping_error_of_two_is_caught(monkeypatch):
    true_density = noisy.cycle_density
    monkeypatch.setattr(noisy, "cycle_density", lambda *arguments: 2 * true_density(*arguments))
    frequency, measured = synthesised_frequency(flicker_and_white())
    expected = flicker_and_white().at(np.maximum(frequency, 1.0))
    assert not within(band_ratios(frequency, measured, expected, BANDS))


def test_sampled_phase_of_white_noise_folds_as_a_random_walk():
    # Phase sampled once a reference cycle: S0 (2 pi T)^2 / (4 sin^2(pi f T))
    source = white(0.3e-12)
    phase = np.cumsum(phase_steps(source, PERIOD, 1 << 16, seed=8))
    frequency, measured = density(phase, PERIOD, 1 << 12)
    inside = frequency > 0
    expected = np.zeros_like(frequency)
    expected[inside] = source.density[0] * (2 * math.pi * PERIOD) ** 2 / (
        4 * np.sin(math.pi * frequency[inside] * PERIOD) ** 2)
    ratios = band_ratios(frequency, measured, expected, [(5e6, 15e6), (15e6, 25e6 + 1)])
    assert within(ratios)
    assert not within(ratios * 2)


def test_free_timing_density_of_the_split():
    source = white(0.3e-12)
    steps = phase_steps(source, PERIOD, 1 << 16, seed=9)
    timing = -np.cumsum(steps) / (2 * math.pi * CARRIER)
    frequency, measured = density(timing, PERIOD, 1 << 12)
    grid = frequency[1:]
    expected = free_timing_density(source, CARRIER, PERIOD, grid)
    assert within(band_ratios(grid, measured[1:], expected, [(1e5, 1e6), (1e6, 1e7), (1e7, 25e6 + 1)]))

    # Well below half the rate it is the source's own phase noise in time
    assert free_timing_density(source, CARRIER, PERIOD, np.array([1e5]))[0] == pytest.approx(
        source.phase_density(1e5)[0] / (2 * math.pi * CARRIER) ** 2, rel=1e-3, abs=0)


def test_sequences_are_seeded_per_source():
    first = phase_steps(white(), PERIOD, 1 << 10, seed=4)
    assert np.array_equal(first, phase_steps(white(), PERIOD, 1 << 10, seed=4))
    assert not np.array_equal(first, phase_steps(white(), PERIOD, 1 << 10, seed=5))
    assert not np.array_equal(first, phase_steps(white(name="dac"), PERIOD, 1 << 10, seed=4))

    alone, _ = noise_inputs([white()], [], CARRIER, PERIOD, 1 << 10, 4)
    together, _ = noise_inputs([white(), white(name="dac")], [EdgeNoise("detector", 1e-13)], CARRIER, PERIOD,
                               1 << 10, 4)
    assert np.array_equal(alone["ring_white"], together["ring_white"])


def test_sources_are_scaled_to_the_carrier():
    drift, _ = noise_inputs([white()], [], 600e6, PERIOD, 1 << 12, 4)
    same, _ = noise_inputs([white()], [], CARRIER, PERIOD, 1 << 12, 4)
    assert drift["ring_white"] == pytest.approx(0.75 * same["ring_white"], rel=1e-12, abs=0)


# ------------------------------------------------------------------------------
# Edge noise and densities
# ------------------------------------------------------------------------------

def test_edge_offsets_are_white_with_their_sigma():
    offsets = edge_offsets(EdgeNoise("detector", 300e-15), 1 << 14, seed=2)
    assert np.std(offsets) == pytest.approx(300e-15, rel=0.03, abs=0)
    other = edge_offsets(EdgeNoise("reference", 300e-15), 1 << 14, seed=2)
    assert abs(np.corrcoef(offsets, other)[0, 1]) < 0.05
    assert np.all(edge_offsets(EdgeNoise("divider", 0.0), 16, seed=2) == 0)

    frequency, power = density(offsets, PERIOD, 1 << 10)
    expected = np.full(frequency.size, edge_density(EdgeNoise("detector", 300e-15), PERIOD))
    assert within(band_ratios(frequency, power, expected, [(1e5, 12.5e6), (12.5e6, 25e6)]))


def test_density_of_a_white_sequence():
    sigma = 2e-12
    values = sigma * np.random.default_rng(1).standard_normal(1 << 15)
    frequency, power = density(values, PERIOD, 1 << 10)
    assert frequency[-1] == pytest.approx(25e6, rel=1e-12)
    assert np.mean(power[1:-1]) == pytest.approx(2 * sigma ** 2 * PERIOD, rel=0.03, abs=0)


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        phase_steps(white(), PERIOD, 1000, seed=1)
    with pytest.raises(ValueError):
        phase_steps(white(), -PERIOD, 1024, seed=1)
    with pytest.raises(ValueError):
        cycle_density(white(), PERIOD, np.array([30e6]))
    with pytest.raises(ValueError):
        cycle_density(FrequencyNoise("rising", CARRIER, (1e6, 1e7), (1.0, 100.0)), PERIOD, np.array([1e6]))
    with pytest.raises(ValueError):
        cycle_density(EdgeNoise("detector", 1e-13), PERIOD, np.array([1e6]))
    with pytest.raises(ValueError):
        edge_offsets(white(), 16, seed=1)
    with pytest.raises(ValueError):
        noise_inputs([white(), white()], [], CARRIER, PERIOD, 1024, 1)
    with pytest.raises(ValueError):
        density([1.0, np.nan] * 20, PERIOD)


# ------------------------------------------------------------------------------
# Plant with noise
# ------------------------------------------------------------------------------

def flat():
    return DcoTable({band: [(0, 800e6 - 512 * 1e5), (1023, 800e6 + 511 * 1e5)] for band in range(32)})


def test_drift_moves_the_divider_ahead():
    # A hundredth of a divider cycle gained each reference cycle
    plant = Plant(flat(), 16, PERIOD, drift=[2 * math.pi * 16 * 0.01] * 3)
    for _ in range(3):
        plant.advance_cycle()
    assert plant.phase == pytest.approx(0.03, abs=1e-9)
    assert plant.phase_error() == pytest.approx(-0.03 * PERIOD, rel=1e-6, abs=0)
    assert plant.decide() == 1
    with pytest.raises(ValueError):
        plant.advance_cycle()


@pytest.mark.parametrize("offset, early", [(3e-12, 1), (1e-12, 0), (-1e-12, 0)])
def test_offset_moves_the_sampling_instant(offset, early):
    # Divider 2 ps late; a reference later than that sees it early
    plant = Plant(flat(), 16, PERIOD, phase=1 - 2e-12 * 800e6 / 16, offsets=[offset])
    assert plant.phase_error() == pytest.approx(2e-12, rel=1e-6, abs=0)
    assert plant.decide() == early
    with pytest.raises(ValueError):
        plant.decide()


def test_noise_sequences_are_checked():
    with pytest.raises(ValueError):
        Plant(flat(), 16, PERIOD, drift=[[0.0, 1.0]])
    with pytest.raises(ValueError):
        Plant(flat(), 16, PERIOD, offsets=[0.0, np.inf])
