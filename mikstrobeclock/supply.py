# ==============================================================================
# supply.py  DCO supply sensitivity and current path step response
# ==============================================================================

import dataclasses
import math
import sys

import numpy as np

from .dcosweep import BANDS, CODE_TOP, VRING_GUESS, band_levels, dco_level, port_list, switch_levels
from .loopnoise import dac_bench
from .simulation import ROOT, SimulationError, in_parallel, read_printed, run_ngspice

STEP_MV = 10.0
EDGE_NS = 1.0
STEP_AT_NS = 40.0
WINDOWS_NS = {"pre": (10.0, 38.0), "post": (60.0, 140.0)}
STOP_SLACK_NS = 1.0

# Tighter than the sweep's options, because a 1 ppm/mV figure is 0.8 ps over
# the 80 ns read. A run with a step of 0 mV at typical read -0.49 ppm/mV at
# the sweep's options and 25 ps, and -0.17 ppm/mV at these.
OPTIONS = ".options klu method=trap xtrtol=7 reltol=5e-4 vntol=1e-5 abstol=1e-11"
MAX_STEP_PS = 10.0

# The windows before the step see the same circuit in every run but the
# settled one, so their reads must agree within these bounds.
PRE_STEP_PPM_PER_MV = 0.5
PRE_STEP_PS_PER_MV = 0.01

RUNS = ("flat", "vdda_step", "vdda_high", "vddd_step")
READS = ("first", "last", "cycles", "delay")


@dataclasses.dataclass(frozen=True)
class SupplyFigures:
    fast_ppm_per_mv: float
    settled_ppm_per_mv: float
    vddd_delay_ps_per_mv: float
    frequency_hz: float


# ------------------------------------------------------------------------------
# Setting
# ------------------------------------------------------------------------------
def setting_for(frequency, target_hz):
    """(band, code) for the target from the ends of each band, the target nearest mid-band."""
    bands = sorted({band for band, _ in frequency})
    best = None
    for band in bands:
        if (band, 0) not in frequency or (band, CODE_TOP) not in frequency:
            raise SimulationError("band %d lacks code 0 or %d" % (band, CODE_TOP))
        bottom, top = frequency[(band, 0)], frequency[(band, CODE_TOP)]
        if not 0 < bottom < top:
            raise SimulationError("band %d runs from %g to %g Hz" % (band, bottom, top))
        if not bottom <= target_hz <= top:
            continue
        position = (target_hz - bottom) / (top - bottom)
        distance = abs(position - 0.5)
        if best is None or distance < best[0]:
            best = (distance, band, position)
    if best is None:
        raise SimulationError("no band holds %.6g Hz" % target_hz)
    _, band, position = best
    code = min(CODE_TOP, max(0, int(round(position * CODE_TOP))))
    return band, code


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def step_source(name, node, level, height):
    """A supply source that steps by height (V, 0 for none) at STEP_AT_NS.

    Every run writes both supplies in this form, a flat one with a step of
    no height, so that the decks differ in numbers only. A DC source in the
    flat run let the operating point take another path, and at fast the
    runs then parted by 13 ppm/mV before the step.
    """
    return "%s %s 0 pwl(0 %.6g %gn %.6g %gn %.6g)" % (name, node, level, STEP_AT_NS, level,
                                                       STEP_AT_NS + EDGE_NS, level + height)


