# ==============================================================================
# test_model_lockrates.py  Missed-lock and false-lock rates of the lock rule
# ==============================================================================

import pathlib
import sys

import numpy as np
import pytest

from mikstrobeclock.model import DcoTable
from mikstrobeclock.model.figures import LoopNotLocked
from mikstrobeclock.model.lockrates import (RuleSettings, false_flags, lock_rates, repeat_failures, slip_records,
                                            steady_record, window_failures)
from mikstrobeclock.model.noise import FrequencyNoise

CASES = pathlib.Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES))

import assumed_noise  # noqa: E402

RULE = RuleSettings(lock_window=32, lock_run=8, lock_changes=6)


def alternating(count):
    return np.arange(count) % 2


# ------------------------------------------------------------------------------
# Windows on recorded decisions
# ------------------------------------------------------------------------------

def test_alternating_decisions_pass_every_window():
    early = alternating(32 * 10 + 9)
    assert window_failures(early, np.ones_like(early), RULE) == (0, 9)


@pytest.mark.parametrize("bad_window", [2, 5])
def test_one_run_past_the_bound_fails_its_window_only(bad_window):
    early = alternating(32 * 8 + 9)
    start = 32 * bad_window + 10
    early[start:start + 9] = early[start]
    assert window_failures(early, np.ones_like(early), RULE) == (1, 7)


def test_a_run_across_a_window_end_fails_both_windows():
    # The window before holds the run's start, which must end within the bound
    early = alternating(32 * 4 + 9)
    early[60:69] = early[60]
    assert window_failures(early, np.ones_like(early), RULE) == (2, 3)


@pytest.mark.parametrize("changes, failures", [(5, 1), (6, 0)])
def test_sign_changes_against_lock_changes(changes, failures):
    # The window's first decision repeats the last one before it, so it adds no change
    window = [1]
    for _ in range(changes):
        window.append(1 - window[-1])
    window += [window[-1]] * (32 - len(window))
    tail = [1 - window[-1] ^ (n % 2) for n in range(41)]
    early = np.array(list(alternating(32)) + window + tail)
    rule = RuleSettings(lock_window=32, lock_run=40, lock_changes=6)
    assert window_failures(early, np.ones_like(early), rule) == (failures, 1)


@pytest.mark.parametrize("index, slip", [(80, 2), (81, 0)])
def test_a_slip_fails_its_window(index, slip):
    early = alternating(32 * 4 + 9)
    edges = np.array(([0, 2] * 69)[:early.size])
    edges[index] = slip
    assert window_failures(early, edges, RULE) == (1, 3)


@pytest.mark.parametrize("early, edges", [
    ([0, 1, 2] * 40, [1] * 120), ([0, 1] * 60, [1] * 119), ([0, 1] * 60, [1.5] * 120), ([0, 1] * 60, [16] * 120),
    ([], []), ([0, 1] * 10, [1] * 20),
])
def test_garbled_records_are_refused(early, edges):
    with pytest.raises(ValueError):
        window_failures(np.array(early), np.array(edges), RULE)


# ------------------------------------------------------------------------------
# False flags
# ------------------------------------------------------------------------------

def test_false_flags_count_each_window_that_passes():
    # Each flag takes a window and the decision that ends its last run
    early = alternating(33 * 5)
    assert false_flags(early, np.ones_like(early), RULE) == (5, 33 * 5 / 32)


def test_no_flag_while_the_integrator_sits_at_an_end():
    early = alternating(33 * 5)
    railed = np.zeros(early.size, dtype=bool)
    railed[::40] = True
    assert false_flags(early, np.ones_like(early), RULE, railed)[0] == 0
    # One cycle at an end holds the flag back for RAIL_HOLD cycles, so the
    # first four windows that pass raise none
    early = alternating(33 * 10)
    railed = np.zeros(early.size, dtype=bool)
    assert false_flags(early, np.ones_like(early), RULE, railed)[0] == 10
    railed[0] = True
    assert false_flags(early, np.ones_like(early), RULE, railed)[0] == 6


