#!/usr/bin/env python3
# ==============================================================================
# loop.py  Closed-loop lock run at 800 MHz
# ==============================================================================

import argparse
import pathlib
import sys
from dataclasses import dataclass

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np

from mikstrobeclock import jitter, plots, waveform
from mikstrobeclock.dcosweep import DCO_CELLS
from mikstrobeclock.logictrace import lock_outcome, read_trace
from mikstrobeclock.loopdeck import (FRACTION_BITS, LOOP_WAVES, REFERENCE_HZ, SETTLING_WAVES, compile_logic,
                                     find_operating_point, gains, logic_presets, loop_deck, oscillator_model,
                                     settling_deck)
from mikstrobeclock.loopfigures import (balance_point, capture_figures, correction_signs, divider_counts,
                                       mean_power, phase_errors, steady_frequency, step_response_error, vring_lag)
from mikstrobeclock.model import DcoTable, LoopLogic, Plant, SampledLoop
from mikstrobeclock.simulation import Corner, SimulationError, cell_library, in_parallel, run_label, run_ngspice

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
CELLS = ("refbuf", "bbpd", "div2", "div678", "dco_core", "dac", "bias", "outbuf", "decap")
SETTLING_CELLS = ("refbuf", "bbpd", "decap")
TARGET_HZ = 800e6
NSEL = 2                      # divide by 8 after div2
DIVIDE = 16
PHASE_ERROR_NS = 0.5          # reference edge after the divider edge
ACQUISITION_GAIN = 2.5e-3     # Kp K / f, 50 ps of phase a cycle against the 0.5 ns start
TRACKING_GAIN = 2.0e-5        # Kp K / f
DWELL = 16                    # gear length; 8 leaves the integrator behind after a 0.5 ns start
LOCK_WINDOW = 64              # the register default; 32 with the floor of 5 sign changes held back the
                              # fast corner's settling run, whose limit cycle has 4 changes in 32
LOSS_RUN = 96
MEASURE_CYCLES = 32
RUN_CYCLES = 640              # bound of the full run; it stops 33 cycles after the lock flag or a loss
SETTLING_CYCLES = 640         # bound of the behavioural settling run, room for failed lock windows
SHORT_EDGES = 11              # ten reference cycles on transistors, started in lock
STEP_EDGES = 24               # transistor step run, acquisition gear from the 0.5 ns start
SETTLING_EDGES = 8            # bang-bang cycles the step run must show after the first change of decision
BANG_BANG_RUN = 6             # longest run of equal decisions in bang-bang settling, twice the limit cycle's
SHORT_ERROR_PS = 150.0        # start error of the short runs, each sign, well past the detector's own skew
VRING_LAG_NS = 6.0            # vring pole of the ring and its capacitance, for the behavioural oscillator
ZERO_SPAN = 32                # zero-gain codes each side of the dco bench's code, past the preset and its swing
ZERO_PERIODS = 10             # divider periods read in each zero-gain run
ZERO_SKIP_NS = 15.0           # start transient left out of the zero-gain reading
ZERO_DELAY_NS = 10.0          # reference delay of the zero-gain runs
BALANCE_DRIFT_PS = 6.0        # divider gain a cycle in the balance run, the width of its bracket
BALANCE_START_PS = -4.0       # its error at the second reference edge; the run sweeps -10 to +80 ps
BALANCE_EDGES = 17
TRACKING_EDGES = 48           # tracking-gear run of the model comparison
TRACKING_STEP_PS = 15.0       # its start past the balance point, inside the tracking gear's slew
TRACKING_LAG_NS = 3.47        # vring lag of the typical step run; the tracking run's code moves too little to show it
PERIOD_NS = 1e9 / REFERENCE_HZ
BANDS = 32


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
def rising(waves, name, level):
    trace = waves[name]
    return jitter.zero_crossings(trace.time, trace.value, level, "rising")


def read_waves(path, names):
    return waveform.read_wrdata(path, list(names))


def window_figures(waves, start, cycles, vdd):
    stop = start + cycles * PERIOD_NS * 1e-9
    edges = rising(waves, "clk0", vdd / 2)
    edges = edges[(edges >= start) & (edges <= stop)]
    return (jitter.period_jitter_pp(edges), mean_power(waves, start, stop, vdd), jitter.frequency(edges))


