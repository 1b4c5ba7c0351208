# ==============================================================================
# test_logicresults.py  Logic bench verdicts, unit test and reset lines
# ==============================================================================

import shutil
import subprocess
from pathlib import Path

import pytest

from mikstrobeclock.logicresults import ResultError, case_names, read_results, reset_unknowns, unit_test_failures

ROOT = Path(__file__).resolve().parent.parent

RESULTS = """<?xml version="1.0" encoding="UTF-8"?>
<testsuites name="results">
  <testsuite name="all" package="all">
    <testcase name="cold_start" classname="cases" time="1.0"/>
    <testcase name="band_edge" classname="cases" time="1.0"><failure message="band 20"/></testcase>
    <testcase name="registers" classname="cases" time="1.0"><error message="crash"/></testcase>
  </testsuite>
</testsuites>
"""


def write(tmp_path, text, name="results.xml"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_verdicts_in_expected_order(tmp_path):
    verdicts = read_results(write(tmp_path, RESULTS), ["registers", "cold_start", "band_edge"])
    assert list(verdicts) == ["registers", "cold_start", "band_edge"]
    assert verdicts == {"registers": False, "cold_start": True, "band_edge": False}


def test_failure_and_pass_are_not_swapped(tmp_path):
    text = RESULTS.replace('<failure message="band 20"/>', "").replace(
        '<testcase name="cold_start" classname="cases" time="1.0"/>',
        '<testcase name="cold_start" classname="cases" time="1.0"><failure/></testcase>')
    verdicts = read_results(write(tmp_path, text), ["cold_start", "band_edge", "registers"])
    assert verdicts == {"cold_start": False, "band_edge": True, "registers": False}


@pytest.mark.parametrize("expected", [["cold_start", "band_edge", "registers", "tracking"],
                                      ["cold_start", "band_edge"]])
def test_missing_or_unexpected_case_fails(tmp_path, expected):
    with pytest.raises(ResultError):
        read_results(write(tmp_path, RESULTS), expected)


def test_missing_garbled_skipped_or_repeated_results_fail(tmp_path):
    names = ["cold_start", "band_edge", "registers"]
    with pytest.raises(ResultError):
        read_results(tmp_path / "absent.xml", names)
    with pytest.raises(ResultError):
        read_results(write(tmp_path, RESULTS[:200]), names)
    with pytest.raises(ResultError):
        read_results(write(tmp_path, RESULTS.replace("<error message=\"crash\"/>", "<skipped/>")), names)
    repeated = RESULTS.replace('name="band_edge"', 'name="cold_start"')
    with pytest.raises(ResultError):
        read_results(write(tmp_path, repeated), ["cold_start", "registers"])


def test_case_names_from_module(tmp_path):
    module = write(tmp_path, "import cocotb\n\n@cocotb.test()\nasync def second(dut):\n    pass\n\n"
                             "async def helper(dut):\n    pass\n\n@cocotb.test\nasync def first(dut):\n    pass\n",
                   "cases.py")
    assert case_names(module) == ["second", "first"]
    with pytest.raises(ResultError):
        case_names(write(tmp_path, "async def helper(dut):\n    pass\n", "empty.py"))


def test_unit_test_line():
    assert unit_test_failures("x\nunit_test: 416 checks, 3 failures\n") == (416, 3)
    assert unit_test_failures("unit_test: 5 checks, 0 failures") == (5, 0)
    for text in ("", "unit_test: 0 checks, 0 failures", "unit_test: 5 checks, three failures"):
        with pytest.raises(ResultError):
            unit_test_failures(text)


def test_reset_line():
    assert reset_unknowns("reset_unknown_outputs = 7\n") == 7
    assert reset_unknowns("noise\nreset_unknown_outputs = 0\n") == 0
    for text in ("", "reset_unknown_outputs = x", "reset_unknown_outputs = 1\nreset_unknown_outputs = 0\n"):
        with pytest.raises(ResultError):
            reset_unknowns(text)


# ------------------------------------------------------------------------------
# Reset test on the RTL
# ------------------------------------------------------------------------------
def run_reset_test(rtl_folder, tmp_path):
    sources = sorted(str(path) for path in rtl_folder.glob("*.sv"))
    binary = tmp_path / "reset_test.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "reset_test", *sources,
                    str(ROOT / "benches" / "logicbench" / "reset_test.sv")], check=True)
    return reset_unknowns(subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True,
                                         check=True).stdout)


def test_reset_test_passes_the_rtl(tmp_path):
    assert run_reset_test(ROOT / "rtl", tmp_path) == 0


def test_reset_test_sees_a_flop_left_out_of_reset(tmp_path):
    copy = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", copy)
    source = copy / "lock_detect.sv"
    text = source.read_text()
    reset_line = "            lock          <= 1'b0;\n"
    assert reset_line in text
    source.write_text(text.replace(reset_line, "", 1))
    assert run_reset_test(copy, tmp_path) >= 1
