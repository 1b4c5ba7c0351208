# ==============================================================================
# supply.py  DCO supply sensitivity at one setting
# ==============================================================================

import dataclasses
import math
import sys

from .dcosweep import BANDS, CODE_TOP, VRING_GUESS, band_levels, dco_level, port_list, switch_levels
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
def step_source(name, node, level, step, zero_step):
    """A supply source, with a step of the given height at STEP_AT_NS when step is set."""
    if step is None:
        return "%s %s 0 %.6g" % (name, node, level)

    # A zero step keeps the PWL's breakpoints, so the run shows the time grid's own error.
    high = level if zero_step else level + step
    return "%s %s 0 pwl(0 %.6g %gn %.6g %gn %.6g)" % (name, node, level, STEP_AT_NS, level,
                                                       STEP_AT_NS + EDGE_NS, high)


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
    vdda_step = step if run == "vdda_step" else None
    vddd_step = step if run == "vddd_step" else None
    vdda_level = vdd + step if run == "vdda_high" else vdd

    lines = ["* DCO supply run %s at %s, band %d code %d, %g mV" % (run, corner.name, band, code, applied_mv),
             ".include %s" % corner.header,
             library,
             ".include %s" % (ROOT / "spice" / "dco.spice"),
             OPTIONS,
             step_source("vdda", "vdda", vdda_level, vdda_step, zero_step),
             step_source("vddd", "vddd", vdd, vddd_step, zero_step),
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
