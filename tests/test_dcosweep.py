# ==============================================================================
# test_dcosweep.py  Reading the DCO sweep's log
# ==============================================================================

import pytest

from mikstrobeclock.dcosweep import parse_sweep, parse_vring
from mikstrobeclock.simulation import SimulationError

LOG = """Circuit: * DCO sweep at typical
f_0_1023 = 8.412345e+08
ta_31_0 = 2.1e-08
f_31_0 = 5.523000e+08
duty_0_1023 = 49.5
swing_0_1023 = 99.1
"""


def test_values_by_setting():
    frequency, duty, swing = parse_sweep(LOG, [(0, 1023), (31, 0)], [(0, 1023)])
    assert frequency == {(0, 1023): 8.412345e8, (31, 0): 5.523e8}
    assert duty == {(0, 1023): 49.5}
    assert swing == {(0, 1023): 99.1}


def test_missing_setting_fails():
    with pytest.raises(SimulationError):
        parse_sweep(LOG, [(0, 1023), (15, 0)])
    with pytest.raises(SimulationError):
        parse_sweep(LOG, [(31, 0)], [(31, 0)])


def test_garbled_or_negative_value_fails():
    with pytest.raises(SimulationError):
        parse_sweep(LOG.replace("5.523000e+08", "5.52x"), [(31, 0)])
    with pytest.raises(SimulationError):
        parse_sweep(LOG.replace("5.523000e+08", "-5.5e+08"), [(31, 0)])


def test_vring_levels_by_setting():
    log = LOG + "vr_0_1023           =  1.26800e+00 from=  7.00000e-09 to=  2.20000e-08\n"
    assert parse_vring(log, [(0, 1023)]) == {(0, 1023): 1.268}
    with pytest.raises(SimulationError):
        parse_vring(log, [(31, 0)])
    with pytest.raises(SimulationError):
        parse_vring(log.replace("1.26800e+00", "-1.2"), [(0, 1023)])
    with pytest.raises(SimulationError):
        parse_vring(log.replace("1.26800e+00", "1.2x"), [(0, 1023)])
