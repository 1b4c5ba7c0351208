# ==============================================================================
# noise.py  Noise sources of the loop model
# ==============================================================================

import math
from dataclasses import dataclass

import numpy as np


def _finite_positive(values, what):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or not np.all(np.isfinite(array)) or np.any(array <= 0):
        raise ValueError("%s must be finite and positive, got %r" % (what, values))
    return array


@dataclass(frozen=True)
class FrequencyNoise:
    """Frequency noise of the free-running DCO from one source.

    density is one-sided, in Hz^2/Hz of DCO frequency at offset_hz, and is
    taken log-log between offsets and along the end slopes beyond them. The
    phase noise of the source is density / f^2 in rad^2/Hz.
    """

    name: str
    carrier_hz: float
    offset_hz: tuple
    density: tuple

    def __post_init__(self):
        offsets = _finite_positive(self.offset_hz, "offsets")
        densities = _finite_positive(self.density, "densities")
        if len(offsets) != len(densities) or len(offsets) < 2:
            raise ValueError("%s: need two or more offsets, each with a density" % self.name)
        if np.any(np.diff(offsets) <= 0):
            raise ValueError("%s: offsets must rise" % self.name)
        if not self.carrier_hz > 0:
            raise ValueError("%s: carrier must be positive" % self.name)

    def at(self, frequency):
        """Frequency-noise density at the offsets given, Hz^2/Hz."""
        log_f = np.log(_finite_positive(np.atleast_1d(frequency), "frequency"))
        log_x = np.log(np.asarray(self.offset_hz, dtype=float))
        log_y = np.log(np.asarray(self.density, dtype=float))
        inside = np.interp(log_f, log_x, log_y)
        low_slope = (log_y[1] - log_y[0]) / (log_x[1] - log_x[0])
        high_slope = (log_y[-1] - log_y[-2]) / (log_x[-1] - log_x[-2])
        result = np.where(log_f < log_x[0], log_y[0] + low_slope * (log_f - log_x[0]), inside)
        result = np.where(log_f > log_x[-1], log_y[-1] + high_slope * (log_f - log_x[-1]), result)
        return np.exp(result)

    def phase_density(self, frequency):
        """Phase-noise density of the free-running DCO, rad^2/Hz one-sided."""
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        return self.at(frequency) / frequency ** 2

    def scaled(self, carrier_hz):
        """The same fractional frequency noise at another carrier."""
        ratio = (carrier_hz / self.carrier_hz) ** 2
        return FrequencyNoise(self.name, carrier_hz, self.offset_hz,
                              tuple(float(value) * ratio for value in self.density))


@dataclass(frozen=True)
class EdgeNoise:
    """White timing jitter that one source adds at the detector, rms seconds per reference edge."""

    name: str
    sigma_s: float

    def __post_init__(self):
        if not (math.isfinite(self.sigma_s) and self.sigma_s >= 0):
            raise ValueError("%s: jitter must be finite and not negative, got %r" % (self.name, self.sigma_s))
