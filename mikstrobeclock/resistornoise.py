# ==============================================================================
# resistornoise.py  Thermal noise of the kit resistors in noise decks
# ==============================================================================
"""Thermal noise of the kit resistors in .noise decks.

The body of SKY130's res_xhigh_po depends on its own voltage, so ngspice
evaluates it as a behavioural element, and .noise gives it no noise. A noise
deck therefore keeps every kit resistor for its operating point and its
transfer, and a stand-in adds the noise that the kit leaves out.

For each kit resistor that the deck places, an operating-point run of the
deck gives the voltages at its terminals. A second run holds a copy of the
kit device at those voltages, at the corner's models and temperature, and
reads its small-signal resistance R at 1 Hz and the short-circuit noise
current S_kit that ngspice gives it. The stand-in supplies the rest of
4kT/R:

    S_stand-in = 4kT/R - S_kit          A^2/Hz

It is a linear resistor of 4kT/S_stand-in, which is R within the share of
the kit's noisy heads, shorted by a zero-volt source whose current a
noiseless current-controlled source drives across the kit device. The
stand-in carries no current at the operating point and changes no
transfer. A kit resistor that ngspice already gives 4kT/R within 1 %
(res_high_po in the models that signoff loads) gets no stand-in.
"""

import math
import pathlib
import re
from collections import namedtuple

from .simulation import SimulationError, logical_lines, read_printed, run_ngspice, split_subcircuits

KIT_PREFIX = "sky130_fd_pr__res_"
BOLTZMANN = 1.380649e-23
KELVIN = 273.15
TOLERANCE = 0.01
PROBE_HZ = 1.0

KitResistor = namedtuple("KitResistor", "path cell name nodes vectors line")
StandIn = namedtuple("StandIn", "path resistance kit_share stand_in_ohms")


# ------------------------------------------------------------------------------
# Kit resistors that a deck places
# ------------------------------------------------------------------------------
def positional(line):
    """Instance name, nodes and model of an instance line, up to its first parameter."""
    words = []
    for word in line.split():
        if "=" in word:
            break
        words.append(word)
    if len(words) < 3:
        raise SimulationError("cannot read instance line: %s" % line)
    return words[0], words[1:-1], words[-1]


def top_lines(deck):
    """Lines of a deck outside its subcircuits and before its .control block."""
    lines = []
    inside = False
    for line in logical_lines(deck):
        keyword = line.split()[0].lower() if line.split() else ""
        if keyword == ".control":
            break
        if keyword == ".subckt":
            inside = True
        elif keyword == ".ends":
            inside = False
        elif not inside:
            lines.append(line)
    return lines


