# ==============================================================================
# test_ringnoise.py  Tests of the ring noise arithmetic and readers
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from mikstrobeclock import ringnoise
from mikstrobeclock.model.noise import FrequencyNoise
from mikstrobeclock.simulation import SimulationError

CASES = Path(__file__).resolve().parent / "cases"

F0     = 800e6
T0     = 1 / F0
STEPS  = 32
THETA  = 2 * np.pi * np.arange(STEPS) / STEPS
OFFSET = len(ringnoise.OFFSETS)

# pytest.approx keeps an absolute tolerance of 1e-12 unless told otherwise,
# which would pass these small densities, so relative checks set abs=0.


def flat(value, devices=1):
    return np.full((devices, STEPS, OFFSET), value)


# ------------------------------------------------------------------------------
# White noise
# ------------------------------------------------------------------------------

def test_constant_isf_and_white_noise():
    # 8 nodes * (1e12 rad/C)^2 * 1e-22 A^2/Hz / (2 pi)^2 = 800 / (4 pi^2)
    white, _ = ringnoise.frequency_densities(np.full(STEPS, 1e12), np.full(STEPS, 1e-22), flat(0.0))
    assert white == pytest.approx(20.264236728467555, rel=1e-12, abs=0)


def test_white_noise_phase_noise_in_dbc():
    sources = ringnoise.ring_sources(np.full(STEPS, 1e12), np.full(STEPS, 1e-22), flat(1e-30), F0)
    white = sources[0]
    # L(1 MHz) = 10 log10(20.26 / 1e12 / 2)
    assert ringnoise.phase_noise_dbc([white], 1e6) == pytest.approx(-109.9430, abs=1e-3)
    assert white.phase_density(1e5)[0] == pytest.approx(20.264236728467555 / 1e10, rel=1e-9, abs=0)