def window_lines(window, start_ns, stop_ns, clock_threshold):
    """Reads of clk0 and p0 over one window: first and last rise used, cycles between, mean delay."""
    name = window
    lines = [
        "let points = length(time)",
        "let high = v(clk0) gt %.6g" % clock_threshold,
        "let inside = (time ge %ge-9) * (time le %ge-9)" % (start_ns, stop_ns),
        "let rises = (high[1, points - 1] gt high[0, points - 2]) * inside[0, points - 2] * inside[1, points - 1]",
        "let rise_count = floor(mean(rises) * (points - 1) + 0.5)",
        "if rise_count < 5",
        "  echo Error: %s window holds too few clk0 rises" % name,
        "end",

        # First rise skipped because meas can misplace one just after td, last
        # index one short because the count convention may differ by one. meas
        # keeps seven digits, 0.1 ps at 140 ns, so the span and each delay are
        # read as trig-targ differences, which keep 0.01 ps and 0.1 fs.
        "let last_index = rise_count - 1",
        "meas tran %s_first when v(clk0)=%.6g rise=2 td=%ge-9" % (name, clock_threshold, start_ns),
        "meas tran window_span trig v(clk0) val=%.6g rise=2 td=%ge-9 targ v(clk0) val=%.6g rise=$&last_index td=%ge-9"
        % (clock_threshold, start_ns, clock_threshold, start_ns),
        "let %s_last = %s_first + window_span" % (name, name),
        "let %s_cycles = last_index - 2" % name,
        "let half_period = (%s_last - %s_first) / %s_cycles / 2" % (name, name, name),

        # p0 mid-swing, then each clk0 rise against the p0 rise before it
        "meas tran p0_top max v(xdco.p0) from=%ge-9 to=%ge-9" % (start_ns, stop_ns),
        "meas tran p0_bottom min v(xdco.p0) from=%ge-9 to=%ge-9" % (start_ns, stop_ns),
        "let p0_mid = (p0_top + p0_bottom) / 2",
        "let delay_sum = 0",
        "let edge = 1",
        "while edge < last_index",
        "  let edge = edge + 1",
        "  meas tran clock_edge when v(clk0)=%.6g rise=$&edge td=%ge-9" % (clock_threshold, start_ns),
        "  let ring_from = clock_edge - half_period",
        "  meas tran edge_delay trig v(xdco.p0) val=$&p0_mid rise=1 td=$&ring_from"
        " targ v(clk0) val=%.6g rise=$&edge td=%ge-9" % (clock_threshold, start_ns),
        "  let delay_sum = delay_sum + edge_delay",
        "end",
        "let %s_delay = delay_sum / (last_index - 1)" % name,
    ]
    lines += ["print %s_%s" % (name, read) for read in READS]
    return lines


def supply_deck(corner, library, band, code, run, applied_mv=STEP_MV):
    """Deck of one supply run at (band, code); run is one of RUNS."""
    if run not in RUNS:
        raise ValueError("unknown supply run %r" % run)
    vdd = corner.vdd
    step = applied_mv * 1e-3
    zero_step = applied_mv == 0
    height = 0.0 if zero_step else step
    vdda_height = height if run == "vdda_step" else 0.0
    vddd_height = height if run == "vddd_step" else 0.0
    vdda_level = vdd + step if run == "vdda_high" else vdd

    lines = ["* DCO supply run %s at %s, band %d code %d, %g mV" % (run, corner.name, band, code, applied_mv),
             ".include %s" % corner.header,
             library,
             ".include %s" % (ROOT / "spice" / "dco.spice"),
             OPTIONS,
             step_source("vdda", "vdda", vdda_level, vdda_height),
             step_source("vddd", "vddd", vdd, vddd_height),
             "ven en 0 %g" % vdd]

    bands, unary, binary = port_list()
    levels = {}
    for bit, value in enumerate(band_levels(band)):
        levels["band%d" % bit] = value
    unary_bits, binary_bits = switch_levels(code)
    for bit, value in enumerate(unary_bits):
        levels["u%d" % bit] = value
    for bit, value in enumerate(binary_bits):
        levels["b%d" % bit] = value
    for name in bands.split() + unary.split() + binary.split():
        lines.append("v%s %s 0 %g" % (name, name, vdd if levels[name] else 0.0))
    lines += dco_level(VRING_GUESS)

    stop_ns = max(end for _, end in WINDOWS_NS.values()) + STOP_SLACK_NS
    control = [".control",
               "save v(clk0) v(xdco.p0)",
               "tran 10p %gn 0 %gp" % (stop_ns, MAX_STEP_PS)]
    for window, (start_ns, end_ns) in WINDOWS_NS.items():
        clock_level = vdd
        if run == "vddd_step" and start_ns > STEP_AT_NS:
            clock_level = vdd + (0 if zero_step else step)
        control += window_lines(window, start_ns, end_ns, clock_level / 2)
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


