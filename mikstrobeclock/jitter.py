# ==============================================================================
# jitter.py  Clock edge, jitter and spur measurements
# ==============================================================================
#
# Definitions follow I. Galton and C. Weltin-Wu, "Understanding Phase Error and
# Jitter: Definitions, Implications, Simulations, and Measurement", IEEE Trans.
# Circuits and Systems I, 2018. Times are in seconds and frequencies in hertz.

from __future__ import annotations

from numbers import Integral

import numpy as np

EDGES = ("rising", "falling")


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _series(values, what: str, minimum: int = 1) -> np.ndarray:
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{what} is not numeric: {error}") from None
    if array.ndim != 1:
        raise ValueError(f"{what} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{what} needs at least {minimum} values, got {array.size}")
    if not np.isfinite(array).all():
        raise ValueError(f"{what} holds NaN or infinite values")
    return array


def _scalar(value, what: str) -> float:
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{what} is not a number: {value!r}") from None
    if not np.isfinite(number):
        raise ValueError(f"{what} is not finite: {value!r}")
    return number


def _positive(value, what: str) -> float:
    number = _scalar(value, what)
    if number <= 0:
        raise ValueError(f"{what} must be positive, got {number!r}")
    return number


def _crossings(crossings, minimum: int, what: str) -> np.ndarray:
    times = _series(crossings, "crossing times")
    if times.size < minimum:
        raise ValueError(f"{what} needs at least {minimum} crossings, got {times.size}")
    if np.any(np.diff(times) <= 0):
        raise ValueError("crossing times must be strictly increasing")
    return times


def _cycle_count(cycles) -> int:
    if isinstance(cycles, bool) or not isinstance(cycles, Integral) or cycles < 1:
        raise ValueError(f"cycle count must be a positive integer, got {cycles!r}")
    return int(cycles)


# ------------------------------------------------------------------------------
# Zero crossings
# ------------------------------------------------------------------------------

def zero_crossings(time, value, level: float, edge: str = "rising") -> np.ndarray:
    """Return the times at which value crosses level on one edge.

    These are the zero-crossing times of Galton and Weltin-Wu, Section II,
    taken at a threshold. Each one is the root of the cubic through the
    two samples that bracket it and their outer neighbours. On an 800 MHz
    clock sampled every 10 ps this is within a few fs, where the chord is
    off by up to 0.1 ps at a threshold away from the inflection. An empty
    array means that no such crossing occurs.
    """
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, got {edge!r}")
    time = _series(time, "time", minimum=4)
    value = _series(value, "value", minimum=4)
    if time.size != value.size:
        raise ValueError(f"time has {time.size} samples and value {value.size}")
    level = _scalar(level, "level")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not decrease")

    # wrdata prints nine significant digits, so two close steps late in a long
    # run can print with one time. Such samples are merged, keeping the later.
    keep = np.append(np.diff(time) > 0, True)
    time, value = time[keep], value[keep]
    if time.size < 4:
        raise ValueError(f"need at least 4 distinct time points, got {time.size}")

    # Bracketing samples
    offset = value - level if edge == "rising" else level - value
    index = np.flatnonzero((offset[:-1] < 0) & (offset[1:] >= 0))
    if index.size == 0:
        return np.empty(0)

    # Local cubic in Newton form on a normalised axis
    step = time[index + 1] - time[index]
    first = np.clip(index - 1, 0, time.size - 4)
    nodes = first[:, None] + np.arange(4)
    x = (time[nodes] - time[index][:, None]) / step[:, None]
    y = offset[nodes]
    slope = np.diff(y, axis=1) / np.diff(x, axis=1)
    curve = np.diff(slope, axis=1) / (x[:, 2:] - x[:, :2])
    twist = (curve[:, 1] - curve[:, 0]) / (x[:, 3] - x[:, 0])

    def cubic(position):
        return y[:, 0] + (position - x[:, 0]) * (slope[:, 0] + (position - x[:, 1])
                                                 * (curve[:, 0] + (position - x[:, 2]) * twist))

    # Bisection on [0, 1]
    low, high = np.zeros(index.size), np.ones(index.size)
    for _ in range(40):
        middle = 0.5 * (low + high)
        below = cubic(middle) < 0
        low = np.where(below, middle, low)
        high = np.where(below, high, middle)
    root = 0.5 * (low + high)

    # A cubic that lands far from the chord is bending round a clipped corner
    # or a step-size jump, where the chord is the safer estimate.
    chord = offset[index] / (offset[index] - offset[index + 1])
    root = np.where(np.abs(root - chord) <= 0.25, root, chord)
    return time[index] + root * step


