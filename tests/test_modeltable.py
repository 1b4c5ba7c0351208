# ==============================================================================
# test_modeltable.py  Tests of the model's DCO tables
# ==============================================================================

import numpy as np
import pytest

from mikstrobeclock.modeltable import band_table, current_exponent, shaped_line

STRAIGHT = 100e-6 + 1e-7 * np.arange(1024)


def test_straight_transfer_gives_the_swept_line():
    line = dict(shaped_line(770e6, 820e6, STRAIGHT))
    assert line[256] == pytest.approx(770e6)
    assert line[768] == pytest.approx(820e6)
    assert line[512] == pytest.approx(795e6)
    assert line[0] == pytest.approx(745e6)


def test_dac_step_carries_into_the_frequency():
    transfer = STRAIGHT.copy()
    transfer[512:] += 0.5e-7
    line = dict(shaped_line(770e6, 820e6, transfer))
    step = (820e6 - 770e6) / (transfer[768] - transfer[256])
    assert line[512] - line[511] == pytest.approx(1.5e-7 * step)
    assert line[511] - line[510] == pytest.approx(1.0e-7 * step)


def test_table_holds_the_line_in_every_band():
    table = band_table(shaped_line(770e6, 820e6, STRAIGHT))
    assert table.bands == 32
    assert table.frequency(0, 300) == table.frequency(31, 300)
    assert table.secant_gain(4) == pytest.approx(50e6 / 512)


@pytest.mark.parametrize("f_low, f_high, transfer", [
    (820e6, 770e6, STRAIGHT),
    (770e6, 820e6, STRAIGHT[:-1]),
    (770e6, 820e6, STRAIGHT[::-1]),
    (770e6, 820e6, np.where(np.arange(1024) == 300, np.nan, STRAIGHT)),
    (770e6, 820e6, np.where(np.arange(1024) == 300, STRAIGHT[299], STRAIGHT)),
])
def test_bad_input_fails(f_low, f_high, transfer):
    with pytest.raises(ValueError):
        shaped_line(f_low, f_high, transfer)


def test_exponent_of_a_line_through_zero_is_one():
    transfer = 1e-6 * np.arange(1, 1025)
    assert current_exponent(257e6, 769e6, transfer, 400) == pytest.approx(1.0, rel=1e-9)
    assert current_exponent(257e6, 769e6, transfer, 400.5) == pytest.approx(1.0, rel=1e-9)


def test_exponent_of_an_offset_line():
    # f = 400 MHz + 1e12 Hz/A x I, at 400 uA: k = 400 / 800
    transfer = 2e-7 * np.arange(1024) + 200e-6
    f_low, f_high = 400e6 + 1e12 * transfer[256], 400e6 + 1e12 * transfer[768]
    code = (400e-6 - 200e-6) / 2e-7
    assert current_exponent(f_low, f_high, transfer, code) == pytest.approx(0.5, rel=1e-9)
    assert current_exponent(f_low, f_high, transfer, 0) == pytest.approx(200 / 600, rel=1e-9)


def test_exponent_outside_the_codes_raises():
    with pytest.raises(ValueError):
        current_exponent(770e6, 820e6, STRAIGHT, 1024)
    with pytest.raises(ValueError):
        current_exponent(770e6, 820e6, STRAIGHT, -1)
