# ==============================================================================
# ringnoise.py  Ring phase noise from its ISF and device noise
# ==============================================================================
"""Free-running frequency noise of the ring, estimated from simulated
sensitivities and device noise.

A charge q put on a node at phase theta of the cycle moves the phase for
good by h(theta) q, with h in rad/C (the impulse sensitivity function over
the node's charge swing). A noise current i(t) from a device whose drain is
on node p0 and whose source is on node s gives

    dphi/dt = (h_p0(theta) - h_s(theta)) i(t) = g(theta) i(t),

with h_s = 0 for vss. White noise whose one-sided density S_w(theta) follows
the cycle is written i = sqrt(S_w(theta)) n(t), with n white of one-sided
density 1. Near zero frequency the product has the one-sided density sum
over k of |c_k|^2, where c_k are the Fourier coefficients of g sqrt(S_w),
and by Parseval that is the mean of g^2 S_w over the cycle. Integration
divides by (2 pi f)^2:

    S_phi(f) = mean(g^2 S_w) / (2 pi f)^2          rad^2/Hz, one-sided
    S_f      = f^2 S_phi = mean(g^2 S_w) / (2 pi)^2  Hz^2/Hz

Flicker, i = sqrt(S_fl(theta, f)) n(t) with n of density 1/f^a, reaches low
frequency only through the mean of g sqrt(S_fl), so

    S_f(f) = mean(g sqrt(S_fl(theta, f)))^2 / (2 pi)^2.

Devices add in power, and so do nodes, because no device has both ends on
ring nodes. The eight nodes see the same wiring, so node p0 stands for each
and the sum is eight times its share. Phase follows Galton and Weltin-Wu,
Section II (an earlier edge is a positive phase), and densities are
one-sided as in their Section II-F.

The noise deck holds dco_core alone, which places no kit resistor. A kit
resistor in it would get a linear stand-in for its thermal noise at the
corner and operating point (resistornoise), because .noise leaves the body
of res_xhigh_po silent.
"""

import argparse
import math
import re
from concurrent.futures import ThreadPoolExecutor
from types import SimpleNamespace

import numpy as np

from .dcosweep import DCO_CELLS, OPTIONS, VRING_GUESS, band_levels, dco_level, port_list, switch_levels
from .jitter import zero_crossings
from .model.noise import FrequencyNoise
from .resistornoise import resistor_noise
from .simulation import ROOT, Corner, SimulationError, cell_library, run_ngspice
from .waveform import read_wrdata

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
KICKS           = 32
VRING_KICKS     = 2
KICK_CHARGE     = 10e-15             # C, about 5 % of a node's charge swing
KICK_HALF_WIDTH = 10e-12             # s, triangle pulse
KICK_SPACING    = 3 + 1.2 / KICKS    # cycles, so the kicks walk 1.2 cycles in all
VRING_SPACING   = 3 + 1.0 / VRING_KICKS
FIRST_KICK      = 8e-9               # s, vring within 0.1 % of its final level
TAIL_CYCLES     = 5
FIT_LAG         = 1.0                # cycles after a kick before its tail is fitted
TAIL_RATIOS     = np.round(np.arange(0.05, 0.951, 0.01), 2)
NOMINAL_CARRIER = 800e6

CLOCKS      = ("clk0", "clk90", "clk180", "clk270")
RING_NODES  = tuple("p%d" % index for index in range(8))
HELD_NODES  = RING_NODES + ("vring",)
BIAS_POINTS = 32
OFFSETS     = (1e3, 1e4, 1e5, 1e6, 1e7, 1e8)

# The sweep's settings (reltol 2e-3, 25 ps) leave a kick's shift wandering by
# 0.2 ps and off by 6 % at typical. At reltol 1e-3 and 15 ps it agrees with a
# 12 ps run within 1 % at typical and fast, for the same CPU time.
ISF_TOLERANCE = ".options reltol=1e-3"
ISF_STEP      = 15e-12


# ------------------------------------------------------------------------------
# DCO setting
# ------------------------------------------------------------------------------
def setting_levels(band, code, vdd):
    """Source name to level in V for the band and switch lines of a setting."""
    levels = {}
    for bit, value in enumerate(band_levels(band)):
        levels["vband%d" % bit] = vdd * value
    unary, binary = switch_levels(code)
    for index, value in enumerate(unary):
        levels["vu%d" % index] = vdd * value
    for bit, value in enumerate(binary):
        levels["vb%d" % bit] = vdd * value
    return levels


