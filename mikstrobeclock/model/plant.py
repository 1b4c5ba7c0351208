# ==============================================================================
# plant.py  DCO, divider and phase detector seen from the logic
# ==============================================================================

import math

import numpy as np
from scipy.optimize import brentq


def _sequence(values, what):
    if values is None:
        return None
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or not np.all(np.isfinite(array)):
        raise ValueError("%s must be a finite one-dimensional sequence" % what)
    return array


class Plant:
    """DCO, divide-by-N and bang-bang detector, advanced between reference edges.

    The divider phase is counted in divider cycles and kept in [0, 1). The
    divider output rises where the phase crosses an integer and falls where it
    crosses a half-integer. Times are in seconds and relative to "now", which
    is a reference rising edge whenever the loop calls decide().

    drift is the DCO phase in radians that noise adds in each reference
    cycle, taken in turn by advance_cycle(), and offsets is the timing noise
    in seconds at each decision, positive for a late reference edge. Both
    are optional, and running past the end of either raises.

    balance is the phase error, reference minus divider in seconds, at which
    the detector's decision changes side in the loop's frame (zero for an
    ideal detector). lag is the time constant with which the DCO frequency
    follows its setting (vring's pole). supply is the relative change of the
    DCO frequency that a supply step adds at every setting.
    """

    def __init__(self, table, divide, reference_period, jitter=0.0, seed=0, phase=0.0,
                 band=16, code=512.0, lag=0.0, drift=None, offsets=None, balance=0.0):
        if not divide > 0 or not reference_period > 0:
            raise ValueError("divide and reference period must be positive")
        if jitter < 0 or lag < 0:
            raise ValueError("jitter and lag must not be negative")
        self.table = table
        self.divide = divide
        self.reference_period = reference_period
        self.jitter = jitter
        self.lag = lag
        if not math.isfinite(balance):
            raise ValueError("balance must be finite")
        self.balance = balance
        self.random = np.random.default_rng(seed)
        self.phase = phase - math.floor(phase)
        self.now = 0.0
        self.drift = _sequence(drift, "drift")
        self.offsets = _sequence(offsets, "offsets")
        self.cycles = 0
        self.decisions = 0
        self.turns = 0
        self.supply = 0.0
        self.set_setting(band, code)
        self._frequency = self.target

    # --------------------------------------------------------------------------
    # Setting and frequency
    # --------------------------------------------------------------------------

    @property
    def table(self):
        return self._table

    @table.setter
    def table(self, table):
        self._table = table
        self._lookups = {}

    def _lookup(self, band, code):
        # Table lookups cost most of a loop step, and the settings repeat
        key = (band, code)
        frequency = self._lookups.get(key)
        if frequency is None:
            frequency = self._lookups[key] = self._table.frequency(band, code)
        return frequency

    def set_setting(self, band, code):
        # Range check
        self._lookup(band, code)
        self.band = int(band)
        self.code = float(code)

    @property
    def target(self):
        """Frequency that the present setting settles to."""
        return self._lookup(self.band, self.code) * (1 + self.supply)

    @property
    def frequency(self):
        """Instantaneous DCO frequency."""
        return self.target if self.lag == 0 else self._frequency

    def step_frequency(self, ratio):
        self.table = self.table.stepped(ratio)

    def scale_gain(self, gain_scale):
        self.table = self.table.scaled(gain_scale)

    # --------------------------------------------------------------------------
    # Time
    # --------------------------------------------------------------------------

    def _phase_gain(self, start, target, time):
        """Divider cycles gained in time, starting at frequency start and relaxing to target."""
        if self.lag == 0:
            return target * time / self.divide
        settled = -math.expm1(-time / self.lag)
        return (target * time + (start - target) * self.lag * settled) / self.divide

    def _crossing(self, start, target, cycles, duration):
        """Time at which the lagged phase has gained cycles."""
        def remaining(time):
            return self._phase_gain(start, target, time) - cycles

        # Rounding can leave an edge that belongs to this interval a hair past its end.
        if remaining(duration) <= 0:
            return duration
        return brentq(remaining, 0.0, duration, xtol=1e-21, rtol=4 * np.finfo(float).eps)

    def advance(self, duration):
        """Run for duration at the present setting; divider edges as (time, level)."""
        if duration < 0:
            raise ValueError("cannot advance by a negative time")
        start, target = self.frequency, self.target
        end_phase = self.phase + self._phase_gain(start, target, duration)

        edges = []
        for half in range(math.ceil(2 * self.phase), math.ceil(2 * end_phase)):
            cycles = half / 2 - self.phase
            if self.lag == 0:
                time = cycles * self.divide / target
            else:
                time = self._crossing(start, target, cycles, duration)
            edges.append((min(max(time, 0.0), duration), 1 if half % 2 == 0 else 0))

        if self.lag > 0:
            self._frequency = target + (start - target) * math.exp(-duration / self.lag)
        self.turns += math.floor(end_phase)
        self.phase = end_phase - math.floor(end_phase)
        self.now += duration
        return edges

    def advance_cycle(self):
        """One reference period, then the cycle's noise drift as a step in phase.

        The step lands at the next reference edge, before the detector samples,
        so the edges returned do not move with it.
        """
        edges = self.advance(self.reference_period)
        if self.drift is not None:
            if self.cycles >= self.drift.size:
                raise ValueError("drift holds %d cycles, the run needs more" % self.drift.size)
            moved = self.phase + self.drift[self.cycles] / (2 * math.pi * self.divide)
            self.turns += math.floor(moved)
            self.phase = moved - math.floor(moved)
        self.cycles += 1
        return edges

    # --------------------------------------------------------------------------
    # Detector
    # --------------------------------------------------------------------------

    @property
    def level(self):
        return 1 if self.phase < 0.5 else 0

    def decide(self):
        """Early (1) when the divider output is high at the jittered sampling instant."""
        offset = self.jitter * self.random.standard_normal() if self.jitter > 0 else 0.0
        offset -= self.balance
        if self.offsets is not None:
            if self.decisions >= self.offsets.size:
                raise ValueError("offsets hold %d decisions, the run needs more" % self.offsets.size)
            offset += self.offsets[self.decisions]
        self.decisions += 1
        sampled = self.phase + offset * self.frequency / self.divide
        return 1 if sampled - math.floor(sampled) < 0.5 else 0

    def phase_error(self):
        """Time from now to the nearest divider rising edge, positive when the divider is late."""
        cycles = 1.0 - self.phase if self.phase >= 0.5 else -self.phase
        return cycles * self.divide / self.frequency
