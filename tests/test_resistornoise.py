# ==============================================================================
# test_resistornoise.py  Thermal-noise stand-ins for the kit resistors
# ==============================================================================

import math
import os
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from mikstrobeclock import resistornoise
from mikstrobeclock.simulation import SimulationError, run_ngspice

CASES = Path(__file__).resolve().parent / "cases"
BOLTZMANN = 1.380649e-23

PAIR = """.subckt pair a b vss
XR1 a m vss sky130_fd_pr__res_xhigh_po W=0.35 L=100 mult=1 m=1
XR2 m b vss sky130_fd_pr__res_high_po W=1 L=100 mult=1 m=1
.ends
"""

SINGLE = """.subckt pair a b vss
XR1 a b vss sky130_fd_pr__res_xhigh_po W=0.35 L=2700 mult=1 m=1
.ends
"""

CELLS = """.subckt inner p q vss
XRA p mid vss sky130_fd_pr__res_xhigh_po W=0.35 L=50 mult=1 m=1
XRB mid q vss sky130_fd_pr__res_xhigh_po W=0.35 L=50 mult=1 m=1
.ends
.subckt outer a b vss
XIN a node vss inner
XM1 node a vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' mult=1 m=1
.ends
"""


# pytest.approx keeps an absolute tolerance of 1e-12 unless told otherwise,
# which would pass these small densities, so relative checks set abs=0.
def thermal(temp_c, ohms):
    return 4 * BOLTZMANN * (temp_c + 273.15) * ohms


# ------------------------------------------------------------------------------
# Known answer from ngspice: one kit resistor against 4kTR
# ------------------------------------------------------------------------------
def kit_corner(folder, temp):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    header = Path(folder) / "header.spice"
    header.write_text((CASES / "kit_header_tt.spice").read_text().format(pdk=pdk, temp=temp))
    return SimpleNamespace(name="test", header=header, vdd=1.8, temp=temp)


def pair_deck(corner, library):
    return "\n".join(["* kit resistor pair",
                      ".include %s" % corner.header,
                      library,
                      "iin 0 a dc 0.1u ac 1",
                      "xpair a 0 0 pair",
                      ".control",
                      "op",
                      "let resistance = v(a)/0.1u",
                      "print resistance",
                      "noise v(a) iin lin 1 1k 1k",
                      "setplot noise1",
                      "let density = onoise_spectrum*onoise_spectrum",
                      "print density",
                      ".endc",
                      ".end"]) + "\n"


def pair_figures(log):
    values = {}
    for name in ("resistance", "density"):
        match = re.search(r"^%s = (\S+)$" % name, log, re.MULTILINE)
        assert match, "no %s in the log" % name
        values[name] = float(match.group(1))
    return values


@pytest.mark.parametrize("temp", [27, 125])
def test_stand_in_gives_the_pair_4ktr_within_one_percent(tmp_path, temp):
    corner = kit_corner(tmp_path, temp)
    library, values = resistornoise.resistor_noise(corner, tmp_path / "standins", PAIR, pair_deck(corner, PAIR))
    kit = pair_figures(run_ngspice(tmp_path / "kit", "kit", pair_deck(corner, PAIR)))
    held = pair_figures(run_ngspice(tmp_path / "held", "held", pair_deck(corner, library)))

    # The xhigh_po body is silent, and the high_po is noisy as the kit gives it
    assert kit["density"] < 0.1 * thermal(temp, kit["resistance"])
    assert held["resistance"] == pytest.approx(kit["resistance"], rel=1e-6, abs=0)
    assert held["density"] == pytest.approx(thermal(temp, held["resistance"]), rel=0.01, abs=0)
    assert [value.path for value in values] == ["xpair.xr1", "xpair.xr2"]
    assert values[0].stand_in_ohms is not None and values[1].stand_in_ohms is None
    assert values[0].resistance + values[1].resistance == pytest.approx(kit["resistance"], rel=1e-3, abs=0)


