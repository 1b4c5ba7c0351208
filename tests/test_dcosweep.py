# ==============================================================================
# test_dcosweep.py  DCO sweep log and early stop
# ==============================================================================

import numpy
import pytest

from mikstrobeclock.dcosweep import (PERIOD_MARGIN, parse_read_ends, parse_sweep, parse_vring, period_bound,
                                     read_lines, read_neighbour)
from mikstrobeclock.simulation import SimulationError, run_ngspice

LOG = """Circuit: * DCO sweep at typical
f_0_1023 = 8.412345e+08
ta_31_0 = 2.1e-08
f_31_0 = 5.523000e+08
duty_0_1023 = 49.5
swing_0_1023 = 99.1
"""


def test_values_by_setting():
    frequency, duty, swing = parse_sweep(LOG, [(0, 1023), (31, 0)], [(0, 1023)])
    assert frequency == {(0, 1023): 8.412345e8, (31, 0): 5.523e8}
    assert duty == {(0, 1023): 49.5}
    assert swing == {(0, 1023): 99.1}


def test_missing_setting_fails():
    with pytest.raises(SimulationError):
        parse_sweep(LOG, [(0, 1023), (15, 0)])
    with pytest.raises(SimulationError):
        parse_sweep(LOG, [(31, 0)], [(31, 0)])


def test_garbled_or_negative_value_fails():
    with pytest.raises(SimulationError):
        parse_sweep(LOG.replace("5.523000e+08", "5.52x"), [(31, 0)])
    with pytest.raises(SimulationError):
        parse_sweep(LOG.replace("5.523000e+08", "-5.5e+08"), [(31, 0)])


def test_vring_levels_by_setting():
    log = LOG + "vr_0_1023           =  1.26800e+00 from=  7.00000e-09 to=  2.20000e-08\n"
    assert parse_vring(log, [(0, 1023)]) == {(0, 1023): 1.268}
    with pytest.raises(SimulationError):
        parse_vring(log, [(31, 0)])
    with pytest.raises(SimulationError):
        parse_vring(log.replace("1.26800e+00", "-1.2"), [(0, 1023)])
    with pytest.raises(SimulationError):
        parse_vring(log.replace("1.26800e+00", "1.2x"), [(0, 1023)])


# ------------------------------------------------------------------------------
# Early stop of a setting's transient
# ------------------------------------------------------------------------------
def test_neighbour_is_the_slowest_setting_already_run():
    settings = [(0, 0), (0, 1023), (1, 0), (1, 1023), (3, 0)]
    assert read_neighbour(settings, 0) is None
    assert read_neighbour(settings, 1) == ((0, 0), 0)
    assert read_neighbour(settings, 2) == ((0, 0), 1)
    assert read_neighbour(settings, 3) == ((1, 0), 0)
    assert read_neighbour(settings, 4) == ((1, 0), 2)


def test_neighbour_in_either_order():
    assert read_neighbour([(1, 1023), (1, 0), (0, 0)], 2) == ((1, 0), 0)
    assert read_neighbour([(1, 0), (1, 1023), (0, 0)], 2) == ((1, 0), 0)
    assert read_neighbour([(5, 768), (5, 256), (6, 256)], 2) == ((5, 256), 1)
    assert read_neighbour([(5, 256), (5, 768), (6, 256)], 2) == ((5, 256), 1)


def test_bound_grows_with_each_band_between():
    settings = [(0, 0), (0, 1023), (2, 0)]
    assert period_bound(settings, 0) is None
    assert period_bound(settings, 1) == "$period_0_0 * 1"
    assert period_bound(settings, 2) == "$period_0_0 * %g" % (PERIOD_MARGIN ** 2)


