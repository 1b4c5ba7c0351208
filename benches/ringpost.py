#!/usr/bin/env python3
# ==============================================================================
# ringpost.py  Quadrature error from the ring bench's clock waveforms
# ==============================================================================

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from mikstrobeclock.quadrature import clock_spacings, quadrature_error
from mikstrobeclock.waveform import read_wrdata

SETTLED_NS = 6.0
CYCLES = 8


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    supply = os.environ.get("SIGNOFF_VDD")
    if not folder or not supply:
        sys.exit("ringpost.py: SIGNOFF_DIR and SIGNOFF_VDD must be set")

    traces = read_wrdata(pathlib.Path(folder) / "ring_clocks.txt")
    spacings = clock_spacings(traces, 0.5 * float(supply), SETTLED_NS * 1e-9, CYCLES)

    for name, value in zip(("clk0_clk90", "clk90_clk180", "clk180_clk270", "clk270_clk0"),
                           spacings.mean(axis=0)):
        print("spacing_%s_deg = %.4f" % (name, value))
    print("quad_error_deg = %.4f" % quadrature_error(spacings))


if __name__ == "__main__":
    main()
