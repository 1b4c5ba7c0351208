# ==============================================================================
# test_citime.py  Tests of the sign-off run time table
# ==============================================================================

import os

import pytest

from mikstrobeclock.citime import TimeError, read_runs, render, summarise
from mikstrobeclock.simulation import cpu_line

ORIGIN = 1.8e9


def add_run(root, path, start, end, log="run.log", text=""):
    folder = root / path
    folder.mkdir(parents=True, exist_ok=True)
    command = folder / (log + ".cmd")
    command.write_text("ngspice -b run.sp\n")
    os.utime(command, (ORIGIN + start, ORIGIN + start))
    output = folder / log
    output.write_text(text)
    os.utime(output, (ORIGIN + end, ORIGIN + end))


def test_known_spans_and_cpu(tmp_path):
    add_run(tmp_path, "spec/ring/typical", 0, 60)
    add_run(tmp_path, "spec/ring/typical_sample_1", 60, 180)
    add_run(tmp_path, "spec/model/slow", 30, 330, "command.log", "x = 1\n" + cpu_line(900.0) + "\n")
    rows = {row[0]: row for row in summarise(read_runs(tmp_path))}
    assert rows["spec/ring"][1:4] == (2, pytest.approx(3.0), False)
    assert rows["spec/model"][1:4] == (1, pytest.approx(15.0), True)
    assert rows["spec/model"][4:] == (pytest.approx(0.5), pytest.approx(5.5))
    table = render(read_runs(tmp_path))
    assert table.index("spec/model") < table.index("spec/ring")
    assert "| all runs | 3 | 18.0 | | 0.0 | 5.5 |" in table


def test_last_cpu_line_counts(tmp_path):
    add_run(tmp_path, "spec/loop/fast", 0, 10, "command.log", cpu_line(5.0) + "\n" + cpu_line(120.0) + "\n")
    assert read_runs(tmp_path)[0].cpu == pytest.approx(120.0)


def test_command_log_without_cpu_fails(tmp_path):
    add_run(tmp_path, "spec/model/typical", 0, 10, "command.log", "rj_ps = 4.1\n")
    with pytest.raises(TimeError, match="no cpu time"):
        read_runs(tmp_path)


def test_garbled_cpu_fails(tmp_path):
    add_run(tmp_path, "spec/model/typical", 0, 10, "command.log", "cpu time: 1.2.3 s, this bench\n")
    with pytest.raises(TimeError, match="garbled"):
        read_runs(tmp_path)


def test_missing_log_fails(tmp_path):
    add_run(tmp_path, "spec/dac/typical", 0, 10)
    (tmp_path / "spec/dac/typical/run.log").unlink()
    with pytest.raises(TimeError, match="no log"):
        read_runs(tmp_path)


def test_log_older_than_command_fails(tmp_path):
    add_run(tmp_path, "spec/dac/typical", 50, 10)
    with pytest.raises(TimeError, match="older"):
        read_runs(tmp_path)


def test_empty_or_missing_folder_fails(tmp_path):
    with pytest.raises(TimeError, match="no runs"):
        read_runs(tmp_path)
    with pytest.raises(TimeError, match="no run folder"):
        read_runs(tmp_path / "absent")


def test_span_stands_in_only_when_asked(tmp_path):
    add_run(tmp_path, "spec/logic/typical", 0, 90, "command.log", "failures = 0\n")
    with pytest.raises(TimeError, match="no cpu time"):
        read_runs(tmp_path)
    run = read_runs(tmp_path, span_where_missing=True)[0]
    assert run.cpu == pytest.approx(90.0) and not run.measured