# ------------------------------------------------------------------------------
# Kick transients
# ------------------------------------------------------------------------------
def kick_times(carrier_hz=NOMINAL_CARRIER):
    """Kick instants on p0, then on vring."""
    period = 1.0 / carrier_hz
    ring = FIRST_KICK + KICK_SPACING * period * np.arange(KICKS)
    supply = ring[-1] + period * (KICK_SPACING + VRING_SPACING * np.arange(VRING_KICKS))
    return ring, supply


def kick_source(times, charges, node):
    """Triangle current pulses of the given charges into a node of the DCO."""
    points = ["0 0"]
    for time, charge in zip(times, charges):
        points += ["%.9e 0" % (time - KICK_HALF_WIDTH),
                   "%.9e %.6e" % (time, charge / KICK_HALF_WIDTH),
                   "%.9e 0" % (time + KICK_HALF_WIDTH)]
    lines = ["ikick_%s 0 xdco.%s pwl(" % (node, node)]
    for start in range(0, len(points), 8):
        lines.append("+ " + " ".join(points[start:start + 8]))
    lines.append("+ )")
    return lines


def isf_deck(corner, library, band, code, kicks, stop, output, nodes=()):
    """DCO level with kicks {node: (times, charges)}, writing the clocks and the nodes asked for."""
    vdd = corner.vdd
    lines = ["* Ring kicks at %s" % corner.name,
             ".include %s" % corner.header,
             library,
             ".include %s" % (ROOT / "spice" / "dco.spice"),
             OPTIONS,
             ISF_TOLERANCE,
             "vdda vdda 0 %g" % vdd,
             "vddd vddd 0 %g" % vdd,
             "ven en 0 %g" % vdd]
    levels = setting_levels(band, code, vdd)
    bands, unary, binary = port_list()
    for name in bands.split() + unary.split() + binary.split():
        lines.append("v%s %s 0 %g" % (name, name, levels["v" + name]))
    lines += dco_level(VRING_GUESS)
    for node, (times, charges) in kicks.items():
        lines += kick_source(times, charges, node)

    vectors = ["v(%s)" % clock for clock in CLOCKS] + ["v(xdco.%s)" % node for node in nodes]
    control = [".control",
               "set wr_singlescale",
               "set wr_vecnames",
               "save " + " ".join(vectors),
               "tran 10p %.6e 0 %.6e" % (stop, ISF_STEP),
               "wrdata %s %s" % (output, " ".join(vectors)),
               ".endc",
               ".end"]
    return "\n".join(lines + control) + "\n"


def read_transient(path, stop, nodes=()):
    """Time and the clock and node voltages of a kick run, which must reach stop."""
    wanted = {clock: "v(%s)" % clock for clock in CLOCKS}
    wanted.update({node: "v(xdco.%s)" % node for node in nodes})
    traces = read_wrdata(path)
    missing = [vector for vector in wanted.values() if vector not in traces]
    if missing:
        raise SimulationError("%s has no %s" % (path, ", ".join(missing)))
    time = traces["v(clk0)"].time
    if time[-1] < stop * (1 - 1e-6):
        raise SimulationError("%s ends at %.3f ns before %.3f ns" % (path, time[-1] * 1e9, stop * 1e9))
    return time, {name: traces[vector].value for name, vector in wanted.items()}


def clock_crossings(time, clock, level):
    """Rising and falling crossings of the clock, in time order, with 1 for rising."""
    rising = zero_crossings(time, clock, level, "rising")
    falling = zero_crossings(time, clock, level, "falling")
    times = np.concatenate((rising, falling))
    kinds = np.concatenate((np.ones(rising.size), np.zeros(falling.size)))
    order = np.argsort(times)
    return times[order], kinds[order]


