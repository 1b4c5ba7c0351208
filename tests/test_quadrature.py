# ==============================================================================
# test_quadrature.py  Known-answer tests of the quadrature measurement
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from mikstrobeclock.quadrature import clock_spacings, phase_spacings, quadrature_error
from mikstrobeclock.waveform import Trace

ROOT   = Path(__file__).resolve().parent.parent
PERIOD = 1.25e-9
SUPPLY = 1.8
RAMP   = 80e-12
STEP   = 10e-12
NAMES  = ("clk0", "clk90", "clk180", "clk270")


# ------------------------------------------------------------------------------
# Signal builders
# ------------------------------------------------------------------------------

def phase_edges(spacings, cycles=10, first=0.31e-9):
    """Rising edges of four phases whose spacings in degrees are the given four."""
    offsets = np.concatenate(([0.0], np.cumsum(spacings[:3]))) / 360.0 * PERIOD
    starts = first + PERIOD * np.arange(cycles + 1)
    return [starts + offset for offset in offsets]


def clock(time, rising):
    """50 % clock from 0 to 1.8 V whose 0.9 V crossings lie exactly on the rising edges."""
    corners = []
    for edge in rising:
        corners += [(edge - RAMP / 2, 0.0), (edge + RAMP / 2, SUPPLY),
                    (edge + PERIOD / 2 - RAMP / 2, SUPPLY), (edge + PERIOD / 2 + RAMP / 2, 0.0)]
    corners.sort()
    return np.interp(time, [c[0] for c in corners], [c[1] for c in corners])


def clock_traces(spacings, cycles=10):
    time = np.arange(0, (cycles + 2) * PERIOD, STEP)
    time[1:-1] += np.random.default_rng(5).uniform(-3e-12, 3e-12, time.size - 2)
    edges = phase_edges(spacings, cycles)
    return {f"v({name})": Trace(time, clock(time, rising)) for name, rising in zip(NAMES, edges)}


def write_wrdata(path, traces):
    time = next(iter(traces.values())).time
    columns = [time] + [trace.value for trace in traces.values()]
    lines = [" ".join(["time"] + list(traces))]
    lines += [" ".join("%.15e" % value for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_one_wide_spacing_from_edges():
    spacings = phase_spacings(phase_edges([93, 89, 89, 89]), cycles=8)
    assert spacings.shape == (8, 4)
    assert np.allclose(spacings, [93, 89, 89, 89], atol=1e-9)
    assert quadrature_error(spacings) == pytest.approx(3.0, abs=1e-9)


def test_one_wide_spacing_from_waveforms():
    spacings = clock_spacings(clock_traces([93, 89, 89, 89]), SUPPLY / 2, after=0.5e-9, cycles=8)
    assert quadrature_error(spacings) == pytest.approx(3.0, abs=0.01)


def test_even_phases_give_zero():
    spacings = clock_spacings(clock_traces([90, 90, 90, 90]), SUPPLY / 2, after=0.0, cycles=8)
    assert quadrature_error(spacings) == pytest.approx(0.0, abs=0.01)


def test_mean_over_cycles():
    edges = phase_edges([90, 90, 90, 90], cycles=4)
    edges[1] = edges[1] + np.array([2, -2, 4, -4, 0]) / 360.0 * PERIOD
    spacings = phase_spacings(edges, cycles=4)
    assert spacings[:, 0] == pytest.approx([92, 88, 94, 86], abs=1e-9)
    assert quadrature_error(spacings) == pytest.approx(0.0, abs=1e-9)


# ------------------------------------------------------------------------------
# Worst of the four
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("means, worst", [
    ([92.0, 88.5, 90.0, 89.5], 2.0),
    ([89.5, 90.0, 88.5, 92.0], 2.0),
    ([91.0, 87.5, 91.0, 90.5], 2.5),
    ([90.5, 91.0, 87.5, 91.0], 2.5),
])
def test_worst_in_either_order(means, worst):
    spacings = phase_spacings(phase_edges(means), cycles=6)
    assert quadrature_error(spacings) == pytest.approx(worst, abs=1e-9)


# ------------------------------------------------------------------------------
# Refused inputs
# ------------------------------------------------------------------------------

def test_swapped_phases_refused():
    edges = phase_edges([90, 90, 90, 90])
    edges[1], edges[3] = edges[3], edges[1]
    with pytest.raises(ValueError, match="out of order"):
        phase_spacings(edges, cycles=4)


def test_swapped_waveforms_refused():
    traces = clock_traces([90, 90, 90, 90])
    traces["v(clk90)"], traces["v(clk180)"] = traces["v(clk180)"], traces["v(clk90)"]
    with pytest.raises(ValueError, match="out of order"):
        clock_spacings(traces, SUPPLY / 2, after=0.0, cycles=4)


def test_missing_phase_refused():
    traces = clock_traces([90, 90, 90, 90])
    del traces["v(clk180)"]
    with pytest.raises(ValueError, match="clk180"):
        clock_spacings(traces, SUPPLY / 2, after=0.0, cycles=4)


def test_stopped_phase_refused():
    traces = clock_traces([90, 90, 90, 90])
    time = traces["v(clk270)"].time
    traces["v(clk270)"] = Trace(time, np.full(time.size, 0.3))
    with pytest.raises(ValueError, match="clk270 rises 0 times"):
        clock_spacings(traces, SUPPLY / 2, after=0.0, cycles=4)


def test_too_few_cycles_refused():
    with pytest.raises(ValueError, match="clk0 rises"):
        clock_spacings(clock_traces([90, 90, 90, 90], cycles=4), SUPPLY / 2, after=0.0, cycles=8)


@pytest.mark.parametrize("damage", ["nan", "backwards", "text", "three"])
def test_garbled_edges_refused(damage):
    edges = phase_edges([90, 90, 90, 90])
    if damage == "nan":
        edges[2][3] = np.nan
    elif damage == "backwards":
        edges[2][3] = edges[2][1]
    elif damage == "text":
        edges[2] = ["a"] * len(edges[2])
    else:
        edges = edges[:3]
    with pytest.raises(ValueError):
        phase_spacings(edges, cycles=4)


@pytest.mark.parametrize("cycles", [0, -1, 2.5, True])
def test_bad_cycle_count_refused(cycles):
    with pytest.raises(ValueError, match="cycle count"):
        phase_spacings(phase_edges([90, 90, 90, 90]), cycles=cycles)


@pytest.mark.parametrize("spacings", [np.zeros((0, 4)), np.zeros((3, 3)), np.full((2, 4), np.nan)])
def test_bad_spacing_table_refused(spacings):
    with pytest.raises(ValueError):
        quadrature_error(spacings)


# ------------------------------------------------------------------------------
# Post script
# ------------------------------------------------------------------------------

def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(SUPPLY))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "ringpost.py")], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def test_post_prints_error(tmp_path):
    write_wrdata(tmp_path / "ring_clocks.txt", clock_traces([90, 89, 93, 88], cycles=20))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["quad_error_deg"]) == pytest.approx(3.0, abs=0.01)
    assert float(figures["spacing_clk180_clk270_deg"]) == pytest.approx(93.0, abs=0.01)


def test_post_fails_without_waveforms(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "quad_error_deg" not in result.stdout


def test_post_fails_on_garbled_file(tmp_path):
    (tmp_path / "ring_clocks.txt").write_text("time v(clk0) v(clk90) v(clk180) v(clk270)\n0 0 0 0\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "quad_error_deg" not in result.stdout
