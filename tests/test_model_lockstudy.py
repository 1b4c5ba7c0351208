# ==============================================================================
# test_model_lockstudy.py  Counting in the lock rule's long model runs
# ==============================================================================

import numpy as np
import pytest

from mikstrobeclock.model.lockstudy import SlipCounter, run_lengths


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
