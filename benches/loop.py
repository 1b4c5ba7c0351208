#!/usr/bin/env python3
# ==============================================================================
# loop.py  Closed-loop lock run on transistors at 800 MHz
# ==============================================================================

import argparse
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np

from mikstrobeclock import jitter, plots, waveform
from mikstrobeclock.dcosweep import DCO_CELLS, OPTIONS, OUTPUT_LOAD, STEP_PS, parse_sweep, ring_preset, sweep_deck
from mikstrobeclock.dcotable import code_for
from mikstrobeclock.logictrace import lock_outcome, read_trace
from mikstrobeclock.loopfigures import mean_power, phase_errors
from mikstrobeclock.simulation import Corner, SimulationError, cell_library, run_ngspice

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
CELLS = ("refbuf", "bbpd", "div2", "div678", "dco_core", "dac", "bias", "outbuf", "decap")
TARGET_HZ = 800e6
REFERENCE_HZ = 50e6
NSEL = 2                      # divide by 8 after div2
PHASE_ERROR_NS = 0.5          # reference edge after the divider edge
ACQUISITION_GAIN = 0.01       # Kp K / f
TRACKING_GAIN = 2.4e-5        # Kp K / f
DWELL = 16
FRACTION_BITS = 14
MEASURE_CYCLES = 32
RUN_CYCLES = 340              # longest run; it stops 33 cycles after the lock flag or a loss
RESET_RELEASE_NS = 1.0
RING_PRESET_V = 1.0


# ------------------------------------------------------------------------------
# DCO measurement at this corner
# ------------------------------------------------------------------------------
def measure(corner, library, settings, name):
    deck = sweep_deck(corner, library, settings)
    log = run_ngspice(corner.folder / "dco", name, deck)
    return parse_sweep(log, settings)[0]


def find_operating_point(corner, library):
    """Band nearest 800 MHz at mid-code, then the code and gain from codes 256 and 768."""
    low, high = 0, 31
    while low < high:
        middle = (low + high) // 2
        if measure(corner, library, [(middle, 512)], "band%d" % middle)[(middle, 512)] > TARGET_HZ:
            low = middle + 1
        else:
            high = middle
    band = low
    for _ in range(3):
        table = measure(corner, library, [(band, 256), (band, 768)], "gain%d" % band)
        try:
            code, gain = code_for(TARGET_HZ, 256, table[(band, 256)], 768, table[(band, 768)])
        except ValueError:
            code = None
            gain = (table[(band, 768)] - table[(band, 256)]) / 512
        if code is not None and 128 <= code <= 896:
            return band, code, gain
        # band 0 is the fastest
        band += 1 if table[(band, 256)] > TARGET_HZ else -1
        if not 0 <= band <= 31:
            break
    raise SimulationError("no band puts %.0f MHz between codes 128 and 896" % (TARGET_HZ / 1e6))


# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------
OUTPUT_PINS = (["lock", "loss"] + ["gear%d" % i for i in range(3, -1, -1)]
               + ["nsel1", "nsel0"] + ["band%d" % i for i in range(4, -1, -1)]
               + ["b%d" % i for i in range(4, -1, -1)] + ["u%d" % i for i in range(30, -1, -1)]
               + ["code%d" % i for i in range(9, -1, -1)])


def compile_logic(folder, presets):
    """Compile the RTL and its d_cosim wrapper with this run's presets."""
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    command = ["iverilog", "-g2012", "-o", str(folder / "logic.vvp"), "-s", "loop_logic"]
    command += ["-Ploop_logic.%s=%d" % (name, value) for name, value in presets.items()]
    command.append('-Ploop_logic.TRACE_FILE="logic_trace.txt"')
    command += [str(ROOT / "benches" / "cosim" / "loop_logic.sv")] + sources
    folder.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise SimulationError("iverilog failed: %s" % result.stderr.strip())
    return folder / "logic.vvp"


def gains(frequency, gain_hz):
    """Gains in units of 2^-14 LSB from Kp K / f."""
    scale = 1 << FRACTION_BITS
    kp_acq = ACQUISITION_GAIN * frequency / gain_hz
    kp_track = TRACKING_GAIN * frequency / gain_hz
    return (int(round(kp_acq * scale)), int(round(kp_track * scale)),
            max(1, int(round(kp_track * scale / 128))))


