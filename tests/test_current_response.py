# ==============================================================================
# test_current_response.py  DAC current step response: grid, reads and figures
# ==============================================================================

import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from mikstrobeclock.simulation import SimulationError
from mikstrobeclock.supply import (FAST_POINTS, RESPONSE_STOP_S, fast_grid, parse_response, parse_settled,
                                   response_deck, response_from_reads, response_grid)

CASES = Path(__file__).resolve().parent / "cases"
GRID = response_grid()


def run(name):
    return parse_response((CASES / ("response_%s.log" % name)).read_text(), len(GRID))


def settled(name):
    return parse_settled((CASES / ("response_settled_%s.log" % name)).read_text())


def response(name, flat="flat"):
    return response_from_reads(GRID, run(name), run(flat), settled(name))


# ------------------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------------------
def test_grid_is_log_spaced_from_10_ns_past_five_slow_time_constants():
    assert GRID[0] == pytest.approx(10e-9)
    assert GRID[-1] == pytest.approx(RESPONSE_STOP_S)
    assert RESPONSE_STOP_S >= 5 * 1.6e-3
    ratios = [high / low for low, high in zip(GRID, GRID[1:])]
    assert max(ratios) == pytest.approx(min(ratios), rel=1e-9)
    assert 10 ** 0.09 < ratios[0] <= 10 ** 0.1


def test_fast_grid_spans_20_to_100_ns_evenly():
    times = fast_grid()
    assert len(times) == FAST_POINTS
    assert times[0] == pytest.approx(20e-9)
    assert times[-1] == pytest.approx(100e-9)
    assert times[1] - times[0] == pytest.approx(times[-1] - times[-2])


# ------------------------------------------------------------------------------
# Figures from generated logs
# ------------------------------------------------------------------------------
def test_first_order_response_known_answers():
    result = response("first_order")
    assert result.settled_ppm_per_mv == pytest.approx(400.0, abs=1e-3)
    for time, value in zip(result.time_s, result.ppm_per_mv):
        assert value == pytest.approx(100 + 300 * (1 - math.exp(-time / 1e-6)), abs=1e-3)
    assert result.ppm_per_mv[0] == pytest.approx(102.985, abs=1e-2)
    assert result.end_share == pytest.approx(0.0, abs=1e-6)
    assert result.floor_share == 0
    assert result.current_a == pytest.approx(1e-3)


def test_fast_figure_is_the_time_average_over_20_to_100_ns():
    # 100 + 300 (1 - exp(-t / 1 us)) averaged over 20 to 100 ns
    exact = 100 + 300 * (1 - (math.exp(-0.02) - math.exp(-0.1)) / 0.08)
    assert response("first_order").fast_ppm_per_mv == pytest.approx(exact, abs=2e-3)


def test_two_pole_response_known_answers():
    result = response("two_pole")
    assert result.settled_ppm_per_mv == pytest.approx(300.0, abs=1e-3)
    at = dict(zip(result.time_s, result.ppm_per_mv))
    for time, value in at.items():
        expected = 50 + 150 * (1 - math.exp(-time / 2e-6)) + 100 * (1 - math.exp(-time / 500e-6))
        assert value == pytest.approx(expected, abs=1e-3)
    assert result.end_share == pytest.approx(-100 * math.exp(-16) / 300, abs=1e-6)


def test_falling_response_keeps_its_sign():
    rising, falling = response("first_order"), response("falling")
    assert falling.settled_ppm_per_mv == pytest.approx(-400.0, abs=1e-3)
    assert falling.fast_ppm_per_mv == pytest.approx(-rising.fast_ppm_per_mv, abs=1e-3)
    for up, down in zip(rising.ppm_per_mv, falling.ppm_per_mv):
        assert down == pytest.approx(-up, abs=1e-3)


def test_swapped_runs_fail_because_the_reference_moves():
    with pytest.raises(SimulationError, match="flat run moves"):
        response_from_reads(GRID, run("flat"), run("first_order"), settled("first_order"))


# ------------------------------------------------------------------------------
# Faults
# ------------------------------------------------------------------------------
def test_flat_run_that_drifts_fails():
    with pytest.raises(SimulationError, match="flat run moves"):
        response("first_order", flat="flat_drifting")


