#!/usr/bin/env python3
# ==============================================================================
# logic.py  Logic bench: model cases, unit tests and reset test
# ==============================================================================

import concurrent.futures
import json
import os
import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mikstrobeclock.logicresults import ResultError, case_names, read_results, reset_unknowns, unit_test_failures
from mikstrobeclock.simulation import log_cpu_at_exit

BENCH = ROOT / "benches" / "logicbench"
TABLE = ROOT / "tests" / "cases" / "dco_table_typical.csv"
TOP = "mikstrobeclock_logic"

# The cases run as three Icarus simulations at once, about a minute each.
GROUPS = 3


def rtl_sources():
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise ResultError("no RTL under %s" % (ROOT / "rtl"))
    return sources


def icarus(folder, name, testbench):
    """Compile and run one Icarus testbench, returning its output."""
    binary = folder / ("%s.vvp" % name)
    command = ["iverilog", "-g2012", "-Wall", "-o", str(binary), "-s", name] + [str(path) for path in rtl_sources()]
    command.append(str(testbench))
    build = subprocess.run(command, capture_output=True, text=True)
    if build.returncode != 0:
        raise ResultError("%s does not compile: %s" % (name, build.stderr.strip()))
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder)
    (folder / ("%s.log" % name)).write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ResultError("%s exited %d" % (name, run.returncode))
    return run.stdout


def run_group(folder, names):
    """One Icarus simulation of some of the cases, in a folder of its own."""
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    build = folder / "sim_build"
    runner.build(sources=rtl_sources(), hdl_toplevel=TOP, build_dir=build, timescale=("1ns", "1ps"),
                 build_args=["-Wall"], always=True, log_file=folder / "build.log")
    environment = {"LOGIC_TABLE": str(TABLE), "LOGIC_REPORT": str(folder / "cases.jsonl"),
                   "PYTHONPATH": os.pathsep.join([str(BENCH), str(ROOT)])}
    results = runner.test(test_module="cases", hdl_toplevel=TOP, test_dir=BENCH, build_dir=build,
                          results_xml=str(folder / "results.xml"), extra_env=environment, seed=1,
                          testcase=names, log_file=folder / "cases.log")
    return str(results)


def cocotb_cases(folder):
    """Verdicts and figures of every case, run as GROUPS simulations at once."""
    names = case_names(BENCH / "cases.py")
    groups = [names[index::GROUPS] for index in range(GROUPS)]
    folders = [folder / ("cases%d" % index) for index in range(GROUPS)]
    for group_folder in folders:
        shutil.rmtree(group_folder, ignore_errors=True)
        group_folder.mkdir(parents=True)
    with concurrent.futures.ProcessPoolExecutor(GROUPS) as pool:
        results = list(pool.map(run_group, folders, groups))

    verdicts, figures = {}, {}
    for group, group_folder, result in zip(groups, folders, results):
        verdicts.update(read_results(result, group))
        report = group_folder / "cases.jsonl"
        if report.is_file():
            for line in report.read_text().splitlines():
                entry = json.loads(line)
                figures[entry["case"]] = entry
    return {name: verdicts[name] for name in names}, figures


def main():
    log_cpu_at_exit()
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)

    checks, unit_failures = unit_test_failures(icarus(folder, "unit_test", BENCH / "unit_test.sv"))
    unknown = reset_unknowns(icarus(folder, "reset_test", BENCH / "reset_test.sv"))
    verdicts, figures = cocotb_cases(folder)

    verdicts["rtl_unit_tests"] = unit_failures == 0
    print("unit tests: %d checks, %d failures" % (checks, unit_failures))
    for name, passed in verdicts.items():
        entry = figures.get(name, {})
        print("case %-30s %s %s" % (name, "passed" if passed else "FAILED", "; ".join(entry.get("failures", []))))
        if entry.get("figures"):
            print("    %s" % json.dumps(entry["figures"], sort_keys=True))
    print("cases = %d" % len(verdicts))
    print("failures = %d" % sum(1 for passed in verdicts.values() if not passed))
    print("reset_unknown_outputs = %d" % unknown)


if __name__ == "__main__":
    try:
        main()
    except ResultError as error:
        sys.exit("logic bench: %s" % error)
