#!/usr/bin/env python3
# ==============================================================================
# startup.py  Zero-gain loop run: the DCO holds still from the start
# ==============================================================================

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np

from mikstrobeclock import jitter, waveform
from mikstrobeclock.dcosweep import DCO_CELLS
from mikstrobeclock.loopdeck import (FRACTION_BITS, LOOP_WAVES, compile_logic, find_operating_point,
                                     logic_presets, loop_deck)
from mikstrobeclock.loopfigures import window_frequencies
from mikstrobeclock.simulation import Corner, cell_library, run_ngspice

CELLS = ("refbuf", "bbpd", "div2", "div678", "dco_core", "dac", "bias", "outbuf", "decap")
TARGET_HZ = 800e6
NSEL = 2
STOP_NS = 1000.0
WINDOW_START_NS = 50.0
WINDOW_NS = 100.0
WINDOWS = 9

# At the loop's own tolerances the ring's simulated frequency wanders by about
# 0.15 LSB from one 100 ns window to the next, which is numerical. A quarter of
# the relative tolerance removes it on the DCO level at 1.8 times the CPU time.
TIGHT_OPTIONS = ".options klu method=trap xtrtol=7 reltol=5e-4 vntol=1e-4 abstol=1e-10"
TIGHT_STEP_PS = 25.0


def main():
    corner = Corner()
    vdd = corner.vdd
    folder = corner.folder / "startup"
    band, code, gain, vring, _ = find_operating_point(corner, cell_library(corner, DCO_CELLS), TARGET_HZ,
                                                      folder / "dco")

    # integer code, so the sigma-delta holds it without dither
    code = int(round(code))
    presets = logic_presets(band, NSEL, code << FRACTION_BITS, 0, 0, 0, 8, 64, 96)
    logic = compile_logic(folder, presets)
    deck = loop_deck(corner, cell_library(corner, CELLS), logic.name, presets, 10.0, vring, STOP_NS,
                     options=TIGHT_OPTIONS, step_ps=TIGHT_STEP_PS)
    run_ngspice(folder, "startup", deck)
    waves = waveform.read_wrdata(folder / "waves.txt", list(LOOP_WAVES))

    edges = jitter.zero_crossings(waves["clk0"].time, waves["clk0"].value, vdd / 2, "rising")
    frequency = window_frequencies(edges, WINDOW_START_NS * 1e-9, WINDOW_NS * 1e-9, WINDOWS)
    drift = (frequency - frequency[0]) / gain
    print("startup_band = %d" % band)
    print("startup_code = %d" % code)
    print("startup_gain_khz = %.3f" % (gain / 1e3))
    for index, value in enumerate(drift):
        print("window %d: %.3f MHz, %+.3f LSB" % (index, frequency[index] / 1e6, value), file=sys.stderr)
    print("startup_drift_lsb = %.4f" % (drift.max() - drift.min()))

    for name in ("vring", "vbp", "vdda"):
        trace = waves[name]
        means = []
        for index in range(WINDOWS):
            low = (WINDOW_START_NS + index * WINDOW_NS) * 1e-9
            inside = (trace.time >= low) & (trace.time < low + WINDOW_NS * 1e-9)
            span = trace.time[inside][-1] - trace.time[inside][0]
            means.append(np.trapezoid(trace.value[inside], trace.time[inside]) / span)
        print("startup_%s_drift_mv = %.4f" % (name, 1e3 * (max(means) - min(means))))


if __name__ == "__main__":
    main()
