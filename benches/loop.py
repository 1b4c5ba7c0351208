#!/usr/bin/env python3
# ==============================================================================
# loop.py  Closed-loop lock run at 800 MHz
# ==============================================================================

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np

from mikstrobeclock import jitter, plots, waveform
from mikstrobeclock.dcosweep import DCO_CELLS
from mikstrobeclock.logictrace import lock_outcome, read_trace
from mikstrobeclock.loopdeck import (FRACTION_BITS, GAIN_CODES, LOOP_WAVES, REFERENCE_HZ, SETTLING_WAVES,
                                     compile_logic, find_operating_point, gains, logic_presets, loop_deck,
                                     oscillator_model, settling_deck)
from mikstrobeclock.loopfigures import (correction_signs, divider_counts, mean_power, phase_errors,
                                       step_response_error)
from mikstrobeclock.model import DcoTable, LoopLogic, Plant, SampledLoop
from mikstrobeclock.simulation import Corner, SimulationError, cell_library, in_parallel, run_ngspice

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
TRACKING_GAIN = 2.8e-5        # Kp K / f
DWELL = 16                    # gear length; 8 leaves the integrator behind after a 0.5 ns start
LOCK_WINDOW = 32              # balanced-decision window of the lock flag, at most 8 of 32 one way
LOSS_RUN = 96
MEASURE_CYCLES = 32
RUN_CYCLES = 200              # bound of the full run; it stops 33 cycles after the lock flag or a loss
SETTLING_CYCLES = 400         # bound of the behavioural settling run
SHORT_CYCLES = 10             # transistor cycles started in lock
OFFSET_CYCLES = 6             # zero-gain run that finds the code for the target on transistors
STEP_CYCLES = 24             # transistor step run of the two-run form, acquisition gear from the 0.5 ns start
SHORT_ERROR_PS = 150.0        # start error of the short runs, each sign, well past the detector's own skew
VRING_LAG_NS = 6.0            # vring pole of the ring and its capacitance, for the behavioural oscillator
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


def aligned_delay(corner, folder, build_deck, presets, error_ns, names=LOOP_WAVES):
    """Reference delay that puts the first counted reference edge error_ns after a divider edge.

    A short zero-gain run of the same deck shows where the divider edges fall.
    """
    first_delay = 10.0
    still = dict(presets, KP_ACQ=0, KP_TRACK=0, KI_TRACK=0)
    logic = compile_logic(folder, still)
    run_ngspice(folder, "open", build_deck(logic.name, still, first_delay, first_delay + 2 * PERIOD_NS + 8.0))
    waves = read_waves(folder / "waves.txt", names)
    reference = rising(waves, "ref_clk", corner.vdd / 2)
    divider = rising(waves, "div_p", corner.vdd / 2)
    if len(reference) < 3:
        raise SimulationError("open-loop run gave %d reference edges" % len(reference))
    error = phase_errors(reference[1:2], divider)[0]
    delay = first_delay + (error_ns * 1e-9 - error) * 1e9
    return 2.0 + (delay - 2.0) % PERIOD_NS


def window_figures(waves, start, cycles, vdd):
    stop = start + cycles * PERIOD_NS * 1e-9
    edges = rising(waves, "clk0", vdd / 2)
    edges = edges[(edges >= start) & (edges <= stop)]
    return (jitter.period_jitter_pp(edges), mean_power(waves, start, stop, vdd), jitter.frequency(edges))


# ------------------------------------------------------------------------------
# Full transistor run
# ------------------------------------------------------------------------------
def full_run(corner, folder, library, presets, vring):
    def build(logic_name, deck_presets, delay, stop, after=None):
        return loop_deck(corner, library, logic_name, deck_presets, delay, vring, stop, after)

    delay = aligned_delay(corner, folder / "open", build, presets, PHASE_ERROR_NS)
    closed = folder / "closed"
    logic = compile_logic(closed, presets)
    run_ngspice(closed, "closed", build(logic.name, presets, delay, delay + RUN_CYCLES * PERIOD_NS,
                                        (MEASURE_CYCLES + 1) * PERIOD_NS))
    trace = read_trace(closed / "logic_trace.txt")
    waves = read_waves(closed / "waves.txt", LOOP_WAVES)
    rise, held = lock_outcome(trace, MEASURE_CYCLES)
    released = int(np.argmax(trace["rst_n"] > 0.5))

    if held:
        start = (trace["time_ns"][released + rise] - 1.0) * 1e-9
    else:
        start = (trace["time_ns"][-1] - 1.0) * 1e-9 - MEASURE_CYCLES * PERIOD_NS * 1e-9
    period_pp, power, clock = window_figures(waves, start, MEASURE_CYCLES, corner.vdd)
    return trace, waves, rise, held, released, period_pp, power, clock