@pytest.mark.parametrize("temp", [-40, 27])
def test_one_filter_resistor_gives_4ktr_within_one_percent(tmp_path, temp):
    corner = kit_corner(tmp_path, temp)
    library, values = resistornoise.resistor_noise(corner, tmp_path / "standins", SINGLE, pair_deck(corner, SINGLE))
    held = pair_figures(run_ngspice(tmp_path / "held", "held", pair_deck(corner, library)))
    assert len(values) == 1 and values[0].resistance == pytest.approx(held["resistance"], rel=1e-3, abs=0)
    assert held["density"] == pytest.approx(thermal(temp, held["resistance"]), rel=0.01, abs=0)


def test_a_deck_without_kit_resistors_is_left_alone(tmp_path):
    deck = "* no resistors\n.subckt buffer a y vss\nr1 a y 1k\n.ends\nxb in out 0 buffer\n.end\n"
    library, values = resistornoise.resistor_noise(None, tmp_path / "none", "LIBRARY", deck)
    assert (library, values) == ("LIBRARY", [])
    assert not (tmp_path / "none").exists()


# ------------------------------------------------------------------------------
# Conversion
# ------------------------------------------------------------------------------
def test_stand_in_value_supplies_what_the_kit_leaves_out():
    resistance, share, ohms = resistornoise.stand_in_value(1e-6, 0.0, 0.0, 27)
    assert resistance == pytest.approx(1e6, rel=1e-12, abs=0)
    assert share == 0.0
    assert ohms == pytest.approx(1e6, rel=1e-12, abs=0)

    # The kit gives a quarter of 4kT/R, so the stand-in gives the other three
    quarter = 0.25 * thermal(27, 1e-6)
    resistance, share, ohms = resistornoise.stand_in_value(1e-6, 0.0, quarter, 27)
    assert share == pytest.approx(0.25, rel=1e-9, abs=0)
    assert ohms == pytest.approx(1e6 / 0.75, rel=1e-9, abs=0)
    assert thermal(27, 1 / ohms) + quarter == pytest.approx(thermal(27, 1e-6), rel=1e-9, abs=0)

    # Temperature in kelvin from degrees: the same kit noise is a smaller share when hot
    _, hot_share, hot_ohms = resistornoise.stand_in_value(1e-6, 0.0, quarter, 125)
    assert hot_share == pytest.approx(0.25 * 300.15 / 398.15, rel=1e-9, abs=0)
    assert thermal(125, 1 / hot_ohms) + quarter == pytest.approx(thermal(125, 1e-6), rel=1e-9, abs=0)


def test_a_kit_resistor_with_its_thermal_noise_gets_no_stand_in():
    assert resistornoise.stand_in_value(2e-5, 0.0, 0.995 * thermal(27, 2e-5), 27)[2] is None
    assert resistornoise.stand_in_value(2e-5, 0.0, 0.98 * thermal(27, 2e-5), 27)[2] is not None


@pytest.mark.parametrize("conductance, reactive, noise, temp", [
    (math.nan, 0.0, 0.0, 27),
    (0.0, 0.0, 0.0, 27),
    (-1e-6, 0.0, 0.0, 27),
    (1e-6, 1e-8, 0.0, 27),
    (1e-6, 0.0, -1e-30, 27),
    (1e-6, 0.0, 1.05 * 4 * BOLTZMANN * 300.15 * 1e-6, 27),
    (1e-6, 0.0, 0.0, math.inf),
    (1e-6, 0.0, 0.0, -300),
])
def test_stand_in_value_refuses_a_garbled_probe(conductance, reactive, noise, temp):
    with pytest.raises(SimulationError):
        resistornoise.stand_in_value(conductance, reactive, noise, temp)


# ------------------------------------------------------------------------------
# Probe log
# ------------------------------------------------------------------------------
def two_resistors():
    deck = "* two\n" + CELLS + "xo a 0 0 outer\n.end\n"
    return resistornoise.kit_resistors(deck)


def test_probe_values_read_every_resistor():
    values = resistornoise.probe_values((CASES / "resistor_probe.log").read_text(), two_resistors())
    assert [value.path for value in values] == ["xo.xin.xra", "xo.xin.xrb"]
    assert values[0].resistance == pytest.approx(1e6, rel=1e-9, abs=0)
    assert values[0].stand_in_ohms == pytest.approx(1e6, rel=1e-9, abs=0)
    assert values[1].resistance == pytest.approx(5e4, rel=1e-9, abs=0)
    assert values[1].stand_in_ohms is None


