# ==============================================================================
# specsummary.py  Pass and miss table from a sign-off run's values
# ==============================================================================

import argparse
import csv
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path


CROSSINGS_TITLE = "Block benches at the range crossings"


class SummaryError(RuntimeError):
    pass


@dataclass
class Row:
    name: str
    bench: str
    figure: str
    minimum: float = None
    maximum: float = None
    unit: str = ""
    corners: tuple = ()


@dataclass
class Line:
    row: Row
    corner: str
    worst: float
    passed: bool


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
def read_config(path):
    """Corner names and spec rows of a sign-off configuration, in file order."""
    path = Path(path)
    if not path.is_file():
        raise SummaryError("no configuration %s" % path)
    try:
        config = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SummaryError("garbled configuration %s: %s" % (path, error))

    corners = [corner.get("name") for corner in config.get("corner", [])]
    if not corners or not all(corners):
        raise SummaryError("%s names no corners" % path)

    rows = []
    for entry in config.get("spec", []):
        name = entry.get("name")
        bench, dot, figure = str(entry.get("figure", "")).partition(".")
        if not name or not dot or not bench or not figure:
            raise SummaryError("row %s in %s has no BENCH.FIGURE" % (name, path))
        if "min" not in entry and "max" not in entry:
            raise SummaryError("row %s in %s has no limit" % (name, path))
        row_corners = tuple(entry.get("corners", corners))
        unknown = [corner for corner in row_corners if corner not in corners]
        if unknown:
            raise SummaryError("row %s names unknown corners %s" % (name, ", ".join(unknown)))
        rows.append(Row(name, bench, figure, entry.get("min"), entry.get("max"),
                        entry.get("unit", ""), row_corners))
    if not rows:
        raise SummaryError("%s has no spec rows" % path)
    return corners, rows


def read_values(path, corners, rows):
    """Every value of the run, keyed by row and corner."""
    path = Path(path)
    if not path.is_file():
        raise SummaryError("no values file %s" % path)
    text = path.read_text()
    if text and not text.endswith("\n"):
        raise SummaryError("%s ends in the middle of a line" % path)
    names = {row.name for row in rows}
    values = {}
    reader = csv.DictReader(text.splitlines())
    if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise SummaryError("%s lacks the row, where and value columns" % path)
    for number, record in enumerate(reader, start=2):
        if None in record or None in record.values():
            raise SummaryError("%s line %d has %s fields" % (
                path, number, "too many" if None in record else "too few"))
        name, corner, field = record["row"], record["where"], record["value"]
        if name not in names:
            raise SummaryError("%s line %d: row %s is not in the configuration" % (path, number, name))
        if corner not in corners:
            raise SummaryError("%s line %d: unknown corner %s" % (path, number, corner))
        try:
            value = float(field)
        except (TypeError, ValueError):
            raise SummaryError("%s line %d: value %r is not a number" % (path, number, field))
        if not math.isfinite(value):
            raise SummaryError("%s line %d: value %s is not finite" % (path, number, field))
        values.setdefault((name, corner), []).append(value)
    if not values:
        raise SummaryError("%s holds no values" % path)
    return values


# ------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------
def margin(row, value):
    """Distance inside the nearer limit, negative outside."""
    margins = []
    if row.minimum is not None:
        margins.append(value - row.minimum)
    if row.maximum is not None:
        margins.append(row.maximum - value)
    return min(margins)


def passes(row, value):
    # A lone maximum met only by a negative value is a miss, as signoff rules.
    if row.minimum is None and value < 0:
        return False
    return margin(row, value) >= 0


def judge(corners, rows, values):
    """One line per row and corner with the worst value, or None where none was printed."""
    lines = []
    for row in rows:
        for corner in corners:
            if corner not in row.corners:
                continue
            found = values.get((row.name, corner), [])
            if not found:
                lines.append(Line(row, corner, None, False))
                continue
            worst = min(found, key=lambda value: (passes(row, value), margin(row, value)))
            lines.append(Line(row, corner, worst, all(passes(row, value) for value in found)))
    return lines


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
def limit_text(row):
    unit = " %s" % row.unit if row.unit else ""
    if row.minimum is not None and row.maximum is not None:
        return "%g to %g%s" % (row.minimum, row.maximum, unit)
    if row.minimum is not None:
        return "at least %g%s" % (row.minimum, unit)
    return "at most %g%s" % (row.maximum, unit)


def value_text(line):
    if line.worst is None:
        return "no value"
    return "%.5g" % line.worst


def render(lines, command, commit, date, minutes, title=CROSSINGS_TITLE, where="Crossing", cores=2):
    misses = sum(not line.passed for line in lines)
    out = [
        "Generated by mikstrobeclock/specsummary.py from the values of the run below. Do not edit.",
        "",
        "# %s" % title,
        "",
        "| Run     | |",
        "|---------|---|",
        "| Command | `%s` |" % command,
        "| Date    | %s |" % date,
        "| Commit  | %s |" % commit,
        "| Time    | %d minutes on %d cores |" % (minutes, cores),
        "",
        "%d of %d lines missed. The table gives one line for each row and %s, "
        "with the worst value where a figure is printed more than once." % (misses, len(lines), where.lower()),
        "",
        "| Bench | Figure | %s | Value | Limit | Result |" % where,
        "|---|---|---|---|---|---|",
    ]
    for line in lines:
        out.append("| %s | %s | %s | %s | %s | %s |" % (
            line.row.bench, line.row.figure, line.corner, value_text(line), limit_text(line.row),
            "pass" if line.passed else "miss"))
    return "\n".join(out) + "\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Pass and miss table of a sign-off run")
    parser.add_argument("config")
    parser.add_argument("values")
    parser.add_argument("output")
    parser.add_argument("--command", required=True)
    parser.add_argument("--commit", required=True)
    parser.add_argument("--date", required=True)
    parser.add_argument("--minutes", type=int, required=True)
    parser.add_argument("--title", default=CROSSINGS_TITLE)
    parser.add_argument("--where", default="Crossing", help="heading of the corner column")
    parser.add_argument("--cores", type=int, default=2)
    arguments = parser.parse_args(argv)
    if arguments.cores < 1:
        parser.error("--cores must be at least 1")

    corners, rows = read_config(arguments.config)
    values = read_values(arguments.values, corners, rows)
    text = render(judge(corners, rows, values), arguments.command, arguments.commit,
                  arguments.date, arguments.minutes, arguments.title, arguments.where, arguments.cores)
    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SummaryError as error:
        print("specsummary: %s" % error, file=sys.stderr)
        sys.exit(1)
