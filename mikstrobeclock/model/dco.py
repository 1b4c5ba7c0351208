# ==============================================================================
# dco.py  DCO frequency table by band and code
# ==============================================================================

import csv
import pathlib

import numpy as np

CODE_TOP    = 1023
CODE_MIDDLE = 512
HEADER      = ["band", "code", "f_hz"]


class DcoTable:
    """DCO frequency against band and DAC code, linear between the table's codes.

    Band 0 is the fastest. Codes outside a band's first and last table code are
    reached by extending the end segments.
    """

    def __init__(self, points):
        """points maps band to a sequence of (code, f_hz), bands numbered from 0."""
        if sorted(points) != list(range(len(points))) or not points:
            raise ValueError("bands must run from 0 without gaps, got %s" % sorted(points))
        self._codes = []
        self._frequencies = []
        for band in range(len(points)):
            pairs = sorted((float(code), float(f)) for code, f in points[band])
            codes = np.array([code for code, _ in pairs])
            frequencies = np.array([f for _, f in pairs])
            if len(codes) < 2:
                raise ValueError("band %d has %d codes, needs two or more" % (band, len(codes)))
            if np.any(np.diff(codes) == 0):
                raise ValueError("band %d repeats a code" % band)
            if codes[0] < 0 or codes[-1] > CODE_TOP:
                raise ValueError("band %d has a code outside 0..%d" % (band, CODE_TOP))
            if not np.all(frequencies > 0) or not np.all(np.isfinite(frequencies)):
                raise ValueError("band %d has a frequency that is not positive" % band)
            self._codes.append(codes)
            self._frequencies.append(frequencies)

    @classmethod
    def from_csv(cls, path):
        path = pathlib.Path(path)
        if not path.is_file():
            raise ValueError("no DCO table at %s" % path)
        lines = [(number, line) for number, line in enumerate(path.read_text().splitlines(), 1)
                 if line.strip() and not line.lstrip().startswith("#")]
        if not lines or [field.strip() for field in lines[0][1].split(",")] != HEADER:
            raise ValueError("%s: header must be %s" % (path, ",".join(HEADER)))

        points = {}
        for number, line in lines[1:]:
            fields = next(csv.reader([line]))
            try:
                if len(fields) != 3:
                    raise ValueError
                band, code, f = int(fields[0]), int(fields[1]), float(fields[2])
            except ValueError:
                raise ValueError("%s:%d: expected band,code,f_hz, got %r" % (path, number, line)) from None
            if code in points.setdefault(band, {}):
                raise ValueError("%s:%d: band %d code %d given twice" % (path, number, band, code))
            points[band][code] = f
        if not points:
            raise ValueError("%s: no rows" % path)
        return cls({band: list(row.items()) for band, row in points.items()})

    # --------------------------------------------------------------------------
    # Lookup
    # --------------------------------------------------------------------------

    @property
    def bands(self):
        return len(self._codes)

    @property
    def codes(self):
        """Every code that appears in the table, in order."""
        every = sorted(set(np.concatenate(self._codes).tolist()))
        return tuple(int(code) if code.is_integer() else code for code in every)

    def points(self, band):
        """The table's (code, f_hz) pairs for one band."""
        self._check_band(band)
        return list(zip(self._codes[band].tolist(), self._frequencies[band].tolist()))

    def frequency(self, band, code):
        self._check_band(band)
        code_array = np.asarray(code, dtype=float)
        if np.any(~(code_array >= 0)) or np.any(code_array > CODE_TOP):
            raise ValueError("code %r outside 0..%d" % (code, CODE_TOP))

        codes, frequencies = self._codes[band], self._frequencies[band]
        upper = np.clip(np.searchsorted(codes, code_array, side="right"), 1, len(codes) - 1)
        lower = upper - 1
        slope = (frequencies[upper] - frequencies[lower]) / (codes[upper] - codes[lower])
        f = frequencies[lower] + slope * (code_array - codes[lower])
        return float(f) if f.ndim == 0 else f

    def secant_gain(self, band, low=256, high=768):
        """Gain in Hz per LSB between two codes."""
        if high == low:
            raise ValueError("secant needs two different codes")
        return (self.frequency(band, high) - self.frequency(band, low)) / (high - low)

    def code_for(self, band, f):
        """The code, fractional, at which a band runs at f."""
        grid = np.union1d(self._codes[self._check_band(band)], [0.0, CODE_TOP])
        grid = grid[(grid >= 0) & (grid <= CODE_TOP)]
        frequencies = self.frequency(band, grid)
        if np.any(np.diff(frequencies) <= 0):
            raise ValueError("band %d frequency does not rise with code" % band)
        if not frequencies[0] <= f <= frequencies[-1]:
            raise ValueError("band %d does not reach %.6g Hz" % (band, f))
        return float(np.interp(f, frequencies, grid))

    def _check_band(self, band):
        if band != int(band) or not 0 <= band < self.bands:
            raise ValueError("no band %r in a table of %d" % (band, self.bands))
        return int(band)

    # --------------------------------------------------------------------------
    # Variants
    # --------------------------------------------------------------------------

    def scaled(self, gain_scale):
        """The same table with its code dependence scaled about code 512."""
        points = {}
        for band in range(self.bands):
            middle = self.frequency(band, CODE_MIDDLE)
            points[band] = [(code, middle + gain_scale * (f - middle)) for code, f in self.points(band)]
        return DcoTable(points)

    def stepped(self, ratio):
        """The same table with every frequency times ratio."""
        if not ratio > 0:
            raise ValueError("frequency ratio %r is not positive" % ratio)
        return DcoTable({band: [(code, ratio * f) for code, f in self.points(band)]
                         for band in range(self.bands)})