# ------------------------------------------------------------------------------
# Two-run form: behavioural settling run and short transistor runs in lock
# ------------------------------------------------------------------------------
def settling_run(corner, folder, presets, table, band):
    library = cell_library(corner, SETTLING_CELLS)
    low, high = GAIN_CODES
    model = oscillator_model(corner.vdd, table[(band, low)], table[(band, high)], low, high, VRING_LAG_NS)

    def build(logic_name, deck_presets, delay, stop, after=None):
        return settling_deck(corner, library, logic_name, deck_presets, delay, model, stop, after)

    delay = aligned_delay(corner, folder / "settle_open", build, presets, PHASE_ERROR_NS, SETTLING_WAVES)
    settle = folder / "settle"
    logic = compile_logic(settle, presets)
    run_ngspice(settle, "settle", build(logic.name, presets, delay, delay + SETTLING_CYCLES * PERIOD_NS,
                                        (MEASURE_CYCLES + 1) * PERIOD_NS))
    trace = read_trace(settle / "logic_trace.txt")
    rise, held = lock_outcome(trace, MEASURE_CYCLES)
    return trace, rise, held


def code_offset(corner, folder, library, band, integrator, vring, gain):
    """LSB by which the whole transistor loop at this code runs above the target."""
    presets = logic_presets(band, NSEL, integrator, 0, 0, 0, 8, LOCK_WINDOW, LOSS_RUN)
    logic = compile_logic(folder, presets)
    run_ngspice(folder, "offset", loop_deck(corner, library, logic.name, presets, 10.0, vring,
                                            10.0 + OFFSET_CYCLES * PERIOD_NS))
    waves = read_waves(folder / "waves.txt", LOOP_WAVES)
    divider = rising(waves, "div_p", corner.vdd / 2)
    divider = divider[divider > 10e-9 + PERIOD_NS * 1e-9]
    if len(divider) < 3:
        raise SimulationError("offset run gave %d divider edges" % len(divider))
    return (DIVIDE * jitter.frequency(divider) - TARGET_HZ) / gain


def short_run(corner, folder, library, presets, vring, error_ps, cycles=SHORT_CYCLES):
    def build(logic_name, deck_presets, delay, stop, after=None):
        return loop_deck(corner, library, logic_name, deck_presets, delay, vring, stop, after)

    delay = aligned_delay(corner, folder / "open", build, presets, error_ps * 1e-3)
    logic = compile_logic(folder, presets)
    run_ngspice(folder, "short", build(logic.name, presets, delay, delay + (cycles + 3) * PERIOD_NS))
    trace = read_trace(folder / "logic_trace.txt")
    waves = read_waves(folder / "waves.txt", LOOP_WAVES)
    return trace, waves


# ------------------------------------------------------------------------------
# Model from the same start
# ------------------------------------------------------------------------------
def edge_errors(trace, waves, vdd):
    """Phase error at each reference edge from reset release, reference minus divider."""
    reference = rising(waves, "ref_clk", vdd / 2)
    divider = rising(waves, "div_p", vdd / 2)
    errors = phase_errors(reference, divider)
    released = int(np.argmax(trace["rst_n"] > 0.5))
    times = trace["time_ns"][released:] * 1e-9
    nearest = np.abs(reference[None, :] - times[:, None]).argmin(axis=1)
    if np.any(np.abs(reference[nearest] - times) > 0.25 * PERIOD_NS * 1e-9):
        raise SimulationError("a logic cycle has no reference edge near it")
    return errors[nearest]


