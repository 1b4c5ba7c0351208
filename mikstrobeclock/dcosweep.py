# ==============================================================================
# dcosweep.py  DCO band and code sweeps in one ngspice run
# ==============================================================================

import math
import re

from .simulation import ROOT, SimulationError

BANDS = 32
CODE_TOP = 1023
DCO_CELLS = ("bias", "dac", "dco_core", "outbuf", "div2")
OUTPUT_LOAD = "100f"
VRING_GUESS = 1.2

# Looser tolerances than the defaults, and trtol kept at 7 where XSPICE bridges
# would cut it to 1, halve the run time and leave about 0.5 ps of numerical
# period jitter at a 25 ps step. Device bypass would save more but adds about
# 2.5 ps, so it stays off. KLU cuts the whole loop's CPU time by 1.7 and moves
# no clock edge by more than 0.32 ps in 100 ns.
OPTIONS = ".options klu method=trap xtrtol=7 reltol=2e-3 vntol=1e-4 abstol=1e-10"
STEP_PS = 25.0

# Early stop of a sweep setting. The period bound grows by PERIOD_MARGIN for
# each band between a setting and the faster one it is bounded from, where a
# band step is 2 to 6 %, and READ_SLACK_NS (20 steps) is kept after the read.
PERIOD_MARGIN = 1.25
READ_SLACK_NS = 0.5


def switch_levels(code):
    """Levels of the DAC's switch lines for a code: unary30..unary0, binary4..binary0."""
    if not 0 <= code <= CODE_TOP or int(code) != code:
        raise ValueError("code %r outside 0..%d" % (code, CODE_TOP))
    high = code >> 5
    unary = [1 if high > index else 0 for index in range(31)]
    binary = [(code >> bit) & 1 for bit in range(5)]
    return unary, binary


def band_levels(band):
    if not 0 <= band < BANDS or int(band) != band:
        raise ValueError("band %r outside 0..%d" % (band, BANDS - 1))
    return [(band >> bit) & 1 for bit in range(5)]


def ring_preset(vring):
    """Node voltages of a travelling wave, so the ring runs from the first step."""
    return {"p%d" % k: vring * 0.5 * (1 + math.cos(math.radians(45 * k))) for k in range(8)}


def start_state(instance, vring):
    """The .ic line that holds vring and the ring of a dco instance at their running state."""
    preset = ring_preset(vring)
    preset["vring"] = vring
    return ".ic " + " ".join("v(%s.%s)=%.4f" % (instance, node, value) for node, value in preset.items())


def port_list():
    unary = " ".join("u%d" % i for i in range(30, -1, -1))
    binary = " ".join("b%d" % i for i in range(4, -1, -1))
    bands = " ".join("band%d" % i for i in range(4, -1, -1))
    return bands, unary, binary


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def dco_level(vring_guess):
    """The DCO level with div2 and the clock loads, vring and the ring starting at vring_guess."""
    bands, unary, binary = port_list()
    lines = ["xdco vdda vddd 0 en %s" % bands,
             "+ %s" % unary,
             "+ %s" % binary,
             "+ clk0 clk90 clk180 clk270 divclk ready dco",
             "xdiv2 divclk div2_p div2_n vddd 0 div2",
             "* divider clock load: div678's clock input stands as 10 fF",
             "cw_div2_p div2_p 0 10f"]
    for clock in ("clk0", "clk90", "clk180", "clk270"):
        lines.append("cload_%s %s 0 %s" % (clock, clock, OUTPUT_LOAD))
    lines.append(start_state("xdco", vring_guess))
    return lines


def read_neighbour(settings, index):
    """(earlier setting, band steps) whose period bounds the read of settings[index], or None.

    The slowest setting already run is taken. Band steps is 0 where it is
    known to be slower (a higher or equal band at a lower or equal code),
    else the bands between them, at least 1.
    """
    band, code = settings[index]
    earlier = settings[:index]
    if not earlier:
        return None
    neighbour = max(earlier, key=lambda setting: (setting[0], -setting[1]))
    if neighbour[0] >= band and neighbour[1] <= code:
        return neighbour, 0
    return neighbour, max(1, band - neighbour[0])


