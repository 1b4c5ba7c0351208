# ==============================================================================
# ringcheck.py  Ring white noise from a seeded transient
# ==============================================================================
"""Second estimate of the ring's white frequency noise.

Every ring transistor gets a current source across its drain and source
whose amplitude follows the cycle as the device's white density at the
ISF run's bias points, times a seeded Gaussian sample-and-hold sequence.
The timing error of clk0 against an ideal clock at the mean period then
grows as a random walk, sigma^2(tau) = kappa^2 tau, and for white
frequency noise of one-sided density S_f

    sigma^2(tau) = S_f tau / (2 f0^2),   so   S_f = 2 f0^2 kappa^2.
"""

import math
import resource
from types import SimpleNamespace

import numpy as np

from . import ringnoise
from .dcosweep import OPTIONS, VRING_GUESS, dco_level, port_list
from .jitter import zero_crossings
from .simulation import ROOT, SimulationError, run_ngspice
from .waveform import read_wrdata

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
NOISE_STEP  = 10e-12     # s, sample interval of every noise source and largest time step
SETTLE      = 10e-9      # s, edges before this are left out
# Lags of 4 to 12 cycles gave the least spread of kappa^2 (17 % for 1000
# edges of white frequency noise) over 300 synthetic records.
FIRST_LAG       = 4      # cycles, past the vring pole's memory
LAST_LAG        = 12     # cycles
BLOCKS          = 4
MIN_BLOCK_EDGES = 10 * LAST_LAG
WEAK_SOURCE = 1e-4       # devices below this share of the strongest get no source


# ------------------------------------------------------------------------------
# Sample-and-hold source
# ------------------------------------------------------------------------------
def sample_hold_sigma(density, step):
    """rms of a held Gaussian sequence of the given step whose one-sided density near DC is density.

    A sequence held for step has the autocorrelation of a triangle of area
    sigma^2 step, so its one-sided density is 2 sigma^2 step sinc^2(f step).
    """
    density = np.asarray(density, dtype=float)
    if not math.isfinite(step) or step <= 0:
        raise ValueError("step must be positive, got %r" % step)
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("densities must be finite and not negative")
    return np.sqrt(density / (2 * step))


