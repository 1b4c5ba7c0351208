#!/usr/bin/env python3
# ==============================================================================
# model.py  Loop model from the corner's block runs
# ==============================================================================

import concurrent.futures
import math
import pathlib
import pickle
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mikstrobeclock import plots
from mikstrobeclock.dcosweep import DCO_CELLS
from mikstrobeclock.loopdeck import GAIN_CODES, REFERENCE_HZ, find_operating_points
from mikstrobeclock.loopnoise import (CURRENT_CELLS, EDGE_CELLS, measure_current_noise, measure_dac_transfer,
                                      measure_edge_noise)
from mikstrobeclock.model.figures import (LOCK_SEEDS, LOCK_WINDOW, LOSS_RUN, RATES, LoopNotLocked, jitter_transfer,
                                          lock_time, phase_noise_curves, random_jitter)
from mikstrobeclock.model.lockrates import lock_rates
from mikstrobeclock.model.supplystep import LIMIT_CYCLE, SEEDS, STEP_MV, SupplyResponse, supply_step
from mikstrobeclock.modeltable import band_table, current_exponent, shaped_line
from mikstrobeclock.resistornoise import describe
from mikstrobeclock.ringnoise import measure_ring_noise
from mikstrobeclock.simulation import Corner, cell_library, in_parallel, run_label
from mikstrobeclock.supply import measure, measure_current_response

SEED = 1
RJ_DIVIDE = 16
NSEL = {12: 0, 14: 1, 16: 2}
ESTIMATE = ("estimate from simulated sensitivities and device noise, the kit resistors' thermal noise from "
            "linear stand-ins of their value at the corner and operating point")

