# ==============================================================================
# quadrature.py  Spacing of the four clock phases
# ==============================================================================

from __future__ import annotations

from numbers import Integral
from typing import Mapping, Sequence

import numpy as np

from .jitter import zero_crossings
from .waveform import Trace

PHASES = ("clk0", "clk90", "clk180", "clk270")
QUARTER = 90.0


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _edges(times, name: str) -> np.ndarray:
    try:
        array = np.asarray(times, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} edges are not numeric: {error}") from None
    if array.ndim != 1:
        raise ValueError(f"{name} edges must be one-dimensional, got shape {array.shape}")
    if not np.isfinite(array).all():
        raise ValueError(f"{name} edges hold NaN or infinite values")
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} edges must be strictly increasing")
    return array


def _count(value, what: str) -> int:
    if isinstance(value, bool) or not isinstance(value, Integral) or value < 1:
        raise ValueError(f"{what} must be a positive integer, got {value!r}")
    return int(value)


# ------------------------------------------------------------------------------
# Spacing
# ------------------------------------------------------------------------------

def phase_spacings(edges: Sequence, cycles: int) -> np.ndarray:
    """Return the four phase spacings in degrees for each of the first `cycles` cycles.

    edges holds the rising edge times of clk0, clk90, clk180 and clk270 in
    that order. A cycle runs from one clk0 edge to the next, and each of the
    other phases must rise exactly once inside it and in order. Row n holds
    clk0 to clk90, clk90 to clk180, clk180 to clk270 and clk270 to the next
    clk0, each as a share of that cycle's period times 360.
    """
    if len(edges) != len(PHASES):
        raise ValueError(f"need edges of {len(PHASES)} phases, got {len(edges)}")
    cycles = _count(cycles, "cycle count")
    times = [_edges(phase, name) for phase, name in zip(edges, PHASES)]
    reference = times[0]
    if reference.size < cycles + 1:
        raise ValueError(f"need {cycles + 1} clk0 edges for {cycles} cycles, got {reference.size}")

    spacings = np.empty((cycles, len(PHASES)))
    for cycle in range(cycles):
        start, stop = reference[cycle], reference[cycle + 1]
        marks = [start]
        for phase, name in zip(times[1:], PHASES[1:]):
            inside = phase[(phase > start) & (phase < stop)]
            if inside.size != 1:
                raise ValueError(f"{name} rises {inside.size} times in the clk0 cycle from {start:.6g} s")
            marks.append(inside[0])
        marks.append(stop)
        steps = np.diff(marks)
        if np.any(steps <= 0):
            order = ", ".join(name for _, name in sorted(zip(marks[1:4], PHASES[1:])))
            raise ValueError(f"phases rise out of order ({order}) in the clk0 cycle from {start:.6g} s")
        spacings[cycle] = 360.0 * steps / (stop - start)
    return spacings


def quadrature_error(spacings) -> float:
    """Return the worst |mean spacing - 90| in degrees over the four spacings."""
    array = np.asarray(spacings, dtype=float)
    if array.ndim != 2 or array.shape[1] != len(PHASES) or array.shape[0] < 1:
        raise ValueError(f"spacings must have shape (cycles, {len(PHASES)}), got {array.shape}")
    if not np.isfinite(array).all():
        raise ValueError("spacings hold NaN or infinite values")
    return float(np.max(np.abs(array.mean(axis=0) - QUARTER)))


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def clock_spacings(traces: Mapping[str, Trace], level: float, after: float, cycles: int) -> np.ndarray:
    """Return the spacings of `cycles` cycles of four clock waveforms from the first clk0 edge after `after`.

    traces maps clk0, clk90, clk180 and clk270 (or v(clk0) and so on, as
    wrdata names them) to their waveforms, and edges are rising crossings of
    level.
    """
    edges = []
    for name in PHASES:
        trace = traces.get(name, traces.get(f"v({name})"))
        if trace is None:
            raise ValueError(f"no waveform for {name}")
        crossings = zero_crossings(trace.time, trace.value, level, "rising")
        edges.append(crossings)

    reference = edges[0][edges[0] > after]
    if reference.size < cycles + 1:
        raise ValueError(f"clk0 rises {reference.size} times after {after:g} s, "
                         f"{cycles + 1} are needed for {cycles} cycles")
    first = reference[0]
    trimmed = [reference] + [phase[phase > first] for phase in edges[1:]]
    return phase_spacings(trimmed, cycles)
