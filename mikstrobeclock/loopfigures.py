# ==============================================================================
# loopfigures.py  Phase error and supply power of the lock run
# ==============================================================================

import numpy as np


def phase_errors(reference_edges, divider_edges):
    """Reference edge minus the nearest divider edge, one value a reference edge.

    A positive value means that the divider edge came first.
    """
    reference_edges = np.asarray(reference_edges, dtype=float)
    divider_edges = np.asarray(divider_edges, dtype=float)
    if reference_edges.size == 0 or divider_edges.size == 0:
        raise ValueError("no reference or divider edges")
    if not (np.isfinite(reference_edges).all() and np.isfinite(divider_edges).all()):
        raise ValueError("edge times must be finite")
    if np.any(np.diff(divider_edges) <= 0):
        raise ValueError("divider edges out of order")
    index = np.searchsorted(divider_edges, reference_edges)
    before = divider_edges[np.clip(index - 1, 0, len(divider_edges) - 1)]
    after = divider_edges[np.clip(index, 0, len(divider_edges) - 1)]
    nearest = np.where(np.abs(reference_edges - before) <= np.abs(after - reference_edges), before, after)
    return reference_edges - nearest


def mean_power(waves, start, stop, vdd, supplies=("supply_a", "supply_d")):
    """Mean power drawn from the supplies over a window, trapezoid in time.

    The currents are those of ngspice's voltage sources, negative while a
    source delivers power.
    """
    if not stop > start:
        raise ValueError("empty power window")
    total = 0.0
    for name in supplies:
        trace = waves[name]
        inside = (trace.time >= start) & (trace.time <= stop)
        if inside.sum() < 10:
            raise ValueError("too few samples of %s in the power window" % name)
        total += np.trapezoid(trace.value[inside], trace.time[inside]) / (trace.time[inside][-1] - trace.time[inside][0])
    power = -total * vdd
    if not power > 0:
        raise ValueError("supplies deliver no power (%g W)" % power)
    return power


def divider_counts(divider_edges, clock_edges):
    """Clock edges between each pair of consecutive divider edges."""
    divider_edges = np.asarray(divider_edges, dtype=float)
    clock_edges = np.asarray(clock_edges, dtype=float)
    if divider_edges.size < 2 or clock_edges.size == 0:
        raise ValueError("too few divider or clock edges to count")
    if np.any(np.diff(divider_edges) <= 0) or np.any(np.diff(clock_edges) <= 0):
        raise ValueError("edges out of order")
    counts = np.searchsorted(clock_edges, divider_edges[1:]) - np.searchsorted(clock_edges, divider_edges[:-1])
    return counts


def correction_signs(trace, reference_edges, divider_edges, expected_early, skip=2, resolvable=5e-12):
    """Whether a run started off lock on one side corrects towards lock.

    After the first skip cycles from reset release, every measured phase error
    larger than resolvable must have the side that was set up (positive, the
    divider first, when expected_early), every decision must say so, and the
    integrator must move the way that reduces the error (down when early).
    """
    running = np.asarray(trace["rst_n"]) > 0.5
    if not running.any():
        raise ValueError("reset never released")
    first = int(np.argmax(running)) + skip
    decisions = np.asarray(trace["early"])[first:]
    integrator = np.asarray(trace["integrator"])[first:]
    if decisions.size < 3:
        raise ValueError("too few cycles after reset release to judge the correction")
    released_at = np.asarray(trace["time_ns"])[first] * 1e-9
    reference_edges = np.asarray(reference_edges, dtype=float)
    errors = phase_errors(reference_edges[reference_edges >= released_at], divider_edges)
    errors = errors[np.abs(errors) > resolvable]
    if errors.size == 0:
        raise ValueError("no resolvable phase error to judge the correction")
    side = 1 if expected_early else -1
    errors_ok = bool(np.all(np.sign(errors) == side))
    decisions_ok = bool(np.all(decisions == (1 if expected_early else 0)))
    moved = integrator[-1] - integrator[0]
    integrator_ok = bool(moved * side < 0)
    return errors_ok and decisions_ok and integrator_ok