# ------------------------------------------------------------------------------
# Reads and figures
# ------------------------------------------------------------------------------
def parse_run(log):
    """Reads of one supply run keyed by (window, read), times in s."""
    names = ["%s_%s" % (window, read) for window in WINDOWS_NS for read in READS]
    values = read_printed(log, names)
    reads = {}
    for window in WINDOWS_NS:
        first, last = values["%s_first" % window], values["%s_last" % window]
        cycles = values["%s_cycles" % window]
        if cycles != int(cycles) or cycles < 1:
            raise SimulationError("%s window counts %g cycles" % (window, cycles))
        if not 0 < first < last:
            raise SimulationError("%s window reads rises at %g and %g s" % (window, first, last))
        for read in READS:
            reads[(window, read)] = values["%s_%s" % (window, read)]
    return reads


def window_frequency(reads, window):
    return reads[(window, "cycles")] / (reads[(window, "last")] - reads[(window, "first")])


def ppm_per_mv(reads, reference, window):
    change = window_frequency(reads, window) / window_frequency(reference, window) - 1
    return 1e6 * change / STEP_MV


def delay_ps_per_mv(reads, reference, window):
    return 1e12 * (reads[(window, "delay")] - reference[(window, "delay")]) / STEP_MV


def figures(runs):
    """SupplyFigures from the reads of every run in RUNS, each against the flat run's.

    The figures are per mV of STEP_MV, whatever step the runs applied, so a
    run with a zero step reads the time grid's error in the same unit.
    """
    missing = [run for run in RUNS if run not in runs]
    if missing:
        raise SimulationError("no reads of %s" % ", ".join(missing))
    flat = runs["flat"]

    # the step runs against the flat run before the step
    for run in ("vdda_step", "vddd_step"):
        before = ppm_per_mv(runs[run], flat, "pre")
        if not abs(before) <= PRE_STEP_PPM_PER_MV:
            raise SimulationError("%s reads %.3f ppm/mV against the flat run before the step" % (run, before))
    before = delay_ps_per_mv(runs["vddd_step"], flat, "pre")
    if not abs(before) <= PRE_STEP_PS_PER_MV:
        raise SimulationError("vddd_step reads %.4f ps/mV of delay before the step" % before)

    result = SupplyFigures(fast_ppm_per_mv=ppm_per_mv(runs["vdda_step"], flat, "post"),
                           settled_ppm_per_mv=ppm_per_mv(runs["vdda_high"], flat, "post"),
                           vddd_delay_ps_per_mv=delay_ps_per_mv(runs["vddd_step"], flat, "post"),
                           frequency_hz=window_frequency(flat, "post"))
    for field in dataclasses.fields(result):
        if not math.isfinite(getattr(result, field.name)):
            raise SimulationError("%s is not finite" % field.name)
    return result


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def measure(corner, library, band, code, folder, applied_mv=STEP_MV):
    """SupplyFigures at (band, code) from four transients, two at a time.

    applied_mv of 0 shows the resolution: every step run then keeps its
    breakpoints with no change of level, and the settled run, which would be
    the flat deck again, is not run.
    """
    if not 0 <= band < BANDS or not 0 <= code <= CODE_TOP:
        raise SimulationError("setting band %d code %d out of range" % (band, code))

    def run(name):
        deck = supply_deck(corner, library, band, code, name, applied_mv)
        return parse_run(run_ngspice(folder, "supply_%s" % name, deck))

    flat, vdda_step = in_parallel([lambda: run("flat"), lambda: run("vdda_step")])
    if applied_mv == 0:
        vddd_step, = in_parallel([lambda: run("vddd_step")])
        vdda_high = flat
    else:
        vdda_high, vddd_step = in_parallel([lambda: run("vdda_high"), lambda: run("vddd_step")])
    runs = {"flat": flat, "vdda_step": vdda_step, "vdda_high": vdda_high, "vddd_step": vddd_step}
    print(side_reads(runs), file=sys.stderr)
    return figures(runs)


def side_reads(runs):
    """One line of the reads that no figure carries, for the bench's log."""
    flat = runs["flat"]
    return ("supply runs, per mV of %g mV: vdda step %.3f ppm before it, settled run %.3f ppm before the "
            "step window, vddd step %.3f ppm of ring frequency after it and %.4f ps of delay before it"
            % (STEP_MV, ppm_per_mv(runs["vdda_step"], flat, "pre"), ppm_per_mv(runs["vdda_high"], flat, "pre"),
               ppm_per_mv(runs["vddd_step"], flat, "post"), delay_ps_per_mv(runs["vddd_step"], flat, "pre")))


