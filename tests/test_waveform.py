# ==============================================================================
# test_waveform.py  wrdata, log reader and lock plot tests
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from mikstrobeclock.plots import plot_lock_transient
from mikstrobeclock.waveform import read_figure_list, read_figures, read_wrdata

CASES = Path(__file__).resolve().parent / "cases"
NAMES = ["v(clk)", "v(clkb)"]


# ------------------------------------------------------------------------------
# wrdata layouts
# ------------------------------------------------------------------------------

def test_named_pairs():
    traces = read_wrdata(CASES / "clock_named.txt")
    assert list(traces) == NAMES
    time, clock = traces["v(clk)"]
    assert time.size == 501
    assert time[1] - time[0] == pytest.approx(10e-12, rel=1e-9, abs=0)
    assert clock[0] == 0.0 and traces["v(clkb)"].value[0] == 1.8
    assert np.allclose(clock + traces["v(clkb)"].value, 1.8)


def test_layouts_agree():
    named = read_wrdata(CASES / "clock_named.txt")
    plain = read_wrdata(CASES / "clock_plain.txt", names=NAMES)
    single = read_wrdata(CASES / "clock_single.txt")
    for name in NAMES:
        for other in (plain, single):
            assert np.array_equal(named[name].time, other[name].time)
            assert np.array_equal(named[name].value, other[name].value)


def test_default_and_given_names():
    assert list(read_wrdata(CASES / "clock_plain.txt")) == ["vector0", "vector1"]
    assert list(read_wrdata(CASES / "clock_named.txt", names=["clk", "clkb"])) == ["clk", "clkb"]
    assert list(read_wrdata(CASES / "clock_single.txt", names=["clk", "clkb"])) == ["clk", "clkb"]


def test_single_scale_without_header_needs_names(tmp_path):
    lines = (CASES / "clock_single.txt").read_text().splitlines()[1:]
    path = tmp_path / "single.txt"
    path.write_text("\n".join(lines) + "\n")
    assert list(read_wrdata(path, names=NAMES)) == NAMES
    with pytest.raises(ValueError, match="3 columns are not time and value pairs"):
        read_wrdata(path)
    with pytest.raises(ValueError, match=r"3 columns \(one time column\) do not fit 3 names"):
        read_wrdata(path, names=["a", "b", "c"])


# ------------------------------------------------------------------------------
# Bad wrdata input
# ------------------------------------------------------------------------------

def test_missing_file():
    with pytest.raises(FileNotFoundError):
        read_wrdata(CASES / "absent.txt")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("\n  \n")
    with pytest.raises(ValueError, match="empty"):
        read_wrdata(path)


def test_header_without_data(tmp_path):
    path = tmp_path / "header.txt"
    path.write_text((CASES / "clock_named.txt").read_text().splitlines()[0] + "\n")
    with pytest.raises(ValueError, match="no data"):
        read_wrdata(path)


def test_ragged_line():
    with pytest.raises(ValueError, match=r"garbled_ragged.txt:41: 3 fields where 4"):
        read_wrdata(CASES / "garbled_ragged.txt")


def test_non_numeric_field():
    with pytest.raises(ValueError, match=r"garbled_text.txt:41: non-numeric field '4.00000000x-10'"):
        read_wrdata(CASES / "garbled_text.txt")


def test_time_backwards():
    with pytest.raises(ValueError, match=r"garbled_backwards.txt:42: time runs backwards"):
        read_wrdata(CASES / "garbled_backwards.txt")