# A sweep reads two cycles of clk0 from 7 ns on, which ends by 17 ns down to
# 400 MHz. The gain sweeps (550 MHz and up at typical) and the scan of bands
# 0, 6 and 12 (467 MHz and up at slow) therefore stop at 17 ns in place of
# the sweep's 25 ns. A sweep's frequencies come out the same, and its vring
# mean over 7 to 17 ns is within 20 uV of 7 to 25 ns.
SHORT_STOP_NS = 17.0


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------
def block_runs(corner, folder):
    """The corner's operating points for the three rates, DAC transfer, noise sources, resistor stand-ins, the
    DCO's supply sensitivity at 800 MHz and the current path's step response at that setting."""
    dco_library = cell_library(corner, DCO_CELLS)
    current_library = cell_library(corner, CURRENT_CELLS)
    targets = {divide: divide * REFERENCE_HZ for divide in RATES}
    points = find_operating_points(corner, dco_library, list(targets.values()), folder / "dco",
                                   short_stop_ns=SHORT_STOP_NS)
    band, code, gain, vring, _ = points[targets[RJ_DIVIDE]]
    setting = int(round(code))

    # The current noise takes its DAC step from the transfer, so the two run in turn
    stand_ins = {"ring": [], "current": [], "edges": []}

    def transfer_and_current():
        transfer = measure_dac_transfer(corner, current_library, folder / "transfer", vring)
        current = measure_current_noise(corner, current_library, folder / "current", setting, vring, gain,
                                        targets[RJ_DIVIDE], transfer, stand_ins["current"])
        return transfer, current

    (transfer, current), ring, edges, supply, response = in_parallel([
        transfer_and_current,
        lambda: measure_ring_noise(corner, dco_library, folder / "ring", band, setting,
                                   stand_ins=stand_ins["ring"]),
        lambda: measure_edge_noise(corner, cell_library(corner, EDGE_CELLS), folder / "edges", band, vring,
                                   NSEL[RJ_DIVIDE], stand_ins["edges"]),
        lambda: measure(corner, dco_library, band, setting, folder / "supply"),
        lambda: measure_current_response(corner, current_library, vring, setting, folder / "response")])

    tables = {}
    low, high = GAIN_CODES
    for divide, target in targets.items():
        rate_band, _, _, _, table = points[target]
        line = shaped_line(table[(rate_band, low)], table[(rate_band, high)], transfer, low, high)
        tables[divide] = band_table(line)

    # The DCO's d ln f / d ln I at the 800 MHz setting, from the model's own line
    table = points[targets[RJ_DIVIDE]][4]
    exponent = current_exponent(table[(band, low)], table[(band, high)], transfer, code, low, high)
    return (points, targets, tables, list(ring) + list(current), list(edges), stand_ins, supply,
            (response, exponent))


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------
def model_runs(tables, sources, edges, response, exponent):
    """Random jitter, jitter transfer, lock time, the lock rule's rates and the supply steps, side by side.

    Each part that loses lock in tracking comes back as its LoopNotLocked.
    The lock starts run one rate to a worker, and their runs are joined.
    """
    with concurrent.futures.ProcessPoolExecutor(max_workers=2 + len(RATES)) as pool:
        noise = pool.submit(random_jitter, tables, sources, edges, RJ_DIVIDE, SEED, strict=False)
        transfer = {divide: pool.submit(jitter_transfer, tables, sources, edges, divide, SEED)
                    for divide in RATES}
        starts = {divide: pool.submit(lock_time, tables, sources, edges, LOCK_SEEDS, (divide,),
                                      first_seed=2 * LOCK_SEEDS * index)
                  for index, divide in enumerate(RATES)}
        rates = {divide: pool.submit(lock_rates, tables, sources, edges, divide, SEED) for divide in RATES}
        shape = SupplyResponse(response.time_s, response.ppm_per_mv, response.settled_ppm_per_mv)
        steps = [pool.submit(supply_step, tables, sources, edges, RJ_DIVIDE, shape, exponent, step_mv)
                 for step_mv in (STEP_MV, -STEP_MV)]

        def outcome(future):
            try:
                return future.result()
            except LoopNotLocked as error:
                return error

        parts = [outcome(part) for part in starts.values()]
        failed = [part for part in parts if isinstance(part, LoopNotLocked)]
        if failed:
            lock = failed[0]
        else:
            lock = {"worst": max(part["worst"] for part in parts),
                    "failures": [run for part in parts for run in part["failures"]],
                    "runs": [run for part in parts for run in part["runs"]]}
        return (outcome(noise), {divide: outcome(part) for divide, part in transfer.items()}, lock,
                {divide: outcome(part) for divide, part in rates.items()}, [outcome(step) for step in steps])


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    corner = Corner()
    folder = corner.folder / "model"
    points, targets, tables, sources, edges, stand_ins, supply, (response, exponent) = block_runs(corner, folder)
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "block_runs.pkl", "wb") as handle:
        pickle.dump({"tables": tables, "sources": sources, "edges": edges}, handle)

    print("DCO at each rate from the sweeps (band, code, gain), schematic", file=sys.stderr)
    for divide in RATES:
        band, code, gain, _, _ = points[targets[divide]]
        print("dco_band_n%d = %d" % (divide, band))
        print("dco_code_n%d = %.2f" % (divide, code))
        print("dco_gain_khz_n%d = %.3f" % (divide, gain / 1e3))
    print("noise sources at 800 MHz, %s: free-running phase noise at 1 MHz in dBc/Hz, edge jitter in fs"
          % ESTIMATE, file=sys.stderr)
    for source in sources:
        density = source.phase_density(1e6)[0]
        print("pn_1mhz_dbc_%s = %.2f" % (source.name, 10 * math.log10(density / 2)))
    for edge in edges:
        print("edge_jitter_fs_%s = %.2f" % (edge.name, edge.sigma_s * 1e15))
    for deck, values in stand_ins.items():
        print("kit resistors in the %s noise deck: %s" % (deck, describe(values)), file=sys.stderr)

    print("DCO supply sensitivity at the 800 MHz setting, schematic, signed: supply_fast_ppm_per_mv within "
          "100 ns of a vdda step, supply_settled_ppm_per_mv with the filters settled", file=sys.stderr)
    print("supply_fast_ppm_per_mv = %.3f" % supply.fast_ppm_per_mv)
    print("supply_settled_ppm_per_mv = %.3f" % supply.settled_ppm_per_mv)

    print("DAC current after a %g mV vdda step into the 800 MHz setting's vring, schematic, signed, in ppm/mV: "
          "supply_current_fast_ppm_per_mv averaged 20 to 100 ns after the step, supply_current_settled_ppm_per_mv "
          "between operating points at both supplies; the transient's last point, %.3g ms after the step, against "
          "the settled change: supply_current_end_pct; the flat run's largest move against it: "
          "supply_current_floor_pct" % (STEP_MV, response.time_s[-1] * 1e3), file=sys.stderr)
    print("supply_current_fast_ppm_per_mv = %.3f" % response.fast_ppm_per_mv)
    print("supply_current_settled_ppm_per_mv = %.3f" % response.settled_ppm_per_mv)
    print("supply_current_end_pct = %.3f" % (100 * response.end_share))
    print("supply_current_floor_pct = %.4f" % (100 * response.floor_share))
    for time, value in zip(response.time_s, response.ppm_per_mv):
        print("  current response at %.4g s: %.3f ppm/mV" % (time, value), file=sys.stderr)
    print("the model's DCO d ln f / d ln I at the 800 MHz setting, dco_current_exponent, and the DCO sensitivities "
          "that it and the current response give, supply_model_fast_ppm_per_mv and supply_model_settled_ppm_per_mv, "
          "beside the DCO level's supply_fast_ppm_per_mv and supply_settled_ppm_per_mv above", file=sys.stderr)
    print("dco_current_exponent = %.4f" % exponent)
    print("supply_model_fast_ppm_per_mv = %.3f" % (exponent * response.fast_ppm_per_mv))
    print("supply_model_settled_ppm_per_mv = %.3f" % (exponent * response.settled_ppm_per_mv))

    noise, transfer, lock, rates, steps = model_runs(tables, sources, edges, response, exponent)
    failed = False

    print("model, random jitter at 800 MHz, 10 kHz to 25 MHz, %s: rj_ps" % ESTIMATE, file=sys.stderr)
    if isinstance(noise, LoopNotLocked):
        print("random-jitter run lost lock: %s" % noise, file=sys.stderr)
        failed = True
    else:
        if not noise["locked"]:
            print("the random-jitter run lost lock, and rj_ps is that run's integrated jitter", file=sys.stderr)
        print("rj_ps = %.3f" % (noise["rj"] * 1e12))
        print("rj_locked = %d" % noise["locked"])
        print("rj_sigma_ps = %.3f" % (noise["sigma"] * 1e12))
        for name, value in noise["contributions"].items():
            print("rj_part_ps_%s = %.3f" % (name, value * 1e12))
        print("remainder that no linear part explains (bang-bang quantisation and the rest), signed, so that "
              "the parts and it add in quadrature to rj_ps: rj_part_ps_remainder", file=sys.stderr)
        print("rj_part_ps_remainder = %.3f" % (noise["remainder_rj"] * 1e12))
        curves = phase_noise_curves(noise)
        plots.plot_phase_noise(corner.folder / "phase_noise.png", curves["offset_hz"], curves["total_dbc"],
                               curves["sources_dbc"], remainder=curves["remainder_dbc"],
                               title="Phase noise at 800 MHz by source, %s corner, model (estimate)"
                               % corner.name, run=run_label("benches/model.py", corner))

    print("model, jitter transfer after gain calibration with the corner's noise, N = %s: jtf_bw_mhz, "
          "jtf_peaking_db" % ", ".join(str(divide) for divide in RATES), file=sys.stderr)
    for divide in RATES:
        result = transfer[divide]
        if isinstance(result, LoopNotLocked):
            print("jitter-transfer run at N = %d lost lock: %s" % (divide, result), file=sys.stderr)
            failed = True
            continue
        print("jtf_bw_mhz = %.4f" % (result["bandwidth"] / 1e6))
        print("jtf_peaking_db = %.3f" % result["peaking_db"])
        print("jtf_sigma_ps_n%d = %.3f" % (divide, result["sigma"] * 1e12))

    # A rate whose steady loop left tracking has no rates, and then no
    # lock_false_flags is printed at all, so that the row cannot pass on the
    # other rates alone
    lost = {divide: result for divide, result in rates.items() if isinstance(result, LoopNotLocked)}
    for divide, error in lost.items():
        print("lock-rule run at N = %d lost lock: %s" % (divide, error), file=sys.stderr)
        failed = True
    measured = [divide for divide in RATES if divide not in lost]
    if measured:
        first = rates[measured[0]]
        print("model, lock rule of %d decisions with the corner's noise: missed-lock rate, the share of back-to-back "
              "windows in %d steady tracking cycles that fail the rule, and the share of windows that fail right "
              "after a failed one; false-lock flags over %d slipping loops a rate, each its own start and noise seed "
              "(frequency steps at the start of tracking, the DAC held at an end, a target beyond the capture range)"
              % (LOCK_WINDOW, first["windows"] * LOCK_WINDOW, first["slip_starts"]), file=sys.stderr)
    for divide in measured:
        result = rates[divide]
        print("lock_missed_pct_n%d = %.2f" % (divide, 100 * result["missed_rate"]))
        if result["repeat_rate"] is None:
            print("no failed window at N = %d, so lock_repeat_pct_n%d is not defined" % (divide, divide),
                  file=sys.stderr)
        else:
            print("lock_repeat_pct_n%d = %.2f" % (divide, 100 * result["repeat_rate"]))
        print("lock_slip_starts_n%d = %d" % (divide, result["slip_starts"]))
        print("lock_slips_n%d = %d" % (divide, result["slips"]))
        for name in result["flagged"]:
            print("false lock at N = %d on the slipping case %s" % (divide, name), file=sys.stderr)
    if not lost:
        print("false-lock flags at N = %s, in that order: lock_false_flags"
              % ", ".join(str(divide) for divide in RATES), file=sys.stderr)
        for divide in RATES:
            print("lock_false_flags = %d" % rates[divide]["false_flags"])

    starts = len(lock["runs"]) if isinstance(lock, dict) else 0
    print("model, lock time from the preset band and calibrated code with a 90 degree reference error, worst of "
          "%d independent starts (three rates, %d starts each way, every start with its own noise seed); the worst "
          "of N starts lies below the true 0.999 point with probability 0.999^N (%.3f here): lock_time_us"
          % (starts, LOCK_SEEDS, 0.999 ** starts), file=sys.stderr)
    if isinstance(lock, LoopNotLocked):
        print("lock runs failed: %s" % lock, file=sys.stderr)
        failed = True
    else:
        for run in lock["failures"]:
            print("lock run failed: %s" % run, file=sys.stderr)
        print("lock_failures = %d" % len(lock["failures"]))
        if math.isfinite(lock["worst"]):
            print("lock_time_us = %.3f" % (lock["worst"] * 1e6))
        else:
            failed = True

    print("model, %g mV vdda step up, then down, at 800 MHz in the tracking gear, the DCO moved by "
          "dco_current_exponent times the current response: supply_step_error_ps, the largest phase error of the "
          "ensemble mean of %d runs with the corner's noise over the cycles in which the response moves faster than "
          "the integrator can follow, and of the run without noise after them, with its sign, late positive, "
          "supply_step_peak_ps; the run without noise over the whole response, supply_step_noiseless_ps; a lock "
          "loss or cycle slip in any run, supply_step_loss; the longest run of equal decisions after the step, "
          "supply_step_equal_run, against the loss rule's %d" % (STEP_MV, SEEDS, LOSS_RUN), file=sys.stderr)
    for step_mv, result in zip((STEP_MV, -STEP_MV), steps):
        if isinstance(result, LoopNotLocked):
            print("supply step of %+g mV: %s" % (step_mv, result), file=sys.stderr)
            failed = True
            continue
        print("supply step of %+g mV: %d cycles without noise, %d cycles with noise in each run"
              % (step_mv, result.cycles, result.noisy_cycles), file=sys.stderr)
        print("supply_step_error_ps = %.3f" % result.error_ps)
        print("supply_step_peak_ps = %.3f" % result.peak_ps)
        print("supply_step_noiseless_ps = %.3f" % result.noiseless_ps)
        print("supply_step_loss = %d" % result.loss)
        print("supply_step_slips = %d" % result.slips)
        print("supply_step_equal_run = %d" % result.equal_run)
    if not isinstance(steps[0], LoopNotLocked):
        print("limit cycle before the steps, largest phase error over its last %d cycles without noise: "
              "supply_step_limit_cycle_ps" % LIMIT_CYCLE, file=sys.stderr)
        print("supply_step_limit_cycle_ps = %.3f" % steps[0].limit_cycle_ps)

    if failed:
        print("figures above that a model run could not give are left out, so their rows fail", file=sys.stderr)


if __name__ == "__main__":
    main()
