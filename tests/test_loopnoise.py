# ==============================================================================
# test_loopnoise.py  DAC, current noise and edge noise conversions and readers
# ==============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from mikstrobeclock import loopnoise
from mikstrobeclock.dcosweep import switch_levels
from mikstrobeclock.simulation import SimulationError

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8


# ------------------------------------------------------------------------------
# Current noise to frequency noise
# ------------------------------------------------------------------------------
def test_frequency_noise_is_df_di_squared_times_current_noise():
    # 100 kHz per 0.25 uA is 4e11 Hz/A, so 1e-20 A^2/Hz becomes 1600 Hz^2/Hz
    noise = loopnoise.frequency_noise("dac", 800e6, (1e3, 1e6), (1e-20, 1e-20), 100e3, 0.25e-6)
    assert noise.at([1e3, 1e6]) == pytest.approx([1600.0, 1600.0], rel=1e-12)
    doubled = loopnoise.frequency_noise("dac", 800e6, (1e3, 1e6), (1e-20, 1e-20), 200e3, 0.25e-6)
    assert doubled.at(1e3)[0] == pytest.approx(6400.0, rel=1e-12)
    halved = loopnoise.frequency_noise("dac", 800e6, (1e3, 1e6), (1e-20, 1e-20), 100e3, 0.5e-6)
    assert halved.at(1e3)[0] == pytest.approx(400.0, rel=1e-12)


@pytest.mark.parametrize("gain, step", [(-100e3, 0.25e-6), (100e3, -0.25e-6), (0.0, 0.25e-6), (100e3, math.nan)])
def test_frequency_noise_refuses_a_swapped_sign_or_no_gain(gain, step):
    with pytest.raises(ValueError):
        loopnoise.frequency_noise("dac", 800e6, (1e3, 1e6), (1e-20, 1e-20), gain, step)


def test_step_from_sweep_is_the_slope_and_must_rise():
    codes = np.arange(548, 581)
    current = 1.2e-3 + 0.25e-6 * codes
    assert loopnoise.step_from_sweep(codes, current, 548, 580) == pytest.approx(0.25e-6, rel=1e-9)
    with pytest.raises(SimulationError):
        loopnoise.step_from_sweep(codes, current[::-1], 548, 580)
    with pytest.raises(SimulationError):
        loopnoise.step_from_sweep(codes[:-1], current[:-1], 548, 580)


# ------------------------------------------------------------------------------
# DAC transfer
# ------------------------------------------------------------------------------
def decoded(expression, code):
    text = expression.replace("v(code)", repr(float(code)))
    return eval(text, {"floor": math.floor, "u": lambda x: 1.0 if x > 0 else 0.0})


def test_decoder_matches_switch_levels_at_every_code():
    lines = loopnoise.decoder_lines(VDD)[1:]
    assert len(lines) == 36
    for code in range(1024):
        unary, binary = switch_levels(code)
        levels = [decoded(line.split("v = ", 1)[1], code) for line in lines]
        assert levels == pytest.approx([VDD * bit for bit in unary + binary]), code


def transfer_columns():
    codes = np.arange(1024, dtype=float)
    columns = {"current": 1.2e-3 + 0.25e-6 * codes}
    for name in loopnoise.line_vectors():
        columns[name] = np.zeros(1024)
    for code in range(1024):
        unary, binary = switch_levels(code)
        for name, bit in zip(loopnoise.line_vectors(), unary + binary):
            columns[name][code] = VDD * bit
    return codes, columns


def test_transfer_from_table():
    codes, columns = transfer_columns()
    current = loopnoise.transfer_from_table(codes, columns, VDD)
    assert current.shape == (1024,)
    assert current[564] == pytest.approx(1.2e-3 + 564 * 0.25e-6)


