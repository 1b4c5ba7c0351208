# ==============================================================================
# coldstart.py  Ring load fit and DAC settling figures of a cold start
# ==============================================================================

import numpy as np

from mikstrobeclock.waveform import Trace


class ColdStartError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------
def _trace(trace, what):
    if not isinstance(trace, Trace):
        raise ColdStartError("%s is not a trace" % what)
    time = np.asarray(trace.time, dtype=float)
    value = np.asarray(trace.value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise ColdStartError("%s needs matching time and value series of two points or more" % what)
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ColdStartError("%s holds a value that is not finite" % what)
    if np.any(np.diff(time) < 0):
        raise ColdStartError("%s goes back in time" % what)
    return time, value


def _inside(time, start, stop, what):
    if not start < stop:
        raise ColdStartError("%s: window %g to %g is empty" % (what, start, stop))
    if start < time[0] or stop > time[-1]:
        raise ColdStartError("%s: window %g to %g lies outside %g to %g" % (what, start, stop, time[0], time[-1]))


# ------------------------------------------------------------------------------
# Ring load
# ------------------------------------------------------------------------------
def window_mean(trace, start, stop, what="trace"):
    """Time average of a trace over start..stop, by the trapezoid rule."""
    time, value = _trace(trace, what)
    _inside(time, start, stop, what)
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


def ring_load(voltages, currents):
    """Straight line through the ring's average current against vring.

    Returns the knee voltage V0 and resistance R of I = (V - V0) / R, and the
    largest misfit in amperes. The current must rise with the voltage.
    """
    voltages = np.asarray(voltages, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if voltages.ndim != 1 or voltages.shape != currents.shape or len(voltages) < 2:
        raise ColdStartError("ring load needs two levels or more, each with one current")
    if not (np.all(np.isfinite(voltages)) and np.all(np.isfinite(currents))):
        raise ColdStartError("ring load holds a value that is not finite")
    if len(np.unique(voltages)) != len(voltages):
        raise ColdStartError("ring load levels repeat")
    slope, intercept = np.polyfit(voltages, currents, 1)
    if not slope > 0:
        raise ColdStartError("ring current does not rise with vring (%.4g A/V)" % slope)
    misfit = float(np.max(np.abs(currents - (slope * voltages + intercept))))
    return -intercept / slope, 1.0 / slope, misfit


# ------------------------------------------------------------------------------
# Events and settling
# ------------------------------------------------------------------------------
def crossing(trace, level, edge, after=None, what="trace"):
    """Time of the first crossing of level on the given edge after a time, or None."""
    if edge not in ("rising", "falling"):
        raise ColdStartError("edge must be rising or falling, not %r" % edge)
    time, value = _trace(trace, what)
    start = time[0] if after is None else after
    above = value > level
    if edge == "rising":
        hits = np.flatnonzero(~above[:-1] & above[1:])
    else:
        hits = np.flatnonzero(above[:-1] & ~above[1:])
    for index in hits:
        if time[index + 1] <= start:
            continue
        fraction = (level - value[index]) / (value[index + 1] - value[index])
        at = time[index] + fraction * (time[index + 1] - time[index])
        if at > start:
            return float(at)
    return None


def settling_error(trace, final_start, final_stop, unit, what="trace"):
    """The trace less its mean over the final window, in the given unit."""
    if not unit > 0:
        raise ColdStartError("%s: unit %r is not positive" % (what, unit))
    time, value = _trace(trace, what)
    final = window_mean(trace, final_start, final_stop, what)
    return Trace(time, (value - final) / unit)


def settle_time(error, threshold, start, stop, what="error"):
    """Time from start until the error stays within threshold up to stop.

    Zero when it is already inside at start. None when it is outside at
    stop, so never settled.
    """
    if not threshold > 0:
        raise ColdStartError("%s: threshold %r is not positive" % (what, threshold))
    time, value = _trace(error, what)
    _inside(time, start, stop, what)
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    inside = np.abs(np.interp(grid, time, value)) <= threshold
    if not inside[-1]:
        return None
    outside = np.flatnonzero(~inside)
    if len(outside) == 0:
        return 0.0
    return float(grid[outside[-1] + 1] - start)


def largest_error(error, start, stop, what="error"):
    """Largest magnitude of the error over start..stop, with its sign."""
    time, value = _trace(error, what)
    _inside(time, start, stop, what)
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    sampled = np.interp(grid, time, value)
    return float(sampled[np.argmax(np.abs(sampled))])


def value_at(trace, at, what="trace"):
    time, value = _trace(trace, what)
    if not time[0] <= at <= time[-1]:
        raise ColdStartError("%s: %g lies outside %g to %g" % (what, at, time[0], time[-1]))
    return float(np.interp(at, time, value))
