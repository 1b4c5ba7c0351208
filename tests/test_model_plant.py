# ==============================================================================
# test_model_plant.py  DCO, divider edges and detector decisions
# ==============================================================================

import math

import pytest

from mikstrobeclock.model import DcoTable, Plant

PERIOD = 20e-9


def flat(frequency, bands=32):
    """Table whose every band runs at frequency at code 512, 100 kHz per LSB."""
    return DcoTable({band: [(0, frequency - 512 * 1e5), (1023, frequency + 511 * 1e5)]
                     for band in range(bands)})


def collect(plant, durations):
    """Every edge over consecutive advances, in absolute time."""
    edges, start = [], 0.0
    for duration in durations:
        edges += [(start + time, level) for time, level in plant.advance(duration)]
        start += duration
    return edges


# ------------------------------------------------------------------------------
# Divider edges
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("divide, frequency", [(14, 812.3e6), (16, 800e6), (12, 605.7e6)])
def test_edges_at_constant_frequency(divide, frequency):
    plant = Plant(flat(frequency), divide, PERIOD)
    edges = collect(plant, [7e-9, 20e-9, 13e-9, 20e-9])
    half_period = divide / (2 * frequency)
    count = math.ceil(60e-9 / half_period)
    assert [level for _, level in edges] == [1 - k % 2 for k in range(count)]
    for k, (time, _) in enumerate(edges):
        assert time == pytest.approx(k * half_period, rel=1e-12, abs=1e-20)


def test_edges_from_a_given_phase():
    plant = Plant(flat(800e6), 16, PERIOD, phase=0.3)
    edges = plant.advance(40e-9)
    cycle = 16 / 800e6
    assert [level for _, level in edges] == [0, 1, 0, 1]
    assert [time for time, _ in edges] == pytest.approx([0.2 * cycle, 0.7 * cycle, 1.2 * cycle, 1.7 * cycle],
                                                         rel=1e-12)
    assert plant.phase == pytest.approx(0.3, abs=1e-9)
    assert plant.now == pytest.approx(40e-9)


def test_edge_at_the_interval_start_is_reported_once():
    plant = Plant(flat(800e6), 16, PERIOD)
    first, second = plant.advance(PERIOD), plant.advance(PERIOD)
    assert [level for _, level in first] == [1, 0]
    assert [level for _, level in second] == [1, 0]
    assert first[0][0] == 0.0 and second[0][0] == pytest.approx(0.0, abs=1e-20)


def test_new_setting_changes_the_edge_spacing():
    plant = Plant(flat(800e6), 16, PERIOD)
    plant.advance(10e-9)
    plant.set_setting(16, 612)
    edges = plant.advance(30e-9)
    cycle = 16 / (800e6 + 100 * 1e5)
    assert [level for _, level in edges] == [0, 1, 0, 1]
    assert [time for time, _ in edges] == pytest.approx([0, 0.5 * cycle, cycle, 1.5 * cycle],
                                                         rel=1e-12, abs=1e-20)


@pytest.mark.parametrize("lag", [2e-9, 15e-9])
def test_lag_follows_a_first_order_step(lag):
    start, end = 800e6, 800e6 + 200 * 1e5
    plant = Plant(flat(800e6), 16, PERIOD, lag=lag)
    plant.set_setting(16, 712)
    edges = plant.advance(60e-9)

    def cycles(time):
        return (end * time + (start - end) * lag * (1 - math.exp(-time / lag))) / 16

    assert [level for _, level in edges] == [1 - k % 2 for k in range(len(edges))]
    for k, (time, _) in enumerate(edges):
        assert cycles(time) == pytest.approx(k / 2, abs=1e-10)
    assert len(edges) == math.ceil(2 * cycles(60e-9))
    assert plant.frequency == pytest.approx(end + (start - end) * math.exp(-60e-9 / lag), rel=1e-12)


def test_short_lag_matches_no_lag():
    instant = Plant(flat(800e6), 16, PERIOD)
    lagged = Plant(flat(800e6), 16, PERIOD, lag=1e-15)
    for plant in (instant, lagged):
        plant.set_setting(16, 900)
    assert [time for time, _ in lagged.advance(40e-9)] == pytest.approx(
        [time for time, _ in instant.advance(40e-9)], abs=1e-16)


