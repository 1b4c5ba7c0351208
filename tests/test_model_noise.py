# ==============================================================================
# test_model_noise.py  Tests of the model's noise sources
# ==============================================================================

import numpy as np
import pytest

from mikstrobeclock.model.noise import EdgeNoise, FrequencyNoise


def flicker_and_white():
    return FrequencyNoise("ring", 800e6, (1e3, 1e5, 1e7), (1e5, 1e3, 1e3))


def test_log_log_between_offsets():
    noise = flicker_and_white()
    assert noise.at(1e4)[0] == pytest.approx(1e4)
    assert noise.at(1e6)[0] == pytest.approx(1e3)


def test_end_slopes_beyond_table():
    noise = flicker_and_white()
    assert noise.at(1e2)[0] == pytest.approx(1e6)
    assert noise.at(1e9)[0] == pytest.approx(1e3)


def test_phase_density_is_frequency_noise_over_offset_squared():
    noise = flicker_and_white()
    assert noise.phase_density(1e6)[0] == pytest.approx(1e3 / 1e12)


def test_scaled_keeps_fractional_noise():
    noise = flicker_and_white().scaled(600e6)
    assert noise.at(1e6)[0] == pytest.approx(1e3 * (600 / 800) ** 2)
    assert noise.carrier_hz == 600e6


@pytest.mark.parametrize("offsets, densities", [
    ((1e3,), (1.0,)),
    ((1e3, 1e2), (1.0, 1.0)),
    ((1e3, 1e4), (1.0, 0.0)),
    ((1e3, 1e4), (1.0, np.nan)),
    ((1e3, 1e4, 1e5), (1.0, 1.0)),
])
def test_bad_tables_fail(offsets, densities):
    with pytest.raises(ValueError):
        FrequencyNoise("bad", 800e6, offsets, densities)


def test_edge_noise_rejects_negative():
    assert EdgeNoise("reference", 1e-13).sigma_s == 1e-13
    with pytest.raises(ValueError):
        EdgeNoise("reference", -1e-13)