# ------------------------------------------------------------------------------
# Phase shifts
# ------------------------------------------------------------------------------
def paired_displacement(first, second, period):
    """Edge times of the first run and the second run's edge less the first's.

    Both are (times, kinds) from clock_crossings. Edges pair by order within
    each kind, which holds while no shift reaches a quarter period.
    """
    times, shifts = [], []
    for kind in (0, 1):
        one = first[0][first[1] == kind]
        other = second[0][second[1] == kind]
        count = min(one.size, other.size)
        if count < 4 or abs(one.size - other.size) > 1:
            raise SimulationError("the runs have %d and %d clock edges of one kind" % (one.size, other.size))
        times.append(one[:count])
        shifts.append(other[:count] - one[:count])
    times = np.concatenate(times)
    shifts = np.concatenate(shifts)
    largest = np.max(np.abs(shifts))
    if largest > period / 4:
        raise SimulationError("an edge moved by %.1f ps, so edges cannot be paired" % (largest * 1e12))
    order = np.argsort(times)
    return times[order], shifts[order]


def mean_rising(first, second):
    """Rising edges midway between two runs whose kicks are equal and opposite."""
    one = first[0][first[1] == 1]
    other = second[0][second[1] == 1]
    count = min(one.size, other.size)
    return 0.5 * (one[:count] + other[:count])


def window_fit(lags, phases, ratio):
    """Settled phase and residual of phase = settled - tail * ratio**lag."""
    design = np.column_stack((np.ones(lags.size), -ratio ** lags))
    solution, _, _, _ = np.linalg.lstsq(design, phases, rcond=None)
    residual = phases - design @ solution
    return solution[0], float(residual @ residual)


def settled_phases(times, phases, kicks, period, ratios=TAIL_RATIOS):
    """Phase reached after each kick once its tail has died out, with the tail ratio.

    Within the window that follows a kick the phase settles as one pole (the
    vring filter), so each window is fitted with its own settled phase and
    tail, and one ratio a cycle that fits every window best. Samples closer
    than FIT_LAG cycles to the kick are left out.
    """
    windows = []
    ends = np.append(kicks[1:], np.inf)
    for start, end in zip(kicks, ends):
        inside = (times >= start + FIT_LAG * period) & (times < end)
        if np.count_nonzero(inside) < 3:
            raise SimulationError("fewer than 3 clock edges to fit after the kick at %.3f ns" % (start * 1e9))
        windows.append(((times[inside] - start) / period, phases[inside]))

    best = None
    for ratio in ratios:
        fits = [window_fit(lags, values, ratio) for lags, values in windows]
        total = sum(residual for _, residual in fits)
        if best is None or total < best[0]:
            best = (total, ratio, [settled for settled, _ in fits])
    total, ratio, settled = best
    if ratio == ratios[-1]:
        raise SimulationError("the phase has not settled within a kick's window (tail ratio %.2f a cycle)" % ratio)
    count = sum(values.size for _, values in windows)
    return np.array(settled), float(ratio), math.sqrt(total / count)


def kick_phases(kicks, rising):
    """Phase in rad of each kick on the cycle, from the rising clk0 edge before it."""
    index = np.searchsorted(rising, kicks, side="right") - 1
    if np.any(index < 0) or np.any(index + 1 >= rising.size):
        raise SimulationError("a kick falls outside the clock edges")
    fraction = (kicks - rising[index]) / (rising[index + 1] - rising[index])
    return 2 * np.pi * fraction


def on_grid(theta, values, count, widest=3):
    """Values on count equal steps of the cycle, periodic linear between samples.

    No gap between samples may exceed widest steps.
    """
    theta = np.asarray(theta, dtype=float)
    values = np.asarray(values, dtype=float)
    order = np.argsort(np.mod(theta, 2 * np.pi))
    theta = np.mod(theta, 2 * np.pi)[order]
    values = values[order]
    gaps = np.diff(np.append(theta, theta[0] + 2 * np.pi))
    if gaps.max() > widest * 2 * np.pi / count * (1 + 1e-9):
        raise SimulationError("the samples leave %.3f of the cycle uncovered" % (gaps.max() / (2 * np.pi)))
    grid = 2 * np.pi * np.arange(count) / count
    return np.interp(grid, theta, values, period=2 * np.pi)


