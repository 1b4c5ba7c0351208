#!/usr/bin/env python3
# ==============================================================================
# coldstart.py  Bias and DAC from a supply ramp, with the ring's load
# ==============================================================================

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mikstrobeclock import coldstart, waveform
from mikstrobeclock.dcosweep import OUTPUT_LOAD, band_levels, start_state, switch_levels
from mikstrobeclock.simulation import Corner, SimulationError, cell_library, run_ngspice

RING_CELLS = ("dco_core", "outbuf", "div2")
CURRENT_CELLS = ("bias", "dac")

# ------------------------------------------------------------------------------
# Ring load run
# ------------------------------------------------------------------------------
RING_BAND = 16
RING_HEADROOMS = (0.70, 0.60, 0.50, 0.40)
RING_SETTLE_NS = 30.0
RING_WINDOW_NS = 20.0
RING_OPTIONS = ".options klu method=trap xtrtol=7 reltol=1e-3 vntol=1e-5 abstol=1e-11"
RING_STEP_PS = 25.0

# ------------------------------------------------------------------------------
# Cold-start run
# ------------------------------------------------------------------------------
CODE = 512
RAMP_US = 1.0
OFF_US = 1200.0
ON_US = 1250.0
STOP_US = 1650.0
FINAL_US = 15.0
STEP_US = 1.0
LEVEL_V = 0.65

# The gain windows start after the settle and the band search (seven windows
# of 272 cycles) and last two windows of 2064 cycles, counted from bias-ready.
CYCLE_US = 0.02
GAIN_START_CYCLES = 512 + 7 * 272
GAIN_CYCLES = 2 * 2064

# SETTLE reset value at 50 MHz, and the error that it must leave
SETTLE_US = 512 * 0.02
SETTLE_LSB = 0.25

# At ngspice's default reltol of 1e-3 a node is only resolved to about a
# millivolt, and the filter capacitors hold that error for their time
# constants of 0.4 to 1.4 ms, so the DAC current wanders by several LSB.
# Runs at 1e-5 and 1e-6 agree within 0.003 LSB. --default-tolerance runs at
# ngspice's defaults, to show that wander.
OPTIONS = ".options method=trap reltol=1e-5 vntol=1e-9 abstol=1e-13"
DEFAULT_OPTIONS = ".options method=trap"

LINES = ("vbp", "vpg", "bias_release", "vbb", "vbase", "vgs", "vspan", "nd", "dac_release", "ready",
         "vring", "dump")
CURRENTS = ("ring", "base", "replica")


def ring_level(dco_text):
    """The DCO level without bias and DAC, with vring as a port."""
    lines = dco_text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.lower().startswith(".subckt dco "))
    header = [lines[start]]
    body = start + 1
    while lines[body].startswith("+"):
        header.append(lines[body])
        body += 1
    ports = " ".join(" ".join(line.lstrip("+").split()) for line in header).split()[2:]
    inner = []
    skipping = False
    for line in lines[body:]:
        words = line.split()
        if words and words[0].lower() == ".ends":
            break
        if words and words[0].lower() in ("xbias", "xdac"):
            skipping = True
            continue
        if skipping and line.startswith("+"):
            continue
        skipping = False
        inner.append(line)
    kept = ["vring", "vddd", "vss"] + [port for port in ports if port.startswith("band")]
    kept += ["clk0", "clk90", "clk180", "clk270", "divclk"]
    missing = [port for port in kept if port not in ports and port != "vring"]
    if missing:
        raise SimulationError("the DCO level has no port %s" % ", ".join(missing))
    return "\n".join([".subckt ring_level " + " ".join(kept)] + inner + [".ends ring_level"])