# ------------------------------------------------------------------------------
# Period, frequency and duty cycle
# ------------------------------------------------------------------------------

def periods(crossings) -> np.ndarray:
    """Return the intervals between successive crossings of one edge."""
    return np.diff(_crossings(crossings, 2, "a period"))


def frequency(crossings) -> float:
    """Return the mean frequency over whole cycles between the first and last crossing."""
    times = _crossings(crossings, 2, "frequency")
    return (times.size - 1) / (times[-1] - times[0])


def period_jitter_pp(crossings) -> float:
    """Return the peak-to-peak period jitter, the longest minus the shortest period.

    Period jitter is the first difference of absolute jitter (Galton and
    Weltin-Wu, Section V-D).
    """
    return float(np.ptp(periods(_crossings(crossings, 3, "period jitter"))))


def period_jitter_rms(crossings) -> float:
    """Return the rms deviation of the periods from their mean."""
    return float(np.std(periods(_crossings(crossings, 3, "period jitter"))))


def duty_cycle(rising, falling) -> float:
    """Return the fraction of time high, over whole cycles from rising edge to rising edge.

    Exactly one falling crossing must lie between each pair of rising
    crossings. Falling crossings outside the first and last rising crossing
    are ignored.
    """
    rising = _crossings(rising, 2, "duty cycle")
    falling = _crossings(falling, 1, "duty cycle")

    after = np.searchsorted(falling, rising[:-1], side="right")
    before_next = np.searchsorted(falling, rising[1:], side="left")
    if np.any(before_next - after != 1):
        raise ValueError("rising and falling crossings do not alternate")

    high = falling[after] - rising[:-1]
    return float(np.sum(high) / (rising[-1] - rising[0]))


# ------------------------------------------------------------------------------
# Absolute and N-cycle jitter
# ------------------------------------------------------------------------------

def absolute_jitter(crossings) -> np.ndarray:
    """Return the absolute jitter of each crossing (time interval error).

    This is the deviation of t_n from the ideal nT0 of Galton and Weltin-Wu,
    Section II, eq. (10), with the ideal clock's period and start taken as
    the least-squares line through the crossings. A late edge is positive,
    so a positive phase error gives negative jitter.
    """
    times = _crossings(crossings, 3, "absolute jitter")
    count = np.arange(times.size) - 0.5 * (times.size - 1)
    centred = times - times.mean()
    period = np.dot(count, centred) / np.dot(count, count)
    return centred - period * count


def absolute_jitter_rms(crossings) -> float:
    """Return the rms absolute jitter."""
    return float(np.sqrt(np.mean(absolute_jitter(crossings) ** 2)))


def n_cycle_jitter(crossings, cycles: int) -> np.ndarray:
    """Return the N-cycle (accumulated) jitter sequence for N = cycles.

    Absolute jitter is passed through 1 - z^-N, so each value is the span of
    N periods minus N ideal periods (Galton and Weltin-Wu, Section V-D,
    eq. (36)). N = 1 gives period jitter about the fitted period.
    """
    cycles = _cycle_count(cycles)
    times = _crossings(crossings, cycles + 2, f"{cycles}-cycle jitter")
    error = absolute_jitter(times)
    return error[cycles:] - error[:-cycles]