# ------------------------------------------------------------------------------
# Node noise
# ------------------------------------------------------------------------------
def core_text(library):
    match = re.search(r"^\.subckt\s+dco_core\b.*?^\.ends\b", library, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise SimulationError("the library has no dco_core")
    return match.group(0).replace("\n+", " ")


def node_devices(library, node="p0"):
    """(instance, model, other end) of every dco_core transistor with drain or source on the node."""
    devices = []
    for line in core_text(library).splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].lower().startswith("x"):
            continue
        drain, source, model = fields[1], fields[3], fields[5].lower()
        if "fet" in model and node in (drain, source):
            other = source if drain == node else drain
            devices.append((fields[0].lower(), model, other))
    if not devices:
        raise SimulationError("no transistor of dco_core reaches %s" % node)
    return devices


def device_vectors(devices):
    """ngspice noise vectors of each device: whole contribution and flicker part."""
    total = ["onoise.m.xcore.%s.m%s" % (instance, model) for instance, model, _ in devices]
    return total, [name + ".1overf" for name in total]


def noise_deck(corner, library, band, bias_points, carrier_hz, devices, node="p0"):
    """Every ring node and vring held at each bias point, noise current of the node sensed as a voltage."""
    vdd = corner.vdd
    ports = " ".join(RING_NODES)
    lines = ["* Ring node noise at %d bias points at %s" % (len(bias_points), corner.name),
             ".include %s" % corner.header,
             library,
             "xcore vring band4 band3 band2 band1 band0 %s 0 dco_core" % ports]
    for bit, value in enumerate(band_levels(band)):
        lines.append("vband%d band%d 0 %g" % (bit, bit, vdd * value))
    for name in HELD_NODES:
        lines.append("vhold_%s %s 0 %.6f" % (name, name, bias_points[0][name]))
    lines += ["hsense sense 0 vhold_%s 1" % node,
              "vin in 0 dc 0 ac 1",
              "rin in 0 1k"]

    total, flicker = device_vectors(devices)
    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    for index, point in enumerate(bias_points):
        for name in HELD_NODES:
            control.append("alter vhold_%s dc = %.6f" % (name, point[name]))
        control += ["noise v(sense) vin dec 1 %g %g 1" % (OFFSETS[0], OFFSETS[-1]),
                    "setplot noise1",
                    "wrdata flicker_%02d.txt %s" % (index, " ".join(flicker)),
                    "destroy all",
                    "noise v(sense) vin lin 1 %.6e %.6e 1" % (carrier_hz, carrier_hz),
                    "setplot noise1",
                    "wrdata white_%02d.txt %s %s" % (index, " ".join(total), " ".join(flicker)),
                    "destroy all"]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def read_noise_table(path, names, frequencies):
    """Squared densities, one row for each name and one column for each frequency."""
    traces = read_wrdata(path)
    missing = [name for name in names if name not in traces]
    if missing:
        raise SimulationError("%s has no %s" % (path, ", ".join(missing)))
    found = traces[names[0]].time
    if found.size != len(frequencies) or not np.allclose(found, frequencies, rtol=1e-4, atol=0):
        raise SimulationError("%s holds frequencies %s, not %s" % (path, found, list(frequencies)))
    table = np.array([traces[name].value for name in names])
    if np.any(table < 0):
        raise SimulationError("%s holds a negative noise density" % path)
    return table ** 2


def node_noise(folder, count, devices, carrier_hz):
    """White density at the carrier and flicker density by offset, in A^2/Hz, for each device and bias point."""
    total, flicker = device_vectors(devices)
    white = np.empty((len(devices), count))
    flicker_density = np.empty((len(devices), count, len(OFFSETS)))
    for index in range(count):
        carrier = read_noise_table(folder / ("white_%02d.txt" % index), total + flicker, [carrier_hz])
        white[:, index] = carrier[:len(devices), 0] - carrier[len(devices):, 0]
        flicker_density[:, index, :] = read_noise_table(folder / ("flicker_%02d.txt" % index), flicker, OFFSETS)
    if np.any(white < 0) or not np.any(white > 0):
        raise SimulationError("a device's flicker part exceeds its whole noise, or the node is silent")
    return white, flicker_density


def device_isf(devices, ring, supply):
    """h of each device's drain end less h of its source end, rad/C, on the grid."""
    rows = []
    for _, _, other in devices:
        rows.append(ring - supply if other == "vring" else ring)
    return np.array(rows)