def test_runs_differing_before_the_step_fail():
    with pytest.raises(SimulationError, match="before the step"):
        response_from_reads(GRID, run("first_order_early"), run("flat"), settled("first_order"))


def test_transient_away_from_the_operating_point_fails():
    low, high = settled("first_order")
    with pytest.raises(SimulationError, match="operating point"):
        response_from_reads(GRID, run("first_order"), run("flat"), (low * 1.001, high * 1.001))


def test_supply_that_moves_nothing_fails():
    with pytest.raises(SimulationError):
        response_from_reads(GRID, run("flat"), run("flat"), (1e-3, 1e-3))


@pytest.mark.parametrize("case", ["first_order_missing", "first_order_garbled", "first_order_negative"])
def test_missing_garbled_or_negative_read_fails(case):
    with pytest.raises(SimulationError):
        run(case)


def test_garbled_settled_read_fails():
    with pytest.raises(SimulationError):
        settled("garbled")


def test_short_read_list_fails():
    stepped = run("first_order")
    with pytest.raises(SimulationError):
        response_from_reads(GRID, (stepped[0], stepped[1], stepped[2][:-1]), run("flat"), settled("first_order"))


def test_empty_log_fails():
    with pytest.raises(SimulationError):
        parse_response("", len(GRID))
    with pytest.raises(SimulationError):
        parse_settled("")


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def deck(stepped):
    corner = SimpleNamespace(name="typical", vdd=1.8, header=Path("/nonexistent/header.spice"))
    return response_deck(corner, "* cells", 1.25, 390, stepped)


def test_deck_steps_the_supply_only_when_asked():
    assert "vdd vdd 0 pwl(0 1.8 40n 1.8 41n 1.81)" in deck(True).splitlines()
    assert "vdd vdd 0 pwl(0 1.8 40n 1.8 41n 1.8)" in deck(False).splitlines()
    assert "vring vring 0 dc 1.25 ac 1" in deck(True).splitlines()
    assert "vcode code 0 390" in deck(True).splitlines()


def test_deck_reads_every_grid_point_after_the_step():
    lines = deck(True).splitlines()
    reads = [line for line in lines if line.startswith("meas tran response_") and " at=" in line]
    assert len(reads) == len(GRID)
    assert float(reads[0].split("at=")[1]) == pytest.approx(50e-9, rel=1e-5)
    assert float(reads[-1].split("at=")[1]) == pytest.approx(40e-9 + RESPONSE_STOP_S, rel=1e-5)


# ------------------------------------------------------------------------------
# Known circuit
# ------------------------------------------------------------------------------
def stand_in_library():
    """Bias and DAC stand-ins: a resistor from vdd into vring and a current that follows vdd through 1 ms."""
    from mikstrobeclock.dcosweep import port_list

    _, unary, binary = port_list()
    return "\n".join([".subckt bias en vbp vdd vss",
                      "rbias vbp vss 1meg",
                      ".ends",
                      ".subckt dac %s %s vbp vring ready vdd vss" % (unary, binary),
                      "rfast vdd vring 1k",
                      "rfilter vdd filtered 1meg",
                      "cfilter filtered vss 1n",
                      "gslow vss vring filtered vss 1m",
                      "rready ready vss 1meg",
                      ".ends"])


def test_known_circuit_gives_its_response(tmp_path):
    from mikstrobeclock.supply import measure_current_response

    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    corner = SimpleNamespace(name="typical", vdd=1.8, header=header)
    result = measure_current_response(corner, stand_in_library(), 1.25, 390, tmp_path / "run")

    # 0.55 mA through 1 kohm and 1.8 mA that follows vdda with a pole of 1 ms
    fast = 1e5 * 0.01e-3 / 2.35e-3
    assert result.current_a == pytest.approx(2.35e-3, rel=1e-6)
    assert result.settled_ppm_per_mv == pytest.approx(2 * fast, rel=1e-4)
    assert result.fast_ppm_per_mv == pytest.approx(fast, rel=2e-3)
    for time, value in zip(result.time_s, result.ppm_per_mv):
        assert value == pytest.approx(fast * (2 - math.exp(-time / 1e-3)), rel=5e-3)
    assert abs(result.end_share) < 1e-3
