# ==============================================================================
# test_loopdeck.py  Logic presets, band choice and loop checks
# ==============================================================================

import pathlib

import numpy as np
import pytest

from mikstrobeclock.loopdeck import (OUTPUT_PINS, gains, invert_masks, logic_presets, nearest_band, pick_setting,
                                     reset_levels, reset_levels_from_masks)
from mikstrobeclock.model import DcoTable, LoopLogic, Plant, SampledLoop
from mikstrobeclock.model.logic import LOCK_RUN_RESET
from mikstrobeclock.loopfigures import correction_signs, divider_counts, window_frequencies
from mikstrobeclock.simulation import SimulationError


# ------------------------------------------------------------------------------
# Reset levels and bridge inversion
# ------------------------------------------------------------------------------
def test_reset_levels_of_a_known_preset():
    levels = dict(zip(OUTPUT_PINS, reset_levels(band=5, nsel=2, code=577)))
    # 577 = 18 * 32 + 1
    assert [levels["u%d" % i] for i in range(31)] == [1] * 18 + [0] * 13
    assert [levels["b%d" % i] for i in range(5)] == [1, 0, 0, 0, 0]
    assert [levels["band%d" % i] for i in range(5)] == [1, 0, 1, 0, 0]
    assert (levels["nsel1"], levels["nsel0"]) == (1, 0)
    assert sum(levels["code%d" % i] << i for i in range(10)) == 577
    assert levels["lock"] == levels["loss"] == 0


def test_masks_round_trip_and_split_at_bit_32():
    levels = reset_levels(band=30, nsel=1, code=1023)
    high, low = invert_masks(levels)
    assert reset_levels_from_masks(high, low) == levels
    # code 1023 sets every code bit and every unary line, the lowest 41 pins
    assert low == 0xFFFFFFFF
    assert high & 0x1FF == 0x1FF


def test_presets_carry_the_masks_of_the_integer_code():
    presets = logic_presets(3, 2, int(600.75 * 16384), 1, 1, 1, 8, 64, 96)
    levels = reset_levels_from_masks(presets["INVERT_HIGH"], presets["INVERT_LOW"])
    assert levels == reset_levels(3, 2, 600)
    assert presets["INTEGRATOR_PRESET"] == int(600.75 * 16384)


@pytest.mark.parametrize("window, changes", [(32, 5), (64, 6), (128, 12), (13, 5), (256, 24), (96, 9)])
def test_presets_scale_the_sign_changes_to_the_window(window, changes):
    assert logic_presets(3, 2, 512 * 16384, 1, 1, 1, 8, window, 96)["LOCK_CHANGES"] == changes


# The loop bench's start replayed in the model: acquisition Kp K / f 2.5e-3,
# dwell 16, window 64, 0.5 ns or 0.2 ns start, no noise. The full transistor
# run stops at 240 cycles and needs 33 cycles after the flag, so the flag
# must rise by cycle 207.
@pytest.mark.parametrize("start_ns", [0.5, -0.5, 0.2])
@pytest.mark.parametrize("offset", [0, 1, -1])
def test_loop_bench_start_locks_within_the_full_run(start_ns, offset):
    table = DcoTable.from_csv(pathlib.Path(__file__).resolve().parent / "cases" / "dco_table_typical.csv")
    band = 4
    code = table.code_for(band, 800e6) + offset
    kp_acq, kp_track, ki_track = gains(2.5e-3, 2.0e-5, 800e6, table.secant_gain(band))
    presets = logic_presets(band, 2, int(round(code * 16384)), kp_acq, kp_track, ki_track, 16, 64, 96)
    logic = LoopLogic(kp_acq, kp_track, ki_track, 16, 64, 96, presets["INTEGRATOR_PRESET"], band_preset=band,
                      lock_changes=presets["LOCK_CHANGES"],
                      lock_run=min(LOCK_RUN_RESET, 64 - presets["LOCK_CHANGES"]))
    plant = Plant(table, 16, 20e-9, band=band)
    loop = SampledLoop(logic, plant)
    plant.set_setting(band, int(code))
    plant.phase = (-start_ns * 1e-9 * plant.frequency / 16) % 1.0
    result = loop.run(400)
    assert result["lock"].any() and np.argmax(result["lock"]) <= 207
    assert result["lock"][np.argmax(result["lock"]):].all() and not result["loss"].any()


# ------------------------------------------------------------------------------
# Band and code choice
# ------------------------------------------------------------------------------
def test_nearest_band_interpolates_the_period():
    # f = 1 / (1 + 0.05 band) GHz, so 800 MHz is band 5
    scan = {band: 1e9 / (1 + 0.05 * band) for band in (0, 4, 8, 12, 16, 20, 24, 28, 31)}
    assert nearest_band(scan, 800e6) == 5
    assert nearest_band(scan, 1e9 / (1 + 0.05 * 29)) == 29