def kit_resistors(deck):
    """Every kit resistor that the deck places, with the vector name of each of its nodes.

    A node reached through a port takes the name of the net outside, an
    inner node the instance path (xbias.vpg), and ground is 0.
    """
    cells = {name.lower(): text for name, text in split_subcircuits(deck).items()}
    found = []

    def walk(lines, cell, prefix, nets):
        for line in lines:
            words = line.split()
            if not words or not words[0].lower().startswith("x"):
                continue
            name, nodes, model = positional(line)
            vectors = []
            for node in (node.lower() for node in nodes):
                if node in nets:
                    vectors.append(nets[node])
                elif node in ("0", "gnd"):
                    vectors.append("0")
                else:
                    vectors.append(prefix + node)
            path = prefix + name.lower()
            if model.lower().startswith(KIT_PREFIX):
                if cell is None:
                    raise SimulationError("kit resistor %s sits at the top of the deck, outside a cell" % name)
                found.append(KitResistor(path, cell, name, nodes, vectors, line))
            elif model.lower() in cells:
                block = logical_lines(cells[model.lower()])
                ports = [word.lower() for word in block[0].split()[2:] if "=" not in word]
                if len(ports) != len(vectors):
                    raise SimulationError("%s connects %d nets to %d ports" % (path, len(vectors), len(ports)))
                walk(block[1:-1], model.lower(), path + ".", dict(zip(ports, vectors)))

    walk(top_lines(deck), None, "", {})
    placed = {}
    for resistor in found:
        first = placed.setdefault((resistor.cell, resistor.name.lower()), resistor.path)
        if first != resistor.path:
            raise SimulationError("cell %s with kit resistors is placed twice (%s, %s), and its stand-ins "
                                  "would be shared" % (resistor.cell, first, resistor.path))
    return found


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def operating_deck(deck, resistors):
    """The deck up to its .control block, with an operating point that prints every node of the resistors."""
    body = deck.split("\n.control")[0].rstrip()
    if body.lower().endswith(".end"):
        body = body[:-4]
    lines = [body, ".control", "op"]
    for index, resistor in enumerate(resistors):
        for position, vector in enumerate(resistor.vectors):
            if vector != "0":
                lines += ["let node_%d_%d = v(%s)" % (index, position, vector),
                          "print node_%d_%d" % (index, position)]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def node_voltages(log, resistors):
    names = ["node_%d_%d" % (index, position) for index, resistor in enumerate(resistors)
             for position, vector in enumerate(resistor.vectors) if vector != "0"]
    printed = read_printed(log, names)
    return [[0.0 if vector == "0" else printed["node_%d_%d" % (index, position)]
             for position, vector in enumerate(resistor.vectors)]
            for index, resistor in enumerate(resistors)]


