# ==============================================================================
# citime.py  Time and CPU of each bench in a sign-off run
# ==============================================================================

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

CPU_PATTERN = re.compile(r"^cpu time: (\S+) s\b", re.MULTILINE)


class TimeError(RuntimeError):
    pass


@dataclass
class Run:
    group: str
    where: str
    start: float
    end: float
    cpu: float
    measured: bool

    @property
    def span(self):
        return self.end - self.start


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def read_cpu(log):
    """CPU seconds a command bench printed, or None where it printed none."""
    found = CPU_PATTERN.findall(log.read_text(errors="replace"))
    if not found:
        return None
    try:
        value = float(found[-1])
    except ValueError:
        raise TimeError("%s: garbled cpu time %r" % (log, found[-1]))
    if not value >= 0:
        raise TimeError("%s: cpu time %r is not a time" % (log, found[-1]))
    return value


def read_runs(root, span_where_missing=False):
    """Every run under a sign-off output folder.

    A run is a command file NAME.log.cmd, written when the run starts, and
    its log NAME.log, last written when it ends. A command bench's log holds
    its own CPU time; a deck runs one ngspice thread, so its span stands in.
    A command bench that printed no CPU time fails, unless span_where_missing
    is asked for, when its span stands in as for a deck.
    """
    root = Path(root)
    if not root.is_dir():
        raise TimeError("no run folder %s" % root)
    runs = []
    for command in sorted(root.rglob("*.log.cmd")):
        log = command.with_name(command.name[:-len(".cmd")])
        if not log.is_file():
            raise TimeError("run %s has no log %s" % (command.parent, log.name))
        start, end = command.stat().st_mtime, log.stat().st_mtime
        if end < start:
            raise TimeError("log %s is older than its command file" % log)
        cpu = read_cpu(log) if log.name == "command.log" else None
        if log.name == "command.log" and cpu is None and not span_where_missing:
            raise TimeError("command bench %s printed no cpu time" % log)
        where = command.parent.name
        group = command.parent.parent.relative_to(root).as_posix()
        runs.append(Run(group, where, start, end, end - start if cpu is None else cpu, cpu is not None))
    if not runs:
        raise TimeError("no runs under %s" % root)
    return runs


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
def summarise(runs):
    """Rows of (group, runs, CPU minutes, whether every CPU was measured, first start and last end in minutes)."""
    origin = min(run.start for run in runs)
    groups = {}
    for run in runs:
        groups.setdefault(run.group, []).append(run)
    rows = []
    for group, members in groups.items():
        rows.append((group, len(members), sum(run.cpu for run in members) / 60,
                     all(run.measured for run in members),
                     (min(run.start for run in members) - origin) / 60,
                     (max(run.end for run in members) - origin) / 60))
    return sorted(rows, key=lambda row: -row[2])


def render(runs):
    rows = summarise(runs)
    total = sum(row[2] for row in rows)
    wall = (max(run.end for run in runs) - min(run.start for run in runs)) / 60
    out = ["| Bench | Runs | CPU minutes | From | Started | Ended |",
           "|---|---:|---:|---|---:|---:|"]
    for group, count, cpu, measured, first, last in rows:
        out.append("| %s | %d | %.1f | %s | %.1f | %.1f |" % (
            group, count, cpu, "bench's own count" if measured else "span of one ngspice thread", first, last))
    out.append("| all runs | %d | %.1f | | 0.0 | %.1f |" % (len(runs), total, wall))
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU and span of each bench in a sign-off output folder")
    parser.add_argument("folder")
    parser.add_argument("--span-where-missing", action="store_true",
                        help="take the span of a command bench that printed no cpu time")
    arguments = parser.parse_args(argv)
    sys.stdout.write(render(read_runs(arguments.folder, arguments.span_where_missing)))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except TimeError as error:
        print("citime: %s" % error, file=sys.stderr)
        sys.exit(1)