# ------------------------------------------------------------------------------
# Combination
# ------------------------------------------------------------------------------
def frequency_densities(isf, white, flicker, nodes=len(RING_NODES)):
    """One-sided frequency-noise densities in Hz^2/Hz, white and flicker by offset.

    isf holds g = h_drain - h_source in rad/C for each device on equal steps
    of one cycle, or one row for all. white holds each device's white
    density in A^2/Hz by step, and flicker its flicker density by step and
    offset.
    """
    flicker = np.asarray(flicker, dtype=float)
    if flicker.ndim != 3:
        raise ValueError("flicker must be devices by steps by offsets, got %s" % (flicker.shape,))
    devices, steps, _ = flicker.shape
    isf = np.atleast_2d(np.asarray(isf, dtype=float))
    white = np.atleast_2d(np.asarray(white, dtype=float))
    if isf.shape not in ((1, steps), (devices, steps)) or white.shape != (devices, steps):
        raise ValueError("isf %s, white %s and flicker %s do not match" % (isf.shape, white.shape, flicker.shape))
    for values in (isf, white, flicker):
        if not np.all(np.isfinite(values)):
            raise ValueError("isf and noise densities must be finite")
    if np.any(white < 0) or np.any(flicker < 0):
        raise ValueError("noise densities must not be negative")
    isf = np.broadcast_to(isf, (devices, steps))
    white_density = nodes * np.mean(np.sum(isf ** 2 * white, axis=0)) / (2 * np.pi) ** 2
    upconverted = np.mean(isf[:, :, None] * np.sqrt(flicker), axis=1) ** 2
    flicker_density = nodes * np.sum(upconverted, axis=0) / (2 * np.pi) ** 2
    return white_density, flicker_density


def ring_sources(isf, white, flicker, carrier_hz, offsets=OFFSETS):
    white_density, flicker_density = frequency_densities(isf, white, flicker)
    return [FrequencyNoise("ring_white", carrier_hz, tuple(offsets), (float(white_density),) * len(offsets)),
            FrequencyNoise("ring_flicker", carrier_hz, tuple(offsets), tuple(float(v) for v in flicker_density))]


def phase_noise_dbc(sources, offset):
    """L(f) in dBc/Hz, half the one-sided phase density."""
    density = sum(source.phase_density(offset)[0] for source in sources)
    return 10 * math.log10(density / 2)


