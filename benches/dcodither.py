#!/usr/bin/env python3
# ==============================================================================
# dcodither.py  DCO period jitter while the DAC dithers a carry
# ==============================================================================

import sys
import pathlib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from mikstrobeclock.dcosweep import DCO_CELLS, VRING_GUESS, band_levels, dco_level, switch_levels
from mikstrobeclock.jitter import frequency, period_jitter_pp, zero_crossings
from mikstrobeclock.simulation import Corner, SimulationError, cell_library, run_ngspice, ROOT
from mikstrobeclock.waveform import read_wrdata

BAND = 4
CODES = (511, 512)
TOGGLE_NS = 20.0
SETTLE_NS = 60.0
STATIC_NS = 100.0
DITHER_NS = 200.0
STEP_PS = 5.0

# 250 points a cycle at 800 MHz and tight tolerances, so that the numerical
# period jitter sits well under the 1 ps limit. The static window before the
# dither starts shows that floor.
OPTIONS = ".options method=trap xtrtol=7 reltol=1e-4 vntol=1e-6 abstol=1e-12"


def driver(name, node, level_low, level_high, vdd, start_ns):
    """A kit inverter pair driven by a 100 ps pulse, then 1 kOhm into the line."""
    if level_low == level_high:
        return ["v%s %s_source 0 %g" % (name, node, vdd if level_low else 0.0),
                "r%s %s_source %s 1k" % (name, node, node)]
    first = vdd if level_low else 0.0
    second = vdd if level_high else 0.0
    # the pulse feeds two inverters in series, so the line follows the pulse
    return ["v%s %s_pulse 0 pulse(%g %g %gn 100p 100p %gn %gn)"
            % (name, node, first, second, start_ns, TOGGLE_NS - 0.1, 2 * TOGGLE_NS),
            "x%s_p1 %s_mid %s_pulse vdd_drive vdd_drive sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6"
            % (name, node, node),
            "x%s_n1 %s_mid %s_pulse 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6"
            % (name, node, node),
            "x%s_p2 %s_source %s_mid vdd_drive vdd_drive sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6"
            % (name, node, node),
            "x%s_n2 %s_source %s_mid 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6"
            % (name, node, node),
            "r%s %s_source %s 1k" % (name, node, node)]


def dither_deck(corner, library):
    vdd = corner.vdd
    start_ns = SETTLE_NS + STATIC_NS
    stop_ns = start_ns + DITHER_NS
    low_unary, low_binary = switch_levels(CODES[0])
    high_unary, high_binary = switch_levels(CODES[1])
    lines = ["* DCO dithering %d/%d at %s" % (CODES[0], CODES[1], corner.name),
             ".include %s" % corner.header,
             library,
             ".include %s" % (ROOT / "spice" / "dco.spice"),
             OPTIONS,
             "vdda vdda 0 %g" % vdd,
             "vddd vddd 0 %g" % vdd,
             "vdrive vdd_drive 0 %g" % vdd,
             "ven en 0 %g" % vdd]
    for bit, value in enumerate(band_levels(BAND)):
        lines.append("vband%d band%d 0 %g" % (bit, bit, vdd if value else 0.0))
    for index in range(31):
        lines += driver("u%d" % index, "u%d" % index, low_unary[index], high_unary[index], vdd, start_ns)
    for bit in range(5):
        lines += driver("b%d" % bit, "b%d" % bit, low_binary[bit], high_binary[bit], vdd, start_ns)
    lines += dco_level(VRING_GUESS)
    control = [".control",
               "save v(clk0)",
               "tran 10p %gn 0 %gp" % (stop_ns, STEP_PS),
               "wrdata clk0.txt v(clk0)",
               ".endc",
               ".end"]
    return "\n".join(lines + control) + "\n", start_ns, stop_ns


def main():
    corner = Corner()
    library = cell_library(corner, DCO_CELLS)
    deck, start_ns, stop_ns = dither_deck(corner, library)
    run_ngspice(corner.folder, "dcodither", deck)
    trace = read_wrdata(corner.folder / "clk0.txt", names=["clk0"])["clk0"]
    edges = zero_crossings(trace.time, trace.value, corner.vdd / 2, "rising")

    # windows: static code, then dithering, each from the first whole period
    static = edges[(edges >= SETTLE_NS * 1e-9) & (edges < start_ns * 1e-9)]
    dither = edges[(edges >= (start_ns + 2) * 1e-9) & (edges < stop_ns * 1e-9)]
    if static.size < 20 or dither.size < 100:
        raise SimulationError("clk0 has too few edges: %d static, %d dithering" % (static.size, dither.size))
    print("dither_f_mhz = %.2f" % (frequency(dither) / 1e6))
    print("static_jitter_pp_ps = %.3f" % (period_jitter_pp(static) * 1e12))
    print("dither_jitter_pp_ps = %.3f" % (period_jitter_pp(dither) * 1e12))


if __name__ == "__main__":
    main()
