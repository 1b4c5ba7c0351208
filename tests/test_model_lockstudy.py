# ==============================================================================
# test_model_lockstudy.py  Counting in the lock rule's long model runs
# ==============================================================================

import numpy as np
import pytest

from mikstrobeclock.model import figures
from mikstrobeclock.model.lockstudy import SlipCounter, run_lengths, start_times

NOISE = {"tables": None, "sources": [], "edges": []}


@pytest.mark.parametrize("early, runs", [
    ([0, 0, 1, 1, 1, 0], [2, 3, 1]), ([1, 0, 0, 0, 0, 1, 1], [1, 4, 2]), ([1] * 7, [7]), ([0, 1] * 3, [1] * 6),
])
def test_run_lengths(early, runs):
    assert list(run_lengths(early)) == runs


@pytest.mark.parametrize("early", [[], [0, 2, 1], [[0, 1], [1, 0]]])
def test_garbled_decisions_are_refused(early):
    with pytest.raises(ValueError):
        run_lengths(early)


@pytest.mark.parametrize("counts, slips", [
    ([1] * 50, 0), ([0, 2] * 50, 0), ([2, 0] * 50, 0), ([1] * 10 + [2] + [1] * 10, 0),
    ([1] * 10 + [2] + [1] * 10 + [2], 1), ([1] * 10 + [0] + [1] * 10 + [0], 1),
    ([2] * 10, 5), ([0] * 10, 5), ([0, 2] * 5 + [2] + [2, 0] * 5 + [2], 1),
])
def test_slips_need_a_third_value_of_the_edge_sum(counts, slips):
    counter = SlipCounter()
    for count in counts:
        counter.add(count)
    assert counter.slips == slips


@pytest.mark.parametrize("count", [-1, 16, 1.5, np.nan])
def test_garbled_edge_counts_are_refused(count):
    with pytest.raises(ValueError):
        SlipCounter().add(count)


# ------------------------------------------------------------------------------
# Lock starts
# ------------------------------------------------------------------------------

def answering(monkeypatch, values):
    answers, seen = iter(values), []

    def lock_cycles(table, sources, edges, divide, seed, late, bound, hold, ki_taper):
        seen.append((divide, seed, late, ki_taper))
        return next(answers)

    monkeypatch.setattr(figures, "lock_cycles", lock_cycles)
    return seen


@pytest.mark.parametrize("values", [[(300, True), (500, True)], [(500, True), (300, True)]])
def test_start_times_take_the_worst(monkeypatch, values):
    seen = answering(monkeypatch, values)
    result = start_times(NOISE, ki_taper=2, first_seed=40, seeds=1, rates=(14,))
    assert (result["worst"], result["failures"], result["starts"]) == (500, 0, 2)
    assert result["worst_us"] == pytest.approx(10.0, rel=1e-9, abs=0)
    assert result["median"] == pytest.approx(400, abs=1e-9)
    assert seen == [(14, 40, False, 2), (14, 41, True, 2)]


@pytest.mark.parametrize("values", [[(300, True), (None, False)], [(250, False), (300, True)]])
def test_a_failed_start_leaves_no_worst(monkeypatch, values):
    answering(monkeypatch, values)
    result = start_times(NOISE, seeds=1, rates=(16,))
    assert result["worst"] is None and result["worst_us"] is None and result["failures"] == 1


def test_starts_that_never_lock_are_refused(monkeypatch):
    answering(monkeypatch, [(None, False), (None, False)])
    with pytest.raises(ValueError):
        start_times(NOISE, seeds=1, rates=(16,))
