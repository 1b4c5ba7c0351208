# ==============================================================================
# loopnoise.py  DAC transfer, current noise and edge noise at the detector
# ==============================================================================

import math
import pathlib
import re

import numpy as np

from .dcosweep import CODE_TOP, port_list, ring_preset, switch_levels
from .jitter import zero_crossings
from .model.noise import EdgeNoise, FrequencyNoise
from .resistornoise import resistor_noise
from .simulation import ROOT, SimulationError, logical_lines, read_printed, run_ngspice, split_subcircuits
from .waveform import read_wrdata

CURRENT_CELLS = ("bias", "dac")
EDGE_CELLS = ("refbuf", "bbpd", "div2", "div678", "dco_core", "outbuf")

OFFSET_LOW = 1e3
OFFSET_HIGH = 1e8
OFFSETS_PER_DECADE = 10
SLOPE_SPAN = 16

EDGE_NOISE_LOW = 1e4
EDGE_NOISE_HIGH = 1e11
EDGE_POINTS_PER_DECADE = 20
RAILS = ("vdd", "vss")


# ------------------------------------------------------------------------------
# Conversions
# ------------------------------------------------------------------------------
def frequency_noise(name, carrier_hz, offsets, current_density, gain_hz_per_lsb, amps_per_lsb):
    """DCO frequency noise in Hz^2/Hz from DAC current noise in A^2/Hz.

    The DAC moves the DCO by gain_hz_per_lsb for every amps_per_lsb, so
    df/dI is their ratio and the frequency-noise density is (df/dI)^2 S_I.
    Both must be positive, because the DCO speeds up as the code rises.
    """
    if not (math.isfinite(gain_hz_per_lsb) and gain_hz_per_lsb > 0):
        raise ValueError("DCO gain must be positive, got %r Hz/LSB" % gain_hz_per_lsb)
    if not (math.isfinite(amps_per_lsb) and amps_per_lsb > 0):
        raise ValueError("DAC step must be positive, got %r A/LSB" % amps_per_lsb)
    hz_per_amp = gain_hz_per_lsb / amps_per_lsb
    density = hz_per_amp ** 2 * np.asarray(current_density, dtype=float)
    return FrequencyNoise(name, carrier_hz, tuple(float(f) for f in offsets), tuple(float(d) for d in density))


def noise_over_slew(sigma_v, slew_v_per_s):
    """Timing jitter in s of an edge with sigma_v rms of noise at its switching point."""
    if not (math.isfinite(sigma_v) and sigma_v >= 0):
        raise ValueError("noise voltage must be finite and not negative, got %r" % sigma_v)
    if not (math.isfinite(slew_v_per_s) and slew_v_per_s != 0):
        raise ValueError("slew rate must be finite and not zero, got %r" % slew_v_per_s)
    return sigma_v / abs(slew_v_per_s)


def band_power(frequency, density, high):
    """Integral of a one-sided density from its first frequency to high (trapezoids)."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2 or frequency.shape != density.shape:
        raise ValueError("need a spectrum of two or more points")
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("spectrum must have rising frequencies and finite, non-negative densities")
    if not frequency[0] < high <= frequency[-1]:
        raise ValueError("band edge %g Hz outside the spectrum, %g to %g Hz" % (high, frequency[0], frequency[-1]))
    inside = frequency < high
    points = np.append(frequency[inside], high)
    values = np.append(density[inside], np.interp(high, frequency, density))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)))


def charge_jitter(frequency, current_density, current_a, window_s):
    """Timing jitter in s of a node charged by current_a over window_s.

    The noise current is integrated on the node for the window, so the
    noise charge is window_s times the current noise in a band of
    1/(2 window_s), which is exact for white noise. Divided by the charging
    current it is the noise voltage over the slew rate, and the node
    capacitance drops out.
    """
    if not (math.isfinite(current_a) and current_a != 0):
        raise ValueError("charging current must be finite and not zero, got %r" % current_a)
    if not (math.isfinite(window_s) and window_s > 0):
        raise ValueError("window must be positive, got %r" % window_s)
    charge = window_s * math.sqrt(band_power(frequency, current_density, 0.5 / window_s))
    return charge / abs(current_a)


def quadrature(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise ValueError("need finite, non-negative terms, got %r" % (values,))
    return float(math.sqrt(np.sum(values ** 2)))


# ------------------------------------------------------------------------------
# Log and wrdata readers
# ------------------------------------------------------------------------------
def read_table(path, names):
    """Scale and the named vectors of a single-scale wrdata file."""
    try:
        traces = read_wrdata(path, names)
    except (OSError, ValueError) as error:
        raise SimulationError(str(error))
    scale = traces[names[0]].time
    return scale, {name: trace.value for name, trace in traces.items()}


def device_totals(names):
    """Names of the per-device noise vectors, leaving out their components.

    ngspice names a device's total onoise.m.<path> or onoise_r.<path> and
    its components by a further '.id', '_thermal' and so on, so a total is
    a name that no other name is a prefix of.
    """
    known = set(names)
    totals = []
    for name in names:
        if not name.startswith("onoise") or name.startswith(("onoise_spectrum", "onoise_total")):
            continue
        if any(name[:index] in known for index, letter in enumerate(name) if letter in "._"):
            continue
        totals.append(name)
    return totals


def instance_of(name):
    """Top-level instance of a per-device noise vector, for example xbias."""
    match = re.match(r"^onoise[._][a-z]\.([^.]+)\.", name)
    if not match:
        raise SimulationError("cannot read a device path from %s" % name)
    return match.group(1)


def group_contributions(columns, groups, tolerance=1e-3):
    """Output noise in V^2/Hz summed by group of top-level instances.

    columns maps vector names to V/sqrt(Hz) spectra and must hold
    onoise_spectrum. Every device must fall in a group, every group must
    hold a device, and the groups must add up to the total.
    """
    if "onoise_spectrum" not in columns:
        raise SimulationError("no onoise_spectrum among the noise vectors")
    totals = device_totals(list(columns))
    if not totals:
        raise SimulationError("no per-device noise vectors")
    sums = {group: 0.0 for group in set(groups.values())}
    counts = dict.fromkeys(sums, 0)
    for name in totals:
        instance = instance_of(name)
        if instance not in groups:
            raise SimulationError("noise from %s, which is in no group" % instance)
        sums[groups[instance]] = sums[groups[instance]] + np.asarray(columns[name], dtype=float) ** 2
        counts[groups[instance]] += 1
    empty = [group for group, count in counts.items() if count == 0]
    if empty:
        raise SimulationError("no device in group %s" % ", ".join(sorted(empty)))
    total = np.asarray(columns["onoise_spectrum"], dtype=float) ** 2
    added = sum(sums.values())
    if np.any(np.abs(added - total) > tolerance * total):
        raise SimulationError("device contributions do not add up to the total noise")
    return sums


# ------------------------------------------------------------------------------
# DAC bench
# ------------------------------------------------------------------------------
def decoder_lines(vdd):
    """Switch lines from the voltage on node code, as the logic's thermometer decode."""
    lines = ["* switch lines decoded from v(code)"]
    for index in range(31):
        lines.append("bu%d u%d 0 v = %g*u(floor((v(code) + 0.5)/32) - %d.5)" % (index, index, vdd, index))
    for bit in range(5):
        lines.append("bb%d b%d 0 v = %g*(floor((v(code) + 0.5)/%d) - 2*floor((v(code) + 0.5)/%d))"
                     % (bit, bit, vdd, 1 << bit, 2 << bit))
    return lines