def released_index(trace):
    return int(np.argmax(trace["rst_n"] > 0.5))


def release_edge(trace):
    """Edge from reset release at which the integrator first runs (Ki above zero), or None."""
    running = trace["ki"][released_index(trace):] > 0
    return int(np.argmax(running)) if running.any() else None


def edge_errors(trace, waves, vdd):
    """Phase error at each reference edge from reset release, reference minus divider."""
    reference = rising(waves, "ref_clk", vdd / 2)
    divider = rising(waves, "div_p", vdd / 2)
    errors = phase_errors(reference, divider)
    times = trace["time_ns"][released_index(trace):] * 1e-9
    nearest = np.abs(reference[None, :] - times[:, None]).argmin(axis=1)
    if np.any(np.abs(reference[nearest] - times) > 0.25 * PERIOD_NS * 1e-9):
        raise SimulationError("a logic cycle has no reference edge near it")
    return errors[nearest]


def decision_pairs(trace, waves, vdd):
    """Phase error at each reference edge with the decision taken there.

    The detector's retiming flop passes the decision of edge n on the falling
    edge, so the logic reads it at edge n + 1.
    """
    errors = edge_errors(trace, waves, vdd)
    decisions = trace["early"][released_index(trace):].astype(int)
    return errors[:-1], decisions[1:]


# ------------------------------------------------------------------------------
# Zero-gain runs: the loop's own DCO line and divider timing
# ------------------------------------------------------------------------------
@dataclass
class ZeroGain:
    code: int
    frequency: float          # DCO, Hz
    vring: float              # mean over the reading, V
    divider: np.ndarray       # div_p rising edges, s
    latency: float            # reference source edge to ref_clk crossing, s
    errors: np.ndarray
    decisions: np.ndarray


def zero_gain_run(corner, folder, library, band, code, vring):
    presets = logic_presets(band, NSEL, code << FRACTION_BITS, 0, 0, 0, 8, LOCK_WINDOW, LOSS_RUN)
    logic = compile_logic(folder, presets)
    stop = ZERO_SKIP_NS + (ZERO_PERIODS + 1) * PERIOD_NS + 1.0
    run_ngspice(folder, "zero", loop_deck(corner, library, logic.name, presets, ZERO_DELAY_NS, vring, stop))
    trace = read_trace(folder / "logic_trace.txt")
    waves = read_waves(folder / "waves.txt", LOOP_WAVES)
    divider = rising(waves, "div_p", corner.vdd / 2)
    reference = rising(waves, "ref_clk", corner.vdd / 2)
    start = ZERO_SKIP_NS * 1e-9
    frequency = DIVIDE * steady_frequency(divider, start, ZERO_PERIODS)
    window = divider[divider >= start][[0, ZERO_PERIODS]]
    inside = (waves["vring"].time >= window[0]) & (waves["vring"].time <= window[1])
    vring_mean = float(np.trapezoid(waves["vring"].value[inside], waves["vring"].time[inside])
                       / (waves["vring"].time[inside][-1] - waves["vring"].time[inside][0]))
    if len(reference) < 2:
        raise SimulationError("zero-gain run gave %d reference edges" % len(reference))
    latency = reference[1] - (ZERO_DELAY_NS + PERIOD_NS) * 1e-9
    errors, decisions = decision_pairs(trace, waves, corner.vdd)
    return ZeroGain(code, frequency, vring_mean, divider, latency, errors, decisions)


def zero_gain_runs(corner, folder, library, band, code, vring_of):
    codes = (int(round(code)) - ZERO_SPAN, int(round(code)) + ZERO_SPAN)
    return in_parallel([
        lambda value=value: zero_gain_run(corner, folder / ("zero_%d" % value), library, band, value,
                                          vring_of(value))
        for value in codes])


def line_of(runs):
    """(f at code 0, Hz per LSB) of the DCO and (V at code 0, V per LSB) of vring."""
    low, high = runs
    gain = (high.frequency - low.frequency) / (high.code - low.code)
    slope = (high.vring - low.vring) / (high.code - low.code)
    return (low.frequency - gain * low.code, gain), (low.vring - slope * low.code, slope)


