"""Overshoot tests"""

import numpy as np
import pytest

from qbg import MeasurementError
from qbg.overshoot import overshoot_pct

TAU = 2e-6


def test_overshoot_sign_and_order():
    time = np.arange(0, 40e-6, 10e-9)
    high = 0.6 * (1 + 0.01 * np.exp(-time / TAU))
    low = 0.6 * (1 - 0.01 * np.exp(-time / TAU))
    assert overshoot_pct(time, high, 0.0) == pytest.approx(1.0, rel=1e-3)
    assert overshoot_pct(time, low, 0.0) == pytest.approx(0.0, abs=1e-6)
    # a later, smaller peak does not hide an earlier, larger one, nor the other way round
    two = 0.6 + 0.006 * (np.exp(-((time - 5e-6) / 0.2e-6) ** 2) + 0.5 * np.exp(-((time - 10e-6) / 0.2e-6) ** 2))
    owt = 0.6 + 0.006 * (0.5 * np.exp(-((time - 5e-6) / 0.2e-6) ** 2) + np.exp(-((time - 10e-6) / 0.2e-6) ** 2))
    assert overshoot_pct(time, two, 0.0) == pytest.approx(1.0, rel=1e-3)
    assert overshoot_pct(time, owt, 0.0) == pytest.approx(1.0, rel=1e-3)


def test_peak_before_start_is_not_counted():
    time = np.arange(0, 40e-6, 10e-9)
    vref = 0.6 + 0.06 * np.exp(-((time - 2e-6) / 0.2e-6) ** 2)
    assert overshoot_pct(time, vref, 10e-6) == pytest.approx(0.0, abs=1e-6)


def test_unsettled_end_fails():
    time = np.arange(0, 40e-6, 10e-9)
    with pytest.raises(MeasurementError):
        overshoot_pct(time, 0.6 * (1 - np.exp(-time / 20e-6)), 0.0)
