#!/usr/bin/env python3
# ==============================================================================
# assumed_noise.py  Assumed DCO and edge noise for model runs
# ==============================================================================
#
# These sources are made up, for tests and for developing the model until
# the measured ones exist. Run it to print the model's figures with them on
# the typical DCO table, for example
#
#   build/venv/bin/python tests/cases/assumed_noise.py --period-jitter-ps 0.2 \
#       --plot build/modelloop/phase_noise.png
#
# With --sweep it prints the detector sigma and random jitter at 800 MHz for
# a range of ring noise instead.

import argparse
import pathlib
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from mikstrobeclock.model import DcoTable
from mikstrobeclock.model.figures import LoopNotLocked, lock_time, model_figures
from mikstrobeclock.model.noise import EdgeNoise, FrequencyNoise

TABLE = pathlib.Path(__file__).resolve().parent / "dco_table_typical.csv"

CARRIER        = 800e6
PERIOD_JITTER  = 1e-12
FLICKER_CORNER = 1e6
DAC_WHITE      = 10.0
BIAS_FLICKER   = 4e3
BIAS_POLE      = 1e5

REFERENCE_SIGMA = 200e-15
DETECTOR_SIGMA  = 300e-15
DIVIDER_SIGMA   = 150e-15


def ring_white_density(period_jitter, carrier=CARRIER):
    """White frequency noise in Hz^2/Hz that gives period_jitter rms on a free-running carrier."""
    return 2 * carrier ** 3 * period_jitter ** 2


def sources(period_jitter=PERIOD_JITTER, corner=FLICKER_CORNER):
    """Ring, DAC and bias frequency noise, with no ring flicker when corner is None."""
    white = ring_white_density(period_jitter)
    ring = [FrequencyNoise("ring_white", CARRIER, (1e3, 1e9), (white, white))]
    if corner is not None:
        ring.append(FrequencyNoise("ring_flicker", CARRIER, (1e2, 1e9), (white * corner / 1e2, white * corner / 1e9)))
    return ring + [
        FrequencyNoise("dac", CARRIER, (1e3, 1e9), (DAC_WHITE, DAC_WHITE)),
        # Flicker of the bias current, falling as 1/f^3 above the output filter's pole
        FrequencyNoise("bias", CARRIER, (1e2, BIAS_POLE, 1e8),
                       (BIAS_FLICKER, BIAS_FLICKER * 1e2 / BIAS_POLE,
                        BIAS_FLICKER * 1e2 / BIAS_POLE * (BIAS_POLE / 1e8) ** 3)),
    ]


def edges():
    return [EdgeNoise("reference", REFERENCE_SIGMA), EdgeNoise("detector", DETECTOR_SIGMA),
            EdgeNoise("divider", DIVIDER_SIGMA)]


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

SWEEP_JITTER = (0.1e-12, 0.2e-12, 0.3e-12, 0.5e-12, 1e-12)
SWEEP_CORNER = (None, 1e5, 1e6)


def sweep(table, seed):
    from mikstrobeclock.model.figures import random_jitter

    print("period_jitter_ps  corner_hz  sigma_ps  rj_ps")
    for corner in SWEEP_CORNER:
        for period_jitter in SWEEP_JITTER:
            label = "%16.2f  %9s" % (period_jitter * 1e12, "none" if corner is None else "%.0e" % corner)
            try:
                result = random_jitter(table, sources(period_jitter, corner), edges(), 16, seed, 1 << 14, 2048)
            except LoopNotLocked as error:
                print("%s  not locked: %s" % (label, error))
                continue
            print("%s  %8.2f  %5.2f" % (label, result["sigma"] * 1e12, result["rj"] * 1e12))


def main():
    parser = argparse.ArgumentParser(description="Model figures with the assumed noise")
    parser.add_argument("--period-jitter-ps", type=float, default=PERIOD_JITTER * 1e12)
    parser.add_argument("--corner-hz", type=float, default=FLICKER_CORNER)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--plot", type=pathlib.Path)
    parser.add_argument("--sweep", action="store_true")
    options = parser.parse_args()

    table = DcoTable.from_csv(TABLE)
    start = time.process_time()
    if options.sweep:
        sweep(table, options.seed)
        print("cpu_s            %.1f" % (time.process_time() - start))
        return 0
    try:
        figures = model_figures(table, sources(options.period_jitter_ps * 1e-12, options.corner_hz), edges(),
                                seed=options.seed)
    except LoopNotLocked as error:
        print("loop not locked: %s" % error)
        lock = lock_time(table, sources(options.period_jitter_ps * 1e-12, options.corner_hz), edges())
        flagged = [run["cycles"] for run in lock["runs"] if run["cycles"] is not None]
        print("lock failures    %d of %d, %d without a flag; flagged runs %d to %d cycles"
              % (len(lock["failures"]), len(lock["runs"]), len(lock["runs"]) - len(flagged),
                 min(flagged, default=0), max(flagged, default=0)))
        print("cpu_s            %.1f" % (time.process_time() - start))
        return 1
    cpu = time.process_time() - start

    print("rj_ps            %.3f" % figures["rj_ps"])
    print("rj_folded_ps     %.3f" % figures["rj_folded_ps"])
    print("sigma_ps         %.3f" % figures["sigma_ps"])
    for name, value in figures["rj_contributions_ps"].items():
        print("  %-14s %.3f" % (name, value))
    for divide, result in figures["jtf"].items():
        print("N = %d  band %2d  bw_mhz %.3f  peaking_db %.2f  sigma_ps %.2f  linear %.3f  sampled %.3f %.2f dB"
              % (divide, result["band"], result["bw_mhz"], result["peaking_db"], result["sigma_ps"],
                 result["linear_bw_mhz"], result["sampled_bw_mhz"], result["sampled_peaking_db"]))
    print("lock_time_us     %.2f" % figures["lock_time_us"])
    print("lock failures    %d of %d" % (len(figures["lock_failures"]), len(figures["lock_runs"])))
    print("cpu_s            %.1f" % cpu)

    if options.plot:
        from mikstrobeclock.plots import plot_phase_noise
        noise = figures["phase_noise"]
        options.plot.parent.mkdir(parents=True, exist_ok=True)
        plot_phase_noise(options.plot, noise["offset_hz"], noise["total_dbc"], noise["sources_dbc"],
                         remainder=noise["remainder_dbc"],
                         title="Phase noise at 800 MHz, model run with assumed noise")
    return 0


if __name__ == "__main__":
    sys.exit(main())
