"""Box TC and line regulation tests"""

import numpy as np
import pytest

from qbg import MeasurementError
from qbg.drift import box_tc_ppm, line_mv_per_v


def test_box_tc_linear_ends_interpolated():
    temps = np.arange(-47, 100, 7.0)
    volts = 0.6 + 6e-6 * (temps - 27)
    assert box_tc_ppm(temps, volts) == pytest.approx(10, rel=1e-6)


def test_box_tc_parabola():
    temps = np.linspace(-40, 85, 126)
    volts = 0.6 - 1e-6 * (temps - 20) ** 2
    expected = 65**2 * 1e-6 / (0.6 - 7**2 * 1e-6) / 125 * 1e6
    assert box_tc_ppm(temps, volts) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("temps, volts", [
    (np.linspace(-30, 85, 24), np.full(24, 0.6)),
    (np.linspace(-40, 80, 25), np.full(25, 0.6)),
    (np.linspace(85, -40, 26), np.full(26, 0.6)),
    (np.linspace(-40, 85, 26), np.full(26, 0.45)),
    (np.linspace(-40, 85, 26), np.r_[np.full(25, 0.6), np.nan]),
    (np.linspace(-40, 85, 3), ["0.6", "x", "0.6"]),
    (np.linspace(-40, 85, 3), [0.6, 0.6]),
])
def test_box_tc_refused(temps, volts):
    with pytest.raises(MeasurementError):
        box_tc_ppm(temps, volts)


def test_line_uses_supply_range():
    vdd = np.arange(1.0, 1.41, 0.01)
    vref = 0.6 + 2e-3 * (vdd - 1.2)
    vref[vdd > 1.33] = 0.69
    assert line_mv_per_v(vdd, vref) == pytest.approx(2, rel=1e-6)
    assert line_mv_per_v(vdd[::-1], vref[::-1]) == pytest.approx(2, rel=1e-6)


@pytest.mark.parametrize("vdd, vref", [
    (np.linspace(1.1, 1.32, 23), np.full(23, 0.6)),
    (np.linspace(1.08, 1.3, 23), np.full(23, 0.6)),
    (np.linspace(1.08, 1.32, 25), np.r_[np.full(24, 0.6), 0.72]),
    (np.linspace(1.08, 1.32, 25), np.r_[np.full(24, 0.6), np.nan]),
    (np.array([1.0, 1.2, 1.4]), np.full(3, 0.6)),
])
def test_line_refused(vdd, vref):
    with pytest.raises(MeasurementError):
        line_mv_per_v(vdd, vref)
