#!/usr/bin/env python3
# ==============================================================================
# supplystep.py  DCO supply figures at a given setting
# ==============================================================================

import argparse
import sys
import pathlib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from mikstrobeclock.dcosweep import DCO_CELLS
from mikstrobeclock.simulation import Corner, cell_library
from mikstrobeclock.supply import STEP_MV, measure


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--code", type=int, required=True)
    parser.add_argument("--applied-mv", type=float, default=STEP_MV)
    options = parser.parse_args()

    corner = Corner()
    library = cell_library(corner, DCO_CELLS)
    supply = measure(corner, library, options.band, options.code, corner.folder, applied_mv=options.applied_mv)

    # A zero step runs no settled deck, so only the step runs' figures mean anything.
    print("step_frequency_mhz = %.3f" % (supply.frequency_hz / 1e6))
    print("step_fast_ppm_per_mv = %.3f" % supply.fast_ppm_per_mv)
    print("step_vddd_delay_ps_per_mv = %.5f" % supply.vddd_delay_ps_per_mv)
    if options.applied_mv != 0:
        print("step_settled_ppm_per_mv = %.3f" % supply.settled_ppm_per_mv)


if __name__ == "__main__":
    main()