# ==============================================================================
# Current path step response
# ==============================================================================
# The bias and DAC with vring held at the operating point, a vdda step and
# the same run without it. The response is read on a log grid after the
# step, from 10 ns to past five of the slowest filter's 1.6 ms.

RESPONSE_START_S      = 10e-9
RESPONSE_STOP_S       = 8e-3
RESPONSE_PER_DECADE   = 10
FAST_WINDOW_S         = (20e-9, 100e-9)
FAST_POINTS           = 17

# The current moves by about 1e-3 of itself for 10 mV, and the response is
# wanted to 1 % of that, so the tolerances sit near 1e-6 of the current. The
# step control lengthens the time step after the 1 ns edge up to the 20 us
# cap, which keeps the 8 ms run to a few CPU seconds. At typical a run at
# reltol = 1e-7 with a 2 us cap moved no read by more than 0.11 % of the
# change.
RESPONSE_OPTIONS      = ".options method=trap reltol=1e-6 vntol=1e-9 abstol=1e-14 chgtol=1e-18"
RESPONSE_MAX_STEP_S   = 20e-6

# The flat run must hold its current within this share of the settled change
# at every grid point, or the grid's own error is too large to read.
RESPONSE_FLOOR        = 0.01


@dataclasses.dataclass(frozen=True)
class CurrentResponse:
    """Relative DAC current change after a vdda step, ppm/mV, signed, times after the step in s."""
    time_s: tuple
    ppm_per_mv: tuple
    fast_ppm_per_mv: float
    settled_ppm_per_mv: float
    end_share: float
    floor_share: float
    current_a: float


def response_grid(start=RESPONSE_START_S, stop=RESPONSE_STOP_S, per_decade=RESPONSE_PER_DECADE):
    """Log-spaced times after the step, both ends included."""
    if not 0 < start < stop:
        raise ValueError("grid from %r to %r s" % (start, stop))
    decades = math.log10(stop / start)
    count = int(math.ceil(decades * per_decade - 1e-9)) + 1
    return [start * (stop / start) ** (index / (count - 1)) for index in range(count)]


def fast_grid():
    """Evenly spaced times over the fast window, for its time average."""
    low, high = FAST_WINDOW_S
    return [low + (high - low) * index / (FAST_POINTS - 1) for index in range(FAST_POINTS)]