def period_bound(settings, index):
    """nutmeg expression of a bound on the period of settings[index] in s, or None for the first."""
    found = read_neighbour(settings, index)
    if found is None:
        return None
    (band, code), steps = found
    return "$period_%d_%d * %g" % (band, code, PERIOD_MARGIN ** steps)


def read_lines(tag, vdd, start_ns, stop_ns, step_ps, cycles, bound=None):
    """Transient and frequency read of one setting; stops early when a period bound is given.

    The early stop leaves READ_SLACK_NS after the last rise that the read
    uses, because ngspice shortens its last steps before the stop time. The
    rises are counted as meas counts them, between two time points at or
    after start_ns. A run that holds fewer than cycles + 2 of them before the
    slack is run again to stop_ns, so a short bound costs time and never a
    value. The vring mean vr_<tag> from start_ns to stop_ns is left out of an
    early stop, which ends before stop_ns.
    """
    threshold = vdd / 2
    full = "tran 10p %gn 0 %gp" % (stop_ns, step_ps)
    if bound is None:
        lines = [full]
    else:
        needed = cycles + 2
        lines = ["let stop_read = %ge-9 + %d * %s + %ge-12" % (start_ns, needed, bound,
                                                             1e3 * READ_SLACK_NS + 2 * step_ps),
                 "if stop_read > %ge-9" % stop_ns,
                 "  let stop_read = %ge-9" % stop_ns,
                 "end",
                 "set stop_read = $&stop_read",
                 "tran 10p $stop_read 0 %gp" % step_ps,
                 "let points = length(time)",
                 "let last = time[points - 1]",
                 "let high = v(clk0) gt %g" % threshold,
                 "let after = time ge %ge-9" % start_ns,
                 "let before = time lt (last - %ge-9)" % READ_SLACK_NS,
                 "let rises = (high[1, points - 1] gt high[0, points - 2]) * after[0, points - 2]"
                 " * before[1, points - 1]",
                 "let counted = mean(rises) * (points - 1)",
                 "if counted < %g" % (needed - 0.5),
                 "  if last < %ge-9" % (stop_ns - 0.001),
                 "    echo rerun_%s = 1" % tag,
                 "    destroy all",
                 "    " + full,
                 "  end",
                 "end"]

    # Counting starts at the second crossing after td: ngspice's meas can
    # misplace a crossing that falls between td and the next time point.
    lines += ["meas tran ta_%s when v(clk0)=%g rise=2 td=%gn" % (tag, threshold, start_ns),
              "meas tran tb_%s when v(clk0)=%g rise=%d td=%gn" % (tag, threshold, cycles + 2, start_ns),
              "let f_%s = %d/(tb_%s - ta_%s)" % (tag, cycles, tag, tag),
              "let end_%s = time[length(time) - 1]" % tag,
              "let period_read = (tb_%s - ta_%s)/%d" % (tag, tag, cycles),
              "set period_%s = $&period_read" % tag,
              "print f_%s" % tag,
              "print end_%s" % tag]
    if bound is None:
        lines.append("meas tran vr_%s avg v(xdco.vring) from=%gn to=%gn" % (tag, start_ns, stop_ns))
    return lines