def clock_deck(period_ns, bound, inverted=False):
    """A 1.8 V clock of the given period, read as band 1 code 0 after a neighbour's period.

    vring follows clk0 from 1.0 to 1.2 V. The clock first rises at 0.3 ns,
    or first falls there when inverted.
    """
    half = period_ns / 2 - 0.05
    levels = "1.8 0" if inverted else "0 1.8"
    lines = ["* clock read",
             ".subckt ring clk0",
             "vclk clk0 0 pulse(%s 0.3n 50p 50p %gn %gn)" % (levels, half, period_ns),
             "vring vring 0 pulse(1.0 1.2 0.3n 50p 50p %gn %gn)" % (half, period_ns),
             ".ends",
             "xdco clk0 ring",
             "rload clk0 0 1k",
             ".control",
             "save v(clk0) v(xdco.vring)",
             "set period_0_0 = %g" % (period_ns * 1e-9)]
    lines += read_lines("1_0", 1.8, 7.0, 25.0, 25.0, 2, bound)
    lines += ["destroy all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_clock(folder, period_ns, bound, inverted=False):
    log = run_ngspice(folder, "clock", clock_deck(period_ns, bound, inverted))
    frequency = parse_sweep(log, [(1, 0)])[0][(1, 0)]
    ends, reruns = parse_read_ends(log, [(1, 0)])
    return frequency, ends[(1, 0)], reruns


def test_early_stop_reads_a_known_clock(tmp_path):
    frequency, end, reruns = read_clock(tmp_path / "early", 1.6, "$period_0_0 * 1.25")
    assert frequency == pytest.approx(625e6, rel=1e-6)
    assert end == pytest.approx(7e-9 + 4 * 2.0e-9 + 0.5e-9 + 50e-12, rel=1e-4)
    assert reruns == []

    full, end, reruns = read_clock(tmp_path / "full", 1.6, None)
    assert full == frequency
    assert end == pytest.approx(25e-9)


def test_short_bound_runs_the_setting_again(tmp_path):
    frequency, end, reruns = read_clock(tmp_path / "short", 1.6, "$period_0_0 * 0.5")
    assert frequency == pytest.approx(625e6, rel=1e-6)
    assert end == pytest.approx(25e-9)
    assert reruns == [(1, 0)]


def test_early_stop_counts_rises_only(tmp_path):
    # A 1.4 ns bound keeps the count open to 12.65 ns. The inverted clock
    # rises for the fourth time after 7 ns at 12.325 ns, the plain one at
    # 13.125 ns, where it falls for the fourth time at 12.325 ns.
    frequency, end, reruns = read_clock(tmp_path / "rises", 1.6, "$period_0_0 * 0.875", inverted=True)
    assert frequency == pytest.approx(625e6, rel=1e-6)
    assert end == pytest.approx(7e-9 + 4 * 1.4e-9 + 0.5e-9 + 50e-12, rel=1e-4)
    assert reruns == []

    frequency, end, reruns = read_clock(tmp_path / "falls", 1.6, "$period_0_0 * 0.875")
    assert frequency == pytest.approx(625e6, rel=1e-6)
    assert end == pytest.approx(25e-9)
    assert reruns == [(1, 0)]


def test_clock_too_slow_for_the_read_fails(tmp_path):
    with pytest.raises(SimulationError):
        read_clock(tmp_path / "slow", 8.0, "$period_0_0 * 1.25")


def test_read_ends_missing_or_garbled_fail():
    log = LOG + "end_0_1023 = 1.325000e-08\nrerun_31_0 = 1\nend_31_0 = 2.5e-08\n"
    ends, reruns = parse_read_ends(log, [(0, 1023), (31, 0)])
    assert ends == {(0, 1023): 1.325e-8, (31, 0): 2.5e-8}
    assert reruns == [(31, 0)]
    with pytest.raises(SimulationError):
        parse_read_ends(log, [(15, 0)])
    with pytest.raises(SimulationError):
        parse_read_ends(log.replace("1.325000e-08", "1.3x"), [(0, 1023)])
    with pytest.raises(SimulationError):
        parse_read_ends(log.replace("1.325000e-08", "0"), [(0, 1023)])


def pulse_mean(low, high, delay, edge, width, period, start, stop, points=200001):
    """Mean of an ngspice pulse source from start to stop, all in s."""
    time = numpy.linspace(start, stop, points)
    phase = numpy.mod(time - delay, period)
    level = numpy.interp(phase, [0, edge, edge + width, 2 * edge + width, period], [0, 1, 1, 0, 0])
    return low + (high - low) * numpy.trapezoid(level, time) / (stop - start)


def test_vring_mean_over_the_window_only_in_a_full_read(tmp_path):
    expected = pulse_mean(1.0, 1.2, 0.3e-9, 50e-12, 0.75e-9, 1.6e-9, 7e-9, 25e-9)
    assert abs(expected - 1.1) > 1e-3
    log = run_ngspice(tmp_path / "full", "clock", clock_deck(1.6, None))
    assert parse_vring(log, [(1, 0)])[(1, 0)] == pytest.approx(expected, abs=2e-4)

    log = run_ngspice(tmp_path / "early", "clock", clock_deck(1.6, "$period_0_0 * 1.25"))
    with pytest.raises(SimulationError):
        parse_vring(log, [(1, 0)])
