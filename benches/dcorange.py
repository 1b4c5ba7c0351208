#!/usr/bin/env python3
# ==============================================================================
# dcorange.py  DCO range ends of one corner and mismatch sample
# ==============================================================================

import sys
import pathlib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from mikstrobeclock.dcosweep import BANDS, CODE_TOP, DCO_CELLS, parse_read_ends, parse_sweep, sweep_deck
from mikstrobeclock.simulation import Corner, cell_library, run_ngspice

BOTTOM = (BANDS - 1, 0)
TOP = (0, CODE_TOP)


def main():
    corner = Corner()
    library = cell_library(corner, DCO_CELLS)

    # The bottom runs first, so its period bounds the top's early stop.
    settings = [BOTTOM, TOP]
    deck = sweep_deck(corner, library, settings, early_stop=True)
    log = run_ngspice(corner.folder, "dcorange", deck)
    frequency = parse_sweep(log, settings)[0]
    ends, reruns = parse_read_ends(log, settings)
    print("the two transients ended after %.1f ns in all, %d ran again to the full stop"
          % (sum(ends.values()) * 1e9, len(reruns)), file=sys.stderr)

    print("range_top_mhz = %.2f" % (frequency[TOP] / 1e6))
    print("range_bottom_mhz = %.2f" % (frequency[BOTTOM] / 1e6))


if __name__ == "__main__":
    main()
