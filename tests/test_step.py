"""Step overshoot and the phase margin it implies"""

import numpy as np
import pytest

from qbg import MeasurementError
from qbg.step import damping, overshoot, phase_margin_from_damping, step_figures

STEP = 20e-6


def second_order(zeta, f0=100e3, amplitude=-1e-3, stop=80e-6):
    """Step response of a pole pair, with unequal points before and after the step."""
    time = np.concatenate([np.linspace(0, STEP, 200, endpoint=False),
                           np.linspace(STEP, stop, 6000)])
    w0 = 2 * np.pi * f0
    t = np.clip(time - STEP, 0, None)
    wd = w0 * np.sqrt(1 - zeta**2)
    response = 1 - np.exp(-zeta * w0 * t) * (np.cos(wd * t) + zeta * w0 / wd * np.sin(wd * t))
    return time, 0.5 + amplitude * response


@pytest.mark.parametrize("zeta", [0.2, 0.4, 0.6])
@pytest.mark.parametrize("amplitude", [-1e-3, 2e-3])
def test_overshoot_of_a_pole_pair(zeta, amplitude):
    expected = np.exp(-np.pi * zeta / np.sqrt(1 - zeta**2))
    fraction = overshoot(*second_order(zeta, amplitude=amplitude), STEP)
    assert fraction == pytest.approx(expected, rel=0.02)
    assert damping(fraction) == pytest.approx(zeta, rel=0.02)


def test_phase_margin_known_points():
    # zeta 0.5 and 0.6 give the textbook margins of 51.8 and 59.2 deg
    assert phase_margin_from_damping(0.5) == pytest.approx(51.83, abs=0.05)
    assert phase_margin_from_damping(0.6) == pytest.approx(59.19, abs=0.05)
    assert phase_margin_from_damping(1.0) == pytest.approx(76.35, abs=0.05)


def test_step_figures_rank_the_damping():
    low = step_figures(*second_order(0.3), STEP)
    high = step_figures(*second_order(0.7), STEP)
    assert low[0] > high[0] and low[1] < high[1]
    assert low[1] == pytest.approx(phase_margin_from_damping(0.3), abs=0.5)


def test_no_overshoot_is_critical():
    time = np.linspace(0, 80e-6, 4000)
    value = 0.5 + 1e-3 * (1 - np.exp(-np.clip(time - STEP, 0, None) / 2e-6))
    assert step_figures(time, value, STEP) == (pytest.approx(0, abs=1e-6), pytest.approx(76.35, abs=0.05))


@pytest.mark.parametrize("change", [
    lambda t, v: (t, np.where(t > 70e-6, v + 1e-3 * np.sin(t * 1e6), v)),    # still ringing
    lambda t, v: (t[t > 18e-6], v[t > 18e-6]),                                # no baseline
    lambda t, v: (t[t < 35e-6], v[t < 35e-6]),                                # too short
    lambda t, v: (t[::-1], v),                                                # time reversed
    lambda t, v: (t, np.where(t > 40e-6, np.nan, v)),                         # NaN
    lambda t, v: (t, v[:-1]),                                                 # lengths differ
])
def test_refuses_bad_records(change):
    with pytest.raises(MeasurementError):
        overshoot(*change(*second_order(0.5)), STEP)