def known_delay(runs, code, error_ns):
    """Reference delay that puts the second reference edge error_ns after a divider edge at this code.

    The divider edges at the code are taken between the zero-gain runs' edges,
    edge by edge, and the receiver's latency from their reference edges.
    """
    low, high = runs
    count = min(len(low.divider), len(high.divider))
    if count < 3:
        raise SimulationError("zero-gain runs gave too few divider edges")
    if np.any(np.abs(low.divider[:3] - high.divider[:3]) > 0.25 * PERIOD_NS * 1e-9):
        raise SimulationError("the zero-gain runs' first divider edges do not pair up")
    share = (code - low.code) / (high.code - low.code)
    divider = low.divider[:count] + share * (high.divider[:count] - low.divider[:count])
    latency = 0.5 * (low.latency + high.latency)
    for edge in divider:
        delay = (edge + error_ns * 1e-9 - latency) * 1e9 - PERIOD_NS
        if delay >= 2.0:
            return delay
    raise SimulationError("no divider edge late enough for the reference delay")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def balance_code(runs):
    """Code, fractional, at which the divider gains BALANCE_DRIFT_PS a cycle on the reference.

    The sigma-delta dithers the fraction, which moves the phase by about a
    picosecond from cycle to cycle.
    """
    (intercept, gain), _ = line_of(runs)
    target = TARGET_HZ * (1 + BALANCE_DRIFT_PS / (PERIOD_NS * 1e3))
    return (target - intercept) / gain


def balance_run(corner, folder, library, band, runs):
    """Zero-gain run whose phase error creeps through the detector's balance point.

    Returns the pairs of phase error and decision.
    """
    code = balance_code(runs)
    _, vring_line = line_of(runs)
    presets = logic_presets(band, NSEL, int(round(code * (1 << FRACTION_BITS))), 0, 0, 0, 8, LOCK_WINDOW, LOSS_RUN)
    trace, waves = transistor_run(corner, folder, library, presets, vring_line[0] + vring_line[1] * code,
                                  known_delay(runs, code, BALANCE_START_PS * 1e-3), BALANCE_EDGES)
    return decision_pairs(trace, waves, corner.vdd)


def transistor_run(corner, folder, library, presets, vring, delay, edges, after=None, stop=None):
    """Whole transistor loop, reference edges from delay; the run holds edges reference edges."""
    logic = compile_logic(folder, presets)
    stop = delay + (edges - 1) * PERIOD_NS + 3.0 if stop is None else stop
    run_ngspice(folder, "loop", loop_deck(corner, library, logic.name, presets, delay, vring, stop, after))
    trace = read_trace(folder / "logic_trace.txt")
    waves = read_waves(folder / "waves.txt", LOOP_WAVES)
    return trace, waves


def settling_run(corner, folder, presets, line):
    """Behavioural oscillator and dividers on the loop's own DCO line, receiver and detector on transistors."""
    library = cell_library(corner, SETTLING_CELLS)
    (intercept, gain), _ = line
    low, high = 256, 768
    model = oscillator_model(corner.vdd, intercept + gain * low, intercept + gain * high, low, high, VRING_LAG_NS)

    # A short zero-gain run of the behavioural deck, seconds of CPU, shows
    # where its divider edges fall.
    still = dict(presets, KP_ACQ=0, KP_TRACK=0, KI_TRACK=0)
    first_delay = 10.0
    logic = compile_logic(folder / "open", still)
    run_ngspice(folder / "open", "open", settling_deck(corner, library, logic.name, still, first_delay, model,
                                                       first_delay + 2 * PERIOD_NS + 8.0, None))
    waves = read_waves(folder / "open" / "waves.txt", SETTLING_WAVES)
    reference = rising(waves, "ref_clk", corner.vdd / 2)
    if len(reference) < 2:
        raise SimulationError("behavioural open run gave %d reference edges" % len(reference))
    error = phase_errors(reference[1:2], rising(waves, "div_p", corner.vdd / 2))[0]
    delay = first_delay + (PHASE_ERROR_NS * 1e-9 - error) * 1e9
    delay = 2.0 + (delay - 2.0) % PERIOD_NS

    logic = compile_logic(folder, presets)
    run_ngspice(folder, "settle", settling_deck(corner, library, logic.name, presets, delay, model,
                                                delay + SETTLING_CYCLES * PERIOD_NS,
                                                (MEASURE_CYCLES + 1) * PERIOD_NS))
    trace = read_trace(folder / "logic_trace.txt")
    rise, held = lock_outcome(trace, MEASURE_CYCLES)
    return trace, rise, held


