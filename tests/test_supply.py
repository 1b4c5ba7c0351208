# ==============================================================================
# test_supply.py  DCO supply figures: setting, reads and arithmetic
# ==============================================================================

from pathlib import Path

import pytest

from mikstrobeclock.simulation import SimulationError, run_ngspice
from mikstrobeclock.supply import (RUNS, supply_deck, figures, parse_run, ppm_per_mv, setting_for, step_source,
                                   window_frequency, window_lines)

CASES = Path(__file__).resolve().parent / "cases"


def reads(name):
    return parse_run((CASES / ("supply_%s.log" % name)).read_text())


def all_runs():
    return {run: reads(run) for run in RUNS}


# ------------------------------------------------------------------------------
# Setting
# ------------------------------------------------------------------------------
def test_setting_interpolates_within_the_band():
    frequency = {(4, 0): 700e6, (4, 1023): 900e6}
    assert setting_for(frequency, 750e6) == (4, 256)
    assert setting_for(frequency, 850e6) == (4, 767)
    assert setting_for(frequency, 700e6) == (4, 0)
    assert setting_for(frequency, 900e6) == (4, 1023)


def test_setting_picks_the_band_nearer_its_middle_in_both_orders():
    upper = {(2, 0): 780e6, (2, 1023): 880e6}
    lower = {(3, 0): 740e6, (3, 1023): 840e6}
    assert setting_for({**upper, **lower}, 800e6) == (3, 614)
    assert setting_for({**lower, **upper}, 800e6) == (3, 614)
    assert setting_for({**upper, **lower}, 820e6) == (2, 409)
    assert setting_for({**lower, **upper}, 820e6) == (2, 409)


def test_target_outside_every_band_fails():
    frequency = {(0, 0): 850e6, (0, 1023): 990e6, (1, 0): 700e6, (1, 1023): 800e6}
    with pytest.raises(SimulationError):
        setting_for(frequency, 820e6)
    with pytest.raises(SimulationError):
        setting_for(frequency, 1000e6)


def test_band_lacking_an_end_or_falling_fails():
    with pytest.raises(SimulationError):
        setting_for({(0, 0): 700e6, (1, 0): 750e6, (1, 1023): 850e6}, 800e6)
    with pytest.raises(SimulationError):
        setting_for({(0, 0): 900e6, (0, 1023): 700e6}, 800e6)


# ------------------------------------------------------------------------------
# Reads and figures
# ------------------------------------------------------------------------------
def test_known_answers():
    result = figures(all_runs())
    assert result.fast_ppm_per_mv == pytest.approx(85.0, abs=1e-4)
    assert result.settled_ppm_per_mv == pytest.approx(250.0, abs=1e-4)
    assert result.vddd_delay_ps_per_mv == pytest.approx(-0.2, abs=1e-6)
    assert result.frequency_hz == pytest.approx(800e6, rel=1e-9)


def test_window_frequency_and_sign():
    flat, vddd = reads("flat"), reads("vddd_step")
    assert window_frequency(flat, "post") == pytest.approx(800e6, rel=1e-9)
    assert window_frequency(flat, "pre") == pytest.approx(800e6, rel=1e-9)
    assert ppm_per_mv(vddd, flat, "post") == pytest.approx(-25.0, abs=1e-4)
    assert ppm_per_mv(vddd, flat, "pre") == 0


def test_swapped_reference_reverses_the_sign():
    flat, step = reads("flat"), reads("vdda_step")
    assert ppm_per_mv(step, flat, "post") == pytest.approx(85.0, abs=1e-4)
    assert ppm_per_mv(flat, step, "post") == pytest.approx(1e5 * (1 / 1.00085 - 1), abs=1e-4)


def test_step_run_differing_before_the_step_fails():
    runs = all_runs()
    runs["vdda_step"] = reads("vdda_step_early")
    with pytest.raises(SimulationError, match="before the step"):
        figures(runs)


def test_missing_run_fails():
    runs = all_runs()
    del runs["vdda_high"]
    with pytest.raises(SimulationError):
        figures(runs)


@pytest.mark.parametrize("case", ["flat_missing", "flat_garbled", "flat_fractional"])
def test_missing_or_garbled_read_fails(case):
    with pytest.raises(SimulationError):
        reads(case)


def test_empty_log_fails():
    with pytest.raises(SimulationError):
        parse_run("")


# ------------------------------------------------------------------------------
# Deck parts
# ------------------------------------------------------------------------------
def test_step_source_levels():
    assert step_source("vdda", "vdda", 1.8, 0.0) == "vdda vdda 0 pwl(0 1.8 40n 1.8 41n 1.8)"
    assert step_source("vdda", "vdda", 1.8, 0.01) == "vdda vdda 0 pwl(0 1.8 40n 1.8 41n 1.81)"
    assert step_source("vdda", "vdda", 1.8, -0.01) == "vdda vdda 0 pwl(0 1.8 40n 1.8 41n 1.79)"


def test_every_run_writes_both_supplies_alike():
    corner = type("Corner", (), {"vdd": 1.8, "name": "typical", "header": "header.spice"})()
    for run in RUNS:
        deck = supply_deck(corner, "* cells", 3, 402, run)
        sources = [line for line in deck.splitlines() if line.startswith(("vdda ", "vddd "))]
        assert len(sources) == 2 and all(" pwl(0 " in line for line in sources)


def clock_deck(period_ns, delay_ps):
    """clk0 at the given period, delay_ps after the rise of a 0 to 1.2 V p0 with 30 % duty."""
    period = period_ns * 1e-9
    delay = delay_ps * 1e-12
    lines = ["* window read",
             ".subckt ring clk0",
             "vp0 p0 0 pulse(0 1.2 0.2n 40p 40p %g %g)" % (0.3 * period, period),
             "rp0 p0 0 1k",
             ".ends",
             "xdco clk0 ring",
             "vclk clk0 0 pulse(0 1.8 %g 60p 60p %g %g)" % (0.2e-9 + delay + 10e-12, 0.5 * period, period),
             ".control",
             "save v(clk0) v(xdco.p0)",
             "tran 10p 141n 0 10p"]
    lines += window_lines("pre", 10.0, 38.0, 0.9)
    lines += window_lines("post", 60.0, 140.0, 0.9)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_window_reads_of_a_known_clock(tmp_path):
    # p0 crosses 0.6 V 20 ps after its pulse starts and clk0 crosses 0.9 V
    # 30 ps after its own, which starts 10 ps later, so 20 ps add to the delay.
    result = parse_run(run_ngspice(tmp_path / "a", "clock", clock_deck(1.25, 150)))
    assert window_frequency(result, "pre") == pytest.approx(800e6, rel=1e-8)
    assert window_frequency(result, "post") == pytest.approx(800e6, rel=1e-8)
    assert result[("post", "delay")] == pytest.approx(170e-12, abs=0.002e-12)

    other = parse_run(run_ngspice(tmp_path / "b", "clock", clock_deck(1.24, 250)))
    assert window_frequency(other, "post") == pytest.approx(1 / 1.24e-9, rel=1e-8)
    assert other[("post", "delay")] == pytest.approx(270e-12, abs=0.002e-12)
    assert ppm_per_mv(other, result, "post") == pytest.approx(1e5 * (1.25 / 1.24 - 1), abs=0.001)


def test_window_without_rises_fails(tmp_path):
    deck = clock_deck(1.25, 150).replace("vclk clk0 0 pulse(0 1.8", "vclk clk0 0 pulse(0 0.5")
    with pytest.raises(SimulationError):
        run_ngspice(tmp_path, "flat", deck)
