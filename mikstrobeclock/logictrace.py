# ==============================================================================
# logictrace.py  Reader for the logic's cycle trace
# ==============================================================================

import pathlib

import numpy as np

COLUMNS = ("time_ns", "rst_n", "early", "gear", "kp", "ki", "integrator", "code", "lock", "loss")
FRACTION = float(1 << 14)


def read_trace(path):
    """Columns of the trace as float arrays, one row per rising reference edge."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError("no logic trace at %s" % path)
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise ValueError("%s:%d: %d fields, expected %d" % (path, number, len(fields), len(COLUMNS)))
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError("%s:%d: not a number in %r" % (path, number, line))
    if not rows:
        raise ValueError("empty logic trace %s" % path)
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError("%s: time does not increase" % path)
    trace = {name: data[:, index] for index, name in enumerate(COLUMNS)}
    trace["integrator"] = trace["integrator"] / FRACTION
    return trace


def lock_outcome(trace, measure_cycles):
    """Index of the cycle where lock rose, and whether it held with no loss for the next cycles.

    Returns (index or None, held). Cycles count from reset release.
    """
    running = trace["rst_n"] > 0.5
    if not running.any():
        raise ValueError("reset never released")
    start = int(np.argmax(running))
    lock = trace["lock"][start:] > 0.5
    loss = trace["loss"][start:] > 0.5
    if not lock.any():
        return None, False
    rise = int(np.argmax(lock))
    window = slice(rise, rise + measure_cycles + 1)
    held = (len(lock) > rise + measure_cycles and bool(lock[window].all())
            and not bool(loss[:rise + measure_cycles + 1].any()))
    return rise, held
