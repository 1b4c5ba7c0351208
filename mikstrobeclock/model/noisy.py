# ==============================================================================
# noisy.py  Seeded noise sequences for the sampled loop
# ==============================================================================

import math
import zlib

import numpy as np

from .noise import EdgeNoise, FrequencyNoise

# Spectral images summed before the tail is taken as an integral
IMAGES = 32


def _power_of_two(cycles):
    if isinstance(cycles, bool) or cycles != int(cycles) or cycles < 2 or int(cycles) & (int(cycles) - 1):
        raise ValueError("cycles must be a power of two, got %r" % cycles)
    return int(cycles)


def _period(reference_period):
    if not (math.isfinite(reference_period) and reference_period > 0):
        raise ValueError("reference period must be positive, got %r" % reference_period)
    return float(reference_period)


def stream(seed, name):
    """Generator of one source's numbers, the same for a seed whatever other sources run."""
    return np.random.default_rng([int(seed), zlib.crc32(name.encode())])


# ------------------------------------------------------------------------------
# DCO frequency noise
# ------------------------------------------------------------------------------

def cycle_density(source, reference_period, frequency):
    """One-sided density of the DCO frequency averaged over each reference cycle, Hz^2/Hz.

    Averaging over a cycle weights the source by sinc^2(f T), and sampling at
    the reference rate folds every image into 0 to 1/(2T). Images past
    IMAGES are summed as an integral along the source's upper slope.
    """
    if not isinstance(source, FrequencyNoise):
        raise ValueError("source must be a FrequencyNoise, got %r" % (source,))
    period = _period(reference_period)
    frequency = np.asarray(frequency, dtype=float)
    rate = 1 / period
    if frequency.ndim != 1 or np.any(frequency <= 0) or np.any(frequency > rate / 2 * (1 + 1e-12)):
        raise ValueError("frequencies must lie in (0, %g] Hz" % (rate / 2))

    total = np.zeros_like(frequency)
    for image in range(-IMAGES, IMAGES + 1):
        offset = np.abs(frequency + image * rate)
        total += source.at(offset) * np.sinc(offset * period) ** 2

    # Tail along the upper slope
    offsets, densities = np.log(source.offset_hz[-2:]), np.log(source.density[-2:])
    slope = (densities[1] - densities[0]) / (offsets[1] - offsets[0])
    if slope >= 1:
        raise ValueError("%s: frequency noise rising as f^%.2f does not converge" % (source.name, slope))
    last_offset, last_density = source.offset_hz[-1], source.density[-1]
    tail = np.zeros_like(frequency)
    for start in ((IMAGES + 0.5) * rate + frequency, (IMAGES + 0.5) * rate - frequency):
        tail += last_density * (start / last_offset) ** slope / start / ((1 - slope) * rate)
    return total + tail * np.sin(np.pi * frequency * period) ** 2 / (np.pi * period) ** 2


def free_timing_density(source, carrier, reference_period, frequency):
    """One-sided density of the free-running DCO's timing at each reference edge, s^2/Hz."""
    period = _period(reference_period)
    frequency = np.asarray(frequency, dtype=float)
    step = 2 * np.sin(np.pi * frequency * period) * carrier
    return cycle_density(source.scaled(carrier), period, frequency) * (period / step) ** 2


def phase_steps(source, reference_period, cycles, seed):
    """DCO phase in radians that one source adds in each of cycles reference cycles.

    White Gaussian noise is shaped by FFT to the cycle-averaged frequency
    density and integrated over the cycle. The sequence repeats after cycles,
    which must be a power of two, and holds nothing below 1/(cycles T).
    """
    period = _period(reference_period)
    count = _power_of_two(cycles)
    bins = np.arange(1, count // 2 + 1) / (count * period)
    shape = np.concatenate(([0.0], np.sqrt(cycle_density(source, period, bins) / (2 * period))))
    white = stream(seed, source.name).standard_normal(count)
    frequency = np.fft.irfft(np.fft.rfft(white) * shape, count)
    return 2 * np.pi * period * frequency


def edge_offsets(edge, cycles, seed):
    """White timing noise of one edge source at each of cycles decisions, seconds."""
    if not isinstance(edge, EdgeNoise):
        raise ValueError("edge must be an EdgeNoise, got %r" % (edge,))
    if isinstance(cycles, bool) or cycles != int(cycles) or cycles < 1:
        raise ValueError("cycles must be a positive count, got %r" % cycles)
    return edge.sigma_s * stream(seed, edge.name).standard_normal(int(cycles))


def edge_density(edge, reference_period):
    """One-sided density of an edge source's white timing noise, s^2/Hz."""
    return 2 * edge.sigma_s ** 2 * _period(reference_period)


def noise_inputs(sources, edges, carrier, reference_period, cycles, seed):
    """Drift and offsets of every source at one carrier, each keyed by source name."""
    names = [item.name for item in list(sources) + list(edges)]
    if len(set(names)) != len(names):
        raise ValueError("source names must be unique, got %s" % names)
    drift = {source.name: phase_steps(source.scaled(carrier), reference_period, cycles, seed)
             for source in sources}
    offsets = {edge.name: edge_offsets(edge, cycles, seed) for edge in edges}
    return drift, offsets


def summed(parts, cycles):
    """Sum of the sequences in a dict, zeros when it is empty."""
    total = np.zeros(cycles)
    for values in parts.values():
        total += values[:cycles]
    return total


# ------------------------------------------------------------------------------
# Spectra of sampled sequences
# ------------------------------------------------------------------------------

def density(samples, reference_period, segment=None):
    """One-sided density of a sequence sampled once a reference cycle, units^2/Hz.

    Welch's estimate with a Hann window and half overlap, mean removed, on
    segments of segment samples (the whole sequence by default).
    """
    from scipy.signal import welch

    values = np.asarray(samples, dtype=float)
    if values.ndim != 1 or values.size < 16 or not np.all(np.isfinite(values)):
        raise ValueError("samples must be a finite sequence of 16 or more values")
    segment = values.size if segment is None else int(segment)
    if not 16 <= segment <= values.size:
        raise ValueError("segment of %r samples does not fit %d" % (segment, values.size))
    frequency, power = welch(values, fs=1 / _period(reference_period), window="hann", nperseg=segment,
                             noverlap=segment // 2, detrend="constant", scaling="density")
    return frequency, power


def log_bins(frequency, power, low, high, per_decade=20):
    """Mean of a density in log-spaced bins from low to high, at each bin's geometric centre."""
    edges = np.logspace(math.log10(low), math.log10(high), int(round(per_decade * math.log10(high / low))) + 1)
    centres, means = [], []
    for left, right in zip(edges[:-1], edges[1:]):
        inside = (frequency >= left) & (frequency < right)
        if np.any(inside):
            centres.append(math.sqrt(left * right))
            means.append(float(np.mean(power[inside])))
    return np.array(centres), np.array(means)