def period_jitter(sources, carrier_hz, low, high, points_per_carrier=64):
    """rms period jitter in s from low to high offset, Galton and Weltin-Wu eq. 36 with N = 1.

    The kernel is |1 - exp(-j 2 pi f / f0)|^2 = 4 sin^2(pi f / f0) on the
    continuous phase. White frequency noise taken far above f0 tends to
    S_f / (2 f0^3).
    """
    count = int(points_per_carrier * (high - low) / carrier_hz) + 2
    frequency = np.linspace(low, high, count)
    phase = sum(source.phase_density(frequency) for source in sources)
    kernel = 4 * np.sin(np.pi * frequency / carrier_hz) ** 2
    jitter_density = phase / (2 * np.pi * carrier_hz) ** 2
    return math.sqrt(np.trapezoid(kernel * jitter_density, frequency))


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------
def measure(corner, library, folder, band, code, charge=KICK_CHARGE, carrier_hz=NOMINAL_CARRIER):
    """Kick runs, noise runs and their combination at one DCO setting.

    carrier_hz places the kicks, which cover the cycle only when the
    setting runs between 0.25 % below and 2 % above it.
    """
    ring_kicks, supply_kicks = kick_times(carrier_hz)
    kicks = np.concatenate((ring_kicks, supply_kicks))
    signs = np.where(np.arange(kicks.size) % 2 == 0, 1.0, -1.0)
    stop = kicks[-1] + TAIL_CYCLES / carrier_hz
    folders = {"plus": folder / "isf_plus", "minus": folder / "isf_minus"}
    noise_folder = folder / "noise"

    # Kicks alternate in sign, so the phase never strays far from the unkicked
    # ring, and the second run takes each kick with the opposite sign. Their
    # difference at the edges of the four clocks is twice the first-order
    # shift, with the even-order part cancelled.
    decks = {}
    for name, polarity in (("plus", 1.0), ("minus", -1.0)):
        charges = polarity * charge * signs
        schedule = {"p0": (ring_kicks, charges[:KICKS]), "vring": (supply_kicks, charges[KICKS:])}
        nodes = HELD_NODES if name == "plus" else ()
        decks[name] = isf_deck(corner, library, band, code, schedule, stop, "%s.txt" % name, nodes)

    # The two kick runs at once, then the noise run while the second one ends
    with ThreadPoolExecutor(max_workers=1) as pool:
        minus_job = pool.submit(run_ngspice, folders["minus"], "minus", decks["minus"])
        run_ngspice(folders["plus"], "plus", decks["plus"])

        time, plus = read_transient(folders["plus"] / "plus.txt", stop, HELD_NODES)
        level = corner.vdd / 2
        plus_edges = {clock: clock_crossings(time, plus[clock], level) for clock in CLOCKS}
        rising = plus_edges["clk0"][0][plus_edges["clk0"][1] == 1]
        span = rising[(rising > kicks[0]) & (rising < kicks[-1])]
        if span.size < KICKS:
            raise SimulationError("the kick run has %d clock cycles over the kicks" % span.size)
        carrier = (span.size - 1) / (span[-1] - span[0])
        if not -0.0025 < carrier / carrier_hz - 1 < 0.02:
            raise SimulationError("the setting runs at %.2f MHz, too far from the %.2f MHz that placed the kicks"
                                  % (carrier / 1e6, carrier_hz / 1e6))

        # Bias points on the last whole cycle
        first, last = rising[-3], rising[-2]
        instants = first + (last - first) * np.arange(BIAS_POINTS) / BIAS_POINTS
        bias_points = [{name: float(np.interp(instant, time, plus[name])) for name in HELD_NODES}
                       for instant in instants]
        devices = node_devices(library)
        deck = noise_deck(corner, library, band, bias_points, carrier, devices)
        held_library, stand_ins = resistor_noise(corner, noise_folder, library, deck)
        if stand_ins:
            deck = noise_deck(corner, held_library, band, bias_points, carrier, devices)
        run_ngspice(noise_folder, "noise", deck)
        white, flicker = node_noise(noise_folder, BIAS_POINTS, devices, carrier)

        minus_job.result()

    # Settled shift of each kick
    minus_time, minus = read_transient(folders["minus"] / "minus.txt", stop)
    minus_edges = {clock: clock_crossings(minus_time, minus[clock], level) for clock in CLOCKS}
    pairs = [paired_displacement(plus_edges[clock], minus_edges[clock], 1 / carrier) for clock in CLOCKS]
    times = np.concatenate([pair[0] for pair in pairs])
    order = np.argsort(times)
    times = times[order]
    phases = 2 * np.pi * carrier * np.concatenate([pair[1] for pair in pairs])[order]
    settled, ratio, residual = settled_phases(times, phases, kicks, 1 / carrier)
    steps = np.diff(np.concatenate(([0.0], settled)))
    before = np.abs(phases[times < kicks[0]])
    if before.size == 0 or before.max() > 1e-3 * np.max(np.abs(steps)):
        raise SimulationError("the kick runs differ before the first kick")
    sensitivity = steps / (2 * charge * signs)

    # ISF of p0 on the bias points' grid, and of vring, which is flat
    theta = kick_phases(kicks, mean_rising(plus_edges["clk0"], minus_edges["clk0"]))
    ring = on_grid(theta[:KICKS], sensitivity[:KICKS], BIAS_POINTS)
    supply = np.full(BIAS_POINTS, np.mean(sensitivity[KICKS:]))
    isf = device_isf(devices, ring, supply)

    sources = ring_sources(isf, white, flicker, carrier)
    return SimpleNamespace(sources=sources, carrier_hz=carrier, charge=charge, theta=theta,
                           sensitivity=sensitivity, ring_isf=ring, supply_isf=supply, isf=isf,
                           tail_ratio=ratio, fit_residual=residual, white=white, flicker=flicker,
                           devices=devices, bias_points=bias_points, stand_ins=stand_ins)