def test_probe_values_take_kt_at_the_temperature_ngspice_ran():
    log = (CASES / "resistor_probe.log").read_text()
    hot = resistornoise.probe_values(log.replace("TEMP = 27.000000", "TEMP = 125.000000"), two_resistors())
    assert hot[1].kit_share == pytest.approx(0.9998 * 300.15 / 398.15, rel=1e-3, abs=0)
    assert hot[1].stand_in_ohms is not None


@pytest.mark.parametrize("case", ["resistor_probe_missing.log", "resistor_probe_garbled.log",
                                  "resistor_probe_nan.log", "resistor_probe_temperatures.log"])
def test_probe_values_fail_on_a_missing_or_garbled_value(case):
    with pytest.raises(SimulationError):
        resistornoise.probe_values((CASES / case).read_text(), two_resistors())


def test_probe_values_fail_without_a_temperature():
    log = (CASES / "resistor_probe.log").read_text()
    with pytest.raises(SimulationError):
        resistornoise.probe_values(log.replace("Doing analysis at TEMP", "Analysis at"), two_resistors())


def test_node_voltages_fail_on_a_missing_value():
    resistors = two_resistors()
    log = "node_0_0 = 1.0\nnode_0_1 = 0.5\nnode_1_0 = 0.5\n"
    with pytest.raises(SimulationError):
        resistornoise.node_voltages(log, resistors)
    voltages = resistornoise.node_voltages(log + "node_1_1 = 0.2\n", resistors)
    assert voltages == [[1.0, 0.5, 0.0], [0.5, 0.2, 0.0]]


# ------------------------------------------------------------------------------
# Deck walk and stand-in lines
# ------------------------------------------------------------------------------
def test_kit_resistors_name_nets_through_the_hierarchy():
    resistors = two_resistors()
    assert [(r.path, r.cell, r.nodes) for r in resistors] == [
        ("xo.xin.xra", "inner", ["p", "mid", "vss"]),
        ("xo.xin.xrb", "inner", ["mid", "q", "vss"])]
    assert resistors[0].vectors == ["a", "xo.xin.mid", "0"]
    assert resistors[1].vectors == ["xo.xin.mid", "xo.node", "0"]


def test_kit_resistors_refuse_a_cell_placed_twice_or_a_resistor_at_the_top():
    with pytest.raises(SimulationError):
        resistornoise.kit_resistors("* twice\n" + CELLS + "xo a 0 0 outer\nxp b 0 0 outer\n.end\n")
    with pytest.raises(SimulationError):
        resistornoise.kit_resistors("* top\nxr a 0 0 sky130_fd_pr__res_xhigh_po W=1 L=10\n.end\n")


def test_operating_deck_prints_each_node_and_drops_the_control_block():
    deck = "* two\n" + CELLS + "xo a 0 0 outer\n.control\nnoise v(a) vin dec 1 1 10\n.endc\n.end\n"
    text = resistornoise.operating_deck(deck, resistornoise.kit_resistors(deck))
    assert "noise" not in text.split(".control")[1]
    assert "let node_0_0 = v(a)" in text and "let node_1_1 = v(xo.node)" in text
    assert "node_0_2" not in text


def test_stand_ins_go_into_their_cell_across_the_kit_device():
    resistors = two_resistors()
    values = [resistornoise.StandIn("xo.xin.xra", 1e6, 0.0, 1.5e6), resistornoise.StandIn("xo.xin.xrb", 5e4, 1.0, None)]
    library = resistornoise.with_stand_ins(CELLS, resistors, values)
    inner = library.split(".ends")[0]
    assert "rthermal_xra thermal_xra 0 1.5e+06" in inner
    assert "fthermal_xra p mid vthermal_xra 1" in inner
    assert "thermal_xrb" not in library
    assert library.count(".subckt") == 2 and library.index("fthermal_xra") < library.index(".ends")