def model_errors(table, band, presets, start_error, cycles):
    """Phase errors of the loop model run from the transistor run's start.

    The model takes the band's line between the sweep's two gain codes and
    the run's own presets, and starts with the transistor run's first phase
    error. Every band of its table holds that line, because the logic shows
    its reset band only until the presets load.
    """
    points = [(code, table[(band, code)]) for code in GAIN_CODES]
    dco = DcoTable({other: points for other in range(BANDS)})
    logic = LoopLogic(presets["KP_ACQ"], presets["KP_TRACK"], presets["KI_TRACK"], presets["DWELL"],
                      presets["LOCK_WINDOW"], presets["LOSS_RUN"], presets["INTEGRATOR_PRESET"],
                      band_preset=band, nsel_preset=NSEL, capture=not presets.get("SKIP_CAPTURE", 0))
    plant = Plant(dco, DIVIDE, PERIOD_NS * 1e-9, band=band)
    loop = SampledLoop(logic, plant)

    # The DAC lines sit at the preset code from the start, and the start's
    # time error turns into divider phase at that code's frequency.
    plant.set_setting(band, presets["INTEGRATOR_PRESET"] >> FRACTION_BITS)
    plant.phase = (start_error * plant.frequency / DIVIDE) % 1.0
    return -loop.run(cycles)["phase_error"]


