"""Wake-up settling tests"""

import numpy as np
import pytest

from qbg import MeasurementError
from qbg.wakeup import settle_time

SLEEP = 10e-6
WAKE = 20e-6
TAU = 2e-6


def record(after_wake, stop=60e-6, asleep=None, pd_start=0.0,
           pd_steps=((SLEEP, 1.2), (WAKE, 0.0))):
    """Return time, VREF and PD, with PD stepping to each level at its time."""
    time = np.arange(0, stop, 10e-9)
    pd = np.full_like(time, pd_start)
    for start, level in pd_steps:
        pd[time >= start] = level
    vref = np.full_like(time, 0.6)
    awake = time >= WAKE
    vref[awake] = after_wake(time[awake] - WAKE)
    sleeping = (time >= SLEEP) & ~awake
    vref[sleeping] = 0.6 * np.exp(-(time[sleeping] - SLEEP) / 0.2e-6) if asleep is None else asleep
    return time, vref, pd


def rise(t):
    return 0.6 * (1 - np.exp(-t / TAU))


def test_rising_recovery():
    assert settle_time(*record(rise)) == pytest.approx(TAU * np.log(200), rel=2e-3)


def test_overshoot_enters_from_above():
    def overshoot(t):
        return 0.6 * (1 + 0.05 * np.exp(-t / TAU))
    assert settle_time(*record(overshoot)) == pytest.approx(TAU * np.log(10), rel=2e-3)


def test_final_is_value_before_sleep():
    time, vref, pd = record(lambda t: 0.61 * (1 - np.exp(-t / TAU)))
    vref[time < SLEEP] = 0.61
    assert settle_time(time, vref, pd) == pytest.approx(TAU * np.log(200), rel=2e-3)


@pytest.mark.parametrize("case", [
    dict(after_wake=lambda t: 0.59 * (1 - np.exp(-t / TAU))),
    dict(after_wake=rise, stop=WAKE + 14e-6),
    dict(after_wake=rise, asleep=0.55),
    dict(after_wake=rise, asleep=0.6),
    dict(after_wake=rise, pd_start=1.2, pd_steps=((SLEEP, 0.0), (WAKE, 1.2))),
    dict(after_wake=rise, pd_steps=((SLEEP, 1.2), (15e-6, 0.0), (17e-6, 1.2), (WAKE, 0.0))),
    dict(after_wake=rise, pd_steps=((1e-6, 1.2), (WAKE, 0.0))),
    dict(after_wake=rise, pd_steps=()),
])
def test_refused(case):
    with pytest.raises(MeasurementError):
        settle_time(*record(**case))


def test_dead_before_sleep():
    time, vref, pd = record(rise)
    with pytest.raises(MeasurementError):
        settle_time(time, vref * 0.5, pd)


@pytest.mark.parametrize("column, index, value", [(1, 100, np.nan), (0, 100, 0.0), (2, 5, np.inf)])
def test_garbled(column, index, value):
    columns = record(rise)
    columns[column][index] = value
    with pytest.raises(MeasurementError):
        settle_time(*columns)
