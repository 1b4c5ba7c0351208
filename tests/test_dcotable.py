# ==============================================================================
# test_dcotable.py  Range, overlap and band choice
# ==============================================================================

import pytest

from mikstrobeclock.dcotable import choose_band, code_for, range_figures


def ladder(bands=4, top=900e6, step=0.95, span=1.12):
    table = {}
    for band in range(bands):
        bottom = top * step ** band / span
        table[(band, 0)] = bottom
        table[(band, 1023)] = bottom * span
    return table


def test_range_and_overlap_known():
    table = ladder()
    f_low, f_high, overlap = range_figures(table, bands=4)
    assert f_high == pytest.approx(900e6)
    assert f_low == pytest.approx(900e6 * 0.95 ** 3 / 1.12)
    # top of band b+1 over bottom of band b: 0.95 * 1.12 - 1
    assert overlap == pytest.approx(100 * (0.95 * 1.12 - 1), rel=1e-9)


@pytest.mark.parametrize("narrow", [0, 2])
def test_overlap_takes_the_worst_pair_in_either_place(narrow):
    table = ladder()
    table[(narrow + 1, 1023)] = table[(narrow, 0)] * 1.01
    assert range_figures(table, bands=4)[2] == pytest.approx(1.0)


def test_gap_gives_negative_overlap():
    table = ladder(step=0.8)
    assert range_figures(table, bands=4)[2] < 0


def test_missing_or_bad_entry_fails():
    table = ladder()
    del table[(2, 0)]
    with pytest.raises(ValueError):
        range_figures(table, bands=4)
    table = ladder()
    table[(1, 1023)] = float("nan")
    with pytest.raises(ValueError):
        range_figures(table, bands=4)


def test_choose_band_nearest_mid_range():
    table = ladder()
    middle = 0.5 * (table[(2, 0)] + table[(2, 1023)])
    assert choose_band(table, middle, bands=4) == 2
    with pytest.raises(ValueError):
        choose_band(table, 2e9, bands=4)


def test_code_for_line():
    code, gain = code_for(800e6, 256, 790e6, 768, 810e6)
    assert gain == pytest.approx(20e6 / 512)
    assert code == pytest.approx(512)
    with pytest.raises(ValueError):
        code_for(800e6, 256, 810e6, 768, 790e6)
    with pytest.raises(ValueError):
        code_for(900e6, 256, 790e6, 768, 810e6)