def response_deck(corner, library, vring, code, stepped, grid=None):
    """Bias and DAC at code with vring held; a vdda step at STEP_AT_NS, or its breakpoints alone."""
    grid = response_grid() if grid is None else grid
    vdd = corner.vdd
    lines = dac_bench(corner, library, vring, code)
    supply = "vdd vdd 0 %g" % vdd
    if supply not in lines:
        raise SimulationError("the DAC bench has no supply line %r" % supply)
    lines[lines.index(supply)] = step_source("vdd", "vdd", vdd, STEP_MV * 1e-3 if stepped else 0.0)
    lines[0] = "* DAC current after a vdda step at %s, code %d, vring %.6g V, %s" % (
        corner.name, code, vring, "stepped" if stepped else "flat")

    start = STEP_AT_NS * 1e-9
    stop = start + grid[-1]
    control = [RESPONSE_OPTIONS,
               ".control",
               "save v(current)",
               "tran 1n %.6g 0 %.6g" % (stop, RESPONSE_MAX_STEP_S),
               "meas tran response_before avg v(current) from=%.6g to=%.6g" % (0.5 * start, start)]
    for name, times in (("fast", fast_grid()), ("response", grid)):
        for index, time in enumerate(times):
            control.append("meas tran %s_%02d find v(current) at=%.6g" % (name, index, start + time))
    control += ["print response_before"]
    control += ["print fast_%02d" % index for index in range(len(fast_grid()))]
    control += ["print response_%02d" % index for index in range(len(grid))]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def settled_deck(corner, library, vring, code):
    """Operating points of the bias and DAC at vdda and at vdda plus the step."""
    vdd = corner.vdd
    lines = dac_bench(corner, library, vring, code)
    lines[0] = "* DAC current at two supplies at %s, code %d, vring %.6g V" % (corner.name, code, vring)
    control = [RESPONSE_OPTIONS,
               ".control",
               "op",
               "let settled_low = v(current)",
               "print settled_low",
               "alter vdd dc = %.6g" % (vdd + STEP_MV * 1e-3),
               "op",
               "let settled_high = v(current)",
               "print settled_high",
               ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def parse_response(log, count):
    """Current in A before the step, averaged over the fast window and at each of count grid points."""
    names = (["response_before"] + ["fast_%02d" % index for index in range(FAST_POINTS)]
             + ["response_%02d" % index for index in range(count)])
    values = read_printed(log, names)
    for name in names:
        if not values[name] > 0:
            raise SimulationError("%s reads %g A, where the DAC sources current" % (name, values[name]))
    fast = np.array([values["fast_%02d" % index] for index in range(FAST_POINTS)])
    mean = float(np.sum(0.5 * (fast[1:] + fast[:-1])) / (FAST_POINTS - 1))
    return values["response_before"], mean, [values["response_%02d" % index] for index in range(count)]


def parse_settled(log):
    values = read_printed(log, ["settled_low", "settled_high"])
    if not (values["settled_low"] > 0 and values["settled_high"] > 0):
        raise SimulationError("settled currents %g and %g A" % (values["settled_low"], values["settled_high"]))
    return values["settled_low"], values["settled_high"]


def response_from_reads(grid, stepped, flat, settled):
    """CurrentResponse from the parsed reads of the stepped and flat runs and the two operating points.

    Each figure is the stepped run against the flat run at the same time,
    relative to the current before the step, per mV of STEP_MV.
    """
    before, fast, points = stepped
    flat_before, flat_fast, flat_points = flat
    low, high = settled
    if not (len(points) == len(flat_points) == len(grid)):
        raise SimulationError("%d and %d reads for a grid of %d" % (len(points), len(flat_points), len(grid)))
    scale = 1e6 / STEP_MV

    def relative(value, reference):
        return scale * (value - reference) / flat_before

    settled_ppm = scale * (high / low - 1)
    if not abs(settled_ppm) > 0:
        raise SimulationError("the supply does not move the settled current")
    if abs(before - flat_before) > RESPONSE_FLOOR * abs(settled_ppm) / scale * flat_before:
        raise SimulationError("the runs differ before the step: %.6g and %.6g A" % (before, flat_before))
    if abs(flat_before - low) > RESPONSE_FLOOR * abs(high - low):
        raise SimulationError("the transient starts at %.6g A, the operating point is %.6g A" % (flat_before, low))

    floor = max(abs(relative(value, flat_before)) for value in flat_points + [flat_fast]) / abs(settled_ppm)
    if floor > RESPONSE_FLOOR:
        raise SimulationError("the flat run moves by %.2f %% of the settled change" % (100 * floor))

    response = [relative(value, reference) for value, reference in zip(points, flat_points)]
    return CurrentResponse(time_s=tuple(grid), ppm_per_mv=tuple(response),
                           fast_ppm_per_mv=relative(fast, flat_fast), settled_ppm_per_mv=settled_ppm,
                           end_share=response[-1] / settled_ppm - 1, floor_share=floor, current_a=low)


def measure_current_response(corner, library, vring, code, folder):
    """CurrentResponse of the bias and DAC at code into vring held at vring volts.

    The stepped and flat transients run side by side, then the two
    operating points.
    """
    if not 0 <= code <= CODE_TOP or int(code) != code:
        raise SimulationError("code %r out of range" % code)
    grid = response_grid()

    def run(name, deck):
        return run_ngspice(folder, name, deck)

    stepped, flat = in_parallel([
        lambda: parse_response(run("response_step", response_deck(corner, library, vring, code, True, grid)),
                               len(grid)),
        lambda: parse_response(run("response_flat", response_deck(corner, library, vring, code, False, grid)),
                               len(grid))])
    settled = parse_settled(run("response_settled", settled_deck(corner, library, vring, code)))
    return response_from_reads(grid, stepped, flat, settled)
