# ==============================================================================
# test_model_figures.py  Random jitter, jitter transfer and lock time
# ==============================================================================

import math
import pathlib
import sys

import numpy as np
import pytest

from mikstrobeclock.model import DcoTable, Plant, SampledLoop
from mikstrobeclock.model import figures
from mikstrobeclock.model.figures import (LoopNotLocked, bandwidth_and_peaking, calibrated_logic, jitter_transfer,
                                          linear_bandwidth, linear_transfer, lock_cycles, lock_time, model_figures,
                                          preset, random_jitter, rate_table, slips, start_phase, tracking_run)
from mikstrobeclock.model.noise import FrequencyNoise
from mikstrobeclock.model.noisy import noise_inputs, summed
from mikstrobeclock.plots import plot_phase_noise

CASES = pathlib.Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES))

import assumed_noise  # noqa: E402

PERIOD = 20e-9


@pytest.fixture(scope="module")
def table():
    return DcoTable.from_csv(CASES / "dco_table_typical.csv")


# ------------------------------------------------------------------------------
# Start state and linear loop
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("frequency, band, code", [(800e6, 4, 559.3), (700e6, 7, 577.0), (600e6, 10, 391.1)])
def test_preset_band_is_nearest_mid_code(table, frequency, band, code):
    assert preset(table, frequency)[0] == band
    assert preset(table, frequency)[1] == pytest.approx(code, abs=0.05)


def test_preset_fails_out_of_range(table):
    with pytest.raises(ValueError):
        preset(table, 2e9)
    with pytest.raises(ValueError):
        calibrated_logic(table, 15)


def test_calibrated_gains_hold_the_fractional_step(table):
    logic, band, code, gain = calibrated_logic(table, 16)
    assert logic.gears.kp_track / 16384 * gain / 800e6 == pytest.approx(2.0e-5, rel=1e-3, abs=0)
    assert logic.gears.kp_acq / 16384 * gain / 800e6 == pytest.approx(0.01, rel=1e-6, abs=0)
    assert logic.gears.ki_track == logic.gears.kp_track // 128


def test_linear_loop_at_4_ps_has_the_planned_bandwidth():
    assert linear_bandwidth(2.4e-5, 4e-12) == pytest.approx(1.0e6, rel=0.02, abs=0)
    grid = np.logspace(4, math.log10(25e6), 2000)
    gain_db = 20 * np.log10(np.abs(linear_transfer(grid, 2.4e-5, 2.4e-5 / 128, 4e-12)))
    bandwidth, peaking = bandwidth_and_peaking(grid, gain_db)
    assert bandwidth == pytest.approx(1.0e6, rel=0.05, abs=0)
    assert 0 < peaking < 1.2
    assert abs(linear_transfer(np.array([1e3]), 2.4e-5, 2.4e-5 / 128, 4e-12)[0] - 1) < 0.01


def test_bandwidth_of_a_first_order_response():
    frequency = np.logspace(4, 7, 61)
    gain_db = -10 * np.log10(1 + (frequency / 1e6) ** 2)
    bandwidth, peaking = bandwidth_and_peaking(frequency, gain_db)
    assert bandwidth == pytest.approx(1e6, rel=0.01, abs=0)
    assert peaking == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("order", [[0, 1, 2, 3, 4], [4, 3, 2, 1, 0], [2, 0, 4, 1, 3]])
def test_bandwidth_is_interpolated_at_the_first_fall(order):
    frequency = np.array([1e5, 2e5, 3e5, 4e5, 5e5])
    gain_db = np.array([0.0, 1.5, 0.5, -2.0, -4.0])
    bandwidth, peaking = bandwidth_and_peaking(frequency[order], gain_db[order])
    assert bandwidth == pytest.approx(4e5 * math.sqrt(1.25), rel=1e-9, abs=0)
    assert peaking == 1.5


@pytest.mark.parametrize("frequency, gain_db", [
    ([1e5, 2e5, 3e5], [0.0, -1.0, -2.9]),
    ([1e5, 2e5, 3e5], [-3.5, -4.0, -5.0]),
    ([1e5, 2e5], [0.0]),
    ([1e5, 2e5, 3e5], [0.0, np.nan, -5.0]),
])
def test_bandwidth_fails_without_a_crossing(frequency, gain_db):
    with pytest.raises(ValueError):
        bandwidth_and_peaking(frequency, gain_db)


