# ==============================================================================
# modeltable.py  DCO tables of the model from a corner's runs
# ==============================================================================

import numpy as np

from .model.dco import CODE_TOP, DcoTable

BANDS = 32


def shaped_line(f_low, f_high, transfer, low=256, high=768):
    """(code, f_hz) at every code: the band's line through two swept codes, shaped by the DAC.

    transfer holds the DAC's output current at codes 0 to 1023. The DCO is
    taken as linear in the DAC current between the two swept codes and along
    the same line beyond them, so the DAC's steps and bows carry into the
    frequency at each code.
    """
    transfer = np.asarray(transfer, dtype=float)
    if transfer.shape != (CODE_TOP + 1,) or not np.isfinite(transfer).all():
        raise ValueError("the DAC transfer must hold %d finite currents" % (CODE_TOP + 1))
    if np.any(np.diff(transfer) <= 0):
        raise ValueError("the DAC transfer does not rise at code %d" % int(np.argmax(np.diff(transfer) <= 0)))
    if not 0 <= low < high <= CODE_TOP:
        raise ValueError("swept codes %r and %r out of order" % (low, high))
    if not 0 < f_low < f_high:
        raise ValueError("band frequencies %r and %r do not rise with code" % (f_low, f_high))
    slope = (f_high - f_low) / (transfer[high] - transfer[low])
    frequency = f_low + slope * (transfer - transfer[low])
    if frequency[0] <= 0:
        raise ValueError("the line falls to %g Hz at code 0" % frequency[0])
    return list(zip(range(CODE_TOP + 1), frequency.tolist()))


def band_table(line, bands=BANDS):
    """A table whose every band holds one line.

    The logic shows its reset band until its presets load, so every band
    holds the preset band's line and none is ever read for another band.
    """
    return DcoTable({band: line for band in range(bands)})


def current_exponent(f_low, f_high, transfer, code, low=256, high=768):
    """d ln f / d ln I of the shaped line at a code, the current interpolated between whole codes."""
    line = shaped_line(f_low, f_high, transfer, low, high)
    if not 0 <= code <= CODE_TOP:
        raise ValueError("code %r outside 0..%d" % (code, CODE_TOP))
    transfer = np.asarray(transfer, dtype=float)
    codes = np.arange(CODE_TOP + 1)
    current = float(np.interp(code, codes, transfer))
    frequency = float(np.interp(code, codes, [f for _, f in line]))
    slope = (f_high - f_low) / (transfer[high] - transfer[low])
    return slope * current / frequency