def test_transfer_fails_on_a_wrong_line_a_missing_code_or_no_current():
    codes, columns = transfer_columns()
    columns["v(b0)"][7] = 0.0
    with pytest.raises(SimulationError):
        loopnoise.transfer_from_table(codes, columns, VDD)
    codes, columns = transfer_columns()
    with pytest.raises(SimulationError):
        loopnoise.transfer_from_table(codes[:-1], {k: v[:-1] for k, v in columns.items()}, VDD)
    codes, columns = transfer_columns()
    columns["current"][100] = -1e-6
    with pytest.raises(SimulationError):
        loopnoise.transfer_from_table(codes, columns, VDD)


class FakeCorner:
    name = "typical"
    header = Path("/nowhere/header.spice")
    vdd = VDD


def test_transfer_deck_sweeps_every_code_with_ready_bridged_to_logic():
    deck = loopnoise.transfer_deck(FakeCorner(), "* cells", 1.22).splitlines()
    assert "dc vcode 0 1023 1" in deck
    bridges = [line for line in deck if line.startswith("a")]
    assert bridges == ["aready [ready] [ready_logic] to_digital"]
    model = [line for line in deck if line.startswith(".model to_digital")]
    assert len(model) == 1 and "in_low=0.9 in_high=0.9" in model[0]
    assert deck.index(bridges[0]) < deck.index(".control")


# ------------------------------------------------------------------------------
# Noise tables and device groups
# ------------------------------------------------------------------------------
def test_noise_table_groups_bias_and_dac():
    frequency, columns = loopnoise.read_noise_table(CASES / "loopnoise_dac_noise.txt")
    assert frequency == pytest.approx([1e3, 1e4, 1e5, 1e6])
    groups = loopnoise.group_contributions(columns, {"xbias": "bias", "xdac": "dac"})
    shape = 1e4 / frequency + 1
    assert groups["bias"] == pytest.approx(2.5e-23 * shape, rel=1e-9, abs=0)
    assert groups["dac"] == pytest.approx(np.full(4, 1e-22), rel=1e-9, abs=0)


def test_device_totals_leave_out_components():
    names = ["frequency", "onoise.m.xdac.xm1.msky", "onoise.m.xdac.xm1.msky.id", "onoise_r.xbias.xr1.rend1",
             "onoise_r.xbias.xr1.rend1_thermal", "onoise_spectrum"]
    assert loopnoise.device_totals(names) == ["onoise.m.xdac.xm1.msky", "onoise_r.xbias.xr1.rend1"]
    assert loopnoise.instance_of("onoise_r.xbias.xr1.rend1") == "xbias"


def test_noise_groups_fail_on_a_stray_device_an_empty_group_or_a_missing_share():
    _, columns = loopnoise.read_noise_table(CASES / "loopnoise_dac_noise_stray.txt")
    with pytest.raises(SimulationError):
        loopnoise.group_contributions(columns, {"xbias": "bias", "xdac": "dac"})
    _, columns = loopnoise.read_noise_table(CASES / "loopnoise_dac_noise.txt")
    with pytest.raises(SimulationError):
        loopnoise.group_contributions(columns, {"xbias": "bias", "xdac": "dac", "xring": "ring"})
    columns.pop("onoise.m.xdac.xmcopy.msky130_fd_pr__pfet_01v8_lvt")
    columns.pop("onoise.m.xdac.xmcopy.msky130_fd_pr__pfet_01v8_lvt.id")
    with pytest.raises(SimulationError):
        loopnoise.group_contributions(columns, {"xbias": "bias", "xdac": "dac"})


def test_noise_table_fails_when_garbled_or_missing(tmp_path):
    with pytest.raises(SimulationError):
        loopnoise.read_noise_table(CASES / "loopnoise_dac_noise_garbled.txt")
    with pytest.raises(SimulationError):
        loopnoise.read_noise_table(tmp_path / "absent.txt")
    headless = tmp_path / "headless.txt"
    headless.write_text("\n".join((CASES / "loopnoise_dac_noise.txt").read_text().splitlines()[1:]) + "\n")
    with pytest.raises(SimulationError):
        loopnoise.read_noise_table(headless)