def ring_deck(corner, library):
    vdd = corner.vdd
    levels = [vdd - headroom for headroom in RING_HEADROOMS]
    points = []
    for index, level in enumerate(levels):
        begin = index * (RING_SETTLE_NS + RING_WINDOW_NS)
        if index:
            points.append("%gn %.4f" % (begin + 0.5, level))
        points.append("%gn %.4f" % (begin + RING_SETTLE_NS + RING_WINDOW_NS, level))
    bands = " ".join("band%d" % bit for bit in range(4, -1, -1))
    lines = ["* ring load at %s" % corner.name,
             ".include %s" % corner.header,
             library,
             ring_level((ROOT / "spice" / "dco.spice").read_text()),
             RING_OPTIONS,
             "vddd vddd 0 %g" % vdd,
             "vsource vring 0 pwl(0 %.4f %s)" % (levels[0], " ".join(points))]
    for bit, level in enumerate(band_levels(RING_BAND)):
        lines.append("vband%d band%d 0 %g" % (bit, bit, vdd * level))
    lines += ["xring vring vddd 0 %s clk0 clk90 clk180 clk270 divclk ring_level" % bands,
              "xdiv2 divclk div2_p div2_n vddd 0 div2",
              "* divider clock load: div678's clock input stands as 10 fF",
              "cw_div2_p div2_p 0 10f"]
    for clock in ("clk0", "clk90", "clk180", "clk270"):
        lines.append("cload_%s %s 0 %s" % (clock, clock, OUTPUT_LOAD))
    lines.append(start_state("xring", levels[0]).replace("v(xring.vring)", "v(vring)"))
    stop = len(levels) * (RING_SETTLE_NS + RING_WINDOW_NS) + 1.0
    lines += [".control",
              "save i(vsource) v(clk0)",
              "tran 10p %gn 0 %gp" % (stop, RING_STEP_PS),
              "set numdgt=12",
              "wrdata ring_load.txt i(vsource) v(clk0)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", levels


def measure_ring(corner, folder):
    deck, levels = ring_deck(corner, cell_library(corner, RING_CELLS))
    run_ngspice(folder, "ring_load", deck)
    waves = waveform.read_wrdata(folder / "ring_load.txt", ["source", "clk0"])
    source = waves["source"]
    currents = []
    for index, level in enumerate(levels):
        begin = (index * (RING_SETTLE_NS + RING_WINDOW_NS) + RING_SETTLE_NS) * 1e-9
        end = begin + RING_WINDOW_NS * 1e-9
        edges = coldstart.crossing(waves["clk0"], corner.vdd / 2, "rising", begin, "clk0")
        if edges is None or edges > end:
            raise SimulationError("the ring does not run at vring %.3f V" % level)
        # the source's current is negative when it feeds the ring
        currents.append(-coldstart.window_mean(source, begin, end, "ring current"))
    v0, ohms, misfit = coldstart.ring_load(levels, currents)
    for level, current in zip(levels, currents):
        print("ring at %.3f V: %.1f uA" % (level, current * 1e6), file=sys.stderr)
    return v0, ohms, misfit


def code_sources(code, vdd):
    unary, binary = switch_levels(code)
    lines = ["vu%d unary%d 0 %g" % (index, index, vdd * level) for index, level in enumerate(unary)]
    lines += ["vb%d binary%d 0 %g" % (bit, bit, vdd * level) for bit, level in enumerate(binary)]
    return lines


def cold_start_deck(corner, library, v0, ohms, options):
    vdd = corner.vdd
    unary = " ".join("unary%d" % index for index in range(30, -1, -1))
    binary = " ".join("binary%d" % bit for bit in range(4, -1, -1))
    switches = ["@m.xdac.xmwu%d.msky130_fd_pr__pfet_01v8_lvt[id]" % index for index in range(31)]
    switches += ["@m.xdac.xmwb%d.msky130_fd_pr__pfet_01v8_lvt[id]" % bit for bit in range(5)]
    vectors = ["i(vmeas_ring)", "@m.xdac.xmbase.msky130_fd_pr__pfet_01v8_lvt[id]",
               "@m.xdac.xmr.msky130_fd_pr__pfet_01v8_lvt[id]",
               "v(vbp)", "v(xbias.vpg)", "v(xbias.release)", "v(xdac.vbb)", "v(xdac.vbase)", "v(xdac.vgs)",
               "v(xdac.vspan)", "v(xdac.nd)", "v(xdac.release)", "v(ready)", "v(vring)", "v(xdac.dump)"]
    lines = ["* cold start of bias and DAC at %s" % corner.name,
             ".include %s" % corner.header,
             library,
             options,
             "vsupply vdd 0 pwl(0 0 %gu %g)" % (RAMP_US, vdd),
             "vground vss 0 0",
             "* en follows the supply, and falls from %g to %g us" % (OFF_US, ON_US),
             "venable enable_source 0 pwl(0 0 %gu %g %gu %g %gu 0 %gu 0 %gu %g)"
             % (RAMP_US, vdd, OFF_US, vdd, OFF_US + 0.05, ON_US, ON_US + 0.05, vdd),
             "renable enable_source en 1k",
             "xbias en vbp vdd vss bias"]
    lines += code_sources(CODE, vdd)
    lines += ["xdac %s %s vbp vring ready vdd vss dac" % (unary, binary),
              "* ring load: the ring's average current against vring, from the ring load run",
              "vmeas_ring vring ring_load 0",
              "rring_load ring_load ring_knee %.2f" % ohms,
              "vring_knee ring_knee vss %.5f" % v0,
              "* logic input: one synchroniser flop's gate",
              "cready ready vss 2f",
              ".control",
              "save " + " ".join(vectors + switches),
              "tran %gu %gu 0 %gu" % (STEP_US / 10, STOP_US, STEP_US),
              "let span = " + " + ".join(switches),
              "set numdgt=12",
              "wrdata cold_start.txt " + " ".join(vectors) + " span",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def lsb_amperes(corner, folder, library, v0, ohms, options):
    """One LSB at code CODE, from the static current at CODE and CODE + 32."""
    vdd = corner.vdd
    results = []
    for code in (CODE, CODE + 32):
        unary = " ".join("unary%d" % index for index in range(30, -1, -1))
        binary = " ".join("binary%d" % bit for bit in range(4, -1, -1))
        lines = ["* DAC step at %s" % corner.name, ".include %s" % corner.header, library, options,
                 "vsupply vdd 0 %g" % vdd, "vground vss 0 0", "renable vdd en 1k",
                 "xbias en vbp vdd vss bias"] + code_sources(code, vdd)
        lines += ["xdac %s %s vbp vring ready vdd vss dac" % (unary, binary),
                  "vmeas_ring vring ring_load 0",
                  "rring_load ring_load ring_knee %.2f" % ohms,
                  "vring_knee ring_knee vss %.5f" % v0,
                  ".control", "op", "print i(vmeas_ring)", ".endc", ".end"]
        run_ngspice(folder, "step_%d" % code, "\n".join(lines) + "\n")
        values = waveform.read_figures(folder / ("step_%d.log" % code), ["i(vmeas_ring)"])
        results.append(values["i(vmeas_ring)"])
    lsb = (results[1] - results[0]) / 32
    if not lsb > 0:
        raise SimulationError("the DAC current does not rise from code %d to %d" % (CODE, CODE + 32))
    return lsb


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--default-tolerance", action="store_true")
    args = parser.parse_args()
    options = DEFAULT_OPTIONS if args.default_tolerance else OPTIONS
    corner = Corner()
    vdd = corner.vdd
    folder = corner.folder / "coldstart"
    v0, ohms, misfit = measure_ring(corner, folder / "ring")
    print("coldstart_ring_knee_v = %.4f" % v0)
    print("coldstart_ring_ohm = %.1f" % ohms)
    print("coldstart_ring_misfit_ua = %.2f" % (misfit * 1e6))

    library = cell_library(corner, CURRENT_CELLS)
    lsb = lsb_amperes(corner, folder / "step", library, v0, ohms, options)
    print("coldstart_lsb_ua = %.4f" % (lsb * 1e6))

    run_ngspice(folder, "cold_start", cold_start_deck(corner, library, v0, ohms, options))
    names = ("ring", "base", "replica") + LINES + ("span",)
    waves = waveform.read_wrdata(folder / "cold_start.txt", names)
    microsecond = 1e-6

    # releases and ready
    bias_release = coldstart.crossing(waves["bias_release"], LEVEL_V, "rising", None, "bias release")
    dac_release = coldstart.crossing(waves["dac_release"], LEVEL_V, "rising", None, "DAC release")
    ready = coldstart.crossing(waves["ready"], vdd / 2, "rising", None, "ready")
    lost = coldstart.crossing(waves["ready"], vdd / 2, "falling", OFF_US * microsecond, "ready")
    again = coldstart.crossing(waves["ready"], vdd / 2, "rising", ON_US * microsecond, "ready")
    events = {"bias_release": bias_release, "dac_release": dac_release, "ready": ready,
              "ready_lost": lost, "ready_again": again}
    missing = [name for name, value in events.items() if value is None]
    if missing:
        raise SimulationError("no %s in the cold-start run" % ", ".join(missing))
    print("coldstart_bias_release_us = %.2f" % (bias_release / microsecond))
    print("coldstart_dac_release_us = %.2f" % (dac_release / microsecond))
    print("coldstart_ready_us = %.2f" % (ready / microsecond))
    print("coldstart_ready_lost_us = %.3f" % ((lost / microsecond) - OFF_US))
    print("coldstart_ready_again_us = %.2f" % ((again / microsecond) - ON_US))

    # DAC current against its final value, for the cold start and the restart
    for label, begin, end in (("", ready, OFF_US), ("restart_", again, STOP_US)):
        final = ((end - FINAL_US) * microsecond, (end - 1.0) * microsecond)
        error = coldstart.settling_error(waves["ring"], final[0], final[1], lsb, "DAC current")
        settle = coldstart.settle_time(error, SETTLE_LSB, begin, final[1], "DAC current")
        if settle is None:
            print("the DAC current is not within %g LSB of its final value at the end" % SETTLE_LSB, file=sys.stderr)
        else:
            print("coldstart_%ssettle_after_ready_us = %.2f" % (label, settle / microsecond))
        after = begin + SETTLE_US * microsecond
        print("coldstart_%serror_after_settle_lsb = %.3f"
              % (label, coldstart.largest_error(error, after, final[1], "DAC current")))
        if not label:
            gain_start = ready + GAIN_START_CYCLES * CYCLE_US * microsecond
            gain_end = gain_start + GAIN_CYCLES * CYCLE_US * microsecond
            at_start = coldstart.value_at(error, gain_start)
            at_end = coldstart.value_at(error, gain_end)
            print("coldstart_gain_start_us = %.2f" % (gain_start / microsecond))
            print("coldstart_error_gain_start_lsb = %.3f" % at_start)
            print("coldstart_error_gain_end_lsb = %.3f" % at_end)
            print("coldstart_drift_gain_windows_lsb = %.3f" % (at_end - at_start))
            for name in CURRENTS[1:] + ("span",):
                part = coldstart.settling_error(waves[name], final[0], final[1], lsb, name)
                print("%s current at the gain start: %+.3f LSB" % (name, coldstart.value_at(part, gain_start)),
                      file=sys.stderr)
            for name in ("vbp", "vbase", "vspan"):
                line = coldstart.settling_error(waves[name], final[0], final[1], 1e-3, name)
                print("coldstart_%s_gain_start_mv = %.5f" % (name, coldstart.value_at(line, gain_start)))


if __name__ == "__main__":
    main()