def dac_bench(corner, library, vring, code):
    """Bias and DAC with vring held by a source whose current is v(current)."""
    vdd = corner.vdd
    _, unary, binary = port_list()
    lines = ["* DAC and bias at %s" % corner.name,
             ".include %s" % corner.header,
             library,
             "vdd vdd 0 %g" % vdd,
             "ven en 0 %g" % vdd,
             "xbias en vbp vdd 0 bias",
             "xdac %s" % unary,
             "+ %s vbp vring ready vdd 0 dac" % binary,
             "vring vring 0 dc %.6g ac 1" % vring,
             "hcurrent current 0 vring 1",
             "vcode code 0 %d" % code]
    return lines + decoder_lines(vdd)


def line_vectors():
    return ["v(u%d)" % index for index in range(31)] + ["v(b%d)" % bit for bit in range(5)]


def check_lines(codes, columns, vdd):
    """The decoded switch lines must match switch_levels at every code."""
    for row, code in enumerate(codes):
        unary, binary = switch_levels(int(round(code)))
        for name, bit in zip(line_vectors(), unary + binary):
            level = columns[name][row]
            if abs(level - bit * vdd) > 1e-3:
                raise SimulationError("%s is %g V at code %d" % (name, level, code))


def logic_input(vdd):
    """ready into the logic through a bridge, as in the loop deck.

    Keep it in the DAC's DC sweeps. Under the HSPICE compatibility mode ngspice
    solves each point of a purely analog sweep as a new operating point, from
    the devices' initial voltages, and an event-driven instance makes it
    start from the previous point instead (2.5 times fewer iterations here).
    """
    return ["aready [ready] [ready_logic] to_digital",
            ".model to_digital adc_bridge(in_low=%g in_high=%g rise_delay=1p fall_delay=1p)" % (vdd / 2, vdd / 2)]


