#!/usr/bin/env python3
# ==============================================================================
# ringcheck.py  Ring white noise by seeded transient, against the ISF
# ==============================================================================

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mikstrobeclock import plots
from mikstrobeclock.dcosweep import DCO_CELLS
from mikstrobeclock.ringcheck import NOISE_STEP, check, decibels
from mikstrobeclock.simulation import Corner, cell_library


def main():
    parser = argparse.ArgumentParser(description="Ring white noise from a seeded transient")
    parser.add_argument("band", type=int)
    parser.add_argument("code", type=int)
    parser.add_argument("--noisy-cycles", type=int, default=800)
    parser.add_argument("--quiet-cycles", type=int, default=400)
    parser.add_argument("--seeds", type=int, nargs="+", default=[1, 2])
    arguments = parser.parse_args()

    corner = Corner()
    library = cell_library(corner, DCO_CELLS)
    folder = corner.folder / "ringcheck"
    result = check(corner, library, folder, arguments.band, arguments.code, arguments.noisy_cycles,
                   arguments.quiet_cycles, arguments.seeds)
    growth = result.growth
    difference = decibels(result.measured_density / result.estimate_density)
    held_estimate = result.estimate_density * result.held

    # Figures
    print("setting band %d, code %d; noisy runs with seeds %s, %s rising clk0 edges from 10 ns; quiet run "
          "%d edges; noise sample step %.0f ps; %d of %d device sources placed (cyclostationary, 32 bias "
          "points a cycle); fit over lags %d to %d cycles"
          % (arguments.band, arguments.code, " and ".join(str(seed) for seed in result.seeds),
             " and ".join(str(edges.size) for edges in result.runs), result.quiet_edges.size,
             NOISE_STEP * 1e12, len(result.placed), len(result.sources), growth.lags[0], growth.lags[-1]))
    figures = [
        ("carrier_mhz", result.carrier_hz / 1e6),
        ("transient_carrier_mhz", 1e-6 / growth.period),
        ("kappa2_s", growth.kappa2),
        ("kappa2_error_s", growth.kappa2_error),
        ("intercept_fs2", growth.intercept * 1e30),
        ("quiet_kappa2_s", result.quiet.kappa2),
        ("period_jitter_transient_fs", (growth.kappa2 * growth.period) ** 0.5 * 1e15),
        ("white_density_transient_hz2hz", result.measured_density),
        ("white_density_estimate_hz2hz", result.estimate_density),
        ("transient_over_estimate_db", difference),
        ("held_fraction", result.held),
        ("white_density_estimate_held_hz2hz", held_estimate),
        ("transient_over_held_estimate_db", decibels(result.measured_density / held_estimate)),
        ("block_error_db", decibels(1 + growth.kappa2_error / growth.kappa2)),
    ]
    for name, value in figures:
        print("%s = %.6g" % (name, value))
    for slope in growth.block_slopes:
        print("block kappa2_s %.6g" % slope)
    for name, seconds in result.cpu.items():
        print("cpu %s %.1f min" % (name, seconds / 60))

    # Variance against delay
    delay = growth.lags * growth.period
    with open(corner.folder / "growth.csv", "w") as table:
        table.write("# lag_cycles,delay_s,noisy_s2,quiet_s2\n")
        for lag, seconds, noisy, quiet in zip(growth.lags, delay, growth.variances, growth.quiet):
            table.write("%d,%.6e,%.6e,%.6e\n" % (lag, seconds, noisy, quiet))
    plots.plot_variance_growth(corner.folder / "variance_growth.png", delay, growth.variances, growth.quiet,
                               intercept=growth.intercept, slope=growth.kappa2,
                               title="clk0 timing-error variance at %s, band %d code %d"
                               % (corner.name, arguments.band, arguments.code))


if __name__ == "__main__":
    main()