def model_agreement(trace, waves, vdd, table, band, presets, settled_cycles):
    transistor = edge_errors(trace, waves, vdd)
    model = model_errors(table, band, presets, transistor[0], len(transistor))
    return step_response_error(transistor, model, settled_cycles), transistor, model


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--form", choices=("full", "two-run"), default="two-run",
                        help="the full transistor run (about 50 minutes) or the two-run form")
    parser.add_argument("--behavioural", default="",
                        help="comma-separated cells to replace by their models in benches/models, for diagnosis")
    args = parser.parse_args()
    behavioural = {name for name in args.behavioural.split(",") if name}
    unknown = behavioural - set(CELLS)
    if unknown:
        raise SystemExit("unknown cells: %s" % ", ".join(sorted(unknown)))

    corner = Corner()
    vdd = corner.vdd
    folder = corner.folder / "loop"
    form = args.form

    # DCO at this corner
    band, code, gain, vring, table = find_operating_point(corner, cell_library(corner, DCO_CELLS, behavioural),
                                                          TARGET_HZ, folder / "dco")
    kp_acq, kp_track, ki_track = gains(ACQUISITION_GAIN, TRACKING_GAIN, TARGET_HZ, gain)
    integrator = int(round(code * (1 << FRACTION_BITS)))
    presets = logic_presets(band, NSEL, integrator, kp_acq, kp_track, ki_track, DWELL, LOCK_WINDOW, LOSS_RUN)
    library = cell_library(corner, CELLS, behavioural)
    what = "behavioural " + ", ".join(sorted(behavioural)) if behavioural else "transistors"
    print("dco_band = %d" % band)
    print("dco_code = %.2f" % code)
    print("dco_gain_khz = %.3f" % (gain / 1e3))
    print("vring_start_v = %.4f" % vring)

    if form == "full":
        trace, waves, rise, held, released, period_pp, power, clock = full_run(corner, folder, library,
                                                                              presets, vring)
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
        error_pct, _, model = model_agreement(trace, waves, vdd, table, band, presets, MEASURE_CYCLES)
        print("model against the full run from the same start, each about its mean over the last %d cycles: "
              "model_error_pct" % MEASURE_CYCLES, file=sys.stderr)
        print("model_error_pct = %.2f" % error_pct)
        plot(corner, trace, waves, rise, released, what, model)
        return

    # settling run with the behavioural oscillator and dividers, and beside it
    # the transistor step run that the model is held against
    (trace, rise, held), (step_trace, step_waves) = in_parallel([
        lambda: settling_run(corner, folder, presets, table, band),
        lambda: short_run(corner, folder / "step", library, presets, vring, PHASE_ERROR_NS * 1e3, STEP_CYCLES)])
    settled = int(round(trace["integrator"][-1] * (1 << FRACTION_BITS)))
    print("settling run (behavioural oscillator and dividers, receiver and detector on transistors): "
          "settle_locked, settle_lock_cycle", file=sys.stderr)
    print("settle_locked = %d" % (1 if held else 0))
    print("settle_lock_cycle = %d" % (-1 if rise is None else rise))
    print("settle_final_code = %.3f" % trace["integrator"][-1])

    error_pct, _, _ = model_agreement(step_trace, step_waves, vdd, table, band, presets, 0)
    print("model against a %d-cycle transistor run from the %.1f ns start in the acquisition gear: "
          "model_error_pct" % (STEP_CYCLES, PHASE_ERROR_NS), file=sys.stderr)
    print("model_error_pct = %.2f" % error_pct)

    # The whole transistor loop runs a few LSB away from the sweep that the
    # behavioural oscillator was fitted to, so a zero-gain run at the settled
    # code measures that offset and the short runs start at the corrected code.
    offset = code_offset(corner, folder / "offset", library, band, settled, vring, gain)
    settled = int(round(settled - offset * (1 << FRACTION_BITS)))
    print("short_code_offset_lsb = %.3f" % offset)

    # short transistor runs in the tracking gear, one each side of lock
    # The short runs stand for cycles in lock, where the integrator runs from
    # the first decision, so the phase capture is skipped.
    tracking = logic_presets(band, NSEL, settled, kp_track, kp_track, ki_track, 1, LOCK_WINDOW, LOSS_RUN)
    tracking["SKIP_CAPTURE"] = 1
    counts_ok, signs_ok = True, True
    worst_pp, powers = 0.0, []
    errors = (SHORT_ERROR_PS, -SHORT_ERROR_PS)
    runs = in_parallel([
        lambda error=error: short_run(corner, folder / ("short_%s" % ("late" if error > 0 else "early")),
                                      library, tracking, vring, error)
        for error in errors])
    for error, (short_trace, waves) in zip(errors, runs):
        reference = rising(waves, "ref_clk", vdd / 2)
        divider = rising(waves, "div_p", vdd / 2)
        clock_edges = rising(waves, "clk0", vdd / 2)
        counts = divider_counts(divider[divider > reference[0]], clock_edges)
        counts_ok &= bool(len(counts) >= SHORT_CYCLES - 1 and np.all(counts == DIVIDE))
        signs_ok &= correction_signs(short_trace, reference, divider, expected_early=error > 0)
        start = reference[2]
        period_pp, power, _ = window_figures(waves, start, SHORT_CYCLES - 2, vdd)
        worst_pp = max(worst_pp, period_pp)
        powers.append(power)
    print("short transistor runs (%d cycles started in lock, %+.0f and %+.0f ps): divider_count_ok, "
          "correction_sign_ok, period_jitter_pp_ps, power_mw" % (SHORT_CYCLES, SHORT_ERROR_PS, -SHORT_ERROR_PS),
          file=sys.stderr)
    print("two_run_form = 1")
    print("divider_count_ok = %d" % counts_ok)
    print("correction_sign_ok = %d" % signs_ok)
    print("locked = %d" % (1 if held and counts_ok and signs_ok else 0))
    print("period_jitter_pp_ps = %.3f" % (worst_pp * 1e12))
    print("power_mw = %.3f" % (max(powers) * 1e3))


def plot(corner, trace, waves, rise, released, what, model):
    reference = rising(waves, "ref_clk", corner.vdd / 2)
    divider = rising(waves, "div_p", corner.vdd / 2)
    errors = phase_errors(reference, divider)
    cycles = np.arange(len(trace["time_ns"])) - released
    shifts = cycles[1:][np.diff(trace["gear"]) != 0]
    phase = np.interp(trace["time_ns"] * 1e-9, reference, errors)
    plots.plot_lock_transient(corner.folder / "lock_transient.png", cycles, trace["code"], unit="cycles",
                              integrator=trace["integrator"], decisions=trace["early"], phase_error=phase,
                              model_phase_error=np.concatenate([phase[:released], model]),
                              gear_shifts=shifts, lock_time=rise,
                              title="Lock transient, %s corner, %s" % (corner.name, what))


if __name__ == "__main__":
    main()