def test_white_noise_follows_the_cycle():
    isf = np.where(np.arange(STEPS) < STEPS // 2, 2e12, 0.0)
    same_half = np.where(np.arange(STEPS) < STEPS // 2, 1e-22, 0.0)
    other_half = same_half[::-1]
    together, _ = ringnoise.frequency_densities(isf, same_half, flat(0.0))
    apart, _ = ringnoise.frequency_densities(isf, other_half, flat(0.0))
    assert together == pytest.approx(8 * 0.5 * 4e24 * 1e-22 / (4 * np.pi ** 2), rel=1e-12, abs=0)
    assert apart == 0.0


# ------------------------------------------------------------------------------
# Flicker noise
# ------------------------------------------------------------------------------

def test_constant_isf_upconverts_flicker():
    _, flicker = ringnoise.frequency_densities(np.full(STEPS, 1e12), np.zeros(STEPS), flat(1e-20))
    assert flicker == pytest.approx(np.full(OFFSET, 8 * 1e24 * 1e-20 / (4 * np.pi ** 2)), rel=1e-12, abs=0)


def test_sinusoidal_isf_leaves_flicker_out():
    _, flicker = ringnoise.frequency_densities(1e12 * np.sin(THETA), np.zeros(STEPS), flat(1e-20))
    assert np.all(flicker < 1e-20 * 8 * 1e24 / (4 * np.pi ** 2) * 1e-20)


def test_devices_add_in_power():
    # h is +1 in the first half and -1 in the second, and each device is noisy
    # in one half only. Each gives (1/2)^2 K, so together K/2 rather than 0.
    isf = np.where(np.arange(STEPS) < STEPS // 2, 1e12, -1e12)
    first = np.where(np.arange(STEPS) < STEPS // 2, 1e-20, 0.0)
    flicker = np.stack([np.repeat(first[:, None], OFFSET, axis=1), np.repeat(first[::-1, None], OFFSET, axis=1)])
    _, density = ringnoise.frequency_densities(isf, np.zeros((2, STEPS)), flicker)
    assert density == pytest.approx(np.full(OFFSET, 8 * 0.5 * 1e24 * 1e-20 / (4 * np.pi ** 2)), rel=1e-12, abs=0)


def test_flicker_keeps_its_slope():
    slope = 1e-20 * (1e3 / np.asarray(ringnoise.OFFSETS)) ** 0.85
    _, density = ringnoise.frequency_densities(np.full(STEPS, 1e12), np.zeros(STEPS),
                                               np.broadcast_to(slope, (1, STEPS, OFFSET)))
    assert density[1] / density[0] == pytest.approx(10 ** -0.85, rel=1e-12, abs=0)


def test_mismatched_shapes_fail():
    with pytest.raises(ValueError):
        ringnoise.frequency_densities(np.ones(STEPS), np.ones(STEPS - 1), flat(1.0))
    with pytest.raises(ValueError):
        ringnoise.frequency_densities(np.ones(STEPS), np.ones(STEPS), np.ones((1, STEPS - 1, OFFSET)))
    with pytest.raises(ValueError):
        ringnoise.frequency_densities(np.ones(STEPS), np.ones(STEPS), flat(-1.0))


def test_sources_are_named_and_tabulated():
    sources = ringnoise.ring_sources(np.full(STEPS, 1e12), np.full(STEPS, 1e-22), flat(1e-20), F0)
    assert [source.name for source in sources] == ["ring_white", "ring_flicker"]
    for source in sources:
        assert isinstance(source, FrequencyNoise)
        assert source.carrier_hz == F0
        assert source.offset_hz == (1e3, 1e4, 1e5, 1e6, 1e7, 1e8)


# ------------------------------------------------------------------------------
# Period jitter
# ------------------------------------------------------------------------------

def test_period_jitter_of_white_frequency_noise():
    white = FrequencyNoise("white", F0, (1e3, 1e9), (40.0, 40.0))
    expected = np.sqrt(40.0 / (2 * F0 ** 3))
    found = ringnoise.period_jitter([white], F0, 1e3, 200 * F0)
    assert found == pytest.approx(expected, rel=5e-3, abs=0)


# ------------------------------------------------------------------------------
# Kick analysis
# ------------------------------------------------------------------------------

def synthetic_run(steps, ratio, kicks):
    """Edge times every half period and the phase after kicks that settle as one pole."""
    times = 0.31 * T0 + 0.5 * T0 * np.arange(int((kicks[-1] + 8 * T0) / (0.5 * T0)))
    phases = np.zeros(times.size)
    for step, kick in zip(steps, kicks):
        lag = (times - kick) / T0
        after = lag > 0
        phases[after] += step * (1 - 0.7 * ratio ** lag[after])
    return times, phases


def test_settled_phases_recovers_each_kick():
    kicks = 8e-9 + ringnoise.KICK_SPACING * T0 * np.arange(STEPS)
    steps = 0.02 * np.sin(THETA) + 0.012
    times, phases = synthetic_run(steps, 0.43, kicks)
    settled, ratio, residual = ringnoise.settled_phases(times, phases, kicks, T0)
    assert ratio == pytest.approx(0.43)
    assert np.diff(np.concatenate(([0.0], settled))) == pytest.approx(steps, rel=1e-9, abs=1e-12)
    assert residual < 1e-12


def test_settled_phases_fail_without_edges_after_a_kick():
    kicks = 8e-9 + ringnoise.KICK_SPACING * T0 * np.arange(4)
    times, phases = synthetic_run(np.full(4, 0.01), 0.4, kicks)
    keep = ~((times > kicks[2]) & (times < kicks[3]))
    with pytest.raises(SimulationError):
        ringnoise.settled_phases(times[keep], phases[keep], kicks, T0)


def test_settled_phases_fail_on_a_tail_that_never_settles():
    kicks = 8e-9 + ringnoise.KICK_SPACING * T0 * np.arange(4)
    times = 0.31 * T0 + 0.5 * T0 * np.arange(int((kicks[-1] + 8 * T0) / (0.5 * T0)))
    phases = 1e-3 * (times - kicks[0]) / T0 * (times > kicks[0])
    with pytest.raises(SimulationError):
        ringnoise.settled_phases(times, phases, kicks, T0)


def test_kick_phases_from_rising_edges():
    rising = 0.2e-9 + T0 * np.arange(20)
    rising[10:] += 0.1 * T0
    kicks = rising[[2, 5, 9]] + T0 * np.array([0.25, 0.5, 0.55])
    theta = ringnoise.kick_phases(kicks, rising)
    assert theta == pytest.approx([0.5 * np.pi, np.pi, np.pi], rel=1e-9)


def test_kick_outside_the_edges_fails():
    rising = 0.2e-9 + T0 * np.arange(5)
    with pytest.raises(SimulationError):
        ringnoise.kick_phases(np.array([0.1e-9]), rising)
    with pytest.raises(SimulationError):
        ringnoise.kick_phases(np.array([rising[-1] + 0.1e-9]), rising)


def test_on_grid_is_periodic_and_linear():
    theta = THETA + 0.5 * 2 * np.pi / STEPS
    values = np.cos(theta)
    grid = ringnoise.on_grid(theta[::-1], values[::-1], STEPS)
    expected = 0.5 * (np.roll(values, 1) + values)
    assert grid == pytest.approx(expected, rel=1e-12)


def test_on_grid_fails_on_a_gap():
    theta = np.linspace(0, np.pi, STEPS)
    with pytest.raises(SimulationError):
        ringnoise.on_grid(theta, np.ones(STEPS), STEPS)


def edges(rising):
    times = np.concatenate((rising, rising + T0 / 2))
    kinds = np.concatenate((np.ones(rising.size), np.zeros(rising.size)))
    order = np.argsort(times)
    return times[order], kinds[order]


def test_paired_displacement_in_both_orders():
    rising = 0.2e-9 + T0 * np.arange(10)
    late = rising + 3e-12 * (np.arange(10) > 4)
    times, shifts = ringnoise.paired_displacement(edges(rising), edges(late), T0)
    assert shifts[times > rising[5] - T0 / 4] == pytest.approx(np.full(10, 3e-12), rel=1e-9, abs=0)
    assert np.all(shifts[times < rising[5] - T0 / 4] == 0)
    _, back = ringnoise.paired_displacement(edges(late), edges(rising), T0)
    assert back == pytest.approx(-shifts, rel=1e-9, abs=0)


def test_mean_rising_lies_between_the_runs():
    rising = 0.2e-9 + T0 * np.arange(10)
    early = rising - 2e-12 * (np.arange(10) > 4)
    late = rising + 2e-12 * (np.arange(10) > 4)
    assert ringnoise.mean_rising(edges(early), edges(late)) == pytest.approx(rising, rel=1e-12, abs=0)


def test_paired_displacement_fails_on_lost_edges_or_a_slip():
    rising = 0.2e-9 + T0 * np.arange(10)
    with pytest.raises(SimulationError):
        ringnoise.paired_displacement(edges(rising), edges(rising[:6]), T0)
    with pytest.raises(SimulationError):
        ringnoise.paired_displacement(edges(rising), edges(rising + 0.3 * T0), T0)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def pwl_points(lines):
    text = " ".join(line.lstrip("+") for line in lines)
    numbers = [float(value) for value in text[text.index("(") + 1:text.index(")")].split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def test_kick_source_carries_the_charge():
    kicks, _ = ringnoise.kick_times()
    signs = np.where(np.arange(STEPS) % 2 == 0, 1.0, -1.0)
    lines = ringnoise.kick_source(kicks, 10e-15 * signs, "p0")
    assert lines[0].startswith("ikick_p0 0 xdco.p0 pwl(")
    time, current = pwl_points(lines)
    assert np.all(np.diff(time) > 0)
    assert np.trapezoid(np.clip(current, 0, None), time) == pytest.approx(STEPS / 2 * 10e-15, rel=1e-6, abs=0)
    assert np.trapezoid(current, time) == pytest.approx(0.0, abs=1e-21)
    first = time < kicks[0] + T0
    assert np.trapezoid(current[first], time[first]) == pytest.approx(10e-15, rel=1e-6, abs=0)
    mirror_time, mirror = pwl_points(ringnoise.kick_source(kicks, -10e-15 * signs, "p0"))
    assert np.array_equal(mirror_time, time) and np.array_equal(mirror, -current)


def test_kicks_step_through_the_cycle():
    ring, supply = ringnoise.kick_times(F0)
    assert ring.size == STEPS and supply.size == ringnoise.VRING_KICKS
    assert np.mod(np.diff(ring) / T0, 1) == pytest.approx(np.full(STEPS - 1, 1.2 / STEPS), rel=1e-9)
    assert np.mod(np.diff(supply) / T0, 1) == pytest.approx(np.full(supply.size - 1, 1 / supply.size), rel=1e-9)
    assert supply[0] - ring[-1] == pytest.approx(ringnoise.KICK_SPACING * T0, rel=1e-9)


CORE = """.subckt dco_core vring band4 band3 band2 band1 band0 p0 p1 p2 p3 p4 p5 p6 p7 vss
XM1 p5 p0 vring vring sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1
XM7 p0 p3 vring vring sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1
+ ad=1 as=1
XM8 p0 p3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1
XC1 plate0_0 vss sky130_fd_pr__cap_mim_m3_1 W=1.8 L=1.8 MF=1 m=1
XM33 p0 band0 plate0_0 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1
XM34 plate4_0 band0 p4 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1
.ends
"""


def test_device_isf_takes_vring_off_its_pmos():
    ring = np.linspace(-1e12, 3e12, STEPS)
    supply = np.full(STEPS, 2.4e12)
    isf = ringnoise.device_isf(ringnoise.node_devices(CORE), ring, supply)
    assert isf[0] == pytest.approx(ring - 2.4e12, rel=1e-12)
    assert np.array_equal(isf[1], ring) and np.array_equal(isf[2], ring)


def test_node_devices_take_drain_or_source_on_the_node():
    assert ringnoise.node_devices(CORE) == [("xm7", "sky130_fd_pr__pfet_01v8_lvt", "vring"),
                                            ("xm8", "sky130_fd_pr__nfet_01v8", "vss"),
                                            ("xm33", "sky130_fd_pr__nfet_01v8_lvt", "plate0_0")]
    assert ringnoise.node_devices(CORE, "p4") == [("xm34", "sky130_fd_pr__nfet_01v8_lvt", "plate4_0")]
    with pytest.raises(SimulationError):
        ringnoise.node_devices(CORE, "p6")
    with pytest.raises(SimulationError):
        ringnoise.node_devices(CORE.replace("dco_core", "other"))


class Typical:
    name = "typical"
    header = Path("/kit/header.spice")
    vdd = 1.8


def test_noise_deck_holds_every_node_without_klu():
    points = [{name: 0.1 * index for index, name in enumerate(ringnoise.HELD_NODES)}] * 3
    deck = ringnoise.noise_deck(Typical, CORE, 4, points, F0, [("xm7", "sky130_fd_pr__pfet_01v8_lvt", "vring")])
    assert "klu" not in deck.lower()
    assert deck.count("alter vhold_") == 3 * len(ringnoise.HELD_NODES)
    assert "hsense sense 0 vhold_p0 1" in deck
    assert deck.count("noise v(sense) vin lin 1 8.000000e+08 8.000000e+08 1") == 3
    assert "onoise.m.xcore.xm7.msky130_fd_pr__pfet_01v8_lvt.1overf" in deck


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

NAMES = ["onoise.m.xcore.xm7.msky130_fd_pr__pfet_01v8_lvt.1overf",
         "onoise.m.xcore.xm8.msky130_fd_pr__nfet_01v8.1overf"]


def test_noise_table_is_squared():
    table = ringnoise.read_noise_table(CASES / "ring_noise_table.txt", NAMES, ringnoise.OFFSETS)
    assert table.shape == (2, OFFSET)
    assert table[:, 0] == pytest.approx([1e-18, 4e-18], rel=1e-9, abs=0)
    assert table[1, 2] == pytest.approx(4e-20, rel=1e-9, abs=0)


@pytest.mark.parametrize("name", ["ring_noise_short.txt", "ring_noise_renamed.txt", "ring_noise_garbled.txt",
                                  "ring_noise_absent.txt"])
def test_bad_noise_tables_fail(name):
    with pytest.raises((SimulationError, ValueError, FileNotFoundError)):
        ringnoise.read_noise_table(CASES / name, NAMES, ringnoise.OFFSETS)


def test_noise_table_at_other_frequencies_fails():
    with pytest.raises(SimulationError):
        ringnoise.read_noise_table(CASES / "ring_noise_table.txt", NAMES, [2e3 * 10 ** k for k in range(OFFSET)])


def test_kick_run_reads_clock_and_nodes():
    time, traces = ringnoise.read_transient(CASES / "ring_kick_run.txt", 5e-9, ("p0",))
    assert time[-1] == pytest.approx(5e-9, rel=1e-9, abs=0)
    assert traces["clk0"] + traces["p0"] == pytest.approx(np.full(time.size, 1.8), rel=1e-9, abs=0)
    for quarter, clock in enumerate(ringnoise.CLOCKS):
        times, kinds = ringnoise.clock_crossings(time, traces[clock], 0.9)
        first = 0.2e-9 + quarter * T0 / 4
        rising, falling = times[kinds == 1], times[kinds == 0]
        assert rising[:3] == pytest.approx(first + T0 * np.arange(3), rel=1e-9, abs=0)
        assert falling[falling > first][:3] == pytest.approx(first + T0 * (np.arange(3) + 0.5), rel=1e-9, abs=0)


def test_kick_run_that_stops_early_or_lacks_a_vector_fails():
    with pytest.raises(SimulationError):
        ringnoise.read_transient(CASES / "ring_kick_run_cut.txt", 5e-9)
    with pytest.raises(SimulationError):
        ringnoise.read_transient(CASES / "ring_kick_run.txt", 5e-9, ("p1",))
    with pytest.raises(SimulationError):
        ringnoise.read_transient(CASES / "ring_kick_run_lone.txt", 5e-9)
