# ==============================================================================
# test_model_dco.py  DCO table reading, interpolation and variants
# ==============================================================================

import pytest

from mikstrobeclock.model import DcoTable

CODES = (0, 256, 512, 768, 1023)


def bend(band, code):
    """Steeper above code 512, so that segments differ."""
    base = 900e6 * 0.96 ** band
    return base * (1 + 1e-4 * code + (2e-4 * (code - 512) if code > 512 else 0.0))


def write(path, rows, bands=32, header="band,code,f_hz"):
    lines = ["# typical corner, vdda 1.8 V", header]
    lines += ["%d,%d,%.6f" % (band, code, bend(band, code)) for band in range(bands) for code in CODES]
    lines += rows
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def table(tmp_path):
    return DcoTable.from_csv(write(tmp_path / "dco.csv", []))


def test_reads_every_band_and_code(table):
    assert table.bands == 32
    assert table.codes == CODES
    assert table.frequency(0, 1023) == pytest.approx(bend(0, 1023), rel=1e-12)
    assert table.frequency(31, 0) == pytest.approx(bend(31, 0), rel=1e-12)
    assert table.frequency(0, 512) > table.frequency(31, 512)


@pytest.mark.parametrize("band", [0, 7, 31])
def test_interpolation_exact_at_codes_and_halfway(table, band):
    for code in CODES:
        assert table.frequency(band, code) == pytest.approx(bend(band, code), rel=1e-12)
    assert table.frequency(band, 384) == pytest.approx(0.5 * (bend(band, 256) + bend(band, 512)), rel=1e-12)
    assert table.frequency(band, 640) == pytest.approx(0.5 * (bend(band, 512) + bend(band, 768)), rel=1e-12)
    quarter = bend(band, 768) + 0.25 * (bend(band, 1023) - bend(band, 768))
    assert table.frequency(band, 768 + 255 / 4) == pytest.approx(quarter, rel=1e-12)


def test_interpolation_takes_arrays(table):
    values = table.frequency(3, [0, 384, 1023])
    assert list(values) == pytest.approx([bend(3, 0), 0.5 * (bend(3, 256) + bend(3, 512)), bend(3, 1023)],
                                         rel=1e-12)


@pytest.mark.parametrize("band, code", [(0, -1), (0, 1023.5), (0, float("nan")), (32, 512), (-1, 512),
                                        (1.5, 512)])
def test_outside_the_table_fails(table, band, code):
    with pytest.raises(ValueError):
        table.frequency(band, code)


def test_secant_gain(table):
    expected = (bend(5, 768) - bend(5, 256)) / 512
    assert table.secant_gain(5) == pytest.approx(expected, rel=1e-12)
    assert table.secant_gain(5, 768, 256) == pytest.approx(expected, rel=1e-12)
    assert table.secant_gain(5, 512, 1023) == pytest.approx((bend(5, 1023) - bend(5, 512)) / 511, rel=1e-12)


@pytest.mark.parametrize("gain_scale", [0.6, 1.5])
def test_scaled_keeps_code_512_and_scales_the_gain(table, gain_scale):
    scaled = table.scaled(gain_scale)
    for band in (0, 31):
        middle = table.frequency(band, 512)
        assert scaled.frequency(band, 512) == pytest.approx(middle, rel=1e-12)
        assert scaled.secant_gain(band) == pytest.approx(gain_scale * table.secant_gain(band), rel=1e-9)
        expected = middle + gain_scale * (table.frequency(band, 100) - middle)
        assert scaled.frequency(band, 100) == pytest.approx(expected, rel=1e-12)
        assert scaled.frequency(band, 900) - middle == pytest.approx(
            gain_scale * (table.frequency(band, 900) - middle), rel=1e-9)


def test_stepped_scales_every_frequency(table):
    stepped = table.stepped(1.003)
    for band, code in [(0, 0), (16, 300.25), (31, 1023)]:
        assert stepped.frequency(band, code) == pytest.approx(1.003 * table.frequency(band, code), rel=1e-12)
    assert stepped.secant_gain(9) == pytest.approx(1.003 * table.secant_gain(9), rel=1e-12)
    assert table.frequency(16, 512) == pytest.approx(bend(16, 512), rel=1e-12)
    with pytest.raises(ValueError):
        table.stepped(0)


def test_code_for_inverts_frequency(table):
    for code in (0.0, 200.5, 512.0, 700.25, 1023.0):
        assert table.code_for(12, table.frequency(12, code)) == pytest.approx(code, abs=1e-6)
    with pytest.raises(ValueError):
        table.code_for(12, 1.01 * table.frequency(12, 1023))
    with pytest.raises(ValueError):
        table.code_for(12, 0.99 * table.frequency(12, 0))


def test_codes_beyond_the_table_extend_the_end_segments():
    table = DcoTable({0: [(256, 800e6), (768, 900e6)]})
    assert table.frequency(0, 0) == pytest.approx(750e6)
    assert table.frequency(0, 1023) == pytest.approx(900e6 + 255 * 100e6 / 512)


# ------------------------------------------------------------------------------
# Bad tables
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("extra", [
    "3,600,abc",          # not a number
    "3,600",              # short line
    "3,600,7e8,1",        # long line
    "3,600.5,7e8",        # fractional code
    "3,512,7e8",          # repeated code
    "3,2000,7e8",         # code outside the DAC
    "2,600,0",            # zero frequency
    "2,600,-7e8",         # negative frequency
    "32,512,7e8",         # band 32 with a single code
    "33,512,7e8",         # gap in the bands
])
def test_garbled_table_fails(tmp_path, extra):
    with pytest.raises(ValueError):
        DcoTable.from_csv(write(tmp_path / "bad.csv", [extra]))


def test_band_with_one_code_fails(tmp_path):
    path = tmp_path / "one.csv"
    path.write_text("band,code,f_hz\n0,0,7e8\n0,1023,8e8\n1,512,7.5e8\n")
    with pytest.raises(ValueError):
        DcoTable.from_csv(path)


def test_missing_file_header_or_rows_fail(tmp_path):
    with pytest.raises(ValueError):
        DcoTable.from_csv(tmp_path / "absent.csv")
    with pytest.raises(ValueError):
        DcoTable.from_csv(write(tmp_path / "header.csv", [], header="band,code,freq"))
    empty = tmp_path / "empty.csv"
    empty.write_text("# nothing\nband,code,f_hz\n")
    with pytest.raises(ValueError):
        DcoTable.from_csv(empty)
