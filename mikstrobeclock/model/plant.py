# ==============================================================================
# plant.py  DCO, divider and phase detector seen from the logic
# ==============================================================================

import math

import numpy as np
from scipy.optimize import brentq


class Plant:
    """DCO, divide-by-N and bang-bang detector, advanced between reference edges.

    The divider phase is counted in divider cycles and kept in [0, 1). The
    divider output rises where the phase crosses an integer and falls where it
    crosses a half-integer. Times are in seconds and relative to "now", which
    is a reference rising edge whenever the loop calls decide().
    """

    def __init__(self, table, divide, reference_period, jitter=0.0, seed=0, phase=0.0,
                 band=16, code=512.0, lag=0.0):
        if not divide > 0 or not reference_period > 0:
            raise ValueError("divide and reference period must be positive")
        if jitter < 0 or lag < 0:
            raise ValueError("jitter and lag must not be negative")
        self.table = table
        self.divide = divide
        self.reference_period = reference_period
        self.jitter = jitter
        self.lag = lag
        self.random = np.random.default_rng(seed)
        self.phase = phase - math.floor(phase)
        self.now = 0.0
        self.set_setting(band, code)
        self._frequency = self.target

    # --------------------------------------------------------------------------
    # Setting and frequency
    # --------------------------------------------------------------------------

    def set_setting(self, band, code):
        # Range check
        self.table.frequency(band, code)
        self.band = int(band)
        self.code = float(code)

    @property
    def target(self):
        """Frequency that the present setting settles to."""
        return self.table.frequency(self.band, self.code)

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
        self.phase = end_phase - math.floor(end_phase)
        self.now += duration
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
        sampled = self.phase + offset * self.frequency / self.divide
        return 1 if sampled - math.floor(sampled) < 0.5 else 0

    def phase_error(self):
        """Time from now to the nearest divider rising edge, positive when the divider is late."""
        cycles = 1.0 - self.phase if self.phase >= 0.5 else -self.phase
        return cycles * self.divide / self.frequency