# ------------------------------------------------------------------------------
# Printed values
# ------------------------------------------------------------------------------
LOG = """Circuit: * edge noise holds
window = 1.173163000000e-10
stage1_fall         =  8.997727e-11 targ=  6.881746e-10 trig=  5.981974e-10
stage1_fall = 8.997727000000e-11
current_xdiv2_q = -1.30191875941e-04
"""


def test_read_printed_takes_name_equals_value():
    values = loopnoise.read_printed(LOG, ["window", "stage1_fall", "current_xdiv2_q"])
    assert values == {"window": 1.173163e-10, "stage1_fall": 8.997727e-11, "current_xdiv2_q": -1.30191875941e-04}


@pytest.mark.parametrize("log", [LOG.replace("window = 1.173163000000e-10", ""),
                                 LOG.replace("1.173163000000e-10", "1.17x"),
                                 LOG.replace("1.173163000000e-10", "nan")])
def test_read_printed_fails_on_missing_or_garbled(log):
    with pytest.raises(SimulationError):
        loopnoise.read_printed(log, ["window"])


# ------------------------------------------------------------------------------
# Noise over slew and charged nodes
# ------------------------------------------------------------------------------
def test_noise_over_slew():
    assert loopnoise.noise_over_slew(1e-3, 10e9) == pytest.approx(100e-15, abs=0)
    assert loopnoise.noise_over_slew(1e-3, -10e9) == pytest.approx(100e-15, abs=0)
    assert loopnoise.noise_over_slew(2e-3, 10e9) == pytest.approx(200e-15, abs=0)
    with pytest.raises(ValueError):
        loopnoise.noise_over_slew(1e-3, 0.0)
    with pytest.raises(ValueError):
        loopnoise.noise_over_slew(-1e-3, 10e9)


def test_band_power_of_a_flat_density():
    assert loopnoise.band_power([1.0, 10.0, 100.0], [2.0, 2.0, 2.0], 50.0) == pytest.approx(98.0)
    with pytest.raises(ValueError):
        loopnoise.band_power([1.0, 10.0, 100.0], [2.0, 2.0, 2.0], 200.0)
    with pytest.raises(ValueError):
        loopnoise.band_power([1.0, 10.0, 100.0], [2.0, -2.0, 2.0], 50.0)


def test_charge_jitter_of_white_current_noise():
    # White 4e-24 A^2/Hz over 100 ps gives sqrt(S T / 2) = 1.414e-17 C,
    # which over 100 uA is 141.4 fs
    frequency = np.logspace(4, 11, 141)
    density = np.full(frequency.size, 4e-24)
    sigma = loopnoise.charge_jitter(frequency, density, 100e-6, 100e-12)
    assert sigma == pytest.approx(math.sqrt(4e-24 * 100e-12 / 2) / 100e-6, rel=1e-5, abs=0)
    assert loopnoise.charge_jitter(frequency, density, -100e-6, 100e-12) == pytest.approx(sigma, abs=0)
    assert loopnoise.charge_jitter(frequency, density, 50e-6, 100e-12) == pytest.approx(2 * sigma, abs=0)
    assert loopnoise.charge_jitter(frequency, density, 100e-6, 200e-12) == pytest.approx(math.sqrt(2) * sigma,
                                                                                         rel=1e-5, abs=0)
    with pytest.raises(ValueError):
        loopnoise.charge_jitter(frequency, density, 0.0, 100e-12)


def test_quadrature():
    assert loopnoise.quadrature([3.0, 4.0]) == pytest.approx(5.0)
    for values in ([], [3.0, -4.0], [3.0, math.inf]):
        with pytest.raises(ValueError):
            loopnoise.quadrature(values)


