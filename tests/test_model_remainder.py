# ==============================================================================
# test_model_remainder.py  Random jitter left over by the linear split
# ==============================================================================

import math
import pathlib
import sys

import pytest

from mikstrobeclock.model import DcoTable
from mikstrobeclock.model.figures import quadrature_remainder, random_jitter

CASES = pathlib.Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES))

import assumed_noise  # noqa: E402


@pytest.mark.parametrize("total, parts, remainder", [
    (5.0, [3.0], 4.0),
    (5.0, [4.0, 3.0], 0.0),
    (5.0, [3.0, 4.0], 0.0),
    (2.5, [1.5], 2.0),
    (13.0, [3.0, 4.0], 12.0),
    (5.0, [3.0, 4.0, 1.0], -1.0),
    (5.0, [1.0, 4.0, 3.0], -1.0),
    (0.0, [], 0.0),
])
def test_remainder_and_parts_add_in_quadrature_to_the_total(total, parts, remainder):
    assert quadrature_remainder(total, parts) == pytest.approx(remainder, abs=1e-12)


@pytest.mark.parametrize("total, parts", [
    (math.nan, [1.0]),
    (-1.0, [1.0]),
    (5.0, [math.nan]),
    (5.0, [-3.0]),
    (math.inf, [1.0]),
])
def test_remainder_refuses_garbled_figures(total, parts):
    with pytest.raises(ValueError):
        quadrature_remainder(total, parts)


def test_random_jitter_prints_a_remainder_that_closes_the_split():
    table = DcoTable.from_csv(CASES / "dco_table_typical.csv")
    result = random_jitter(table, assumed_noise.sources(0.2e-12), assumed_noise.edges(), 16, seed=1,
                           cycles=1 << 14, settle=2048)
    parts = sum(value ** 2 for value in result["contributions"].values())
    remainder = result["remainder_rj"]
    assert math.copysign(remainder ** 2, remainder) + parts == pytest.approx(result["rj"] ** 2, rel=1e-9, abs=0)
    assert remainder > 0.2 * result["rj"]