# ------------------------------------------------------------------------------
# Model from the same start
# ------------------------------------------------------------------------------
@dataclass
class Physics:
    line: tuple               # (f at code 0, Hz per LSB)
    lag: float = 0.0          # s
    balance: float = 0.0      # s, reference minus divider


def model_errors(physics, band, presets, start_error, cycles):
    return model_run(physics, band, presets, start_error, cycles)[0]


def model_run(physics, band, presets, start_error, cycles):
    """Phase errors and decisions of the loop model run from the transistor run's start.

    The model takes the loop's own DCO line, the measured lag and detector
    balance, and the run's own presets, and starts with the transistor run's
    first phase error. Every band of its table holds that line, because the
    logic shows its reset band only until the presets load.
    """
    intercept, gain = physics.line
    points = [(code, intercept + gain * code) for code in (0, 1023)]
    dco = DcoTable({other: points for other in range(BANDS)})
    logic = LoopLogic(presets["KP_ACQ"], presets["KP_TRACK"], presets["KI_TRACK"], presets["DWELL"],
                      presets["LOCK_WINDOW"], presets["LOSS_RUN"], presets["INTEGRATOR_PRESET"],
                      band_preset=band, nsel_preset=NSEL, capture=not presets.get("SKIP_CAPTURE", 0))
    code = presets["INTEGRATOR_PRESET"] >> FRACTION_BITS
    plant = Plant(dco, DIVIDE, PERIOD_NS * 1e-9, band=band, code=code, lag=physics.lag, balance=physics.balance)
    loop = SampledLoop(logic, plant)

    # The DAC lines sit at the preset code from the start, and the start's
    # time error turns into divider phase at that code's frequency.
    plant.set_setting(band, code)
    plant.phase = (start_error * plant.frequency / DIVIDE) % 1.0
    result = loop.run(cycles)
    return -result["phase_error"], result["early"]


def measured_lag(trace, waves, vring_line):
    """vring's time constant from the step run's code steps, which land about one gate delay after each edge."""
    first = released_index(trace)
    step_times = (trace["time_ns"][first:] - 1.0) * 1e-9
    return vring_lag(waves["vring"].time, waves["vring"].value, step_times, trace["code"][first:], vring_line,
                     1 / TARGET_HZ)


# ------------------------------------------------------------------------------
# Forms
# ------------------------------------------------------------------------------
def prepare(corner, folder, behavioural):
    """Operating point from the two sweep runs, then the zero-gain runs around its code."""
    band, code, gain, vring, table, levels = find_operating_point(
        corner, cell_library(corner, DCO_CELLS, behavioural), TARGET_HZ, folder / "dco", with_levels=True)
    library = cell_library(corner, CELLS, behavioural)
    slope = (levels[(band, 768)] - levels[(band, 256)]) / 512
    runs = zero_gain_runs(corner, folder, library, band, code, lambda value: vring + slope * (value - code))
    print("dco_band = %d" % band)
    print("dco_code = %.2f" % code)
    print("dco_gain_khz = %.3f" % (gain / 1e3))
    print("vring_start_v = %.4f" % vring)
    (intercept, loop_gain), _ = line_of(runs)
    preset = preset_code(runs)
    print("zero-gain runs of the whole transistor loop at codes %d and %d, %d divider periods each: "
          "loop_dco_mhz (at dco_code), loop_gain_khz; every loop run is preset to the line's code for "
          "800 MHz, preset_code, as the calibration would preset it" % (runs[0].code, runs[1].code, ZERO_PERIODS),
          file=sys.stderr)
    print("loop_dco_mhz = %.3f" % ((intercept + loop_gain * code) / 1e6))
    print("loop_gain_khz = %.3f" % (loop_gain / 1e3))
    print("preset_code = %.2f" % preset)
    print("preset_below_dco_lsb = %.2f" % (code - preset))
    return band, preset, gain, library, runs