# ------------------------------------------------------------------------------
# Stage extraction
# ------------------------------------------------------------------------------
LIBRARY = """.subckt flop clk d q vdd vss
XM1 s d vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
XM2 s d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
XM3 q s vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
XM4 q clk mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
+ mult=1
XM5 mid s vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
XM6 r q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
XC1 r vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2
.ends
"""


def test_stage_follows_channels_and_holds_the_gates():
    lines, internal, held = loopnoise.stage_devices(LIBRARY, "flop", ["q"])
    assert [line.split()[0] for line in lines] == ["XM3", "XM4", "XM5"]
    assert lines[1].endswith("mult=1")
    assert internal == ["mid"]
    assert sorted(held) == ["clk", "s"]
    lines, internal, held = loopnoise.stage_devices(LIBRARY, "flop", ["q"], stops=["mid"])
    assert [line.split()[0] for line in lines] == ["XM3", "XM4"]
    assert sorted(held) == ["clk", "mid", "s"]


def test_stage_refuses_a_device_it_cannot_copy():
    with pytest.raises(SimulationError):
        loopnoise.stage_devices(LIBRARY, "flop", ["r"])
    with pytest.raises(SimulationError):
        loopnoise.stage_devices(LIBRARY, "nothing", ["q"])


def test_resolve_maps_ports_to_nets():
    instances = loopnoise.instance_map(["xf clock data out vdd vss flop"], LIBRARY)
    assert loopnoise.resolve(instances, LIBRARY, "xf", "clk") == "clock"
    assert loopnoise.resolve(instances, LIBRARY, "xf", "mid") == "xf.mid"


# ------------------------------------------------------------------------------
# Path crossings
# ------------------------------------------------------------------------------
def ramp(time, centre, slope, rising):
    """0 to VDD (or back) through half supply at centre with the given slope in V/s."""
    level = VDD / 2 + slope * (time - centre) * (1 if rising else -1)
    return np.clip(level, 0, VDD)


def path_waves():
    """Every stage's edge 100 ps after the last, div_p last, the others after n2.

    Each stage but div_p has an earlier edge of the same kind 1.25 ns
    before, which the walk must pass over.
    """
    time = np.arange(0, 6e-9, 1e-12)
    stages = loopnoise.PATH + (loopnoise.COMPLEMENT,) + loopnoise.SENSE
    vectors, columns, truth = {}, {}, {}
    for index, (instance, node, edge) in enumerate(stages):
        name = "%s.%s" % (instance, node)
        at = 2e-9 + 100e-12 * index
        slope = (5 + index) * 1e9
        wave = ramp(time, at, slope, True)
        if (instance, node) != loopnoise.PATH[-1][:2]:
            wave = ramp(time, at - 1.25e-9, slope, True) - ramp(time, at - 0.6e-9, slope, True) + wave
        columns[name] = wave if edge == "rising" else VDD - wave
        vectors[(instance, node)] = name
        truth[(instance, node)] = (at, slope if edge == "rising" else -slope)
    return time, columns, vectors, truth


def test_path_crossings_walk_back_from_div_p():
    time, columns, vectors, truth = path_waves()
    edges = loopnoise.path_crossings(time, columns, vectors, VDD / 2)
    for key, (moment, slope) in truth.items():
        assert edges[key][0] == pytest.approx(moment, abs=1e-15), key
        assert edges[key][1] == pytest.approx(slope, rel=1e-6), key


def test_path_crossings_fail_without_the_edges():
    time, columns, vectors, _ = path_waves()
    columns[vectors[("xdiv2", "q")]] = np.full(time.size, VDD)
    with pytest.raises(SimulationError):
        loopnoise.path_crossings(time, columns, vectors, VDD / 2)
    time, columns, vectors, _ = path_waves()
    columns[vectors[loopnoise.PATH[-1][:2]]] = np.zeros(time.size)
    with pytest.raises(SimulationError):
        loopnoise.path_crossings(time, columns, vectors, VDD / 2)


