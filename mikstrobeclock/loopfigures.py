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
