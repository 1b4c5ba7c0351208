#!/usr/bin/env python3
# ==============================================================================
# dco.py  DCO range, band overlap and divider clock bench
# ==============================================================================

import csv
import sys
import pathlib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from mikstrobeclock.dcosweep import BANDS, CODE_TOP, DCO_CELLS, parse_read_ends, parse_sweep, sweep_deck
from mikstrobeclock.dcotable import range_figures
from mikstrobeclock.plots import plot_tuning
from mikstrobeclock.simulation import Corner, cell_library, cpu_seconds, run_label, run_ngspice
from mikstrobeclock.supply import measure, setting_for

EDGES = [(0, 0), (0, CODE_TOP), (BANDS - 1, 0), (BANDS - 1, CODE_TOP)]
SUPPLY_TARGET_HZ = 800e6


def main():
    corner = Corner()
    library = cell_library(corner, DCO_CELLS)
    settings = [(band, code) for band in range(BANDS) for code in (0, CODE_TOP)]
    deck = sweep_deck(corner, library, settings, duty_settings=EDGES, early_stop=True)
    log = run_ngspice(corner.folder, "dco", deck)
    frequency, duty, swing = parse_sweep(log, settings, EDGES)
    ends, reruns = parse_read_ends(log, settings)
    print("the %d sweep transients ended after %.1f ns in all, and %d settings ran again to the full stop (%s)"
          % (len(settings), sum(ends.values()) * 1e9, len(reruns),
             ", ".join("band %d code %d" % setting for setting in reruns) or "none"), file=sys.stderr)

    # table for the datasheet plot
    with open(corner.folder / "dco_table.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "code", "f_mhz"])
        for (band, code), value in sorted(frequency.items()):
            writer.writerow([band, code, "%.3f" % (value / 1e6)])

    plot_tuning(corner.folder / "dco_tuning.png", frequency,
                title="DCO tuning, %s corner, schematic" % corner.name, run=run_label("benches/dco.py", corner))

    f_low, f_high, overlap = range_figures(frequency, BANDS)
    print("f_low_mhz = %.2f" % (f_low / 1e6))
    print("f_high_mhz = %.2f" % (f_high / 1e6))
    print("overlap_min_pct = %.2f" % overlap)
    for setting in EDGES:
        print("divclk_duty_pct = %.2f" % duty[setting])
        print("divclk_swing_pct = %.2f" % swing[setting])

    # supply sensitivity at the 800 MHz setting
    band, code = setting_for(frequency, SUPPLY_TARGET_HZ)
    started = cpu_seconds()
    supply = measure(corner, library, band, code, corner.folder)
    print("the supply runs took %.1f s of CPU" % (cpu_seconds() - started), file=sys.stderr)
    print("supply_band = %d" % band)
    print("supply_code = %d" % code)
    print("supply_frequency_mhz = %.3f" % (supply.frequency_hz / 1e6))
    print("supply_fast_ppm_per_mv = %.2f" % supply.fast_ppm_per_mv)
    print("supply_settled_ppm_per_mv = %.2f" % supply.settled_ppm_per_mv)
    print("vddd_delay_ps_per_mv = %.4f" % supply.vddd_delay_ps_per_mv)


if __name__ == "__main__":
    main()