def window_frequencies(edges, start, width, count):
    """Mean frequency in each of count windows of width seconds from start.

    Each window's frequency is the inverse slope of a least-squares line
    through its edge times against edge number, so a disturbance that moves
    the first or last edge of a window by a picosecond does not read as a
    change of frequency.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise ValueError("need rising edges in order")
    if not (width > 0 and count >= 1):
        raise ValueError("empty windows")
    if edges[-1] < start + count * width - 2 * np.median(np.diff(edges)):
        raise ValueError("the edges end before the last window")
    result = []
    for index in range(count):
        low = start + index * width
        inside = edges[(edges >= low) & (edges < low + width)]
        if inside.size < 3:
            raise ValueError("fewer than three edges in window %d" % index)
        period = np.polyfit(np.arange(inside.size), inside, 1)[0]
        result.append(1.0 / period)
    return np.array(result)


def step_response_error(transistor, model, settled_cycles=0):
    """Model error on a phase-step response, percent of the step.

    Both sequences hold the phase error at each reference edge from the same
    start. The figure is the rms difference between them over every edge, as
    a percentage of the transistor run's starting error. Where the run has
    settled, settled_cycles takes each sequence about its own mean over its
    last settled_cycles edges first, so that a static phase offset of the
    detector, which the model leaves out, does not count as a difference.
    """
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if transistor.ndim != 1 or transistor.shape != model.shape or transistor.size < 2:
        raise ValueError("need two phase-error sequences of one length")
    if not (np.isfinite(transistor).all() and np.isfinite(model).all()):
        raise ValueError("phase errors must be finite")
    if not 0 <= settled_cycles < transistor.size:
        raise ValueError("settled window of %r edges in a run of %d" % (settled_cycles, transistor.size))
    if settled_cycles:
        transistor = transistor - transistor[-settled_cycles:].mean()
        model = model - model[-settled_cycles:].mean()
    step = abs(transistor[0])
    if step == 0:
        raise ValueError("the transistor run starts with no phase error")
    return 100.0 * float(np.sqrt(np.mean((model - transistor) ** 2))) / step


def capture_figures(decisions, longest_run):
    """First change of decision and the bang-bang settling after it.

    decisions holds the detector's decision at each reference edge in order,
    1 for early. Returns the index of the first edge whose decision differs
    from the one before (None if none does) and the number of edges after it
    that settle. The count ends before the first run of more than longest_run
    equal decisions from that edge on, because such a run is a slew, not
    bang-bang settling.
    """
    decisions = np.asarray(decisions)
    if decisions.ndim != 1 or decisions.size < 2:
        raise ValueError("need at least two decisions in edge order")
    if not np.isin(decisions, (0, 1)).all():
        raise ValueError("decisions must be 0 or 1")
    if longest_run < 1:
        raise ValueError("the longest run must be at least one decision")
    changes = np.flatnonzero(np.diff(decisions)) + 1
    if changes.size == 0:
        return None, 0
    first = int(changes[0])
    run = 0
    for index in range(first, decisions.size):
        run = run + 1 if index > first and decisions[index] == decisions[index - 1] else 1
        if run > longest_run:
            return first, max(0, index - run - first)
    return first, decisions.size - first - 1


# ------------------------------------------------------------------------------
# Loop physics for the model
# ------------------------------------------------------------------------------
def steady_frequency(edges, start, periods):
    """Frequency of the first periods whole cycles after start, least-squares over the edges."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.isfinite(edges).all() or np.any(np.diff(edges) <= 0):
        raise ValueError("need finite edges in order")
    if periods < 1:
        raise ValueError("need at least one period")
    inside = edges[edges >= start][:periods + 1]
    if inside.size < periods + 1:
        raise ValueError("%d edges after %g s, %d periods need %d" % (inside.size, start, periods, periods + 1))
    return 1.0 / np.polyfit(np.arange(inside.size), inside, 1)[0]


