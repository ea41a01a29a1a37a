"""Wake-up settling tests"""

import numpy as np
import pytest

from qbg import MeasurementError
from qbg.wakeup import settle_time, vref_peak_after_wake, vref_peak_power_up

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


def test_recovered_while_pd_is_high():
    # VREF falls, then comes back into the band 3 us after sleep, 7 us before PD falls
    time = np.arange(0, 60e-6, 10e-9)
    sleeping = time[(time >= SLEEP) & (time < WAKE)]
    asleep = np.where(sleeping < SLEEP + 3e-6, 0.0, 0.6)
    with pytest.raises(MeasurementError, match="before PD falls"):
        settle_time(*record(lambda t: np.full_like(t, 0.6), asleep=asleep))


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


# VREF peaks

def bump(height, at, width=0.5e-6):
    """Return a Gaussian bump of the given height centred at time at."""
    return lambda t: height * np.exp(-0.5 * ((t - at) / width) ** 2)


def test_peak_after_wake_known():
    time, vref, pd = record(rise)
    vref = vref + bump(0.05, WAKE + 10e-6)(time)
    assert vref_peak_after_wake(time, vref, pd) == pytest.approx(
        0.6 * (1 - np.exp(-5)) + 0.05, abs=5e-4)


def test_peak_after_wake_ignores_spike_before_edge():
    time, vref, pd = record(rise)
    spiked = vref + bump(0.4, WAKE - 3e-6)(time)
    assert vref_peak_after_wake(time, spiked, pd) == pytest.approx(0.6, abs=1e-3)
    spiked = vref + bump(0.4, WAKE + 3e-6)(time)
    assert vref_peak_after_wake(time, spiked, pd) == pytest.approx(0.4 + 0.6 * (1 - np.exp(-1.5)),
                                                                   abs=5e-3)


def test_peak_after_wake_is_the_highest():
    time, vref, pd = record(rise)
    both = vref + bump(0.03, WAKE + 8e-6)(time) + bump(0.07, WAKE + 20e-6)(time)
    assert vref_peak_after_wake(time, both, pd) == pytest.approx(0.67, abs=1e-3)
    both = vref + bump(0.07, WAKE + 8e-6)(time) + bump(0.03, WAKE + 20e-6)(time)
    assert vref_peak_after_wake(time, both, pd) == pytest.approx(0.6 + 0.07 - 0.6 * np.exp(-4),
                                                                 abs=2e-3)


@pytest.mark.parametrize("case", [
    dict(after_wake=rise, pd_steps=()),
    dict(after_wake=rise, pd_start=1.2, pd_steps=((SLEEP, 0.0), (WAKE, 1.2))),
    dict(after_wake=rise, stop=WAKE + 2e-6),
])
def test_peak_after_wake_refused(case):
    with pytest.raises(MeasurementError):
        vref_peak_after_wake(*record(**case))


def power_up(stop=100e-6, overshoot=0.04):
    """Return time, VREF and PD of a power-up that overshoots once and settles at 0.6 V."""
    time = np.arange(0, stop, 10e-9)
    vref = 0.6 * (1 - np.exp(-time / TAU)) + bump(overshoot, 25e-6)(time)
    return time, vref, np.zeros_like(time)


def test_peak_power_up_known():
    assert vref_peak_power_up(*power_up()) == pytest.approx(0.64, abs=5e-4)
    assert vref_peak_power_up(*power_up(overshoot=0.02)) == pytest.approx(0.62, abs=5e-4)


@pytest.mark.parametrize("change", ["pd_high", "not_settled", "dead", "short"])
def test_peak_power_up_refused(change):
    time, vref, pd = power_up()
    if change == "pd_high":
        pd[time > 50e-6] = 1.2
    elif change == "not_settled":
        vref = vref + bump(0.05, time[-1] - 2e-6)(time)
    elif change == "dead":
        vref = vref * 0.01
    else:
        time, vref, pd = time[:500], vref[:500], pd[:500]
    with pytest.raises(MeasurementError):
        vref_peak_power_up(time, vref, pd)


@pytest.mark.parametrize("column, index, value", [(1, 100, np.nan), (0, 100, 0.0)])
def test_peak_garbled(column, index, value):
    columns = list(power_up())
    columns[column][index] = value
    with pytest.raises(MeasurementError):
        vref_peak_power_up(*columns)
    columns = list(record(rise))
    columns[column][index] = value
    with pytest.raises(MeasurementError):
        vref_peak_after_wake(*columns)
