# ==============================================================================
# waveform.py  ngspice wrdata and log readers
# ==============================================================================

from __future__ import annotations

import re
from itertools import chain
from pathlib import Path
from typing import NamedTuple, Sequence

import numpy as np


class Trace(NamedTuple):
    time: np.ndarray
    value: np.ndarray


# ------------------------------------------------------------------------------
# wrdata files
# ------------------------------------------------------------------------------

def read_wrdata(path: str | Path, names: Sequence[str] | None = None) -> dict[str, Trace]:
    """Read an ngspice wrdata file into one Trace for each vector.

    Two layouts are accepted: a time column ahead of every vector (the
    default) and one shared time column (set wr_singlescale). A header line
    written under set wr_vecnames names the vectors, and names, when given,
    replace it. Without either the vectors are called vector0, vector1 and
    so on, and the file is read as time and value pairs. Time may repeat a
    value but never decrease.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"wrdata file not found: {path}")

    numbered = [(number, line.split())
                for number, line in enumerate(path.read_text().splitlines(), start=1)
                if line.strip()]
    if not numbered:
        raise ValueError(f"{path}: empty wrdata file")

    header = None
    if not _is_number(numbered[0][1][0]):
        header = numbered[0][1]
        numbered = numbered[1:]
    if not numbered:
        raise ValueError(f"{path}: header but no data")

    # Shape and numbers
    columns = len(header) if header else len(numbered[0][1])
    for number, fields in numbered:
        if len(fields) != columns:
            raise ValueError(f"{path}:{number}: {len(fields)} fields where {columns} are expected")
    try:
        data = np.array(list(chain.from_iterable(fields for _, fields in numbered)), dtype=float)
    except ValueError:
        for number, fields in numbered:
            for field in fields:
                if not _is_number(field):
                    raise ValueError(f"{path}:{number}: non-numeric field {field!r}") from None
        raise
    data = data.reshape(len(numbered), columns)
    bad_rows = np.flatnonzero(~np.isfinite(data).all(axis=1))
    if bad_rows.size:
        raise ValueError(f"{path}:{numbered[bad_rows[0]][0]}: non-finite value")

    # Layout and names
    paired, found_names = _layout(path, data, header, names)
    if names is not None:
        names = list(names)
        if len(names) != len(found_names):
            raise ValueError(f"{path}: {len(names)} names given for {len(found_names)} vectors")
        found_names = names
    if not found_names:
        raise ValueError(f"{path}: no vectors after the time column")
    if len(set(found_names)) != len(found_names):
        raise ValueError(f"{path}: repeated vector name in {found_names}")

    traces = {}
    for index, name in enumerate(found_names):
        time = data[:, 2 * index] if paired else data[:, 0]
        value = data[:, 2 * index + 1] if paired else data[:, index + 1]
        falls = np.flatnonzero(np.diff(time) < 0)
        if falls.size:
            raise ValueError(f"{path}:{numbered[falls[0] + 1][0]}: time runs backwards")
        traces[name] = Trace(time.copy(), value.copy())
    return traces


def _layout(path: Path, data: np.ndarray, header: list[str] | None,
            names: Sequence[str] | None) -> tuple[bool, list[str]]:
    columns = data.shape[1]
    if header is not None:
        if columns % 2 == 0 and all(scale == header[0] for scale in header[0::2]):
            return True, header[1::2]
        return False, header[1:]

    # Without a header, pairs show as a time column repeated at every even place
    paired = columns % 2 == 0 and all(np.array_equal(data[:, 0], data[:, index])
                                      for index in range(2, columns, 2))
    if names is not None:
        count = len(names)
        if paired and columns == 2 * count:
            return True, list(names)
        if not (paired and columns > 2) and columns == count + 1:
            return False, list(names)
        layout = "time and value pairs" if paired else "one time column"
        raise ValueError(f"{path}: {columns} columns ({layout}) do not fit {count} names")

    if not paired:
        raise ValueError(f"{path}: {columns} columns are not time and value pairs "
                         "(give names for a single-scale file)")
    return True, [f"vector{index}" for index in range(columns // 2)]


def _is_number(text: str) -> bool:
    try:
        float(text)
    except ValueError:
        return False
    return True


# ------------------------------------------------------------------------------
# Figures printed in a log
# ------------------------------------------------------------------------------

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_FIGURE = re.compile(r"^\s*([A-Za-z_@][\w.@#:()\[\]]*)\s*=\s*(.*?)\s*$")
_VALUE = re.compile(rf"^({_NUMBER})((?:\s+\w+\s*=\s*{_NUMBER})*)$")


def _figure_lines(path: str | Path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"log file not found: {path}")
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        match = _FIGURE.match(line)
        if match:
            yield number, match.group(1), match.group(2)


def _figure_value(text: str) -> float | None:
    match = _VALUE.match(text)
    if not match or not np.isfinite(float(match.group(1))):
        return None
    return float(match.group(1))


def read_figure_list(path: str | Path) -> list[tuple[str, float]]:
    """Return every well-formed `name = number` line of a log, in order.

    Lines whose value is not a clean number are skipped, because ngspice
    prints some of its own in this form (Stack = 0 bytes.). Read figures
    with read_figures to have them checked.
    """
    figures = []
    for _, name, text in _figure_lines(path):
        value = _figure_value(text)
        if value is not None:
            figures.append((name, value))
    return figures


def read_figures(path: str | Path, names: Sequence[str]) -> dict[str, float]:
    """Return the named figures printed as `name = number` in a log.

    The targ=, trig= and at= fields that ngspice prints after a .meas result
    are allowed and dropped. Every name must be present with a finite number.
    A name may repeat only with the same value, because ngspice in batch mode
    can print a .meas result once for each analysis run.
    """
    names = [names] if isinstance(names, str) else list(names)
    figures = {}
    for number, name, text in _figure_lines(path):
        if name not in names:
            continue
        value = _figure_value(text)
        if value is None:
            raise ValueError(f"{path}:{number}: garbled value for {name}: {text!r}")
        if figures.get(name, value) != value:
            raise ValueError(f"{path}:{number}: {name} printed again with another value")
        figures[name] = value

    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(f"{path}: no value for {', '.join(missing)}")
    return figures