def test_non_finite_value(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text(" 0.0 1.0\n 1.0e-11 nan\n")
    with pytest.raises(ValueError, match="non-finite"):
        read_wrdata(path)


def test_wrong_column_count():
    with pytest.raises(ValueError, match=r"4 columns \(time and value pairs\) do not fit 3 names"):
        read_wrdata(CASES / "clock_plain.txt", names=["a", "b", "c"])
    with pytest.raises(ValueError, match="do not fit 1 names"):
        read_wrdata(CASES / "clock_plain.txt", names=["a"])
    with pytest.raises(ValueError, match="3 names given for 2 vectors"):
        read_wrdata(CASES / "clock_named.txt", names=["a", "b", "c"])
    with pytest.raises(ValueError, match="repeated vector name"):
        read_wrdata(CASES / "clock_named.txt", names=["a", "a"])


# ------------------------------------------------------------------------------
# Log figures
# ------------------------------------------------------------------------------

def test_figures():
    figures = read_figures(CASES / "figures.log", ["tperiod", "vmax", "period_jitter_pp_ps", "power_mw"])
    assert figures == {"tperiod": 1.25e-9, "vmax": 1.8, "period_jitter_pp_ps": 2.75, "power_mw": 12.5}


def test_figure_list_skips_text():
    names = [name for name, _ in read_figure_list(CASES / "figures.log")]
    assert names == ["tperiod", "vmax", "period_jitter_pp_ps", "power_mw"]


def test_garbled_figure():
    with pytest.raises(ValueError, match=r"figures_garbled.log:10: garbled value for power_mw"):
        read_figures(CASES / "figures_garbled.log", ["tperiod", "power_mw"])
    with pytest.raises(ValueError, match="garbled value for mode"):
        read_figures(CASES / "figures.log", ["mode"])


def test_non_finite_figure(tmp_path):
    path = tmp_path / "overflow.log"
    path.write_text("tperiod = nan\nvmax = 1e999\n")
    for name in ("tperiod", "vmax"):
        with pytest.raises(ValueError, match=f"garbled value for {name}"):
            read_figures(path, [name])


def test_missing_figure():
    with pytest.raises(ValueError, match="no value for lock_time_us"):
        read_figures(CASES / "figures.log", ["tperiod", "lock_time_us"])
    with pytest.raises(FileNotFoundError):
        read_figures(CASES / "absent.log", ["tperiod"])


def test_repeated_figure():
    assert read_figures(CASES / "figures_repeated.log", ["tperiod"]) == {"tperiod": 1.25e-9}
    with pytest.raises(ValueError, match="printed again"):
        read_figures(CASES / "figures_repeated.log", ["period_jitter_pp_ps"])
    values = [value for name, value in read_figure_list(CASES / "figures_repeated.log")
              if name == "period_jitter_pp_ps"]
    assert values == [2.75, 3.10]


# ------------------------------------------------------------------------------
# Lock transient plot
# ------------------------------------------------------------------------------

def lock_run(cycles=400):
    time = np.arange(cycles) * 20e-9
    settle = np.exp(-np.arange(cycles) / 60)
    code = np.round(512 + 40 * settle * np.cos(np.arange(cycles) / 9))
    integrator = 512 + 38 * settle * np.cos(np.arange(cycles) / 9)
    phase_error = 0.5e-9 * settle * np.cos(np.arange(cycles) / 9 + 0.4)
    decisions = (phase_error > 0).astype(float)
    return time, code, integrator, phase_error, decisions


def png_size(path):
    data = Path(path).read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")


def test_plot_writes_png(tmp_path):
    time, code, integrator, phase_error, decisions = lock_run()
    path = plot_lock_transient(tmp_path / "lock.png", time, code, integrator=integrator,
                               decisions=decisions, phase_error=phase_error,
                               model_phase_error=phase_error * 1.1,
                               gear_shifts=[2e-6, 2.32e-6, 2.64e-6], lock_time=5.2e-6)
    assert png_size(path) == (900, 600)

    cycles = plot_lock_transient(tmp_path / "cycles.png", np.arange(time.size), code,
                                 unit="cycles", decisions=decisions * 2 - 1)
    assert png_size(cycles) == (900, 600)


def test_plot_rejects_bad_input(tmp_path):
    time, code, _, phase_error, _ = lock_run()
    with pytest.raises(ValueError, match="code must hold"):
        plot_lock_transient(tmp_path / "a.png", time, code[:-1])
    bad = phase_error.copy()
    bad[7] = np.nan
    with pytest.raises(ValueError, match="phase error"):
        plot_lock_transient(tmp_path / "b.png", time, code, phase_error=bad)
    with pytest.raises(ValueError, match="unit"):
        plot_lock_transient(tmp_path / "c.png", time, code, unit="ns")
    with pytest.raises(ValueError, match="time must not decrease"):
        plot_lock_transient(tmp_path / "d.png", time[::-1], code)
    with pytest.raises(ValueError, match="model phase error"):
        plot_lock_transient(tmp_path / "e.png", time, code, model_phase_error=phase_error)
    with pytest.raises(ValueError, match="model phase error"):
        plot_lock_transient(tmp_path / "f.png", time, code, phase_error=phase_error,
                            model_phase_error=phase_error[:-1])
    assert not list(tmp_path.iterdir())


def test_tuning_plot_writes_png(tmp_path):
    from mikstrobeclock.plots import plot_tuning

    table = {}
    for band in range(4):
        table[(band, 0)] = 700e6 * 0.95 ** band
        table[(band, 1023)] = 790e6 * 0.95 ** band
    path = plot_tuning(tmp_path / "tuning.png", table)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    with pytest.raises(ValueError):
        plot_tuning(tmp_path / "bad.png", {(0, 0): 700e6})
    with pytest.raises(ValueError):
        plot_tuning(tmp_path / "empty.png", {})


def two_run_data():
    _, code, integrator, phase_error, _ = lock_run(200)
    settling = dict(cycles=np.arange(200), code=code, integrator=integrator, lock_cycle=157)
    step = dict(transistor=phase_error[:24], model=phase_error[:24] * 0.9, balance=47e-12, error_pct=3.1)
    return settling, step


def test_two_run_plot_writes_png(tmp_path):
    from mikstrobeclock.plots import plot_two_run

    settling, step = two_run_data()
    assert png_size(plot_two_run(tmp_path / "two.png", settling=settling, step=step, corner="typical")) == (1200, 500)
    unlocked = dict(settling, lock_cycle=None)
    assert png_size(plot_two_run(tmp_path / "open.png", settling=unlocked, step=step, corner="slow")) == (1200, 500)
    captured = dict(step, first_change=12, bang_bang=10, release=13)
    path = plot_two_run(tmp_path / "capture.png", settling=dict(settling, release_cycle=14), step=captured,
                        corner="typical", title="abc1234: benches/loop.py --form two-run at typical")
    assert png_size(path) == (1200, 500)


def test_two_run_plot_rejects_bad_input(tmp_path):
    from mikstrobeclock.plots import plot_two_run

    settling, step = two_run_data()
    with pytest.raises(ValueError, match="model phase error"):
        plot_two_run(tmp_path / "a.png", settling=settling, step=dict(step, model=step["model"][:-1]), corner="x")
    with pytest.raises(ValueError, match="settling code"):
        plot_two_run(tmp_path / "b.png", settling=dict(settling, code=settling["code"][:-1]), step=step, corner="x")
    with pytest.raises(ValueError, match="settling cycles"):
        plot_two_run(tmp_path / "c.png", settling=dict(settling, cycles=None), step=step, corner="x")
    with pytest.raises(ValueError, match="balance"):
        plot_two_run(tmp_path / "d.png", settling=settling, step=dict(step, balance=np.nan), corner="x")
    with pytest.raises(ValueError, match="first change"):
        plot_two_run(tmp_path / "e.png", settling=settling, step=dict(step, first_change=24), corner="x")
    with pytest.raises(ValueError, match="bang-bang"):
        plot_two_run(tmp_path / "f.png", settling=settling, step=dict(step, first_change=12, bang_bang=12),
                     corner="x")
    assert not list(tmp_path.iterdir())