def preset_code(runs):
    """The code that the zero-gain runs' line gives for the target.

    The line is read between the runs' codes, so a code far outside them is
    refused rather than extrapolated.
    """
    (intercept, loop_gain), _ = line_of(runs)
    code = (TARGET_HZ - intercept) / loop_gain
    low, high = runs[0].code, runs[1].code
    if not low - ZERO_SPAN / 2 <= code <= high + ZERO_SPAN / 2:
        raise SimulationError("the loop's line puts the target at code %.1f, far outside its runs at %d and %d"
                              % (code, low, high))
    return code


def near_pairs(pairs):
    """Errors and decisions of every run, without those further from the edge than a quarter period.

    Further out the decision follows the divider's level, not its edge.
    """
    errors = np.concatenate([errors for errors, _ in pairs])
    decisions = np.concatenate([decisions for _, decisions in pairs])
    near = np.abs(errors) < 0.25 * PERIOD_NS * 1e-9
    return errors[near], decisions[near]


def physics_of(runs, pairs, lag, lag_source, check=None, check_name="",
               pair_source="zero-gain, balance and short runs"):
    """Line, lag and detector balance for the model.

    pairs are (errors, decisions) of the runs that the balance is read from,
    and check those of the compared run, whose own bracket is printed beside
    it.
    """
    line, _ = line_of(runs)
    errors, decisions = near_pairs(pairs)
    balance, low, high, wrong = balance_point(errors, decisions)
    print("detector balance in the loop frame from %d decisions of the %s (gap %.1f to %.1f ps, %d on the "
          "wrong side); vring lag from %s: detector_balance_ps, vring_lag_ns"
          % (len(errors), pair_source, low * 1e12, high * 1e12, wrong, lag_source), file=sys.stderr)
    print("detector_balance_ps = %.2f" % (balance * 1e12))
    print("vring_lag_ns = %.3f" % (lag * 1e9))
    if check is not None:
        print_bracket(check, check_name)
    return Physics(line, lag, balance)


def print_bracket(pairs, name):
    """The balance point that one run's own decisions bracket, for comparison."""
    try:
        _, low, high, wrong = balance_point(*near_pairs([pairs]))
        print("the %s's own decisions put the balance between %.1f and %.1f ps (%d on the wrong side)"
              % (name, low * 1e12, high * 1e12, wrong), file=sys.stderr)
    except ValueError as error:
        print("the %s's own decisions bracket no balance point: %s" % (name, error), file=sys.stderr)