def n_cycle_jitter_rms(crossings, cycles: int) -> float:
    """Return the rms N-cycle jitter."""
    return float(np.sqrt(np.mean(n_cycle_jitter(crossings, cycles) ** 2)))


# ------------------------------------------------------------------------------
# Jitter density, integrated jitter and spurs
# ------------------------------------------------------------------------------

def jitter_density(phase_density, carrier: float) -> np.ndarray:
    """Return the jitter density J(f) in s^2/Hz from a one-sided phase density in rad^2/Hz.

    J(f) = S_phi(f) / w0^2 (Galton and Weltin-Wu, Section V-A, eq. (28)).
    """
    density = _series(phase_density, "phase density")
    if np.any(density < 0):
        raise ValueError("phase density must not be negative")
    return density / (2 * np.pi * _positive(carrier, "carrier frequency")) ** 2


def integrated_jitter(frequency, density, low: float, high: float, method: str = "loglog") -> float:
    """Return the rms jitter in a band from a one-sided jitter density J(f).

    This is the square root of the integral of J(f) from low to high
    (Galton and Weltin-Wu, Section V-C, eq. (33), with the band in place of
    0 to f0/2). With method "loglog" each interval between grid points is
    integrated exactly as a power law, which suits a density on a log grid
    that falls over decades. With method "linear" it is the trapezoid rule.
    The band must lie within the grid, and the band edges are interpolated
    in the same way.
    """
    if method not in ("loglog", "linear"):
        raise ValueError(f"method must be 'loglog' or 'linear', got {method!r}")
    grid = _series(frequency, "frequency grid", minimum=2)
    density = _series(density, "jitter density", minimum=2)
    if grid.size != density.size:
        raise ValueError(f"frequency grid has {grid.size} points and density {density.size}")
    if np.any(np.diff(grid) <= 0):
        raise ValueError("frequency grid must be strictly increasing")
    if grid[0] < 0 or np.any(density < 0):
        raise ValueError("frequency grid and density must not be negative")
    low, high = _scalar(low, "band low edge"), _scalar(high, "band high edge")
    if low < 0 or high <= low:
        raise ValueError(f"band {low!r} to {high!r} Hz is not a valid band")
    if low < grid[0] or high > grid[-1]:
        raise ValueError(f"band {low:g} to {high:g} Hz lies outside the grid "
                         f"{grid[0]:g} to {grid[-1]:g} Hz")

    inside = (grid > low) & (grid < high)
    points = np.concatenate(([low], grid[inside], [high]))

    if method == "linear":
        values = np.interp(points, grid, density)
        return float(np.sqrt(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points))))

    if low <= 0 or np.any(density <= 0):
        raise ValueError("method 'loglog' needs a positive band and density (use 'linear')")
    values = np.exp(np.interp(np.log(points), np.log(grid), np.log(density)))

    # Power law J0 (f / f0)^k on each interval
    span = np.log(points[1:] / points[:-1])
    slope = np.log(values[1:] / values[:-1]) / span
    exponent = (slope + 1) * span
    growth = np.ones_like(exponent)
    nonzero = np.abs(exponent) > 1e-12
    growth[nonzero] = np.expm1(exponent[nonzero]) / exponent[nonzero]
    return float(np.sqrt(np.sum(values[:-1] * points[:-1] * span * growth)))


def spur_jitter(dbc: float, carrier: float) -> float:
    """Return the rms absolute jitter of one phase spur given in dBc.

    sigma^2 = 2 * 10^(P/10) / w0^2 (Galton and Weltin-Wu, Section V-C,
    eq. (35)), where P is the level of one sideband of the pair. A level at
    or above 0 dBc is refused because the small-angle relation behind it no
    longer holds, and a positive number is more often a dropped sign.
    """
    level = _scalar(dbc, "spur level")
    if level >= 0:
        raise ValueError(f"spur level must be below 0 dBc, got {level!r}")
    return float(np.sqrt(2 * 10 ** (level / 10)) / (2 * np.pi * _positive(carrier, "carrier frequency")))
