# ==============================================================================
# dcotable.py  Range, overlap and band choice from DCO tables
# ==============================================================================

CODE_TOP = 1023


def _check(table, bands):
    if bands < 2:
        raise ValueError("need at least two bands")
    for band in range(bands):
        for code in (0, CODE_TOP):
            value = table.get((band, code))
            if value is None:
                raise ValueError("no frequency for band %d code %d" % (band, code))
            if not value > 0:
                raise ValueError("bad frequency %r at band %d code %d" % (value, band, code))


def range_figures(table, bands=32):
    """f_low, f_high and the least overlap of adjacent bands in %.

    Band 0 is the fastest. The overlap of bands b and b+1 is how far the top
    of the slower band (code 1023) reaches above the bottom of the faster one
    (code 0), as a share of the latter.
    """
    _check(table, bands)
    f_low = min(table[(band, 0)] for band in range(bands))
    f_high = max(table[(band, CODE_TOP)] for band in range(bands))
    overlaps = [100.0 * (table[(band + 1, CODE_TOP)] - table[(band, 0)]) / table[(band, 0)]
                for band in range(bands - 1)]
    return f_low, f_high, min(overlaps)


def choose_band(table, target, bands=32):
    """The band whose code range puts the target nearest mid-range."""
    _check(table, bands)
    best = None
    for band in range(bands):
        bottom, top = table[(band, 0)], table[(band, CODE_TOP)]
        if not bottom <= target <= top:
            continue
        position = (target - bottom) / (top - bottom)
        distance = abs(position - 0.5)
        if best is None or distance < best[0]:
            best = (distance, band)
    if best is None:
        raise ValueError("no band reaches %.6g Hz" % target)
    return best[1]


def code_for(target, low_code, low_frequency, high_code, high_frequency):
    """Code for the target by a straight line through two measured points, and the gain in Hz/LSB."""
    if high_code <= low_code:
        raise ValueError("codes out of order")
    gain = (high_frequency - low_frequency) / (high_code - low_code)
    if not gain > 0:
        raise ValueError("DCO gain %r Hz/LSB is not positive" % gain)
    code = low_code + (target - low_frequency) / gain
    if not 0 <= code <= CODE_TOP:
        raise ValueError("target %.6g Hz needs code %.1f" % (target, code))
    return code, gain
