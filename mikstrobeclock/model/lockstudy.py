# ==============================================================================
# lockstudy.py  Long model runs behind the lock rule's limits
# ==============================================================================

import argparse
import json
import pickle
import sys
import time

import numpy as np

from .figures import (DWELL, LOCK_SEEDS, LOCK_WINDOW, LOSS_RUN, RATES, REFERENCE_PERIOD, _next_power_of_two,
                      calibrated_logic, lock_time, rate_table)
from . import lockrates
from .logic import KI_TAPER_RESET, LoopLogic, units
from .loop import SampledLoop, plan_gains
from .noisy import noise_inputs, summed
from .plant import Plant

RUN_MARKS = (48, 64, 96, 128, 166, 192, 256, 384, 512, 1024, 2048, 4096, 6000)


# ------------------------------------------------------------------------------
# Counting
# ------------------------------------------------------------------------------

def run_lengths(early):
    """Lengths of the runs of equal decisions, the last one included."""
    early = np.asarray(early)
    if early.ndim != 1 or early.size == 0 or not np.isin(early, (0, 1)).all():
        raise ValueError("decisions must be a non-empty sequence of 0 and 1")
    ends = np.flatnonzero(np.diff(early) != 0)
    bounds = np.concatenate(([-1], ends, [early.size - 1]))
    return np.diff(bounds)


class SlipCounter:
    """Divider slips from per-cycle edge counts.

    The edge sum in lock takes at most two adjacent values, so a slip is
    counted when it spans three, and the count starts again from there.
    """

    def __init__(self):
        self.total = self.low = self.high = 0
        self.slips = 0

    def add(self, edges):
        if edges != int(edges) or not 0 <= edges <= 15:
            raise ValueError("edge count %r is not a whole number from 0 to 15" % (edges,))
        self.total += int(edges) - 1
        self.low, self.high = min(self.low, self.total), max(self.high, self.total)
        if self.high - self.low >= 2:
            self.slips += 1
            self.low = self.high = self.total
        return self.slips


# ------------------------------------------------------------------------------
# Loops
# ------------------------------------------------------------------------------

def _loop(noise, divide, seed, cycles, ratio=1.0, end=None, jitter=0.0):
    """Loop from the calibrated code, or with the integrator preset at end and the target beyond it by ratio."""
    table = rate_table(noise["tables"], divide)
    logic, band, code, gain = calibrated_logic(table, divide)
    target = divide / REFERENCE_PERIOD
    if end is not None:
        logic = LoopLogic(*plan_gains(gain, target), DWELL, LOCK_WINDOW, LOSS_RUN, units(end), band_preset=band)
        ratio = ratio * target / table.frequency(band, end)
        code = end
    length = _next_power_of_two(cycles + 8)
    drift, offsets = noise_inputs(noise["sources"], noise["edges"], target, REFERENCE_PERIOD, length, seed)
    plant = Plant(table.stepped(ratio), divide, REFERENCE_PERIOD, band=band, code=code, phase=0.25,
                  jitter=jitter, seed=seed, drift=summed(drift, length), offsets=summed(offsets, length))
    return SampledLoop(logic, plant)


def dac_end(noise, divide, end, error, cycles, seed, jitter=0.0):
    """Flag rises, slips and slips under a high flag with the target error beyond a DAC end."""
    loop = _loop(noise, divide, seed, cycles, (1 - error) if end else (1 + error), end, jitter)
    counter = SlipCounter()
    flagged = rises = losses = locked = 0
    was = False
    for _ in range(cycles):
        record = loop.step()
        before = counter.slips
        if counter.add(record["edges"]) > before:
            flagged += was
        rises += record["lock"] and not was
        losses += record["loss_event"]
        locked += record["lock"]
        was = record["lock"]
    return {"slips": counter.slips, "slips_flagged": flagged, "rises": rises, "losses": losses,
            "locked": locked / cycles}


def steady(noise, divide, cycles, seed, settle=2048):
    """Runs of equal decisions and loss events in steady lock from the calibrated code."""
    loop = _loop(noise, divide, seed, settle + cycles)
    early, losses, unlocked = [], 0, 0
    for cycle in range(settle + cycles):
        record = loop.step()
        if cycle >= settle:
            early.append(record["early"])
            losses += record["loss_event"]
            unlocked += not record["lock"]
    runs = run_lengths(early)
    return {"longest": int(runs.max()), "losses": losses, "unlocked": unlocked,
            "runs_at_least": {mark: int(np.count_nonzero(runs >= mark)) for mark in RUN_MARKS}}


