# ==============================================================================
# loopdeck.py  Whole-loop decks, logic presets and the DCO operating point
# ==============================================================================

import math
import subprocess

from .dcosweep import (OPTIONS, OUTPUT_LOAD, STEP_PS, parse_sweep, parse_vring, port_list, start_state,
                       sweep_deck, switch_levels)
from .dcotable import CODE_TOP, code_for
from .model.figures import LOCK_WINDOW as RULE_WINDOW
from .model.logic import LOCK_CHANGES_FLOOR, LOCK_CHANGES_RESET
from .model.loop import TRACKING_RATIO
from .simulation import ROOT, SimulationError, in_parallel, run_ngspice

REFERENCE_HZ = 50e6
FRACTION_BITS = 14
RESET_RELEASE_NS = 1.0

# Pins of the d_cosim instance, most significant first
OUTPUT_PINS = (["lock", "loss"] + ["gear%d" % i for i in range(3, -1, -1)]
               + ["nsel1", "nsel0"] + ["band%d" % i for i in range(4, -1, -1)]
               + ["b%d" % i for i in range(4, -1, -1)] + ["u%d" % i for i in range(30, -1, -1)]
               + ["code%d" % i for i in range(9, -1, -1)])
LOW_PINS = 32


# ------------------------------------------------------------------------------
# DCO operating point in two sweep runs
# ------------------------------------------------------------------------------
SCAN_BANDS = (0, 6, 12, 18, 24, 31)
SCAN_CODE = 512
GAIN_CODES = (256, 768)


def nearest_band(scan, target):
    """Band whose frequency at the scan code is nearest the target.

    The bank adds capacitance in equal steps, so 1/f is close to linear in
    the band and is interpolated between the scanned bands. Band 0 is the
    fastest.
    """
    bands = sorted(scan)
    if len(bands) < 2:
        raise ValueError("need at least two scanned bands")
    periods = [1.0 / scan[band] for band in bands]
    if any(later <= earlier for earlier, later in zip(periods, periods[1:])):
        raise ValueError("scanned frequencies do not fall with the band")
    wanted = 1.0 / target
    best = None
    for band in range(bands[0], bands[-1] + 1):
        index = max(i for i, b in enumerate(bands) if b <= band)
        index = min(index, len(bands) - 2)
        low, high = bands[index], bands[index + 1]
        period = periods[index] + (periods[index + 1] - periods[index]) * (band - low) / (high - low)
        distance = abs(period - wanted)
        if best is None or distance < best[0]:
            best = (distance, band)
    return best[1]


def pick_setting(table, levels, bands, target):
    """(band, code, gain, vring) of the band that puts the target nearest mid-code."""
    best = None
    low, high = GAIN_CODES
    for band in bands:
        try:
            code, gain = code_for(target, low, table[(band, low)], high, table[(band, high)])
        except ValueError:
            continue
        share = (code - low) / (high - low)
        vring = levels[(band, low)] + share * (levels[(band, high)] - levels[(band, low)])
        distance = abs(code - CODE_TOP / 2)
        if best is None or distance < best[0]:
            best = (distance, (band, code, gain, vring))
    if best is None or not 128 <= best[1][1] <= 896:
        raise SimulationError("no band puts %.0f MHz between codes 128 and 896" % (target / 1e6))
    return best[1]


def find_operating_point(corner, library, target, folder, with_levels=False):
    """Band, code, gain in Hz/LSB and running vring for the target, from two rounds of sweeps."""
    return find_operating_points(corner, library, [target], folder, with_levels=with_levels)[target]