# ------------------------------------------------------------------------------
# Detector
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ratio, early", [(1.001, 1), (0.999, 0)])
def test_fast_divider_is_early(ratio, early):
    frequency = 16 * 50e6 * ratio
    plant = Plant(flat(frequency), 16, PERIOD)
    plant.advance(PERIOD)
    assert plant.decide() == early

    # A fast divider has risen before the reference edge
    expected = -16 / frequency * (ratio - 1) if early else 16 / frequency * (1 - ratio)
    assert plant.phase_error() == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("phase, early, cycles", [(0.01, 1, -0.01), (0.49, 1, -0.49),
                                                 (0.51, 0, 0.49), (0.99, 0, 0.01)])
def test_decision_and_nearest_edge_from_phase(phase, early, cycles):
    plant = Plant(flat(800e6), 16, PERIOD, phase=phase)
    assert plant.decide() == early
    assert plant.phase_error() == pytest.approx(cycles * 16 / 800e6, rel=1e-9)


def test_jitter_is_seeded():
    def decisions(seed):
        plant = Plant(flat(800e6), 16, PERIOD, jitter=4e-12, seed=seed)
        return [plant.decide() for _ in range(200)]

    assert decisions(3) == decisions(3)
    assert decisions(3) != decisions(4)
    assert 0 < sum(decisions(3)) < 200


@pytest.mark.parametrize("late, share", [(1.0, 0.1587), (-1.0, 0.8413), (0.0, 0.5)])
def test_jitter_sets_the_share_of_early_decisions(late, share):
    # The divider is late by late * sigma, so the decision is early only when the
    # sample lands past its rising edge.
    sigma = 4e-12
    phase = 1 - late * sigma * 800e6 / 16 if late > 0 else -late * sigma * 800e6 / 16
    plant = Plant(flat(800e6), 16, PERIOD, jitter=sigma, seed=11, phase=phase)
    decisions = [plant.decide() for _ in range(8000)]
    assert sum(decisions) / len(decisions) == pytest.approx(share, abs=0.015)


def test_table_step_in_place():
    plant = Plant(flat(800e6), 16, PERIOD)
    plant.table = plant.table.stepped(1.003)
    assert plant.frequency == pytest.approx(1.003 * 800e6, rel=1e-12)
    plant.step_frequency(1.003)
    assert plant.frequency == pytest.approx(1.003 ** 2 * 800e6, rel=1e-12)
    plant.scale_gain(1.5)
    plant.set_setting(16, 612)
    assert plant.frequency == pytest.approx(1.003 ** 2 * (800e6 + 1.5 * 100 * 1e5), rel=1e-12)


def test_bad_settings_fail():
    plant = Plant(flat(800e6), 16, PERIOD)
    for band, code in [(32, 512), (16, 1024), (16, -0.5)]:
        with pytest.raises(ValueError):
            plant.set_setting(band, code)
    with pytest.raises(ValueError):
        plant.advance(-1e-9)
    with pytest.raises(ValueError):
        Plant(flat(800e6), 16, PERIOD, code=2000)
    with pytest.raises(ValueError):
        Plant(flat(800e6), 16, PERIOD, jitter=-1e-12)


@pytest.mark.parametrize("error, balance, early", [(30e-12, 0.0, 1), (30e-12, 47e-12, 0), (60e-12, 47e-12, 1),
                                                   (-30e-12, -47e-12, 1), (-60e-12, -47e-12, 0)])
def test_balance_moves_the_decision_point(error, balance, early):
    # The divider rose error before the reference edge, and the decision
    # changes side where the error crosses the balance point.
    phase = (error * 800e6 / 16) % 1.0
    plant = Plant(flat(800e6), 16, PERIOD, phase=phase, balance=balance)
    assert plant.decide() == early
    assert -plant.phase_error() == pytest.approx(error, rel=1e-9)


def test_bad_balance_fails():
    with pytest.raises(ValueError):
        Plant(flat(800e6), 16, PERIOD, balance=float("nan"))