# ------------------------------------------------------------------------------
# Detector balance and sensitivity
# ------------------------------------------------------------------------------
def test_balance_bracket_in_both_orders():
    assert loopnoise.balance_bracket([-40, 0, 40, 80], [-1.8, -1.7, 1.8, 1.8]) == (0.0, 40.0, False)
    assert loopnoise.balance_bracket([-40, 0, 40, 80], [1.8, 1.7, -1.8, -1.8]) == (0.0, 40.0, True)


@pytest.mark.parametrize("decisions", [[-1.8, 1.8, -1.8, 1.8], [-1.8, -1.8, -1.8, -1.8], [-1.8, 0.0, 1.8, 1.8]])
def test_balance_bracket_needs_exactly_one_change(decisions):
    with pytest.raises(SimulationError):
        loopnoise.balance_bracket([-40, 0, 40, 80], decisions)


def test_bisected_result_must_lie_inside_its_bracket():
    printed = {"balance_shift": -35e-12, "balance_shift_low": -40e-12, "balance_shift_high": 0.0}
    assert loopnoise.bisected(printed, "balance_shift") == -35e-12
    printed["balance_shift"] = -40e-12 + 0.5 * 40e-12 / 2 ** loopnoise.BISECTION_STEPS
    with pytest.raises(SimulationError):
        loopnoise.bisected(printed, "balance_shift")


def test_detector_sensitivity_from_moved_balances():
    # 30 uA of charge per second of shift: 50 aC moves the balance by 1.667 ps
    # either way, and a lag of div_n alone moves it by -w L
    moved = loopnoise.TEST_CHARGE / 30e-6
    balance = -50e-12
    lagged = balance - 0.4 * loopnoise.LAG_PS * 1e-12
    per_second, weight = loopnoise.detector_sensitivity(balance, balance - moved, balance + moved, lagged)
    assert per_second == pytest.approx(30e-6, rel=1e-9)
    assert weight == pytest.approx(0.4, rel=1e-9)
    per_second, _ = loopnoise.detector_sensitivity(balance, balance - 2 * moved, balance + 2 * moved, lagged)
    assert per_second == pytest.approx(15e-6, rel=1e-9)
    with pytest.raises(SimulationError):
        loopnoise.detector_sensitivity(balance, balance, balance, lagged)


def test_replay_table_is_aligned_and_flat_beyond():
    time = np.arange(0, 4e-9, 1e-12)
    value = ramp(time, 2e-9, 10e9, True)
    points = loopnoise.replay_table(time, value, 2e-9)
    assert points[0] == (-1.0, pytest.approx(0.0))
    assert points[-1] == (1.0, pytest.approx(VDD))
    inner = np.array(points[1:-1])
    assert np.interp(VDD / 2, inner[:, 1], inner[:, 0]) == pytest.approx(loopnoise.ALIGN_NS * 1e-9, abs=1e-15)
    with pytest.raises(SimulationError):
        loopnoise.replay_table(time, value, 0.2e-9)


def test_latch_charge_adds_the_window_parts_in_power(tmp_path):
    # White densities of 1, 2, 3 and 4 e-24 A^2/Hz over quarters of 100 ps
    # give (25 ps / 2) (10e-24) = 1.25e-34 C^2
    frequency = np.logspace(4, 11, 141)
    for sample in range(loopnoise.LATCH_SAMPLES):
        level = math.sqrt((sample + 1) * 1e-24)
        rows = ["frequency           onoise_spectrum"]
        rows += ["%.12e %.12e" % (f, level) for f in frequency]
        (tmp_path / ("latch%d.txt" % sample)).write_text("\n".join(rows) + "\n")
    assert loopnoise.latch_charge(tmp_path, 100e-12) == pytest.approx(math.sqrt(1.25e-34), rel=1e-5, abs=0)
    (tmp_path / "latch3.txt").unlink()
    with pytest.raises(SimulationError):
        loopnoise.latch_charge(tmp_path, 100e-12)