def measure_ring_noise(corner, library, folder, band, code, carrier_hz=NOMINAL_CARRIER, stand_ins=None):
    """ring_white and ring_flicker frequency noise of the free-running DCO at a setting near carrier_hz."""
    result = measure(corner, library, folder, band, code, carrier_hz=carrier_hz)
    if stand_ins is not None:
        stand_ins.extend(result.stand_ins)
    return result.sources


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="Ring noise at one DCO setting")
    parser.add_argument("band", type=int)
    parser.add_argument("code", type=int)
    parser.add_argument("--charge", type=float, default=KICK_CHARGE * 1e15, help="kick charge, fC")
    arguments = parser.parse_args()

    corner = Corner()
    library = cell_library(corner, DCO_CELLS)
    result = measure(corner, library, corner.folder / "ringnoise", arguments.band, arguments.code,
                     charge=arguments.charge * 1e-15)
    white, flicker = result.sources
    megahertz = 1e6
    node_white = np.mean(np.sum(result.white, axis=0))
    stationary = len(RING_NODES) * np.mean(result.ring_isf ** 2) * node_white / (2 * (2 * np.pi * megahertz) ** 2)
    supply = result.sensitivity[KICKS:]
    figures = [
        ("carrier_mhz", result.carrier_hz / 1e6),
        ("kick_charge_fc", result.charge * 1e15),
        ("p0_isf_rms_rad_per_pc", math.sqrt(np.mean(result.ring_isf ** 2)) * 1e-12),
        ("p0_isf_mean_rad_per_pc", np.mean(result.ring_isf) * 1e-12),
        ("p0_isf_peak_rad_per_pc", np.max(np.abs(result.ring_isf)) * 1e-12),
        ("vring_isf_mean_rad_per_pc", np.mean(supply) * 1e-12),
        ("vring_isf_spread_rad_per_pc", (np.max(supply) - np.min(supply)) * 1e-12),
        ("vring_gain_khz_per_ua", np.mean(supply) / (2 * np.pi) * 1e-9),
        ("p0_gain_khz_per_ua", np.mean(result.ring_isf) / (2 * np.pi) * 1e-9),
        ("tail_ratio_per_cycle", result.tail_ratio),
        ("fit_residual_mrad", result.fit_residual * 1e3),
        ("node_white_mean_a2hz", node_white),
        ("white_density_hz2hz", white.density[0]),
        ("flicker_density_1mhz_hz2hz", flicker.at(megahertz)[0]),
        ("flicker_corner_khz", flicker_corner(white, flicker) / 1e3),
        ("pn_white_1mhz_dbc", phase_noise_dbc([white], megahertz)),
        ("pn_flicker_1mhz_dbc", phase_noise_dbc([flicker], megahertz)),
        ("pn_1mhz_dbc", phase_noise_dbc(result.sources, megahertz)),
        ("pn_stationary_white_1mhz_dbc", 10 * math.log10(stationary)),
        ("period_jitter_white_fs", math.sqrt(white.density[0] / (2 * result.carrier_hz ** 3)) * 1e15),
        ("period_jitter_fs", period_jitter(result.sources, result.carrier_hz, 10e3, 100 * result.carrier_hz)
         * 1e15),
    ]
    for name, value in figures:
        print("%s = %.6g" % (name, value))
    for offset, value in zip(OFFSETS, flicker.density):
        print("flicker %g %.6g" % (offset, value))
    column = OFFSETS.index(megahertz)
    shares = zip(result.devices, result.isf, result.white, result.flicker)
    for (instance, model, other), isf, noise, flick in shares:
        white_share, flicker_share = frequency_densities(isf, noise[None, :], flick[None, :, :])
        print("device %s %s %s white %.4g flicker_1mhz %.4g" % (instance, model, other, white_share,
                                                                flicker_share[column]))
    nodes = ["p0"] * KICKS + ["vring"] * VRING_KICKS
    for theta, value, node in sorted(zip(result.theta, result.sensitivity, nodes)):
        print("kick %s %.4f %.6g" % (node, theta / (2 * np.pi), value * 1e-12))
    for index in range(BIAS_POINTS):
        print("point %2d %.6g %.6g %.6g" % (index, result.ring_isf[index] * 1e-12, np.sum(result.white[:, index]),
                                           np.sum(result.flicker[:, index, column])))


def flicker_corner(white, flicker):
    """Offset where the flicker density falls to the white one, NaN outside the table."""
    grid = np.logspace(math.log10(OFFSETS[0]), math.log10(OFFSETS[-1]), 601)
    above = flicker.at(grid) > white.density[0]
    if above.all() or not above.any():
        return float("nan")
    return grid[np.flatnonzero(~above)[0]]


if __name__ == "__main__":
    main()