def two_run_form(corner, folder, library, band, code, runs, presets, kp_track, ki_track, label):
    vdd = corner.vdd
    line, vring_line = line_of(runs)
    vring = vring_line[0] + vring_line[1] * code

    # settling run with the behavioural oscillator and dividers, and beside it
    # the transistor step run that the model is held against
    step_delay = known_delay(runs, code, PHASE_ERROR_NS)
    (trace, rise, held, balance_pairs), (step_trace, step_waves) = in_parallel([
        lambda: settling_run(corner, folder / "settle", presets, (line, vring_line))
        + (balance_run(corner, folder / "balance", library, band, runs),),
        lambda: transistor_run(corner, folder / "step", library, presets, vring, step_delay, STEP_EDGES)])
    settled = trace["integrator"][-1]
    print("settling run (behavioural oscillator and dividers on the loop's own DCO line, receiver and detector "
          "on transistors): settle_locked, settle_lock_cycle", file=sys.stderr)
    print("settle_locked = %d" % (1 if held else 0))
    print("settle_lock_cycle = %d" % (-1 if rise is None else rise))
    print("settle_final_code = %.3f" % settled)

    # The settled code is put on the zero-gain line's code for the target,
    # which it differs from by the detector's dynamics alone.
    intercept, loop_gain = line
    offset = (intercept + loop_gain * settled - TARGET_HZ) / loop_gain
    short_code = settled - offset
    print("short_code_offset_lsb = %.3f" % offset)

    # short transistor runs in the tracking gear, one each side of lock
    # The short runs stand for cycles in lock, where the integrator runs from
    # the first decision, so the phase capture is skipped.
    tracking = logic_presets(band, NSEL, int(round(short_code * (1 << FRACTION_BITS))), kp_track, kp_track,
                             ki_track, 1, LOCK_WINDOW, LOSS_RUN)
    tracking["SKIP_CAPTURE"] = 1
    short_vring = vring_line[0] + vring_line[1] * short_code
    errors = (SHORT_ERROR_PS, -SHORT_ERROR_PS)
    shorts = in_parallel([
        lambda error=error: transistor_run(corner, folder / ("short_%s" % ("late" if error > 0 else "early")),
                                           library, tracking, short_vring,
                                           known_delay(runs, short_code, error * 1e-3), SHORT_EDGES)
        for error in errors])
    counts_ok, signs_ok = True, True
    worst_pp, powers = 0.0, []
    for error, (short_trace, waves) in zip(errors, shorts):
        reference = rising(waves, "ref_clk", vdd / 2)
        divider = rising(waves, "div_p", vdd / 2)
        clock_edges = rising(waves, "clk0", vdd / 2)
        counts = divider_counts(divider[divider > reference[0]], clock_edges)
        counts_ok &= bool(len(counts) >= SHORT_EDGES - 2 and np.all(counts == DIVIDE))
        signs_ok &= correction_signs(short_trace, reference, divider, expected_early=error > 0)
        period_pp, power, _ = window_figures(waves, reference[2], SHORT_EDGES - 3, vdd)
        worst_pp = max(worst_pp, period_pp)
        powers.append(power)
    print("short transistor runs (%d cycles started in lock, %+.0f and %+.0f ps): divider_count_ok, "
          "correction_sign_ok, period_jitter_pp_ps, power_mw" % (SHORT_EDGES - 1, SHORT_ERROR_PS,
                                                                  -SHORT_ERROR_PS), file=sys.stderr)
    print("two_run_form = 1")
    print("divider_count_ok = %d" % counts_ok)
    print("correction_sign_ok = %d" % signs_ok)
    print("locked = %d" % (1 if held and counts_ok and signs_ok else 0))
    print("period_jitter_pp_ps = %.3f" % (worst_pp * 1e12))
    print("power_mw = %.3f" % (max(powers) * 1e3))

    # model from the step run's start
    pairs = [(run.errors, run.decisions) for run in runs] + [balance_pairs]
    pairs += [decision_pairs(short_trace, waves, vdd) for short_trace, waves in shorts]
    physics = physics_of(runs, pairs, measured_lag(step_trace, step_waves, vring_line), "the step run's code steps",
                         decision_pairs(step_trace, step_waves, vdd), "step run")
    transistor = edge_errors(step_trace, step_waves, vdd)
    model, model_decisions = model_run(physics, band, presets, transistor[0], len(transistor))
    plain, _ = model_run(Physics(line), band, presets, transistor[0], len(transistor))
    print("model against the %d-edge transistor step run from the %.1f ns start in the acquisition gear, "
          "with the loop's DCO line, lag and balance: model_error_pct; the same model without lag and "
          "balance: model_error_plain_pct" % (len(transistor), PHASE_ERROR_NS), file=sys.stderr)
    error_pct = step_response_error(transistor, model)
    print("model_error_pct = %.2f" % error_pct)
    print("model_error_plain_pct = %.2f" % step_response_error(transistor, plain))

    # capture and bang-bang settling of the step run
    _, decisions = decision_pairs(step_trace, step_waves, vdd)
    first, settling = capture_figures(decisions, BANG_BANG_RUN)
    model_first, model_settling = capture_figures(model_decisions[:len(decisions)], BANG_BANG_RUN)
    release = release_edge(step_trace)
    print("step run: the edge whose decision first differs from the one before (first_change_edge, edges "
          "from reset release, -1 for none), the integrator's release (integrator_release_edge) and the "
          "decided edges after the first change with no run of more than %d equal decisions "
          "(bang_bang_cycles, at least %d); the model from the same start: edge %s, %d cycles"
          % (BANG_BANG_RUN, SETTLING_EDGES, model_first, model_settling), file=sys.stderr)
    print("first_change_edge = %d" % (-1 if first is None else first))
    print("integrator_release_edge = %d" % (-1 if release is None else release))
    print("bang_bang_cycles = %d" % settling)
    for index, (measured, modelled) in enumerate(zip(transistor, model)):
        print("edge %2d: transistors %8.2f ps, model %8.2f ps, decision %s" % (
            index, measured * 1e12, modelled * 1e12, decisions[index] if index < len(decisions) else "-"),
              file=sys.stderr)

    released = released_index(trace)
    path = plots.plot_two_run(corner.folder / "lock_transient.png",
                              settling=dict(cycles=np.arange(len(trace["time_ns"])) - released,
                                            code=trace["code"], integrator=trace["integrator"],
                                            lock_cycle=rise, release_cycle=release_edge(trace)),
                              step=dict(transistor=transistor, model=model, balance=physics.balance,
                                        error_pct=error_pct, first_change=first, bang_bang=settling,
                                        release=release),
                              corner=corner.name, title=label)
    print("lock transient PNG: %s" % path)
    if first is None or settling < SETTLING_EDGES:
        raise SimulationError("the step run shows %s and %d bang-bang cycles after it, not the capture and %d"
                              % ("no change of decision" if first is None else "its first change of decision "
                                 "at edge %d" % first, settling, SETTLING_EDGES))


