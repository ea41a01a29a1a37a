"""Trim figure tests"""

import numpy as np
import pytest

from qbg import MeasurementError
from qbg.trim import cover_sides, nearest_code, trim_figures

CODES = np.arange(16)
UNIT = 0.6 / 167
IDEAL = UNIT * (175 - CODES)


def test_identical_units():
    step, cover = trim_figures(CODES, IDEAL)
    half = 1 / 334
    assert step == pytest.approx(100 / 167, rel=1e-9)
    assert cover == pytest.approx(100 * ((1 + half) * 167 / 160 - 1), rel=1e-9)
    assert (round(step, 3), round(cover, 2)) == (0.599, 4.69)


def test_cover_sides_of_the_drawn_string():
    # 176 units with code k at 176 - k: a die 4.4 % low at code 1000 is within half a
    # step after code 0000, and the high side is the narrower one
    volts = 0.6 / 168 * (176 - CODES)
    step, low, high = cover_sides(CODES, volts)
    assert (round(step, 3), round(low, 2), round(high, 2)) == (0.595, 4.83, 4.66)
    assert (1 - 0.044) * volts[0] / volts[8] > 1 - step / 200
    assert trim_figures(CODES, volts)[1] == pytest.approx(high, rel=1e-12)


def test_cover_takes_the_narrower_side():
    unit = 0.6 / 168
    high_narrower = unit * (176 - CODES)
    low_narrower = np.where(CODES > 8, unit * (168 - 2 * (CODES - 8)), high_narrower)
    for volts in (high_narrower, low_narrower):
        step, low, high = cover_sides(CODES, volts)
        assert trim_figures(CODES, volts) == pytest.approx((step, min(low, high)), rel=1e-12)
    _, low, high = cover_sides(CODES, low_narrower)
    half = 1 / 168
    assert low == pytest.approx(100 * (1 - (1 - half) * 168 / 176), rel=1e-9)
    assert high == pytest.approx(100 * ((1 + half) * 168 / 154 - 1), rel=1e-9)
    assert low < high


def test_row_order_does_not_matter():
    order = np.random.default_rng(3).permutation(16)
    assert trim_figures(CODES[order], IDEAL[order]) == pytest.approx(trim_figures(CODES, IDEAL))


@pytest.mark.parametrize("wide", [0, 14])
def test_largest_step_anywhere(wide):
    volts = IDEAL.copy()
    volts[wide + 1:] -= UNIT
    step, _ = trim_figures(CODES, volts)
    assert step == pytest.approx(100 * 2 * UNIT / volts[8], rel=1e-9)


def test_cover_from_top_code():
    volts = IDEAL.copy()
    volts[15] -= 4 * UNIT
    step, cover = trim_figures(CODES, volts)
    half = step / 200
    assert step == pytest.approx(100 * 5 / 167, rel=1e-9)
    assert cover == pytest.approx(100 * (1 - (1 - half) * 167 / 175), rel=1e-9)


@pytest.mark.parametrize("codes, volts", [
    (CODES[:15], IDEAL[:15]),
    (np.r_[CODES[:15], 14], IDEAL),
    (np.r_[CODES[:15], 16], IDEAL),
    (CODES + 0.5, IDEAL),
    (CODES, np.r_[IDEAL[:15], 0.45]),
    (CODES, np.r_[IDEAL[:15], np.nan]),
])
def test_trim_refused(codes, volts):
    with pytest.raises(MeasurementError):
        trim_figures(codes, volts)


def test_nearest_code():
    assert nearest_code(dict(zip(CODES, IDEAL))) == 8
    assert nearest_code(list(IDEAL), target=IDEAL[3] + 0.1 * UNIT) == 3
    assert nearest_code(list(IDEAL), target=IDEAL[12] - 0.1 * UNIT) == 12


@pytest.mark.parametrize("low, high", [(0.5, 0.75), (0.75, 0.5)])
def test_nearest_code_tie_takes_lower(low, high):
    values = {code: 0.3 for code in range(16)}
    values[5], values[10] = low, high
    assert nearest_code(values, target=0.625) == 5


@pytest.mark.parametrize("values", [
    {code: 0.6 for code in range(15)},
    {code: 0.6 for code in range(1, 17)},
    {**{code: 0.6 for code in range(16)}, 7: np.nan},
    list(IDEAL[:15]),
])
def test_nearest_code_refused(values):
    with pytest.raises(MeasurementError):
        nearest_code(values)