# ------------------------------------------------------------------------------
# Timing error and its growth
# ------------------------------------------------------------------------------
def timing_errors(edges):
    """Deviation of each edge from the least-squares ideal clock t0 + n T, with T."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 8:
        raise ValueError("need at least 8 edges, got %s" % (edges.shape,))
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("edges must be finite and rising")
    index = np.arange(edges.size)
    period, start = np.polyfit(index, edges, 1)
    return edges - (start + period * index), float(period)


def lag_variances(errors, lags):
    """Variance of e[n + k] - e[n] over every n, for each lag k in cycles."""
    errors = np.asarray(errors, dtype=float)
    lags = np.asarray(lags, dtype=int)
    if np.any(lags < 1) or np.any(lags >= errors.size - 1):
        raise ValueError("lags must lie between 1 and %d" % (errors.size - 2))
    return np.array([np.mean((errors[lag:] - errors[:-lag]) ** 2) for lag in lags])


def fit_growth(delays, variances):
    """Intercept and slope of variance = a + kappa^2 delay, least squares."""
    delays = np.asarray(delays, dtype=float)
    variances = np.asarray(variances, dtype=float)
    if delays.size < 3 or delays.shape != variances.shape:
        raise ValueError("need at least 3 delays with one variance each")
    if not (np.all(np.isfinite(delays)) and np.all(np.isfinite(variances))):
        raise ValueError("delays and variances must be finite")
    slope, intercept = np.polyfit(delays, variances, 1)
    return float(intercept), float(slope)


def growth(records, reference=None, first_lag=FIRST_LAG, last_lag=LAST_LAG, blocks=BLOCKS):
    """kappa^2 in s^2/s from the growth of the timing-error variance of rising edges.

    records holds one array of edges for each noisy run. Where reference
    holds the edges of the same deck with silent sources, its variance at
    each lag is taken off before the fit. The fit is over every run's
    variances together, and its error is the spread of the fits over
    blocks of each run, over the root of their number.
    """
    records = [np.asarray(edges, dtype=float) for edges in records]
    if not records:
        raise ValueError("no noisy run")
    lags = np.arange(first_lag, last_lag + 1)
    if lags.size < 3:
        raise ValueError("lags %d to %d are too few" % (first_lag, last_lag))
    quiet = np.zeros(lags.size)
    if reference is not None:
        quiet_errors, _ = timing_errors(reference)
        quiet = lag_variances(quiet_errors, lags)

    runs, periods, slopes = [], [], []
    for edges in records:
        if edges.size < blocks * MIN_BLOCK_EDGES:
            raise ValueError("%d edges are too few for %d blocks of %d" % (edges.size, blocks, MIN_BLOCK_EDGES))
        errors, period = timing_errors(edges)
        runs.append(lag_variances(errors, lags))
        periods.append(period)
        size = edges.size // blocks
        for block in range(blocks):
            part, part_period = timing_errors(edges[block * size:(block + 1) * size])
            slopes.append(fit_growth(lags * part_period, lag_variances(part, lags) - quiet)[1])
    variances = np.mean(runs, axis=0)
    period = float(np.mean(periods))
    intercept, slope = fit_growth(lags * period, variances - quiet)
    spread = float(np.std(slopes, ddof=1) / math.sqrt(len(slopes)))
    return SimpleNamespace(kappa2=slope, kappa2_error=spread, intercept=intercept, period=period,
                           lags=lags, variances=variances, quiet=quiet, block_slopes=np.array(slopes),
                           run_variances=np.array(runs))


def frequency_density(kappa2, carrier_hz):
    """One-sided white frequency-noise density in Hz^2/Hz from kappa^2 in s^2/s."""
    if not (math.isfinite(kappa2) and math.isfinite(carrier_hz)) or carrier_hz <= 0:
        raise ValueError("kappa^2 and the carrier must be finite, the carrier positive")
    return 2 * carrier_hz ** 2 * kappa2


def held_fraction(isf, white, carrier_hz, step):
    """Share of the white frequency noise that sources held for step carry, against ideal white sources.

    Each device's weight g sqrt(S) on equal steps of the cycle folds the
    noise at every harmonic k of the carrier, which a held sequence carries
    with sinc^2(k f0 step).
    """
    isf = np.atleast_2d(np.asarray(isf, dtype=float))
    white = np.atleast_2d(np.asarray(white, dtype=float))
    if isf.shape != white.shape or not np.all(np.isfinite(isf)) or not np.all(np.isfinite(white)):
        raise ValueError("isf %s and white %s must match and be finite" % (isf.shape, white.shape))
    if np.any(white < 0):
        raise ValueError("noise densities must not be negative")
    steps = isf.shape[1]
    power = np.abs(np.fft.fft(isf * np.sqrt(white), axis=1) / steps) ** 2
    harmonics = np.fft.fftfreq(steps, 1.0 / steps)
    total = np.sum(power)
    if total <= 0:
        raise ValueError("the devices carry no noise")
    return float(np.sum(power * np.sinc(harmonics * carrier_hz * step) ** 2) / total)


def decibels(ratio):
    if not math.isfinite(ratio) or ratio <= 0:
        raise ValueError("a ratio in dB must be positive, got %r" % ratio)
    return 10 * math.log10(ratio)


# ------------------------------------------------------------------------------
# Noise sources
# ------------------------------------------------------------------------------
def node_sources(devices, white, node):
    """(name, plus node, minus node, density by bias point) for the devices of one ring node.

    A bank switch's density is what reaches the held node through its MIM
    unit, so its source is placed from the node to vss.
    """
    sources = []
    for (instance, _, other), density in zip(devices, white):
        if other == "vring":
            minus = "xdco.vring"
        else:
            minus = "0"
        sources.append(("%s_%s" % (node, instance), "xdco.%s" % node, minus, np.asarray(density, dtype=float)))
    return sources


def strong_sources(sources, share=WEAK_SOURCE):
    """Sources whose mean density reaches share of the strongest one."""
    means = np.array([np.mean(density) for _, _, _, density in sources])
    if means.size == 0 or not np.all(np.isfinite(means)) or means.max() <= 0:
        raise SimulationError("the ring's devices give no white noise")
    return [source for source, mean in zip(sources, means) if mean >= share * means.max()]


def source_lines(sources, period, align, step, scale):
    """A trrandom sequence, a periodic amplitude and their product as a current, for each source.

    The amplitude is the sample-and-hold rms for the device's density at
    each bias point, point k at k/32 of the cycle after a rising clk0 edge,
    and repeats every period from align on.
    """
    lines = []
    for name, plus, minus, density in sources:
        amplitude = scale * sample_hold_sigma(density, step)
        count = amplitude.size
        points = ["%.6e %.6e" % (period * index / count, amplitude[index % count]) for index in range(count + 1)]
        lines.append("vrnd_%s rnd_%s 0 dc 0 trrandom(2 %.6e 0 1 0)" % (name, name, step))
        lines.append("vmod_%s mod_%s 0 pwl(" % (name, name))
        for start in range(0, len(points), 6):
            lines.append("+ " + " ".join(points[start:start + 6]))
        lines.append("+ ) r=0 td=%.6e" % align)
        lines.append("bnoise_%s %s %s i=v(mod_%s)*v(rnd_%s)" % (name, plus, minus, name, name))
    return lines


def transient_deck(corner, library, band, code, sources, period, align, scale, stop, output, step=NOISE_STEP,
                   seed=None):
    """The ISF run's DCO level without kicks and with the noise sources, writing clk0.

    A seed replaces the header's. ngspice takes the first seed option it
    reads, so it goes ahead of the header.
    """
    vdd = corner.vdd
    lines = ["* Ring transient noise at %s" % corner.name]
    if seed is not None:
        lines.append(".options seed=%d" % seed)
    lines += [".include %s" % corner.header,
             library,
             ".include %s" % (ROOT / "spice" / "dco.spice"),
             OPTIONS,
             ringnoise.ISF_TOLERANCE,
             "vdda vdda 0 %g" % vdd,
             "vddd vddd 0 %g" % vdd,
             "ven en 0 %g" % vdd]
    levels = ringnoise.setting_levels(band, code, vdd)
    bands, unary, binary = port_list()
    for name in bands.split() + unary.split() + binary.split():
        lines.append("v%s %s 0 %g" % (name, name, levels["v" + name]))
    lines += dco_level(VRING_GUESS)
    lines += source_lines(sources, period, align, step, scale)
    control = [".control",
               "set wr_singlescale",
               "set wr_vecnames",
               "save v(clk0)",
               "tran 10p %.6e 0 %.6e" % (stop, step),
               "wrdata %s v(clk0)" % output,
               ".endc",
               ".end"]
    return "\n".join(lines + control) + "\n"


def rising_edges(path, level, stop):
    """Rising clk0 crossings of a run that must reach stop."""
    traces = read_wrdata(path)
    if "v(clk0)" not in traces:
        raise SimulationError("%s has no v(clk0)" % path)
    time, value = traces["v(clk0)"]
    if time[-1] < stop * (1 - 1e-6):
        raise SimulationError("%s ends at %.3f ns before %.3f ns" % (path, time[-1] * 1e9, stop * 1e9))
    edges = zero_crossings(time, value, level, "rising")
    return edges[edges > SETTLE]


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------
def check(corner, library, folder, band, code, noisy_cycles, quiet_cycles, seeds):
    """The ISF estimate and the transient's kappa at one setting, with the CPU time of each run."""
    cpu = {}
    start = child_cpu_seconds()
    estimate = ringnoise.measure(corner, library, folder / "estimate", band, code)
    cpu["estimate"] = child_cpu_seconds() - start
    carrier = estimate.carrier_hz

    # White density of every ring node's devices at the same bias points
    start = child_cpu_seconds()
    sources = node_sources(estimate.devices, estimate.white, "p0")
    for node in ringnoise.RING_NODES[1:]:
        devices = ringnoise.node_devices(library, node)
        noise_folder = folder / ("noise_%s" % node)
        deck = ringnoise.noise_deck(corner, library, band, estimate.bias_points, carrier, devices, node=node)
        run_ngspice(noise_folder, "noise", deck)
        white, _ = ringnoise.node_noise(noise_folder, ringnoise.BIAS_POINTS, devices, carrier)
        sources += node_sources(devices, white, node)
    placed = strong_sources(sources)
    cpu["noise"] = child_cpu_seconds() - start

    # Quiet run first: it gives the period and the phase of the cycle
    level = corner.vdd / 2
    period, align = 1 / carrier, 0.0
    runs = []
    for name, scale, seed, cycles in [("quiet", 0.0, None, quiet_cycles)] + \
            [("noisy_%d" % seed, 1.0, seed, noisy_cycles) for seed in seeds]:
        stop = SETTLE + cycles / carrier
        deck = transient_deck(corner, library, band, code, placed, period, align, scale, stop, "%s.txt" % name,
                              seed=seed)
        start = child_cpu_seconds()
        run_ngspice(folder / name, name, deck)
        cpu[name] = child_cpu_seconds() - start
        edges = rising_edges(folder / name / ("%s.txt" % name), level, stop)
        if name == "quiet":
            quiet_edges = edges
            _, period = timing_errors(edges)
            align = float(np.mod(edges[0], period))
        else:
            runs.append(edges)

    result = growth(runs, quiet_edges)
    quiet = growth([quiet_edges], blocks=2)
    white_density = estimate.sources[0].density[0]
    measured = frequency_density(result.kappa2, 1 / result.period)
    held = held_fraction(estimate.isf, estimate.white, carrier, NOISE_STEP)
    return SimpleNamespace(estimate=estimate, carrier_hz=carrier, sources=sources, placed=placed, runs=runs,
                           quiet_edges=quiet_edges, growth=result, quiet=quiet, estimate_density=white_density,
                           measured_density=measured, held=held, cpu=cpu, period=period, align=align, seeds=seeds)