def sweep_deck(corner, library, settings, stop_ns=25.0, start_ns=7.0, step_ps=STEP_PS,
               cycles=2, duty_settings=(), vring_guess=VRING_GUESS, early_stop=False):
    """One deck stepping (band, code) settings; prints f_<band>_<code> in Hz and vr_<band>_<code> in V.

    vring and the ring nodes start near their running state (vring_guess),
    because a ring held still in the operating point sits about 0.17 V low
    and its start would step vring.

    early_stop ends each setting's transient soon after the rises it reads,
    from a bound on its period taken from a setting already run, and leaves
    out the vring mean of those settings. The first setting and those in
    duty_settings still run to stop_ns.
    """
    vdd = corner.vdd
    bands, unary, binary = port_list()
    lines = ["* DCO sweep at %s" % corner.name,
             ".include %s" % corner.header,
             library,
             ".include %s" % (ROOT / "spice" / "dco.spice"),
             OPTIONS,
             "vdda vdda 0 %g" % vdd,
             "vddd vddd 0 %g" % vdd,
             "ven en 0 %g" % vdd]
    for name in bands.split() + unary.split() + binary.split():
        lines.append("v%s %s 0 0" % (name, name))
    lines += dco_level(vring_guess)

    control = [".control", "save v(clk0) v(divclk) v(xdco.vring)"]
    state = {}
    level_of = lambda bit: vdd if bit else 0.0
    for index, (band, code) in enumerate(settings):
        wanted = {}
        for bit, value in enumerate(band_levels(band)):
            wanted["vband%d" % bit] = level_of(value)
        unary_bits, binary_bits = switch_levels(code)
        for bit, value in enumerate(unary_bits):
            wanted["vu%d" % bit] = level_of(value)
        for bit, value in enumerate(binary_bits):
            wanted["vb%d" % bit] = level_of(value)
        for source, value in wanted.items():
            if state.get(source, 0.0) != value:
                control.append("alter %s dc=%g" % (source, value))
        state = wanted
        tag = "%d_%d" % (band, code)

        bound = None
        if early_stop and (band, code) not in duty_settings:
            bound = period_bound(settings, index)
        control += read_lines(tag, vdd, start_ns, stop_ns, step_ps, cycles, bound)
        if (band, code) in duty_settings:
            control += [
                "meas tran dr_%s when v(divclk)=%g rise=2 td=%gn" % (tag, vdd / 2, start_ns),
                "meas tran df_%s when v(divclk)=%g fall=1 td=$&dr_%s" % (tag, vdd / 2, tag),
                "meas tran dn_%s when v(divclk)=%g rise=1 td=$&df_%s" % (tag, vdd / 2, tag),
                "meas tran dmax_%s max v(divclk) from=%gn to=%gn" % (tag, start_ns, stop_ns),
                "meas tran dmin_%s min v(divclk) from=%gn to=%gn" % (tag, start_ns, stop_ns),
                "let duty_%s = 100*(df_%s - dr_%s)/(dn_%s - dr_%s)" % ((tag,) * 5),
                "let swing_%s = 100*(dmax_%s - dmin_%s)/%g" % (tag, tag, tag, vdd),
                "print duty_%s" % tag,
                "print swing_%s" % tag]
        control.append("destroy all")
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def parse_sweep(log, settings, duty_settings=()):
    """Frequencies in Hz keyed by (band, code), and duty and swing in % where asked."""
    values = _printed(log)
    frequency, duty, swing = {}, {}, {}
    for band, code in settings:
        frequency[(band, code)] = _number(values, "f_%d_%d" % (band, code))
        if frequency[(band, code)] <= 0:
            raise SimulationError("non-positive frequency at band %d code %d" % (band, code))
    for band, code in duty_settings:
        duty[(band, code)] = _number(values, "duty_%d_%d" % (band, code))
        swing[(band, code)] = _number(values, "swing_%d_%d" % (band, code))
    return frequency, duty, swing


def parse_read_ends(log, settings):
    """End of each setting's transient in s, and the settings whose early stop came too soon."""
    values = _printed(log)
    ends, reruns = {}, []
    for band, code in settings:
        ends[(band, code)] = _number(values, "end_%d_%d" % (band, code))
        if not ends[(band, code)] > 0:
            raise SimulationError("transient of band %d code %d ended at %g s" % (band, code, ends[(band, code)]))
        if "rerun_%d_%d" % (band, code) in values:
            reruns.append((band, code))
    return ends, reruns


def parse_vring(log, settings):
    """Mean vring in V keyed by (band, code) over each setting's window."""
    values = {}
    for match in re.finditer(r"^(\w+)\s*=\s*(\S+)", log, re.MULTILINE):
        values[match.group(1)] = match.group(2)
    levels = {}
    for band, code in settings:
        levels[(band, code)] = _number(values, "vr_%d_%d" % (band, code))
        if not 0 < levels[(band, code)] < 2.5:
            raise SimulationError("vring of %g V at band %d code %d" % (levels[(band, code)], band, code))
    return levels


def _printed(log):
    """Every "name = value" line of the log, the value as printed."""
    return {match.group(1): match.group(2)
            for match in re.finditer(r"^(\w+)\s*=\s*(\S+)\s*$", log, re.MULTILINE)}


def _number(values, name):
    if name not in values:
        raise SimulationError("the sweep printed no %s" % name)
    try:
        return float(values[name])
    except ValueError:
        raise SimulationError("garbled value %s = %s" % (name, values[name]))