def balance_point(errors, decisions):
    """Phase error at which the detector's decision changes side, from pairs of error and decision.

    errors are reference minus divider in seconds and decisions 1 for early
    (divider first). The point is the middle of the widest gap between sorted
    errors that leaves the fewest decisions on the wrong side. Returns the
    point, the gap's two ends and the number of decisions on the wrong side.
    """
    errors = np.asarray(errors, dtype=float)
    decisions = np.asarray(decisions)
    if errors.ndim != 1 or errors.shape != decisions.shape or not np.isfinite(errors).all():
        raise ValueError("need one finite error for each decision")
    if not np.isin(decisions, (0, 1)).all():
        raise ValueError("decisions must be 0 or 1")
    if decisions.all() or not decisions.any():
        raise ValueError("every decision is on one side, so no balance point is bracketed")
    order = np.argsort(errors, kind="stable")
    errors, decisions = errors[order], decisions[order]

    # Wrong decisions for a threshold after the k first errors
    early_below = np.concatenate([[0], np.cumsum(decisions)])
    late_above = np.concatenate([[0], np.cumsum(decisions[::-1] == 0)])[::-1]
    wrong = early_below + late_above
    best = []
    for count in range(1, errors.size):
        if wrong[count] == wrong[1:-1].min() and errors[count] > errors[count - 1]:
            best.append((errors[count] - errors[count - 1], count))
    if not best:
        raise ValueError("no gap between the errors separates the decisions")
    _, count = max(best)
    low, high = errors[count - 1], errors[count]
    return 0.5 * (low + high), low, high, int(wrong[count])


def first_order(times, start_value, step_times, targets, tau):
    """Response of a first-order lag to targets that step at step_times, sampled at times (in order)."""
    times = np.asarray(times, dtype=float)
    result = np.full(times.shape, np.nan)
    bounds = np.searchsorted(times, np.append(step_times, np.inf))
    value, moment = start_value, step_times[0]
    for index, target in enumerate(targets):
        inside = slice(bounds[index], bounds[index + 1])
        result[inside] = target + (value - target) * np.exp(-(times[inside] - moment) / tau)
        end = min(step_times[index + 1], times[-1]) if index + 1 < len(step_times) else times[-1]
        value = target + (value - target) * np.exp(-(end - moment) / tau)
        moment = end
    return result


def vring_lag(times, vring, step_times, codes, line, ripple_period, shortest=0.3e-9, longest=60e-9):
    """Time constant with which vring follows the code, by least squares.

    The code holds codes[k] from step_times[k]. line is (volts at code 0,
    volts per LSB), the static vring of each code, and a constant shift of
    that line is fitted with the time constant, because the line is read in
    other runs. vring is first averaged over ripple_period (one ring period),
    because the ring's own ripple is as large as a code step's.
    """
    from scipy.optimize import minimize_scalar

    times = np.asarray(times, dtype=float)
    vring = np.asarray(vring, dtype=float)
    step_times = np.asarray(step_times, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if times.ndim != 1 or times.shape != vring.shape or times.size < 10:
        raise ValueError("need matching time and vring samples")
    if not (np.isfinite(times).all() and np.isfinite(vring).all() and np.isfinite(codes).all()):
        raise ValueError("samples must be finite")
    if step_times.shape != codes.shape or step_times.size < 2 or np.any(np.diff(step_times) <= 0):
        raise ValueError("need code steps in time order")
    if np.ptp(codes) == 0:
        raise ValueError("the code never moves, so no lag can be read")
    if np.any(np.diff(times) <= 0) or not ripple_period > 0:
        raise ValueError("need samples in time order and a positive ripple period")
    grid = np.arange(times[0], times[-1], ripple_period / 250)
    smooth = np.convolve(np.interp(grid, times, vring), np.ones(250) / 250, mode="valid")
    grid = grid[125:125 + smooth.size]
    inside = grid >= step_times[0] + ripple_period
    if inside.sum() < 10:
        raise ValueError("too few samples after the first code step")
    times, vring = grid[inside], smooth[inside]
    targets = line[0] + line[1] * codes

    def misfit(log_tau):
        model = first_order(times, vring[0], step_times, targets, np.exp(log_tau))
        shift = np.mean(vring - model)
        return float(np.mean((vring - model - shift) ** 2))

    grid = np.linspace(np.log(shortest), np.log(longest), 60)
    start = grid[int(np.argmin([misfit(value) for value in grid]))]
    found = minimize_scalar(misfit, bracket=(start - 0.1, start, start + 0.1))
    tau = float(np.exp(found.x))
    if not shortest <= tau <= longest:
        raise ValueError("lag of %g s outside %g to %g s" % (tau, shortest, longest))
    return tau