def probe_deck(header, resistors, voltages):
    """Each kit resistor alone, held at its operating voltages, with the current at its second end sensed."""
    lines = ["* kit resistors held at their operating points", ".include %s" % header]
    for index, (resistor, levels) in enumerate(zip(resistors, voltages)):
        nets = []
        for position, level in enumerate(levels):
            net = "k%d_%d" % (index, position)
            nets.append(net)
            lines.append("vk%d_%d %s 0 dc %.9g%s" % (index, position, net, level, " ac 1" if position == 0 else ""))
        parameters = resistor.line.split(None, len(resistor.nodes) + 2)[len(resistor.nodes) + 2:]
        model = positional(resistor.line)[2]
        lines.append("xk%d %s %s %s" % (index, " ".join(nets), model, " ".join(parameters)))
        lines.append("hk%d sense%d 0 vk%d_1 1" % (index, index, index))
    lines += [".control", "ac lin 1 %g %g" % (PROBE_HZ, PROBE_HZ)]
    for index in range(len(resistors)):
        lines += ["let conductance_%d = real(i(vk%d_1))" % (index, index),
                  "let reactive_%d = imag(i(vk%d_1))" % (index, index),
                  "print conductance_%d" % index,
                  "print reactive_%d" % index]
    lines.append("destroy all")
    for index in range(len(resistors)):
        lines += ["noise v(sense%d) vk%d_0 lin 1 %g %g" % (index, index, PROBE_HZ, PROBE_HZ),
                  "setplot noise1",
                  "let kit_noise_%d = onoise_spectrum*onoise_spectrum" % index,
                  "print kit_noise_%d" % index,
                  "destroy all"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


# ------------------------------------------------------------------------------
# Stand-ins
# ------------------------------------------------------------------------------
def stand_in_value(conductance, reactive, kit_noise, temp_c):
    """Resistance of the kit device and of its stand-in in ohm, and the kit's share of 4kT/R.

    The stand-in is None when the kit already gives 4kT/R within 1 %.
    """
    for label, value in (("conductance", conductance), ("reactive part", reactive), ("kit noise", kit_noise)):
        if not math.isfinite(value):
            raise SimulationError("kit resistor %s is %r" % (label, value))
    if not conductance > 0:
        raise SimulationError("kit resistor conductance %g S is not positive" % conductance)
    if abs(reactive) > 1e-3 * conductance:
        raise SimulationError("kit resistor reads %g S reactive against %g S at %g Hz"
                              % (reactive, conductance, PROBE_HZ))
    if kit_noise < 0:
        raise SimulationError("negative kit noise %g A^2/Hz" % kit_noise)
    if not -KELVIN < temp_c < 1000:
        raise SimulationError("temperature %r C" % temp_c)
    thermal = 4 * BOLTZMANN * (temp_c + KELVIN) * conductance
    share = kit_noise / thermal
    if share > 1 + TOLERANCE:
        raise SimulationError("kit resistor gives %.3f of 4kT/R, more than thermal noise" % share)
    if share >= 1 - TOLERANCE:
        return 1 / conductance, share, None
    return 1 / conductance, share, 4 * BOLTZMANN * (temp_c + KELVIN) / (thermal - kit_noise)


def stand_in_lines(resistor, ohms):
    label = resistor.name.lower()
    return ["* thermal noise of %s, whose kit body .noise leaves silent (stand-in)" % resistor.name,
            "rthermal_%s thermal_%s 0 %.6g" % (label, label, ohms),
            "vthermal_%s thermal_%s 0 0" % (label, label),
            "fthermal_%s %s %s vthermal_%s 1" % (label, resistor.nodes[0], resistor.nodes[1], label)]


def with_stand_ins(library, resistors, values):
    """The library with each stand-in placed in the cell of its kit resistor, before .ends."""
    cells = split_subcircuits(library)
    names = {name.lower(): name for name in cells}
    added = {}
    for resistor, value in zip(resistors, values):
        if value.stand_in_ohms is None:
            continue
        if resistor.cell not in names:
            raise SimulationError("cell %s of %s is not in the library" % (resistor.cell, resistor.path))
        added.setdefault(names[resistor.cell], []).extend(stand_in_lines(resistor, value.stand_in_ohms))
    parts = []
    for name, text in cells.items():
        if name in added:
            lines = text.rstrip("\n").split("\n")
            text = "\n".join(lines[:-1] + added[name] + lines[-1:]) + "\n"
        parts.append(text)
    return "\n".join(parts)


def resistor_noise(corner, folder, library, deck):
    """The library with thermal-noise stand-ins for the kit resistors that deck places, and their values.

    deck is the noise deck built on library, with or without its .control
    block. A deck that places no kit resistor gets the library unchanged
    and costs no run.
    """
    resistors = kit_resistors(deck)
    if not resistors:
        return library, []
    folder = pathlib.Path(folder)
    log = run_ngspice(folder, "resistor_op", operating_deck(deck, resistors))
    voltages = node_voltages(log, resistors)
    log = run_ngspice(folder, "resistor_probe", probe_deck(corner.header, resistors, voltages))
    values = probe_values(log, resistors)
    return with_stand_ins(library, resistors, values), values


def analysis_temperature(log):
    """The one temperature in C at which ngspice ran every analysis of a log."""
    found = set(re.findall(r"^Doing analysis at TEMP = (\S+)", log, re.MULTILINE))
    if len(found) != 1:
        raise SimulationError("the log gives %d analysis temperatures" % len(found))
    try:
        return float(found.pop())
    except ValueError:
        raise SimulationError("garbled analysis temperature in the log")


def probe_values(log, resistors):
    """Resistance, kit share of 4kT/R and stand-in of each resistor from the probe run's log.

    kT is taken at the temperature that ngspice reports for the run, so it
    is the kit's own and the corner's.
    """
    temp_c = analysis_temperature(log)
    values = []
    for index, resistor in enumerate(resistors):
        names = ["conductance_%d" % index, "reactive_%d" % index, "kit_noise_%d" % index]
        printed = read_printed(log, names)
        resistance, share, ohms = stand_in_value(*[printed[name] for name in names], temp_c)
        values.append(StandIn(resistor.path, resistance, share, ohms))
    return values


def describe(values):
    """One line for a log: each kit resistor's resistance and whether it got a stand-in."""
    if not values:
        return "no kit resistors"
    return ", ".join("%s %.4g ohm (%s)" % (value.path, value.resistance,
                                           "stand-in" if value.stand_in_ohms else "kit noise %.3f" % value.kit_share)
                     for value in values)