# ------------------------------------------------------------------------------
# Loop deck
# ------------------------------------------------------------------------------
def loop_deck(corner, library, reference_delay_ns, stop_ns, logic_path, reset_release_ns, after_lock_ns=None):
    vdd = corner.vdd
    bands = " ".join("band%d" % i for i in range(4, -1, -1))
    unary = " ".join("u%d" % i for i in range(30, -1, -1))
    binary = " ".join("b%d" % i for i in range(4, -1, -1))
    half_period = 0.5e9 / REFERENCE_HZ
    lines = ["* loop at %s" % corner.name,
             ".include %s" % corner.header,
             library,
             ".include %s" % (ROOT / "spice" / "dco.spice"),
             ".include %s" % (ROOT / "spice" / "pll.spice"),
             OPTIONS,
             "",
             "* supplies through 1 ohm into the decoupling",
             "vsup_a sup_a 0 %g" % vdd, "rsup_a sup_a vdda 1",
             "vsup_d sup_d 0 %g" % vdd, "rsup_d sup_d vddd 1",
             "",
             "* reference: 0 to vdd square wave, 1 ns edges, 50 ohm source",
             "vref ref_source 0 pulse(0 %g %gn 1n 1n %gn %gn)" % (vdd, reference_delay_ns,
                                                              half_period - 1, 2 * half_period),
             "rref ref_source ref_in 50",
             "",
             "xpll ref_in vdda vddd 0 vddd nsel1 nsel0 %s" % bands,
             "+ %s" % unary,
             "+ %s" % binary,
             "+ ref_clk early div_p div_n clk0 clk90 clk180 clk270 pll"]
    for clock in ("clk0", "clk90", "clk180", "clk270"):
        lines.append("cload_%s %s 0 %s" % (clock, clock, OUTPUT_LOAD))
    lines.append("")
    pins = " ".join(OUTPUT_PINS)
    lines += ["* logic: the RTL in Icarus",
              "* one threshold, because a band between two would pass X, which Icarus takes as an edge",
              ".model to_digital adc_bridge(in_low=%g in_high=%g rise_delay=1p fall_delay=1p)"
              % (0.5 * vdd, 0.5 * vdd),
              ".model to_analog dac_bridge(out_low=0 out_high=%g out_undef=%g t_rise=50p t_fall=50p)"
              % (vdd, vdd / 2),
              ".model logic d_cosim simulation=\"ivlng\" sim_args=[\"%s\"]" % logic_path,
              "vrst rst 0 pwl(0 0 %gn 0 %gn %g)" % (reset_release_ns, reset_release_ns + 0.1, vdd),
              "alogic_in [rst early ref_clk] [rst_d early_d ref_clk_d] to_digital",
              "alogic [rst_d early_d ref_clk_d] [%s] logic" % " ".join(p + "_d" for p in OUTPUT_PINS),
              "alogic_out [%s] [%s] to_analog" % (" ".join(p + "_d" for p in OUTPUT_PINS), pins)]
    preset = ring_preset(RING_PRESET_V)
    lines.append(".ic " + " ".join("v(xpll.xdco.%s)=%.4f" % (n, v) for n, v in preset.items()))
    lines += [".control",
              "save v(clk0) v(ref_clk) v(div_p) v(lock) v(loss) i(vsup_a) i(vsup_d)"]
    if after_lock_ns is None:
        lines.append("tran 10p %gn 0 %gp" % (stop_ns, STEP_PS))
    else:
        # Stop a fixed time after the lock flag or a loss event, or at stop_ns.
        # A loss already makes the run's locked figure 0.
        lines += ["stop when v(lock) > %g" % (vdd / 2),
                  "stop when v(loss) > %g" % (vdd / 2),
                  "tran 10p %gn 0 %gp" % (stop_ns, STEP_PS),
                  "let now = time[length(time) - 1]",
                  "if now < %g" % ((stop_ns - 1) * 1e-9),
                  "  let finish = now + %g" % (after_lock_ns * 1e-9),
                  "  delete all",
                  "  stop when time > $&finish",
                  "  resume",
                  "end"]
    lines += ["set numdgt=15",
              "wrdata waves.txt v(clk0) v(ref_clk) v(div_p) i(vsup_a) i(vsup_d)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Waveform analysis
# ------------------------------------------------------------------------------
def read_waves(path):
    return waveform.read_wrdata(path, ["clk0", "ref_clk", "div_p", "supply_a", "supply_d"])


def rising(waves, name, level):
    trace = waves[name]
    return jitter.zero_crossings(trace.time, trace.value, level, "rising")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--behavioural", default="",
                        help="comma-separated cells to replace by their behavioural models")
    args = parser.parse_args()
    behavioural = {name for name in args.behavioural.split(",") if name}
    unknown = behavioural - set(CELLS)
    if unknown:
        raise SystemExit("unknown cells: %s" % ", ".join(sorted(unknown)))

    corner = Corner()
    vdd = corner.vdd
    period_ns = 1e9 / REFERENCE_HZ

    # DCO at this corner
    band, code, gain = find_operating_point(corner, cell_library(corner, DCO_CELLS, behavioural))
    kp_acq, kp_track, ki_track = gains(TARGET_HZ, gain)
    integrator = int(round(code * (1 << FRACTION_BITS)))
    presets = dict(BAND_PRESET=band, NSEL_PRESET=NSEL, INTEGRATOR_PRESET=integrator, KP_ACQ=kp_acq,
                   KP_TRACK=kp_track, KI_TRACK=ki_track, DWELL=DWELL, LOCK_WINDOW=64, LOSS_RUN=96)
    library = cell_library(corner, CELLS, behavioural)

    # open loop: the same deck with zero gains shows where the divider edges fall
    folder = corner.folder / "loop"
    first_delay = 10.0
    still = dict(presets, KP_ACQ=0, KP_TRACK=0, KI_TRACK=0)
    logic = compile_logic(folder / "open", still)
    deck = loop_deck(corner, library, first_delay, 6 * period_ns, logic.name, RESET_RELEASE_NS)
    run_ngspice(folder / "open", "open", deck)
    waves = read_waves(folder / "open" / "waves.txt")
    reference = rising(waves, "ref_clk", vdd / 2)
    divider = rising(waves, "div_p", vdd / 2)
    if len(reference) < 3:
        raise SimulationError("open-loop run gave %d reference edges" % len(reference))
    error = phase_errors(reference[1:2], divider)[0]
    delay = first_delay + (PHASE_ERROR_NS * 1e-9 - error) * 1e9
    delay = 2.0 + (delay - 2.0) % period_ns

    # closed loop
    logic = compile_logic(folder / "closed", presets)
    stop = delay + RUN_CYCLES * period_ns
    deck = loop_deck(corner, library, delay, stop, logic.name, RESET_RELEASE_NS,
                     after_lock_ns=(MEASURE_CYCLES + 1) * period_ns)
    run_ngspice(folder / "closed", "closed", deck)
    trace = read_trace(folder / "closed" / "logic_trace.txt")
    waves = read_waves(folder / "closed" / "waves.txt")
    reference = rising(waves, "ref_clk", vdd / 2)
    divider = rising(waves, "div_p", vdd / 2)
    errors = phase_errors(reference, divider)

    rise, held = lock_outcome(trace, MEASURE_CYCLES)
    released = int(np.argmax(trace["rst_n"] > 0.5))
    print("dco_band = %d" % band)
    print("dco_code = %.2f" % code)
    print("dco_gain_khz = %.3f" % (gain / 1e3))
    print("start_phase_error_ps = %.1f" % (errors[1] * 1e12))
    print("locked = %d" % (1 if held else 0))
    print("lock_cycle = %d" % (-1 if rise is None else rise))
    print("loss_seen = %d" % (1 if (trace["loss"][released:] > 0.5).any() else 0))
    print("final_code = %.3f" % trace["integrator"][-1])

    # window: the 32 cycles after the lock flag, or the run's last 32 cycles
    if held:
        start = (trace["time_ns"][released + rise] - 1.0) * 1e-9
    else:
        start = (trace["time_ns"][-1] - 1.0) * 1e-9 - MEASURE_CYCLES * period_ns * 1e-9
        print("no lock, so power is taken over the run's last %d cycles" % MEASURE_CYCLES, file=sys.stderr)
    stop_window = start + MEASURE_CYCLES * period_ns * 1e-9
    edges = rising(waves, "clk0", vdd / 2)
    edges = edges[(edges >= start) & (edges <= stop_window)]
    print("power_mw = %.3f" % (mean_power(waves, start, stop_window, vdd) * 1e3))
    print("clock_mhz = %.3f" % (jitter.frequency(edges) / 1e6))
    if held:
        print("period_jitter_pp_ps = %.3f" % (jitter.period_jitter_pp(edges) * 1e12))

    # lock transient plot
    cycles = np.arange(len(trace["time_ns"])) - released
    shifts = cycles[1:][np.diff(trace["gear"]) != 0]
    plots.plot_lock_transient(corner.folder / "lock_transient.png", cycles, trace["code"], unit="cycles",
                              integrator=trace["integrator"], decisions=trace["early"],
                              phase_error=np.interp(trace["time_ns"] * 1e-9, reference, errors),
                              gear_shifts=shifts, lock_time=None if rise is None else rise,
                              title="Lock transient, %s corner, %s" % (
                                  corner.name, "behavioural " + ", ".join(sorted(behavioural))
                                  if behavioural else "transistors"))


if __name__ == "__main__":
    main()