def transfer_deck(corner, library, vring):
    # The LSB is 2e-4 of the full current, below the default reltol
    lines = dac_bench(corner, library, vring, 0) + logic_input(corner.vdd)
    lines += [".options reltol=1e-6 abstol=1e-13 vntol=1e-7",
              ".control",
              "dc vcode 0 %d 1" % CODE_TOP,
              "set wr_singlescale",
              "set wr_vecnames",
              "set numdgt=12",
              "wrdata transfer.txt v(current) " + " ".join(line_vectors()),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def measure_dac_transfer(corner, library, folder, vring):
    """DAC output current in A at codes 0 to 1023, vring held at vring volts.

    The bias cell feeds vbp as in the DCO. The code is swept as a DC
    voltage that behavioural sources decode into the 36 switch lines, and
    the lines are checked against switch_levels at every code.
    """
    folder = pathlib.Path(folder)
    run_ngspice(folder, "dac_transfer", transfer_deck(corner, library, vring))
    names = ["current"] + line_vectors()
    codes, columns = read_table(folder / "transfer.txt", names)
    return transfer_from_table(codes, columns, corner.vdd)


def transfer_from_table(codes, columns, vdd):
    if len(codes) != CODE_TOP + 1 or np.any(np.abs(codes - np.arange(CODE_TOP + 1)) > 1e-6):
        raise SimulationError("the DAC sweep did not cover codes 0 to %d in steps of 1" % CODE_TOP)
    check_lines(codes, columns, vdd)
    current = np.asarray(columns["current"], dtype=float)
    if not np.all(np.isfinite(current)) or np.any(current <= 0):
        raise SimulationError("DAC current not positive at every code")
    return current


def measure_current_noise(corner, library, folder, code, vring, gain_hz_per_lsb, carrier_hz, transfer,
                          stand_ins=None):
    """DCO frequency noise from the bias cell and from the DAC, one FrequencyNoise each.

    .noise gives the current noise into vring, held at vring volts, at the
    code with the bias cell running, and the per-device contributions are
    summed into "bias" (the bias cell's transistors and resistors, reaching
    the DAC through vbp and the output filter) and "dac" (the DAC's own
    transistors). dI/dcode is the least-squares slope of transfer (the
    DAC's measure_dac_transfer at the same vring) over 16 codes either
    side, and df/dI is gain_hz_per_lsb over it. The densities are one-sided
    and tabulated from 1 kHz to 100 MHz for a DCO at carrier_hz. They are
    estimates from simulated device noise, and the ring's own noise and the
    supply are left out. The kit resistors' thermal noise, which .noise
    leaves out of res_xhigh_po, comes from linear stand-ins of their value
    at the corner and operating point (resistornoise), listed in stand_ins
    when a list is given.
    """
    if not 0 <= code <= CODE_TOP or int(code) != code:
        raise ValueError("code %r outside 0..%d" % (code, CODE_TOP))
    folder = pathlib.Path(folder)
    low, high = max(0, code - SLOPE_SPAN), min(CODE_TOP, code + SLOPE_SPAN)
    library, values = resistor_noise(corner, folder, library, "\n".join(dac_bench(corner, library, vring, code)))
    if stand_ins is not None:
        stand_ins.extend(values)
    lines = dac_bench(corner, library, vring, code)
    lines += [".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "set numdgt=12",
              "noise v(current) vring dec %d %g %g 1" % (OFFSETS_PER_DECADE, OFFSET_LOW, OFFSET_HIGH),
              "setplot previous",
              "wrdata noise.txt all",
              ".endc",
              ".end"]
    run_ngspice(folder, "dac_noise", "\n".join(lines) + "\n")

    transfer = np.asarray(transfer, dtype=float)
    if transfer.shape != (CODE_TOP + 1,):
        raise SimulationError("the DAC transfer holds %d codes, not %d" % (transfer.size, CODE_TOP + 1))
    amps_per_lsb = step_from_sweep(np.arange(low, high + 1), transfer[low:high + 1], low, high)
    offsets, spectra = read_noise_table(folder / "noise.txt")
    groups = group_contributions(spectra, {"xbias": "bias", "xdac": "dac"})
    return [frequency_noise(name, carrier_hz, offsets, groups[name], gain_hz_per_lsb, amps_per_lsb)
            for name in ("bias", "dac")]


def step_from_sweep(codes, current, low, high):
    """Least-squares dI/dcode in A over the swept codes."""
    codes = np.asarray(codes, dtype=float)
    current = np.asarray(current, dtype=float)
    if codes.size != high - low + 1 or np.any(np.abs(codes - np.arange(low, high + 1)) > 1e-6):
        raise SimulationError("the slope sweep did not cover codes %d to %d" % (low, high))
    slope = float(np.polyfit(codes, current, 1)[0])
    if not (math.isfinite(slope) and slope > 0):
        raise SimulationError("DAC current does not rise with the code (%g A/LSB)" % slope)
    return slope


def read_noise_table(path):
    """Frequencies and every vector of a wrdata file written from a noise plot."""
    try:
        text = open(path).readline()
    except OSError as error:
        raise SimulationError(str(error))
    header = text.split()
    if len(header) < 3 or header[0] != "frequency":
        raise SimulationError("%s has no vector names" % path)
    # The plot's own frequency vector repeats the scale, so it is left out.
    names = ["repeated_scale" if name == "frequency" else name for name in header[1:]]
    frequency, columns = read_table(path, names)
    columns.pop("repeated_scale", None)
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise SimulationError("%s: frequencies do not rise" % path)
    return frequency, columns


# ------------------------------------------------------------------------------
# Netlist pieces for the edge benches
# ------------------------------------------------------------------------------
def cell_ports(library, cell):
    blocks = split_subcircuits(library)
    if cell not in blocks:
        raise SimulationError("cell %s is not in the library" % cell)
    header = logical_lines(blocks[cell])[0].split()
    return [word.lower() for word in header[2:] if "=" not in word]


def transistors(library, cell):
    """(name, drain, gate, source, bulk, line) of every kit transistor of a cell."""
    blocks = split_subcircuits(library)
    if cell not in blocks:
        raise SimulationError("cell %s is not in the library" % cell)
    devices = []
    for line in logical_lines(blocks[cell])[1:]:
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            continue
        if len(words) < 6 or "fet" not in words[5]:
            devices.append((words[0].lower(), None, None, None, None, line))
            continue
        devices.append(tuple(word.lower() for word in words[:5]) + (line,))
    return devices


def stage_devices(library, cell, outputs, stops=()):
    """Transistors whose channels reach the outputs, and the other nodes they touch.

    The search starts from the outputs, follows drain and source from node
    to node and stops at the rails and at the stop nodes. It returns the
    device lines, the internal nodes and the nodes that a bench must hold
    (gates, bulks and stops).
    """
    devices = transistors(library, cell)
    outputs = [node.lower() for node in outputs]
    stops = set(node.lower() for node in stops) | set(RAILS)
    inside = set(outputs)
    chosen = []
    grown = True
    while grown:
        grown = False
        for device in devices:
            name, drain, gate, source, bulk, line = device
            if device in chosen:
                continue
            touched = {drain, source} if drain else set(line.lower().split()[1:3])
            if not touched & inside:
                continue
            if drain is None:
                raise SimulationError("%s in %s is not a transistor and touches the stage" % (name, cell))
            chosen.append(device)
            for node in (drain, source):
                if node not in stops and node not in inside:
                    inside.add(node)
                    grown = True
    held = []
    for _, drain, gate, source, bulk, _ in chosen:
        for node in (gate, bulk, drain, source):
            if node not in inside and node not in RAILS and node not in held:
                held.append(node)
    return [device[5] for device in chosen], sorted(inside - set(outputs)), held


def stage_subcircuit(name, lines, outputs, held):
    ports = list(outputs) + list(held) + list(RAILS)
    return [".subckt %s %s" % (name, " ".join(ports))] + lines + [".ends %s" % name]


def instance_map(lines, library):
    """Cell and port connections of every instance line of a known cell."""
    instances = {}
    cells = split_subcircuits(library)
    for line in logical_lines("\n".join(lines)):
        words = line.split()
        if not words or not words[0].lower().startswith("x") or words[-1] not in cells:
            continue
        instances[words[0].lower()] = (words[-1], [word.lower() for word in words[1:-1]])
    return instances


def resolve(instances, library, instance, node):
    """Vector name of a node of an instance: the net it connects for a port, else instance.node."""
    cell, connections = instances[instance]
    ports = cell_ports(library, cell)
    if len(ports) != len(connections):
        raise SimulationError("%s connects %d nets to %d ports" % (instance, len(connections), len(ports)))
    if node in ports:
        return connections[ports.index(node)]
    return "%s.%s" % (instance, node)


# ------------------------------------------------------------------------------
# Edge noise: path transient
# ------------------------------------------------------------------------------
# Stages from the ring buffer to the detector input, with the edge each one
# makes for a rising div_p, the edge that the detector compares with the
# reference in lock
PATH = (("xbuf1", "restore", "rising"),
        ("xbuf1", "drive", "falling"),
        ("xbuf1", "out", "rising"),
        ("xdiv2", "q", "falling"),
        ("xdiv2", "outp", "rising"),
        ("xdiv678", "n2", "falling"),
        ("xdiv678", "outp", "rising"))
COMPLEMENT = ("xdiv678", "outn", "falling")
SENSE = (("xpd", "sense_reset", "falling"), ("xpd", "sense_set", "rising"))
LATCH_OUTPUTS = ("drain_set", "drain_reset")
LATCH_STOPS = ("setb", "resetb")

PATH_STEP_PS = 2.0
PATH_STOP_NS = 30.0
PATH_MARGIN_PS = 700.0
SLOPE_HALF_WIDTH = 2e-12


def ring_lines():
    """The DCO level's ring, buffers and loads, at top level and without bias and DAC."""
    block = split_subcircuits((ROOT / "spice" / "dco.spice").read_text())["dco"]
    lines = []
    for line in logical_lines(block)[1:-1]:
        words = line.split()
        if words and words[0].lower() not in ("xbias", "xdac"):
            lines.append(line)
    return lines


def path_instances():
    return ["xdiv2 divclk div2_p div2_n vddd vss div2",
            "xdiv678 div2_p nsel1 nsel0 div_p div_n vddd vss div678",
            "xpd ref_clk div_p div_n early vddd vss bbpd",
            "* wire loads as in the PLL level (estimates)",
            "cw_div2_p div2_p vss 6f",
            "cw_div2_n div2_n vss 6f",
            "cw_div_p div_p vss 8f",
            "cw_div_n div_n vss 8f",
            "cw_early early vss 15f"]


def path_nodes(instances, library):
    """Every vector the path analysis reads: stage outputs and the nodes each stage holds."""
    wanted = []
    for instance, node, _ in PATH + (COMPLEMENT,) + SENSE:
        cell = instances[instance][0]
        _, _, held = stage_devices(library, cell, [node])
        for name in [node] + held:
            vector = resolve(instances, library, instance, name)
            if vector not in wanted:
                wanted.append(vector)
    return wanted


def path_deck(corner, library, band, vring, nsel):
    """Ring with vring held, buffers, dividers and detector up to the first rising div_p.

    The ring starts half a cycle on from ring_preset, so divclk is low, and
    div2 starts with q high. The counter starts in state 0100 (n3..n0),
    which every ratio follows with 0110 and 0010, so div_p rises on the
    second rising edge of div2_p, one divider clock cycle in. The
    reference clock is held low.
    """
    vdd = corner.vdd
    bands, _, _ = port_list()
    lines = ["* divider path at %s" % corner.name,
             ".include %s" % corner.header,
             library,
             ".options klu method=trap xtrtol=7 reltol=1e-3 vntol=1e-5 abstol=1e-11",
             "vddd vddd 0 %g" % vdd,
             "vvss vss 0 0",
             "vring vring 0 %.6g" % vring,
             "vref_clk ref_clk 0 0"]
    for bit, name in enumerate(reversed(bands.split())):
        lines.append("v%s %s 0 %g" % (name, name, vdd * ((band >> bit) & 1)))
    for bit in range(2):
        lines.append("vnsel%d nsel%d 0 %g" % (bit, bit, vdd * ((nsel >> bit) & 1)))
    lines += ring_lines()
    lines += path_instances()
    for clock in ("clk0", "clk90", "clk180", "clk270"):
        lines.append("cload_%s %s vss 100f" % (clock, clock))
    travelling = ring_preset(vring)
    preset = {"p%d" % k: travelling["p%d" % ((k + 4) % 8)] for k in range(8)}
    preset.update({"xdiv678.n3": 0.0, "xdiv678.n2": vdd, "xdiv678.n1": 0.0, "xdiv678.n0": 0.0,
                   "xdiv2.q": vdd})
    lines.append(".ic " + " ".join("v(%s)=%.4f" % item for item in preset.items()))
    return lines


def run_path(corner, library, folder, band, vring, nsel):
    lines = path_deck(corner, library, band, vring, nsel)
    instances = instance_map(lines, library)
    vectors = path_nodes(instances, library)
    half = corner.vdd / 2
    lines += [".control",
              "save " + " ".join("v(%s)" % vector for vector in vectors),
              "stop when v(div_p) > %g" % half,
              "tran 1p %gn 0 %gp" % (PATH_STOP_NS, PATH_STEP_PS),
              "let finish = time[length(time) - 1] + %g" % (PATH_MARGIN_PS * 1e-12),
              "delete all",
              "stop when time > $&finish",
              "resume",
              "set wr_singlescale",
              "set wr_vecnames",
              "set numdgt=12",
              "wrdata path.txt " + " ".join("v(%s)" % vector for vector in vectors),
              ".endc",
              ".end"]
    run_ngspice(folder, "path", "\n".join(lines) + "\n")
    time, columns = read_table(folder / "path.txt", vectors)
    return instances, time, columns


# ------------------------------------------------------------------------------
# Edge noise: crossings of the path
# ------------------------------------------------------------------------------
def crossing(time, value, level, edge, after=None, before=None):
    """One crossing: the first after a time, or the last before one."""
    times = zero_crossings(time, value, level, edge)
    if after is not None:
        times = times[times > after]
        if times.size == 0:
            raise SimulationError("no %s crossing of %g V after %g s" % (edge, level, after))
        return float(times[0])
    times = times[times < before]
    if times.size == 0:
        raise SimulationError("no %s crossing of %g V before %g s" % (edge, level, before))
    return float(times[-1])


def slope_at(time, value, moment, half_width=SLOPE_HALF_WIDTH):
    """dV/dt at a moment from the waveform either side of it."""
    if not (time[0] <= moment - half_width and moment + half_width <= time[-1]):
        raise SimulationError("slope wanted at %g s, outside the run" % moment)
    rise = np.interp(moment + half_width, time, value) - np.interp(moment - half_width, time, value)
    return float(rise / (2 * half_width))


def path_crossings(time, columns, vectors, half):
    """Crossing time and slope of every stage, walking back from the first rising div_p.

    vectors maps (instance, node) to the vector name. Each stage's edge is
    the last one of its kind before the next stage's, and the complement
    and the detector's input inverters take their first edge after n2 falls.
    """
    found = {}
    key = PATH[-1][:2]
    moment = crossing(time, columns[vectors[key]], half, PATH[-1][2], after=time[0])
    found[key] = moment
    for instance, node, edge in reversed(PATH[:-1]):
        moment = crossing(time, columns[vectors[(instance, node)]], half, edge, before=moment)
        found[(instance, node)] = moment
    start = found[("xdiv678", "n2")]
    for instance, node, edge in (COMPLEMENT,) + SENSE:
        found[(instance, node)] = crossing(time, columns[vectors[(instance, node)]], half, edge, after=start)
    result = {}
    for key, moment in found.items():
        slope = slope_at(time, columns[vectors[key]], moment)
        result[key] = (moment, slope)
    return result


# ------------------------------------------------------------------------------
# Edge noise: detector bench
# ------------------------------------------------------------------------------
# The divider edges from the path run are replayed into the detector, with
# the div_p crossing placed at ALIGN_NS plus a shift, against a reference
# edge that the receiver makes from a 1 ns ramp starting at REFERENCE_START_NS.
# The decision is read at DECISION_NS as the sign of setb - resetb.
ALIGN_NS = 0.75
REFERENCE_START_NS = 0.1
DETECTOR_STOP_NS = 1.4
DECISION_NS = 1.35
REPLAY_SPAN_PS = 500.0
REPLAY_STEP_PS = 5.0
DETECTOR_STEP_PS = 2.0
COARSE_SHIFTS_PS = tuple(range(-200, 201, 40))
BISECTION_STEPS = 12
ONSET_FRACTION = 0.9
LATCH_SAMPLES = 4

# A test charge into drain_set and a lag of div_n move the balance shift,
# which gives the latch's charge per second of shift and the div_n weight.
TEST_CHARGE = 5e-17
TEST_WIDTH_PS = 20.0
CHARGE_BRACKET_PS = 10.0
LAG_PS = 5.0
LAG_BRACKET_PS = 10.0

# Detector nodes as the bench names them, for the latch copy's holds
DETECTOR_NODES = {"clk": "ref_clk", "sense_set": "xpd.sense_set", "sense_reset": "xpd.sense_reset",
                  "setb": "xpd.setb", "resetb": "xpd.resetb", "drain_set": "pd_drain_set",
                  "drain_reset": "pd_drain_reset"}


def probe_cell(library):
    """bbpd with its two drain nodes brought out as ports, so a bench can inject charge."""
    block = logical_lines(split_subcircuits(library)["bbpd"])
    header = block[0].split()
    block[0] = " ".join([".subckt", "bbpd_probe"] + header[2:] + list(LATCH_OUTPUTS))
    return block


def replay_table(time, value, moment):
    """PWL pairs of a waveform around moment, moved to ALIGN_NS and held flat beyond.

    A behavioural pwl() extrapolates its end segments, so the table is
    closed with flat points a second either side.
    """
    span = REPLAY_SPAN_PS * 1e-12
    grid = moment + np.arange(-span, span + 1e-15, REPLAY_STEP_PS * 1e-12)
    if grid[0] < time[0] or grid[-1] > time[-1]:
        raise SimulationError("the path run does not cover %g ps either side of the divider edge" % REPLAY_SPAN_PS)
    levels = np.interp(grid, time, value)
    points = [(-1.0, levels[0])]
    points += [(t - moment + ALIGN_NS * 1e-9, level) for t, level in zip(grid, levels)]
    points.append((1.0, levels[-1]))
    return points


def replay_source(name, node, points, delay):
    words = ["%.6e, %.6f" % point for point in points]
    lines = ["%s %s vss v = pwl(time - %s," % (name, node, delay)]
    for start in range(0, len(words), 8):
        lines.append("+ " + ", ".join(words[start:start + 8]) + ("," if start + 8 < len(words) else ")"))
    return lines


def detector_bench(corner, time, div_p, div_n, moment):
    """Receiver and detector with its drains brought out, fed with the replayed divider edges."""
    vdd = corner.vdd
    lines = ["* detector bench",
             "vref ref_source vss pulse(0 %g %gn 1n 1n 8n 20n)" % (vdd, REFERENCE_START_NS),
             "rref ref_source ref_in 50",
             "xref ref_in ref_clk vddd vss refbuf",
             "cw_ref_clk ref_clk vss 15f",
             "xpd ref_clk div_p div_n early vddd vss pd_drain_set pd_drain_reset bbpd_probe",
             "cw_early early vss 15f",
             "vshift shift vss 0",
             "vlag lag vss 0",
             "vrate rate vss 0",
             "vinject inject vss 0"]
    lines += replay_source("bdiv_p", "div_p", replay_table(time, div_p, moment), "v(shift)")
    lines += replay_source("bdiv_n", "div_n", replay_table(time, div_n, moment), "v(shift) - v(lag)")
    lines += ["* test charge into drain_set: v(rate) for %g ps from v(inject)" % TEST_WIDTH_PS,
              "btest vss pd_drain_set i = v(rate)*0.5*(tanh((time - v(inject))/1p)"
              " - tanh((time - v(inject) - %gp)/1p))" % TEST_WIDTH_PS]
    return lines


def detector_run(vdd, suffix):
    """One detector transient: clock edge, decision onset and the decision."""
    return ["tran 1p %gn 0 %gp" % (DETECTOR_STOP_NS, DETECTOR_STEP_PS),
            "let lower = v(xpd.setb)*(v(xpd.setb) le v(xpd.resetb))"
            " + v(xpd.resetb)*(v(xpd.setb) gt v(xpd.resetb))",
            "let decision = v(xpd.setb) - v(xpd.resetb)",
            "meas tran edge_%s when v(ref_clk)=%g rise=1" % (suffix, vdd / 2),
            "meas tran onset_%s when lower=%g fall=1 td=$&edge_%s" % (suffix, ONSET_FRACTION * vdd, suffix),
            "meas tran decision_%s find decision at=%gn" % (suffix, DECISION_NS)]


def detector_deck(corner, library, time, div_p, div_n, moment):
    vdd = corner.vdd
    lines = ["* detector at %s" % corner.name,
             ".include %s" % corner.header,
             library,
             "\n".join(probe_cell(library)),
             ".options method=trap",
             "vddd vddd 0 %g" % vdd,
             "vvss vss 0 0"]
    return lines + detector_bench(corner, time, div_p, div_n, moment)


def coarse_control(vdd):
    lines = [".control"]
    for index, shift in enumerate(COARSE_SHIFTS_PS):
        lines.append("alter vshift dc = %gp" % shift)
        lines += detector_run(vdd, str(index))
        lines.append("destroy all")
    return lines + [".endc", ".end"]


def balance_bracket(shifts, decisions):
    """The two neighbouring shifts between which the decision changes sign, and the sign at the first.

    The decision is setb - resetb late in the run, and exactly one change
    is allowed over the shifts.
    """
    shifts = np.asarray(shifts, dtype=float)
    signs = np.sign(np.asarray(decisions, dtype=float))
    changes = np.flatnonzero(signs[:-1] * signs[1:] < 0)
    if changes.size != 1 or np.any(signs == 0):
        raise SimulationError("the detector decision changes %d times over the shifts" % changes.size)
    index = changes[0]
    return float(shifts[index]), float(shifts[index + 1]), bool(signs[index] > 0)


def bisection_lines(vdd, name, low, high, low_positive):
    """Bisect the shift between the expressions low and high, leaving the balance in vector name.

    Vectors live in the constants plot, because each transient's plot is
    destroyed after its decision is read into a shell variable.
    """
    lines = ["setplot const",
             "let low_shift = %s" % low,
             "let high_shift = %s" % high,
             "let step = 0",
             "while step < %d" % BISECTION_STEPS,
             "  let middle_shift = (low_shift + high_shift)/2",
             "  alter vshift dc = $&middle_shift"]
    lines += ["  " + line for line in detector_run(vdd, "probe")]
    lines += ["  let verdict = decision_probe gt 0",
              "  set verdict = \"$&verdict\"",
              "  destroy all",
              "  setplot const",
              "  if $verdict = %d" % int(low_positive),
              "    let low_shift = middle_shift",
              "  else",
              "    let high_shift = middle_shift",
              "  end",
              "  let step = step + 1",
              "end",
              "let %s = (low_shift + high_shift)/2" % name,
              "let %s_low = %s" % (name, low),
              "let %s_high = %s" % (name, high),
              "print %s %s_low %s_high" % (name, name, name)]
    return lines


def bisected(printed, name):
    """A bisection's result, which must lie inside its bracket by more than its last step."""
    value, low, high = printed[name], printed[name + "_low"], printed[name + "_high"]
    resolution = abs(high - low) / 2 ** BISECTION_STEPS
    if not min(low, high) + 1.5 * resolution < value < max(low, high) - 1.5 * resolution:
        raise SimulationError("%s of %g s sits at the end of its bracket %g to %g s" % (name, value, low, high))
    return value


def detector_sensitivity(balance, charged, discharged, lagged):
    """Charge per second of shift in C/s at balance, and the weight of the div_n path.

    A charge q into drain_set moves the balance by q / (dQ/dt), and a lag L
    of div_n alone moves it by -w L, where w is the share of the div_n edge
    in the decision.
    """
    moved = charged - discharged
    if moved == 0:
        raise SimulationError("the test charge does not move the detector's balance")
    weight = -(lagged - balance) / (LAG_PS * 1e-12)
    return abs(2 * TEST_CHARGE / moved), weight


# ------------------------------------------------------------------------------
# Edge noise: held copies and noise runs
# ------------------------------------------------------------------------------
def stage_label(instance, node):
    return "%s_%s" % (instance, node)


def hold_deck(corner, library, stages, latch_levels):
    """Receiver copy, held stage copies and the latch copies.

    stages lists (label, cell, output, {held node: volts}). Each copy holds
    its output at half supply through a source whose current is
    v(sense_<label>), so .noise gives the stage's noise current. Latch copy
    k holds its drains and the nodes around them at latch_levels[k], and
    its drain current difference is v(latch<k>_out).
    """
    vdd = corner.vdd
    lines = ["* edge noise holds at %s" % corner.name,
             ".include %s" % corner.header,
             library,
             ".options method=trap",
             "vddd vddd 0 %g" % vdd,
             "vvss vss 0 0",
             "",
             "* receiver copy held at its switching point through 50 ohm",
             "vtrip trip_source vss dc %g ac 1" % (vdd / 2),
             "rtrip trip_source trip_in 50",
             "xtrip trip_in trip_out vddd vss refbuf",
             "ctrip_latch trip_out vss 25f",
             "ctrip_logic trip_out vss 50f"]

    for label, cell, output, held in stages:
        devices, _, ports = stage_devices(library, cell, [output])
        if sorted(ports) != sorted(held):
            raise SimulationError("stage %s holds %s, not %s" % (label, ports, sorted(held)))
        lines += [""] + stage_subcircuit("stage_%s" % label, devices, [output], ports)
        lines.append("xstage_%s out_%s %s vddd vss stage_%s"
                     % (label, label, " ".join("h_%s_%s" % (label, node) for node in ports), label))
        for node in ports:
            lines.append("vh_%s_%s h_%s_%s vss %.6g" % (label, node, label, node, held[node]))
        lines += ["vout_%s out_%s vss dc %g ac 1" % (label, label, vdd / 2),
                  "hsense_%s sense_%s vss vout_%s 1" % (label, label, label)]

    devices, _, ports = stage_devices(library, "bbpd", LATCH_OUTPUTS, LATCH_STOPS)
    nodes = list(LATCH_OUTPUTS) + ports
    lines += [""] + stage_subcircuit("stage_latch", devices, list(LATCH_OUTPUTS), ports)
    for sample, levels in enumerate(latch_levels):
        if sorted(nodes) != sorted(levels):
            raise SimulationError("the latch copy holds %s, not %s" % (nodes, sorted(levels)))
        lines.append("xlatch%d %s vddd vss stage_latch"
                     % (sample, " ".join("l%d_%s" % (sample, node) for node in nodes)))
        for node in nodes:
            lines.append("vl%d_%s l%d_%s vss dc %.6g%s" % (sample, node, sample, node, levels[node],
                                                          " ac 1" if node == LATCH_OUTPUTS[0] else ""))
        lines += ["hlatch%d_set latch%d_middle vss vl%d_drain_set 1" % (sample, sample, sample),
                  "hlatch%d_reset latch%d_out latch%d_middle vl%d_drain_reset -1" % ((sample,) * 4)]
    return lines


def latch_nodes(library):
    _, _, ports = stage_devices(library, "bbpd", LATCH_OUTPUTS, LATCH_STOPS)
    for node in list(LATCH_OUTPUTS) + ports:
        if node not in DETECTOR_NODES:
            raise SimulationError("the latch copy holds %s, which the detector bench does not name" % node)
    return list(LATCH_OUTPUTS) + ports


def detector_control(corner, nodes, bracket):
    """Balance by bisection, the window and hold levels across it, and the moved balances."""
    vdd = corner.vdd
    rate = TEST_CHARGE / (TEST_WIDTH_PS * 1e-12)
    low, high, low_positive = bracket
    lines = [".control", "* detector balance"]
    lines += bisection_lines(vdd, "balance_shift", "%gp" % low, "%gp" % high, low_positive)
    lines += ["",
              "* window, hold levels across it, and the receiver edge at balance",
              "alter vshift dc = $&balance_shift"]
    lines += detector_run(vdd, "centre")
    lines += ["meas tran stage1_fall trig v(xref.stage1) val=%g fall=1 targ v(xref.stage1) val=%g fall=1"
              % (0.8 * vdd, 0.2 * vdd),
              "let window = onset_centre - edge_centre"]
    for sample in range(LATCH_SAMPLES):
        lines.append("let moment%d = edge_centre + window*%g" % (sample, (sample + 0.5) / LATCH_SAMPLES))
        for node in nodes:
            lines.append("meas tran level%d_%s find v(%s) at=$&moment%d" % (sample, node, DETECTOR_NODES[node], sample))
    lines += ["print window stage1_fall",
              "set edge = \"$&edge_centre\"",
              "destroy all",
              "",
              "* balance with a test charge either way, then with div_n lagging",
              "alter vinject dc = $edge"]
    for name, current in (("charged_shift", rate), ("discharged_shift", -rate)):
        lines.append("alter vrate dc = %g" % current)
        lines += bisection_lines(vdd, name, "balance_shift - %gp" % CHARGE_BRACKET_PS,
                                 "balance_shift + %gp" % CHARGE_BRACKET_PS, low_positive)
    lines += ["alter vrate dc = 0", "alter vlag dc = %gp" % LAG_PS]
    lines += bisection_lines(vdd, "lagged_shift", "balance_shift - %gp" % LAG_BRACKET_PS,
                             "balance_shift + %gp" % LAG_BRACKET_PS, low_positive)
    return lines + [".endc", ".end"]


def hold_control(corner, labels):
    """Receiver sweep, charging currents and one .noise for each copy."""
    vdd = corner.vdd
    half = vdd / 2
    sweep = "dec %d %g %g" % (EDGE_POINTS_PER_DECADE, EDGE_NOISE_LOW, EDGE_NOISE_HIGH)
    lines = [".control",
             "set wr_singlescale",
             "set wr_vecnames",
             "set numdgt=12",
             "",
             "* receiver copy at its switching point, found coarse then fine",
             "dc vtrip 0 %g 20m" % vdd,
             "meas dc trip_coarse when v(xtrip.stage1)=%g fall=1" % half,
             "let trip_low = trip_coarse - 20m",
             "let trip_high = trip_coarse + 20m",
             "dc vtrip $&trip_low $&trip_high 0.25m",
             "meas dc trip_level when v(xtrip.stage1)=%g fall=1" % half,
             "alter vtrip dc = $&trip_level",
             "",
             "* charging currents of the held copies",
             "op"]
    for label in labels:
        lines += ["let current_%s = i(vout_%s)" % (label, label), "print current_%s" % label]
    lines += ["",
              "* receiver noise as its cell bench takes it",
              "noise v(xtrip.stage1) vtrip %s" % sweep,
              "let reference_noise = onoise_total",
              "print reference_noise",
              "",
              "* .noise leaves its integrated plot current, and the spectra are in the one before"]
    for label in labels:
        lines += ["noise v(sense_%s) vout_%s %s" % (label, label, sweep),
                  "setplot previous",
                  "wrdata stage_%s.txt onoise_spectrum" % label]
    for sample in range(LATCH_SAMPLES):
        lines += ["noise v(latch%d_out) vl%d_drain_set %s" % (sample, sample, sweep),
                  "setplot previous",
                  "wrdata latch%d.txt onoise_spectrum" % sample]
    lines += [".endc", ".end"]
    return lines


def latch_charge(folder, window):
    """Noise charge in C of the latch's drain difference over its window.

    The window is cut into LATCH_SAMPLES equal parts, each with the noise
    of the copy held at its centre, and their noise charges add in power.
    """
    part = window / LATCH_SAMPLES
    power = 0.0
    for sample in range(LATCH_SAMPLES):
        frequency, spectra = read_table(folder / ("latch%d.txt" % sample), ["onoise_spectrum"])
        power += part ** 2 * band_power(frequency, spectra["onoise_spectrum"] ** 2, 0.5 / part)
    return math.sqrt(power)


def edge_noise_terms(corner, library, folder, band, vring, nsel):
    """Every term of the edge noise estimate in s, with the detector figures behind them."""
    vdd = corner.vdd
    half = vdd / 2
    folder = pathlib.Path(folder)

    # Path run and crossings
    instances, time, columns = run_path(corner, library, folder, band, vring, nsel)
    stages = PATH + (COMPLEMENT,) + SENSE
    vectors = {(instance, node): resolve(instances, library, instance, node) for instance, node, _ in stages}
    edges = path_crossings(time, columns, vectors, half)
    div_p, div_n = columns[vectors[PATH[-1][:2]]], columns[vectors[COMPLEMENT[:2]]]
    moment = edges[PATH[-1][:2]][0]

    # Detector balance, coarse then by bisection, and the moved balances
    deck = detector_deck(corner, library, time, div_p, div_n, moment)
    log = run_ngspice(folder, "balance", "\n".join(deck + coarse_control(vdd)) + "\n")
    names = ["decision_%d" % index for index in range(len(COARSE_SHIFTS_PS))]
    decisions = read_printed(log, names)
    bracket = balance_bracket(COARSE_SHIFTS_PS, [decisions[name] for name in names])
    nodes = latch_nodes(library)
    log = run_ngspice(folder, "detector", "\n".join(deck + detector_control(corner, nodes, bracket)) + "\n")
    shifts = ("balance_shift", "charged_shift", "discharged_shift", "lagged_shift")
    level_names = ["level%d_%s" % (sample, node) for sample in range(LATCH_SAMPLES) for node in nodes]
    detector = read_printed(log, ["window", "stage1_fall"] + level_names
                            + [name + suffix for name in shifts for suffix in ("", "_low", "_high")])

    # Holds at each stage's crossing and in the latch's window
    held_stages = []
    for instance, node, _ in stages:
        cell = instances[instance][0]
        _, _, ports = stage_devices(library, cell, [node])
        at = edges[(instance, node)][0]
        levels = {port: float(np.interp(at, time, columns[resolve(instances, library, instance, port)]))
                  for port in ports}
        held_stages.append((stage_label(instance, node), cell, node, levels))
    labels = [stage[0] for stage in held_stages]
    latch_levels = [{node: detector["level%d_%s" % (sample, node)] for node in nodes}
                    for sample in range(LATCH_SAMPLES)]
    library, values = resistor_noise(corner, folder, library,
                                     "\n".join(hold_deck(corner, library, held_stages, latch_levels)))
    deck = hold_deck(corner, library, held_stages, latch_levels) + hold_control(corner, labels)
    log = run_ngspice(folder, "holds", "\n".join(deck) + "\n")
    printed = read_printed(log, ["reference_noise"] + ["current_%s" % label for label in labels])
    printed.update(detector)

    # Reference: stage1 noise over its 20-80 % slew, as the receiver's cell bench
    terms = {"reference": noise_over_slew(printed["reference_noise"], 0.6 * vdd / printed["stage1_fall"])}

    # Charged nodes
    for instance, node, _ in stages:
        label = stage_label(instance, node)
        frequency, spectra = read_table(folder / ("stage_%s.txt" % label), ["onoise_spectrum"])
        window = half / abs(edges[(instance, node)][1])
        terms[label] = charge_jitter(frequency, spectra["onoise_spectrum"] ** 2,
                                     printed["current_%s" % label], window)

    # Detector: noise charge over its window against the charge per second of shift
    window = printed["window"]
    if not 0 < window < 1e-9:
        raise SimulationError("detector window of %g s" % window)
    coulombs_per_second, lag_weight = detector_sensitivity(*[bisected(printed, name) for name in shifts])
    noise_charge = latch_charge(folder, window)
    terms["latch"] = noise_charge / coulombs_per_second
    terms["detector"] = quadrature([terms["latch"],
                                    abs(1 - lag_weight) * terms[stage_label(*SENSE[0][:2])],
                                    abs(lag_weight) * terms[stage_label(*SENSE[1][:2])]])

    terms["divider"] = quadrature([terms[stage_label(instance, node)] for instance, node, _ in PATH]
                                  + [abs(lag_weight) * terms[stage_label(*COMPLEMENT[:2])]])
    terms.update(window=window, balance_shift=printed["balance_shift"], lag_weight=lag_weight,
                 coulombs_per_second=coulombs_per_second, noise_charge=noise_charge, stand_ins=values)
    return terms


def measure_edge_noise(corner, library, folder, band, vring, nsel, stand_ins=None):
    """White jitter at the detector in rms s per reference edge: reference, detector and divider.

    library holds the cells in EDGE_CELLS. The ring runs at the band with
    vring held by a bench source, so the divider path sees the DCO's own
    edges at its frequency. All three figures are estimates from simulated
    device noise at bias points taken from short transients; none comes
    from a transient with noise.

    reference: the receiver's first stage and its 50 ohm source. A copy is
    held at its switching point, .noise integrates the voltage noise at
    stage1 from 10 kHz to 100 GHz, and that is divided by stage1's 20-80 %
    slew rate on a 1 ns reference edge, as the receiver's cell bench does.
    The later, faster stages are left out.

    divider: the ring buffer on (p1, p5) with its level restorer, div2's q
    and outp and div678's n2 and outp, added in quadrature, and div678's
    outn weighted by the share of div_n in the detector's decision. The
    dividers start near the end of a count and the path runs up to the
    first rising div_p. Each stage's devices are copied with the output
    held at half supply and the gates at their levels at that crossing, and
    .noise gives the noise current. Integrated over the time the edge takes
    from the rail to half supply (half supply over the slew rate) and
    divided by the held copy's current, it is the stage's noise voltage
    over its slew rate.

    detector: the StrongARM latch. The divider edges of the path run are
    replayed into the detector against a reference edge from the receiver,
    and bisection finds the shift at which the decision changes (balance).
    The latch's devices around its drains are copied with the drains, the
    sense nodes, the clock and the latch nodes held at their levels at four
    instants across the window from the clock edge to the onset of
    regeneration. The noise of the drain current difference, integrated
    over each quarter of the window and added in power, is divided by the
    charge that one second of shift moves. That
    charge comes from how far a test charge into drain_set moves the
    balance. The input inverters are added as charged nodes, weighted by
    the shares of div_p and div_n in the decision, which a lag of div_n
    alone gives.

    Left out: the ring's own noise (in the DCO's phase noise), supply and
    substrate noise, noise of the latch after the onset of regeneration,
    and flicker noise below 10 kHz. Flicker noise above 10 kHz counts as
    white. The bias points are quasi-static, and an edge's noise is taken
    as a rigid shift of the whole edge. A kit resistor in the held copies
    would get a linear stand-in for its thermal noise (resistornoise),
    listed in stand_ins when a list is given.
    """
    terms = edge_noise_terms(corner, library, folder, band, vring, nsel)
    if stand_ins is not None:
        stand_ins.extend(terms["stand_ins"])
    return [EdgeNoise(name, terms[name]) for name in ("reference", "detector", "divider")]