def test_nearest_band_refuses_a_rising_scan():
    with pytest.raises(ValueError):
        nearest_band({0: 7e8, 4: 8e8}, 7.5e8)


def test_pick_setting_takes_the_band_nearest_mid_code():
    table = {(4, 256): 780e6, (4, 768): 830e6, (5, 256): 760e6, (5, 768): 808e6}
    levels = {(4, 256): 1.10, (4, 768): 1.20, (5, 256): 1.12, (5, 768): 1.22}
    band, code, gain, vring = pick_setting(table, levels, [4, 5], 800e6)
    assert band == 4
    assert code == pytest.approx(256 + 20e6 / (50e6 / 512))
    assert gain == pytest.approx(50e6 / 512)
    assert vring == pytest.approx(1.10 + 0.1 * (code - 256) / 512)
    with pytest.raises(SimulationError):
        pick_setting(table, levels, [4, 5], 900e6)


# ------------------------------------------------------------------------------
# Divider count and correction sign
# ------------------------------------------------------------------------------
def test_divider_counts():
    clock = np.arange(100) * 1.25e-9 + 0.1e-9
    divider = np.arange(6) * 16 * 1.25e-9
    assert list(divider_counts(divider, clock)) == [16] * 5
    assert list(divider_counts(divider[::2], clock)) == [32] * 2
    with pytest.raises(ValueError):
        divider_counts(divider[:1], clock)
    with pytest.raises(ValueError):
        divider_counts(divider[::-1], clock)


def _trace(decisions, integrator):
    count = len(decisions)
    return {"rst_n": np.array([0] + [1] * (count - 1)), "early": np.array(decisions),
            "integrator": np.array(integrator, dtype=float),
            "time_ns": 21.0 + 20.0 * np.arange(count)}


def test_correction_sign_both_sides():
    divider = np.arange(12) * 20e-9
    late_reference = divider + 20e-12
    early_trace = _trace([0] + [1] * 9, [600 - 0.01 * k for k in range(10)])
    assert correction_signs(early_trace, late_reference, divider, expected_early=True)
    # the same run judged as the other side fails
    assert not correction_signs(early_trace, late_reference, divider, expected_early=False)
    early_reference = divider - 20e-12
    late_trace = _trace([1] + [0] * 9, [600 + 0.01 * k for k in range(10)])
    assert correction_signs(late_trace, early_reference, divider, expected_early=False)
    # decisions right but integrator moving the wrong way
    wrong = _trace([0] + [1] * 9, [600 + 0.01 * k for k in range(10)])
    assert not correction_signs(wrong, late_reference, divider, expected_early=True)


def test_correction_sign_needs_a_resolvable_error():
    divider = np.arange(12) * 20e-9
    trace = _trace([0] + [1] * 9, [600 - 0.01 * k for k in range(10)])
    with pytest.raises(ValueError):
        correction_signs(trace, divider + 1e-12, divider, expected_early=True)
    with pytest.raises(ValueError):
        correction_signs(_trace([0, 1], [600, 599]), divider + 20e-12, divider, expected_early=True)


# ------------------------------------------------------------------------------
# Frequency in windows
# ------------------------------------------------------------------------------
def test_window_frequencies_follow_a_known_drift():
    # 800 MHz rising by 1 kHz every ns: each window reads its mid-point frequency
    time = np.linspace(0, 1.1e-6, 20001)
    phase = 800e6 * time + 0.5 * 1e12 * time ** 2
    edges = np.interp(np.arange(1, int(phase[-1])), phase, time)
    windows = window_frequencies(edges, 50e-9, 100e-9, 9)
    expected = 800e6 + 1e12 * (50e-9 + 100e-9 * np.arange(9) + 50e-9)
    assert windows == pytest.approx(expected, rel=2e-5)
    # a factor of 2 in frequency shows
    assert windows[0] * 2 != pytest.approx(expected[0], rel=0.1)


def test_window_frequencies_bad_input():
    edges = np.arange(100) * 1.25e-9
    with pytest.raises(ValueError):
        window_frequencies(edges, 0, 100e-9, 9)
    with pytest.raises(ValueError):
        window_frequencies(edges[::-1], 0, 10e-9, 2)
    with pytest.raises(ValueError):
        window_frequencies(edges, 0, 0, 2)


def test_window_frequencies_ignore_one_late_edge():
    edges = np.arange(1, 1000) / 800e6
    edges[80] += 2e-12
    windows = window_frequencies(edges, 0, 100e-9, 9)
    assert windows == pytest.approx(800e6, rel=2e-6)