def test_slips_are_half_period_jumps():
    assert slips([1e-12, -3e-12, 2e-12]) == 0
    assert slips([9.9e-9, -9.9e-9, -9.8e-9, 9.9e-9]) == 2


# ------------------------------------------------------------------------------
# Tracking runs
# ------------------------------------------------------------------------------

def test_noise_that_the_loop_cannot_follow_raises(table):
    # 1 ps of period jitter with a 1 MHz flicker corner outruns the tracking gear
    drift, offsets = noise_inputs(assumed_noise.sources(1e-12), assumed_noise.edges(), 800e6, PERIOD, 1 << 13, 1)
    with pytest.raises(LoopNotLocked):
        tracking_run(table, 16, 4096, 1024, summed(drift, 1 << 13), summed(offsets, 1 << 13))


# Listed miss: at 8 ps the tracking Kp K / f of 2.0e-5 gives 0.39 MHz, below
# the 0.4 MHz that this case asks for.
@pytest.mark.parametrize("sigma", [2.5e-12, pytest.param(8e-12, marks=pytest.mark.xfail(
    strict=True, reason="tracking Kp K / f of 2.0e-5 gives 0.39 MHz at 8 ps"))])
def test_jitter_transfer_with_forced_sigma(table, sigma):
    # Gaussian detector jitter alone, where the linearised loop is the known answer
    result = jitter_transfer(table, [], [], 16, seed=2, cycles=1 << 14, settle=1024, groups=2, jitter=sigma,
                             tones_hz=(50e3, 120e3, 250e3, 400e3, 650e3, 1e6, 1.6e6, 2.5e6, 4e6))
    assert result["sigma"] == pytest.approx(sigma, rel=0.15, abs=0)
    assert result["bandwidth"] == pytest.approx(result["sampled_bandwidth"], rel=0.2, abs=0)
    assert result["bandwidth"] == pytest.approx(result["linear_bandwidth"], rel=0.2, abs=0)
    assert 0.4e6 < result["bandwidth"] < 2e6
    assert result["peaking_db"] < 2


def test_random_jitter_split_and_remainder(table):
    result = random_jitter(table, assumed_noise.sources(0.2e-12), assumed_noise.edges(), 16, seed=3,
                           cycles=1 << 14, settle=1024, segment=1 << 13)
    total = sum(result["parts"].values()) + result["remainder"]
    assert total == pytest.approx(result["density"], rel=1e-9, abs=0)
    assert set(result["contributions"]) == {"ring_white", "ring_flicker", "dac", "bias", "reference", "detector",
                                            "divider"}
    assert max(result["contributions"].values()) < result["rj"] < 12e-12
    assert result["sigma"] > result["rj"] / 2

    # Noise above 25 MHz from ring white alone, S0 / (25 MHz (2 pi f0)^2)
    level = assumed_noise.ring_white_density(1e-12)
    white = assumed_noise.sources(1e-12)[:1]
    assert figures.folded_jitter(white, 800e6) == pytest.approx(
        math.sqrt(level / 25e6) / (2 * math.pi * 800e6), rel=0.01, abs=0)


# ------------------------------------------------------------------------------
# Lock time
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("late", [False, True])
def test_lock_cycles_match_a_direct_run(table, late):
    cycles, held = lock_cycles(table, [], [], 16, seed=0, late=late)
    assert held and 200 < cycles < 500

    logic, band, code, _ = calibrated_logic(table, 16)
    plant = Plant(table, 16, PERIOD, band=band, code=code, phase=start_phase(late))
    result = SampledLoop(logic, plant).run(cycles + 1)

    # A late reference finds the divider early. The first edge still has the
    # reset band, so the error in time is read one edge later.
    assert result["phase_error"][1] == pytest.approx(-5e-9 if late else 5e-9, rel=0.01, abs=0)
    assert result["early"][0] == (1 if late else 0)
    assert not result["lock"][:cycles].any() and result["lock"][cycles]


@pytest.mark.parametrize("ki_taper", [0, 3])
def test_noiseless_start_locks_with_either_taper(table, ki_taper):
    assert calibrated_logic(table, 16, ki_taper)[0].gears.ki_taper == ki_taper
    cycles, held = lock_cycles(table, [], [], 16, seed=0, late=True, ki_taper=ki_taper)
    assert held and 230 <= cycles <= 260


def test_the_taper_is_on_by_default(table):
    assert calibrated_logic(table, 16)[0].gears.ki_taper == 3