def find_operating_points(corner, library, targets, folder, short_stop_ns=None, with_levels=False):
    """For each target, band, code, gain, vring and the sweep table, from two rounds of sweeps.

    with_levels adds the mean vring of every setting of the second round.

    Each round runs its sweeps side by side: the scan as two band groups,
    then one process for each target's band and its neighbours at the gain
    codes. short_stop_ns, when given, ends the transients of the gain sweeps
    and of the faster scan group there in place of the sweep's default.
    """
    short_stop = {} if short_stop_ns is None else {"stop_ns": short_stop_ns}
    groups = [SCAN_BANDS[:len(SCAN_BANDS) // 2], SCAN_BANDS[len(SCAN_BANDS) // 2:]]
    stops = [short_stop, {}]
    logs = in_parallel([
        lambda index=index, group=group: run_ngspice(folder, "scan%d" % index,
                                                     sweep_deck(corner, library, [(b, SCAN_CODE) for b in group],
                                                                **stops[index]))
        for index, group in enumerate(groups)])
    frequency, scanned = {}, {}
    for group, log in zip(groups, logs):
        scan = [(band, SCAN_CODE) for band in group]
        frequency.update(parse_sweep(log, scan)[0])
        scanned.update(parse_vring(log, scan))
    scan = {b: frequency[(b, SCAN_CODE)] for b in SCAN_BANDS}

    # The second round starts vring at the level the scan found near the band,
    # because a start far from it leaves a tail in the DAC's gate lines.
    plans = []
    for index, target in enumerate(targets):
        band = nearest_band(scan, target)
        nearest = min(SCAN_BANDS, key=lambda b: abs(b - band))
        bands = [b for b in (band - 1, band, band + 1) if 0 <= b <= 31]
        settings = [(b, code) for b in bands for code in GAIN_CODES]
        plans.append((target, bands, settings, scanned[(nearest, SCAN_CODE)], "gain%d" % index))
    logs = in_parallel([
        lambda plan=plan: run_ngspice(folder, plan[4], sweep_deck(corner, library, plan[2], vring_guess=plan[3],
                                                                  **short_stop))
        for plan in plans])
    points = {}
    for (target, bands, settings, _, _), log in zip(plans, logs):
        table = parse_sweep(log, settings)[0]
        levels = parse_vring(log, settings)
        points[target] = pick_setting(table, levels, bands, target) + (table,)
        if with_levels:
            points[target] += (levels,)
    return points


# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------
def reset_levels(band, nsel, code):
    """Level of every output pin while the logic holds its presets, in OUTPUT_PINS order."""
    unary, binary = switch_levels(code)
    levels = {"lock": 0, "loss": 0}
    levels.update({"gear%d" % i: 0 for i in range(4)})
    levels.update({"nsel%d" % i: (nsel >> i) & 1 for i in range(2)})
    levels.update({"band%d" % i: (band >> i) & 1 for i in range(5)})
    levels.update({"b%d" % i: binary[i] for i in range(5)})
    levels.update({"u%d" % i: unary[i] for i in range(31)})
    levels.update({"code%d" % i: (code >> i) & 1 for i in range(10)})
    return [levels[pin] for pin in OUTPUT_PINS]


def invert_masks(levels):
    """The wrapper's INVERT_HIGH and INVERT_LOW words for the pins that are high at reset."""
    word = 0
    for bit in levels:
        word = (word << 1) | int(bit)
    return word >> LOW_PINS, word & ((1 << LOW_PINS) - 1)


def gains(acquisition, tracking, frequency, gain_hz):
    """Kp for acquisition, Kp and Ki for tracking, in units of 2^-14 LSB, from Kp K / f."""
    scale = 1 << FRACTION_BITS
    kp_acq = acquisition * frequency / gain_hz
    kp_track = tracking * frequency / gain_hz
    return (int(round(kp_acq * scale)), int(round(kp_track * scale)),
            max(1, int(round(kp_track * scale / TRACKING_RATIO))))


def compile_logic(folder, presets):
    """Compile the RTL and its d_cosim wrapper with this run's presets."""
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    folder.mkdir(parents=True, exist_ok=True)
    command = ["iverilog", "-g2012", "-o", str(folder / "logic.vvp"), "-s", "loop_logic"]
    command += ["-Ploop_logic.%s=%d" % (name, value) for name, value in presets.items()]
    command.append('-Ploop_logic.TRACE_FILE="logic_trace.txt"')
    command += [str(ROOT / "benches" / "cosim" / "loop_logic.sv")] + sources
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise SimulationError("iverilog failed: %s" % result.stderr.strip())
    return folder / "logic.vvp"


def logic_presets(band, nsel, integrator, kp_acq, kp_track, ki_track, dwell, lock_window, loss_run):
    """Parameters of the wrapper, with the bridge inversion for the reset levels.

    LOCK_CHANGES takes the register default's share of sign changes for the
    run's window, rounded up, so that a short window does not hold back a
    lock that the default rule would take, but no fewer than the register's
    floor of 5 (5 in 32). LOCK_RUN stays at its reset value, and the logic
    holds it within LOCK_WINDOW less LOCK_CHANGES.
    """
    code = min(CODE_TOP, int(math.floor(integrator / (1 << FRACTION_BITS))))
    high, low = invert_masks(reset_levels(band, nsel, code))
    lock_changes = max(LOCK_CHANGES_FLOOR, -(-lock_window * LOCK_CHANGES_RESET // RULE_WINDOW))
    return dict(BAND_PRESET=band, NSEL_PRESET=nsel, INTEGRATOR_PRESET=integrator, KP_ACQ=kp_acq,
                KP_TRACK=kp_track, KI_TRACK=ki_track, DWELL=dwell, LOCK_WINDOW=lock_window,
                LOCK_CHANGES=lock_changes, LOSS_RUN=loss_run, INVERT_HIGH=high, INVERT_LOW=low)


def logic_lines(vdd, logic_path, presets):
    """The d_cosim instance and its bridges.

    d_cosim drives nothing before its first event, so its outputs read 0 in
    the operating point. Pins that are high at reset leave the wrapper
    inverted and pass an inverting bridge, so every line sits at its reset
    level from the operating point on.
    """
    inverted = reset_levels_from_masks(presets["INVERT_HIGH"], presets["INVERT_LOW"])
    plain = [pin for pin, flip in zip(OUTPUT_PINS, inverted) if not flip]
    flipped = [pin for pin, flip in zip(OUTPUT_PINS, inverted) if flip]
    lines = ["* logic: the RTL in Icarus",
             "* one threshold, because a band between two would pass X, which Icarus takes as an edge",
             ".model to_digital adc_bridge(in_low=%g in_high=%g rise_delay=1p fall_delay=1p)"
             % (0.5 * vdd, 0.5 * vdd),
             ".model to_analog dac_bridge(out_low=0 out_high=%g out_undef=%g t_rise=50p t_fall=50p)"
             % (vdd, vdd / 2),
             ".model to_analog_inverted dac_bridge(out_low=%g out_high=0 out_undef=%g t_rise=50p t_fall=50p)"
             % (vdd, vdd / 2),
             ".model logic d_cosim simulation=\"ivlng\" sim_args=[\"%s\"]" % logic_path,
             "vrst rst 0 pwl(0 0 %gn 0 %gn %g)" % (RESET_RELEASE_NS, RESET_RELEASE_NS + 0.1, vdd),
             "alogic_in [ready rst early ref_clk div_p] [ready_d rst_d early_d ref_clk_d div_d] to_digital",
             "alogic [ready_d rst_d early_d ref_clk_d div_d] [%s] logic" % " ".join(p + "_d" for p in OUTPUT_PINS)]
    for name, pins in (("to_analog", plain), ("to_analog_inverted", flipped)):
        if pins:
            lines.append("a%s [%s] [%s] %s" % (name, " ".join(p + "_d" for p in pins), " ".join(pins), name))
    return lines


def reset_levels_from_masks(high, low):
    word = (high << LOW_PINS) | low
    count = len(OUTPUT_PINS)
    return [(word >> (count - 1 - index)) & 1 for index in range(count)]


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def supply_and_reference(vdd, reference_delay_ns):
    half_period = 0.5e9 / REFERENCE_HZ
    return ["* supplies through 1 ohm into the decoupling",
            "vsup_a sup_a 0 %g" % vdd, "rsup_a sup_a vdda 1",
            "vsup_d sup_d 0 %g" % vdd, "rsup_d sup_d vddd 1",
            "",
            "* reference: 0 to vdd square wave, 1 ns edges, 50 ohm source",
            "vref ref_source 0 pulse(0 %g %gn 1n 1n %gn %gn)" % (vdd, reference_delay_ns,
                                                             half_period - 1, 2 * half_period),
            "rref ref_source ref_in 50"]


def transient_lines(stop_ns, after_event_ns, vdd, saves, written, step_ps=STEP_PS):
    """Run to stop_ns, or to after_event_ns past the lock flag or a loss."""
    lines = [".control", "save " + " ".join(saves)]
    if after_event_ns is None:
        lines.append("tran 10p %gn 0 %gp" % (stop_ns, step_ps))
    else:
        # A loss already makes the run's locked figure 0.
        lines += ["stop when v(lock) > %g" % (vdd / 2),
                  "stop when v(loss) > %g" % (vdd / 2),
                  "tran 10p %gn 0 %gp" % (stop_ns, step_ps),
                  "let now = time[length(time) - 1]",
                  "if now < %g" % ((stop_ns - 1) * 1e-9),
                  "  let finish = now + %g" % (after_event_ns * 1e-9),
                  "  delete all",
                  "  stop when time > $&finish",
                  "  resume",
                  "end"]
    lines += ["set numdgt=15",
              "wrdata waves.txt " + " ".join(written),
              ".endc", ".end"]
    return lines


LOOP_VECTORS = ["v(clk0)", "v(ref_clk)", "v(div_p)", "i(vsup_a)", "i(vsup_d)",
                "v(xpll.xdco.vring)", "v(xpll.xdco.vbp)", "v(vdda)"]
LOOP_WAVES = ("clk0", "ref_clk", "div_p", "supply_a", "supply_d", "vring", "vbp", "vdda")
SETTLING_WAVES = ("ref_clk", "div_p", "supply_d")


# The whole loop's operating point sits near the edge of ngspice's stepping:
# at slow one deck failed dynamic gmin, true gmin and source stepping and
# then ran the transient op for over ten minutes, and a raised gmin mended it
# but broke another deck. A 1 TOhm shunt on every node let all six decks
# tried converge. It draws about 1 pA a volt from the gate lines behind the
# 10 to 20 MOhm filters, which moved the loop's code for 800 MHz by 8 LSB at
# typical and 13 at slow; every deck of the bench carries it, so the DCO line
# the bench measures carries the same offset.
OPERATING_POINT_AID = ".options rshunt=1e12"


def loop_deck(corner, library, logic_path, presets, reference_delay_ns, vring, stop_ns, after_event_ns=None,
              options=OPTIONS, step_ps=STEP_PS):
    """The whole transistor loop with the RTL, the ring and vring starting in their running state."""
    vdd = corner.vdd
    bands, unary, binary = port_list()
    lines = ["* loop at %s" % corner.name,
             ".include %s" % corner.header,
             library,
             ".include %s" % (ROOT / "spice" / "dco.spice"),
             ".include %s" % (ROOT / "spice" / "pll.spice"),
             options,
             OPERATING_POINT_AID,
             ""]
    lines += supply_and_reference(vdd, reference_delay_ns)
    lines += ["",
              "xpll ref_in vdda vddd 0 vddd nsel1 nsel0 %s" % bands,
              "+ %s" % unary,
              "+ %s" % binary,
              "+ ref_clk early div_p div_n clk0 clk90 clk180 clk270 ready pll"]
    for clock in ("clk0", "clk90", "clk180", "clk270"):
        lines.append("cload_%s %s 0 %s" % (clock, clock, OUTPUT_LOAD))
    lines.append("")
    lines += logic_lines(vdd, logic_path, presets)
    lines.append(start_state("xpll.xdco", vring))
    lines += transient_lines(stop_ns, after_event_ns, vdd, LOOP_VECTORS[:3] + ["v(lock)", "v(loss)"]
                             + LOOP_VECTORS[3:], LOOP_VECTORS, step_ps)
    return "\n".join(lines) + "\n"


def oscillator_model(vdd, f_low, f_high, code_low, code_high, tau_ns):
    """Behavioural DCO and dividers for the settling run, fitted to the corner's sweep.

    The code is read from the 36 switch lines, the frequency follows the
    straight line through the two measured codes of the preset band with a
    first-order lag for vring, and the divider phase is its integral over N.
    """
    threshold = vdd / 2
    terms = ["32*(v(u%d)>%g)" % (i, threshold) for i in range(31)]
    terms += ["%d*(v(b%d)>%g)" % (1 << i, i, threshold) for i in range(5)]
    gain = (f_high - f_low) / (code_high - code_low)
    lines = ["* behavioural DCO and dividers: code from the lines, f = f(%d) + K (code - %d), lag %g ns"
             % (code_low, code_low, tau_ns),
             "bcode code 0 v = " + " + ".join(terms[:8]),
             "+ + " + " + ".join(terms[8:16]),
             "+ + " + " + ".join(terms[16:24]),
             "+ + " + " + ".join(terms[24:]),
             "* frequency in GHz",
             "bfrequency frequency 0 v = %.9e + %.9e*(v(code) - %d)" % (f_low * 1e-9, gain * 1e-9, code_low),
             "rlag frequency frequency_lag 1k",
             "clag frequency_lag 0 %gp" % tau_ns,
             "* divider ratio 2 (6 + nsel)",
             "bratio ratio 0 v = 2*(6 + 2*(v(nsel1)>%g) + (v(nsel0)>%g))" % (threshold, threshold),
             "* divider phase in cycles on 1 nF",
             "bphase 0 phase i = v(frequency_lag)/v(ratio)",
             "cphase phase 0 1n",
             "bdiv_p div_p_source 0 v = %g*0.5*(1 + tanh(40*sin(6.283185307*v(phase))))" % vdd,
             "bdiv_n div_n_source 0 v = %g*0.5*(1 - tanh(40*sin(6.283185307*v(phase))))" % vdd,
             "rdiv_p div_p_source div_p 200",
             "rdiv_n div_n_source div_n 200"]
    return lines


def settling_deck(corner, library, logic_path, presets, reference_delay_ns, model, stop_ns, after_event_ns):
    """Receiver and detector on transistors, the RTL, and the behavioural oscillator and dividers."""
    vdd = corner.vdd
    lines = ["* settling run at %s" % corner.name,
             ".include %s" % corner.header,
             library,
             OPTIONS,
             ""]
    lines += supply_and_reference(vdd, reference_delay_ns)
    lines += ["",
              "xref ref_in ref_clk vddd 0 refbuf",
              "xpd ref_clk div_p div_n early vddd 0 bbpd",
              "xdecap_d vddd 0 decap",
              "* wire loads as in the PLL level (estimates)",
              "cw_ref_clk ref_clk 0 15f",
              "cw_div_p div_p 0 8f",
              "cw_div_n div_n 0 8f",
              "cw_early early 0 15f",
              "* vdda is unused without the DCO",
              "rvdda vdda 0 1k",
              "* the oscillator model stands for a running DCO, so its bias is ready",
              "vready ready 0 %g" % vdd,
              ""]
    lines += model
    lines.append("")
    lines += logic_lines(vdd, logic_path, presets)
    lines.append(".ic v(phase)=0")
    lines += transient_lines(stop_ns, after_event_ns, vdd,
                             ["v(ref_clk)", "v(div_p)", "v(lock)", "v(loss)", "i(vsup_d)", "i(vsup_a)"],
                             ["v(ref_clk)", "v(div_p)", "i(vsup_d)"])
    return "\n".join(lines) + "\n"
