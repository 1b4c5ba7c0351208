# ==============================================================================
# simulation.py  Corner environment, netlist assembly and ngspice runs
# ==============================================================================

import atexit
import concurrent.futures
import math
import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODELS = ROOT / "benches" / "models"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class SimulationError(RuntimeError):
    pass


def cpu_seconds():
    """CPU time of this process and the children it has waited for, in seconds."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def cpu_line(seconds):
    return "cpu time: %.1f s, this bench and its ngspice and model processes" % seconds


def _log_cpu_at_exit():
    print(cpu_line(cpu_seconds()), file=sys.stderr)


def log_cpu_at_exit():
    """Print the bench's CPU time when it exits, once however often it is asked."""
    atexit.unregister(_log_cpu_at_exit)
    atexit.register(_log_cpu_at_exit)


# ------------------------------------------------------------------------------
# Corner
# ------------------------------------------------------------------------------
class Corner:
    """The corner a sign-off command runs at, read from its environment."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
                   if not environ.get(key)]
        if missing:
            raise SimulationError("not run by signoff: %s unset" % ", ".join(missing))
        self.header = pathlib.Path(environ["SIGNOFF_HEADER"])
        self.netlist = pathlib.Path(environ["SIGNOFF_NETLIST"])
        self.folder = pathlib.Path(environ["SIGNOFF_DIR"])
        self.name = environ.get("SIGNOFF_CORNER", "unnamed")
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.temp = float(environ.get("SIGNOFF_TEMP", "27"))
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError("missing %s" % path)

        # The CI time table reads each command bench's CPU from its log.
        log_cpu_at_exit()


def run_label(command, corner):
    """Commit, command, corner and run folder of a bench run, for the pictures it draws."""
    try:
        commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit = "unknown commit"
    try:
        folder = corner.folder.resolve().relative_to(ROOT)
    except ValueError:
        folder = corner.folder
    return "%s: %s at %s, in %s" % (commit, command, corner.name, folder)


# ------------------------------------------------------------------------------
# Netlist assembly
# ------------------------------------------------------------------------------
def split_subcircuits(text):
    """Map each top-level .subckt name to its full text."""
    blocks = {}
    current = None
    lines = []
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if current is not None:
                raise SimulationError("nested .subckt in %s" % current)
            current = words[1]
            lines = [line]
        elif keyword == ".ends":
            if current is None:
                raise SimulationError(".ends without .subckt")
            lines.append(line)
            blocks[current] = "\n".join(lines) + "\n"
            current = None
        elif current is not None:
            lines.append(line)
    if current is not None:
        raise SimulationError("unterminated .subckt %s" % current)
    return blocks


def logical_lines(text):
    """Netlist lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def cell_library(corner, cells, behavioural=()):
    """Text of the cells, taking behavioural models for the names given."""
    transistor = split_subcircuits(corner.netlist.read_text())
    parts = []
    for cell in cells:
        if cell in behavioural:
            model = MODELS / ("%s.spice" % cell)
            if not model.is_file():
                raise SimulationError("no behavioural model for %s" % cell)
            parts.append(model.read_text())
        elif cell in transistor:
            parts.append(transistor[cell])
        else:
            raise SimulationError("cell %s is not in %s" % (cell, corner.netlist))
    return "\n".join(parts)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def write_spiceinit(folder, name):
    """The start-up file of a run folder, replaced whole.

    Runs in parallel share a folder, and ngspice reads .spiceinit as it
    starts. A file rewritten in place is empty for a moment, and a run that
    starts then goes without the compatibility mode and num_threads, so the
    file is written beside it and renamed over it.
    """
    staged = folder / (".spiceinit.%s" % name)
    staged.write_text(SPICEINIT)
    os.replace(staged, folder / ".spiceinit")


def run_ngspice(folder, name, deck, timeout=None):
    """Run one deck in batch mode in its own folder and return the log text."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder, name)
    deck_path = folder / ("%s.sp" % name)
    log_path = folder / ("%s.log" % name)
    deck_path.write_text(deck)
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, timeout=timeout)
    text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError("ngspice exited %d on %s" % (result.returncode, deck_path))
    fatal = re.search(r"^(Error|.*fatal|.*no such|.*could not find).*$", text, re.MULTILINE | re.IGNORECASE)
    if fatal:
        raise SimulationError("ngspice on %s: %s" % (deck_path, fatal.group(0).strip()))
    return text


def read_printed(log, names):
    """Values that the deck printed as name = value, the last print of each winning."""
    values = {}
    for match in re.finditer(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$", log, re.MULTILINE):
        values[match.group(1).lower()] = match.group(2)
    result = {}
    for name in names:
        if name.lower() not in values:
            raise SimulationError("the deck printed no %s" % name)
        try:
            result[name] = float(values[name.lower()])
        except ValueError:
            raise SimulationError("garbled value %s = %s" % (name, values[name.lower()]))
        if not math.isfinite(result[name]):
            raise SimulationError("non-finite value %s = %s" % (name, values[name.lower()]))
    return result


def in_parallel(calls):
    """Results of the calls, each run in its own thread, in the order given.

    Each call is expected to spend its time in an ngspice process, so the
    threads give one process a call. The first exception raised is raised
    here once every call has ended.
    """
    calls = list(calls)
    if not calls:
        return []
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(calls)) as pool:
        futures = [pool.submit(call) for call in calls]
        concurrent.futures.wait(futures)
    return [future.result() for future in futures]