def test_garbled_integrator_states_are_refused():
    early = alternating(33 * 5)
    with pytest.raises(ValueError):
        false_flags(early, np.ones_like(early), RULE, np.zeros(early.size - 1))
    with pytest.raises(ValueError):
        false_flags(early, np.ones_like(early), RULE, np.full(early.size, 2))


@pytest.mark.parametrize("verdicts, counts", [
    ([True, True, False, True, False], (1, 3)), ([False, True, False, True, True], (1, 2)),
    ([True, False, False, False], (0, 1)), ([False] * 5, (0, 0)),
])
def test_repeat_failures(verdicts, counts):
    assert repeat_failures(verdicts) == counts


@pytest.mark.parametrize("period", [16, 32, 64])
def test_a_loop_slipping_with_a_period_that_divides_the_window_raises_no_flag(period):
    # Early for half of each period, one divider edge gained per period
    cycles = np.arange(32 * 40)
    early = ((cycles % period) < period // 2).astype(int)
    edges = np.where(cycles % period == period - 1, 2, 1)
    assert false_flags(early, edges, RuleSettings(lock_window=32, lock_run=period, lock_changes=6))[0] == 0


# ------------------------------------------------------------------------------
# Model records
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def table():
    return DcoTable.from_csv(CASES / "dco_table_typical.csv")


def test_steady_record_holds_two_edge_sums(table):
    early, edges = steady_record(table, assumed_noise.sources(0.5e-12), assumed_noise.edges(), 16, 1,
                                 cycles=4096, settle=1024)
    assert early.size == edges.size == 4096
    total = np.cumsum(edges.astype(int) - 1)
    assert total.max() - total.min() <= 1
    assert 0.3 < early.mean() < 0.7


def base_line_noise(scale):
    # DAC frequency noise with the base line's filter resistor a hundredth of
    # its value, typical corner, times scale
    offsets = (1e3, 1e4, 3e4, 1e5, 1e6, 1e8)
    density = (6.69e5, 8.29e4, 1.03e4, 1.05e3, 61.4, 37.5)
    dac = FrequencyNoise("dac", assumed_noise.CARRIER, offsets, tuple(scale * value for value in density))
    return [dac] + [source for source in assumed_noise.sources(0.5e-12) if source.name != "dac"]


@pytest.mark.parametrize("divide", [12, 16])
def test_steady_record_of_a_loop_that_leaves_tracking_is_a_lost_lock(table, divide):
    # Three times that noise throws the loop out of tracking, which the bench
    # reports as a lost lock rather than a failed run
    with pytest.raises(LoopNotLocked):
        steady_record(table, base_line_noise(3.0), assumed_noise.edges(), divide, 1, cycles=4096, settle=1024)
    early, _ = steady_record(table, base_line_noise(0.03), assumed_noise.edges(), divide, 1, cycles=4096,
                             settle=1024)
    assert early.size == 4096


def test_slip_records_slip_at_their_rates(table):
    records = slip_records(table, [], [], 16, 1, cycles=600, end_cycles=3000)
    assert set(records) >= {"step_16", "step_-24", "step_1024", "end1023_0.0001", "end0_0.001", "beyond"}
    for name, period in (("step_16", 16), ("step_-24", -24), ("step_64", 64)):
        early, edges, railed = records[name]
        assert not railed.any()
        gained = np.sum(edges.astype(int) - 1)
        assert gained == pytest.approx(600 / period, abs=2)
    early, edges, railed = records["end1023_0.01"]
    assert np.sum(edges.astype(int) - 1) < -2
    for name in ("end1023_1e-05", "end0_1e-05"):
        assert records[name][2].all()


def test_rates_of_a_quiet_loop(table):
    # Edge jitter alone, so the locked loop dithers about the edge
    result = lock_rates(table, [], assumed_noise.edges(), 16, 1, steady_cycles=2048, slip_cycles=800,
                        end_cycles=1500)
    assert (result["windows"], result["missed"]) == (30, 0)
    assert result["false_flags"] == 0 and not result["flagged"] and result["slip_windows"] > 40