def test_lock_outside_the_bound_is_a_failure(table):
    result = lock_time(table, [], [], seeds=1, rates=(16,), bound=100)
    assert result["worst"] == math.inf
    assert len(result["failures"]) == 2 and all(run["cycles"] is None for run in result["failures"])


@pytest.mark.parametrize("values", [[(300, True), (500, True)], [(500, True), (300, True)]])
def test_lock_time_takes_the_worst_run(monkeypatch, values):
    answers = iter(values)
    monkeypatch.setattr(figures, "lock_cycles", lambda *arguments: next(answers))
    result = lock_time(None, [], [], seeds=1, rates=(16,))
    assert result["worst"] == pytest.approx(500 * PERIOD, rel=1e-9, abs=0)
    assert not result["failures"]


def test_every_start_takes_its_own_seed(monkeypatch):
    seen = []
    monkeypatch.setattr(figures, "lock_cycles", lambda table, sources, edges, divide, seed, late, *rest:
                        seen.append((divide, seed, late)) or (300, True))
    lock_time(None, [], [], seeds=2, rates=(12, 16), first_seed=10)
    assert [seed for _, seed, _ in seen] == list(range(10, 18))
    assert [(divide, late) for divide, _, late in seen] == [(12, False), (12, True)] * 2 + [(16, False), (16, True)] * 2


def test_lock_that_does_not_hold_is_a_failure(monkeypatch):
    answers = iter([(300, True), (250, False)])
    monkeypatch.setattr(figures, "lock_cycles", lambda *arguments: next(answers))
    result = lock_time(None, [], [], seeds=1, rates=(16,))
    assert result["worst"] == math.inf and result["failures"][0]["cycles"] == 250


# ------------------------------------------------------------------------------
# Entry point and plot
# ------------------------------------------------------------------------------

def test_model_figures_short_run(table, tmp_path):
    result = model_figures(table, assumed_noise.sources(0.2e-12), assumed_noise.edges(), seed=1, lock_seeds=1,
                           rj_cycles=1 << 13, jtf_cycles=1 << 13, settle=1024, tone_groups=1)
    assert 0 < result["rj_ps"] < 12
    assert sorted(result["jtf"]) == [12, 14, 16]
    for divide, transfer in result["jtf"].items():
        assert transfer["bw_mhz"] == pytest.approx(transfer["sampled_bw_mhz"], rel=0.3, abs=0)
        assert transfer["band"] == {12: 10, 14: 7, 16: 4}[divide]
    assert len(result["lock_runs"]) == 6 and not result["lock_failures"]
    assert result["lock_time_us"] == pytest.approx(max(run["cycles"] for run in result["lock_runs"]) * 0.02)

    noise = result["phase_noise"]
    assert noise["offset_hz"][0] < 2e4 and noise["offset_hz"][-1] > 2e7
    path = plot_phase_noise(tmp_path / "phase_noise.png", noise["offset_hz"], noise["total_dbc"],
                            noise["sources_dbc"], remainder=noise["remainder_dbc"])
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_plot_rejects_mismatched_curves(tmp_path):
    offset = np.logspace(4, 7, 10)
    with pytest.raises(ValueError):
        plot_phase_noise(tmp_path / "bad.png", offset, np.full(9, -100.0), {})
    with pytest.raises(ValueError):
        plot_phase_noise(tmp_path / "bad.png", offset, np.full(10, -100.0), {"ring": np.full(10, np.nan)})
    with pytest.raises(ValueError):
        plot_phase_noise(tmp_path / "bad.png", offset[::-1], np.full(10, -100.0), {})


def test_rate_tables_by_divide(table):
    slow = table
    fast = slow.stepped(1.01)
    assert rate_table({12: slow, 16: fast}, 16) is fast
    assert rate_table({12: slow, 16: fast}, 12) is slow
    assert rate_table(slow, 14) is slow
    with pytest.raises(ValueError):
        rate_table({12: slow}, 16)


def test_random_jitter_of_a_lost_lock_is_given_when_asked(table):
    noisy = [FrequencyNoise("dac", 800e6, (1e3, 1e8), (1e8, 1e3))]
    with pytest.raises(LoopNotLocked):
        random_jitter(table, noisy, [], 16, 1, cycles=1 << 13, settle=512)
    lost = random_jitter(table, noisy, [], 16, 1, cycles=1 << 13, settle=512, strict=False)
    assert not lost["locked"] and lost["rj"] > 12e-12