def blind_detector(noise, divide, residual, cycles, seed):
    """Lock flag and losses when the detector's decisions are random, with the DCO off by residual."""
    loop = _loop(noise, divide, seed, cycles, 1 + residual)
    generator = np.random.default_rng(seed)
    loop.plant.decide = lambda: int(generator.integers(0, 2))
    counter = SlipCounter()
    first = rises = losses = locked = 0
    was = False
    for cycle in range(cycles):
        record = loop.step()
        counter.add(record["edges"])
        if record["lock"] and not rises:
            first = cycle
        rises += record["lock"] and not was
        losses += record["loss_event"]
        locked += record["lock"]
        was = record["lock"]
    return {"slips": counter.slips, "rises": rises, "first_flag": first if rises else None, "losses": losses,
            "locked": locked / cycles}


def start_times(noise, ki_taper=KI_TAPER_RESET, first_seed=0, seeds=LOCK_SEEDS, rates=RATES):
    """The model bench's lock starts with one KI_TAPER, from first_seed on: worst, points and failures.

    Cycles count from reset release. The worst is None when a start fails.
    """
    result = lock_time(noise["tables"], noise["sources"], noise["edges"], seeds, rates, first_seed=first_seed,
                       ki_taper=ki_taper)
    failed = len(result["failures"])
    cycles = np.array([run["cycles"] for run in result["runs"] if run["cycles"] is not None])
    if cycles.size == 0:
        raise ValueError("no start raised the flag")
    points = np.percentile(cycles, (50, 99, 99.9))
    worst = None if failed else int(cycles.max())
    return {"worst": worst, "worst_us": None if failed else worst * REFERENCE_PERIOD * 1e6,
            "median": float(points[0]), "point_99": float(points[1]), "point_999": float(points[2]),
            "starts": len(result["runs"]), "failures": failed}


def _rates(noise, divide, seed, delayed):
    """The model bench's lock rates, with each record's counter delay drawn from its seed or zero."""
    drawn = lockrates.count_delay
    if not delayed:
        lockrates.count_delay = lambda seed: 0.0
    try:
        result = lockrates.lock_rates(noise["tables"], noise["sources"], noise["edges"], divide, seed)
    finally:
        lockrates.count_delay = drawn
    return {name: result[name] for name in ("missed_rate", "repeat_rate", "false_flags", "slip_starts", "slips")}


# ------------------------------------------------------------------------------
# Entry point
# ------------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(description="Long model runs of the lock rule on a corner's block runs")
    parser.add_argument("noise", help="block_runs.pkl that the model bench leaves in its run folder")
    parser.add_argument("study", choices=("dac_end", "steady", "blind", "count_delay", "start"))
    parser.add_argument("--divide", type=int, default=16)
    parser.add_argument("--cycles", type=int, default=100000)
    parser.add_argument("--seeds", type=int, nargs="+", default=[1])
    parser.add_argument("--end", type=int, choices=(0, 1023), default=1023)
    parser.add_argument("--errors", type=float, nargs="+", default=[1e-5])
    parser.add_argument("--jitter-ps", type=float, default=0.0, help="white detector jitter added, rms")
    parser.add_argument("--ki-taper", type=int, default=KI_TAPER_RESET, help="KI_TAPER of the start study")
    options = parser.parse_args(arguments)
    with open(options.noise, "rb") as handle:
        noise = pickle.load(handle)

    for seed in options.seeds:
        for error in options.errors:
            start = time.process_time()
            if options.study == "dac_end":
                result = dac_end(noise, options.divide, options.end, error, options.cycles, seed,
                                 options.jitter_ps * 1e-12)
            elif options.study == "steady":
                result = steady(noise, options.divide, options.cycles, seed)
            elif options.study == "blind":
                result = blind_detector(noise, options.divide, error, options.cycles, seed)
            elif options.study == "start":
                result = start_times(noise, options.ki_taper, seed)
            else:
                result = {name: _rates(noise, options.divide, seed, delayed) for name, delayed in
                          (("seeded_delay", True), ("no_delay", False))}
            result.update(divide=options.divide, seed=seed, error=error, end=options.end, cycles=options.cycles,
                          jitter_ps=options.jitter_ps, ki_taper=options.ki_taper,
                          cpu_s=round(time.process_time() - start, 1))
            print(json.dumps(result, default=str), flush=True)


if __name__ == "__main__":
    sys.exit(main())