def full_form(corner, folder, library, band, code, runs, presets, label):
    vdd = corner.vdd
    line, vring_line = line_of(runs)
    vring = vring_line[0] + vring_line[1] * code
    delay = known_delay(runs, code, PHASE_ERROR_NS)
    (trace, waves), balance_pairs = in_parallel([
        lambda: transistor_run(corner, folder / "closed", library, presets, vring, delay, 0,
                               (MEASURE_CYCLES + 1) * PERIOD_NS, delay + RUN_CYCLES * PERIOD_NS),
        lambda: balance_run(corner, folder / "balance", library, band, runs)])
    rise, held = lock_outcome(trace, MEASURE_CYCLES)
    released = released_index(trace)
    if held:
        start = (trace["time_ns"][released + rise] - 1.0) * 1e-9
    else:
        start = (trace["time_ns"][-1] - 1.0) * 1e-9 - MEASURE_CYCLES * PERIOD_NS * 1e-9
    period_pp, power, clock = window_figures(waves, start, MEASURE_CYCLES, vdd)

    print("full transistor run: locked, lock_cycle, period_jitter_pp_ps, power_mw", file=sys.stderr)
    print("two_run_form = 0")
    print("locked = %d" % (1 if held else 0))
    print("lock_cycle = %d" % (-1 if rise is None else rise))
    print("loss_seen = %d" % (1 if (trace["loss"][released:] > 0.5).any() else 0))
    print("final_code = %.3f" % trace["integrator"][-1])
    print("power_mw = %.3f" % (power * 1e3))
    print("clock_mhz = %.3f" % (clock / 1e6))
    if held:
        print("period_jitter_pp_ps = %.3f" % (period_pp * 1e12))
    else:
        print("no lock: power taken over the run's last %d cycles" % MEASURE_CYCLES, file=sys.stderr)

    pairs = [(run.errors, run.decisions) for run in runs] + [balance_pairs]
    physics = physics_of(runs, pairs, measured_lag(trace, waves, vring_line), "the run's code steps",
                         decision_pairs(trace, waves, vdd), "full run", "zero-gain and balance runs")
    transistor = edge_errors(trace, waves, vdd)
    model = model_errors(physics, band, presets, transistor[0], len(transistor))
    print("model against the full run from the same start, each about its mean over the last %d cycles: "
          "model_error_pct" % MEASURE_CYCLES, file=sys.stderr)
    print("model_error_pct = %.2f" % step_response_error(transistor, model, MEASURE_CYCLES))
    first, settling = capture_figures(decision_pairs(trace, waves, vdd)[1], BANG_BANG_RUN)
    release = release_edge(trace)
    print("first_change_edge = %d" % (-1 if first is None else first))
    print("integrator_release_edge = %d" % (-1 if release is None else release))
    print("bang_bang_cycles = %d" % settling)
    reference = rising(waves, "ref_clk", vdd / 2)
    divider = rising(waves, "div_p", vdd / 2)
    errors = phase_errors(reference, divider)
    cycles = np.arange(len(trace["time_ns"])) - released
    shifts = cycles[1:][np.diff(trace["gear"]) != 0]
    phase = np.interp(trace["time_ns"] * 1e-9, reference, errors)
    path = plots.plot_lock_transient(corner.folder / "lock_transient.png", cycles, trace["code"], unit="cycles",
                                     integrator=trace["integrator"], decisions=trace["early"], phase_error=phase,
                                     model_phase_error=np.concatenate([phase[:released], model]),
                                     gear_shifts=shifts, lock_time=rise,
                                     title="Full transistor run, %s corner\n%s" % (corner.name, label))
    print("lock transient PNG: %s" % path)


def tracking_form(corner, folder, library, band, runs):
    """Tracking gear at the product's gains from a small phase step, model from the same start."""
    vdd = corner.vdd
    line, vring_line = line_of(runs)
    _, loop_gain = line
    code = preset_code(runs)
    _, kp_track, ki_track = gains(ACQUISITION_GAIN, TRACKING_GAIN, TARGET_HZ, loop_gain)
    presets = logic_presets(band, NSEL, int(round(code * (1 << FRACTION_BITS))), kp_track, kp_track, ki_track,
                            1, LOCK_WINDOW, LOSS_RUN)
    presets["SKIP_CAPTURE"] = 1
    pairs = [(run.errors, run.decisions) for run in runs] + [balance_run(corner, folder / "balance", library,
                                                                         band, runs)]
    physics = physics_of(runs, pairs, TRACKING_LAG_NS * 1e-9, "the typical step run",
                         pair_source="zero-gain and balance runs")
    delay = known_delay(runs, code, physics.balance * 1e9 + TRACKING_STEP_PS * 1e-3)
    trace, waves = transistor_run(corner, folder / "tracking", library, presets,
                                  vring_line[0] + vring_line[1] * code, delay, TRACKING_EDGES)
    print_bracket(decision_pairs(trace, waves, vdd), "tracking run")
    transistor = edge_errors(trace, waves, vdd)
    model = model_errors(physics, band, presets, transistor[0], len(transistor))
    print("tracking gear at Kp K / f = %.1e from a %.1f ps step past the balance point, %d edges: "
          "tracking_step_ps, tracking_model_error_pct (rms difference about the balance point, percent of "
          "the step)" % (TRACKING_GAIN, (transistor[0] - physics.balance) * 1e12, len(transistor)), file=sys.stderr)
    print("tracking_step_ps = %.2f" % ((transistor[0] - physics.balance) * 1e12))
    print("tracking_model_error_pct = %.2f" % step_response_error(transistor - physics.balance,
                                                                   model - physics.balance))
    for index, (measured, modelled) in enumerate(zip(transistor, model)):
        print("edge %2d: transistors %8.2f ps, model %8.2f ps" % (index, measured * 1e12, modelled * 1e12),
              file=sys.stderr)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--form", choices=("full", "two-run", "tracking"), default="two-run",
                        help="the full transistor run (about 50 minutes), the two-run form, or the "
                             "tracking-gear comparison with the model")
    parser.add_argument("--behavioural", default="",
                        help="comma-separated cells to replace by their models in benches/models, for diagnosis")
    args = parser.parse_args()
    behavioural = {name for name in args.behavioural.split(",") if name}
    unknown = behavioural - set(CELLS)
    if unknown:
        raise SystemExit("unknown cells: %s" % ", ".join(sorted(unknown)))

    corner = Corner()
    folder = corner.folder / "loop"
    band, code, gain, library, runs = prepare(corner, folder, behavioural)
    if args.form == "tracking":
        tracking_form(corner, folder, library, band, runs)
        return

    kp_acq, kp_track, ki_track = gains(ACQUISITION_GAIN, TRACKING_GAIN, TARGET_HZ, gain)
    print("kp_acq_lsb = %.2f" % (kp_acq / (1 << FRACTION_BITS)))
    integrator = int(round(code * (1 << FRACTION_BITS)))
    presets = logic_presets(band, NSEL, integrator, kp_acq, kp_track, ki_track, DWELL, LOCK_WINDOW, LOSS_RUN)
    label = run_label("benches/loop.py --form %s" % args.form, corner)
    if args.form == "full":
        full_form(corner, folder, library, band, code, runs, presets, label)
    else:
        two_run_form(corner, folder, library, band, code, runs, presets, kp_track, ki_track, label)


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        sys.exit("loop bench: %s" % error)
