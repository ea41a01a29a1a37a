"""Wake-up settling tests"""

import numpy as np
import pytest

from qbg import MeasurementError
from qbg.wakeup import settle_time, vcore_at_hold_end, vref_peak_after_wake, vref_peak_power_up

SLEEP = 10e-6
WAKE = 20e-6
TAU = 2e-6
RAMP = 5e-6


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


def power_up(after_wake, stop=60e-6, pd_start=0.0):
    """Return time, VREF and PD of a run that starts in power-down, with PD following the
    supply up over RAMP from pd_start, and PD falling at WAKE."""
    time = np.arange(0, stop, 10e-9)
    pd = np.clip(pd_start + (1.2 - pd_start) * time / RAMP, 0, 1.2)
    pd[time >= WAKE] = 0.0
    vref = np.zeros_like(time)
    awake = time >= WAKE
    vref[awake] = after_wake(time[awake] - WAKE)
    return time, vref, pd


def rise(t):
    return 0.6 * (1 - np.exp(-t / TAU))


def test_rising_recovery():
    assert settle_time(*record(rise)) == pytest.approx(TAU * np.log(200), rel=2e-3)


@pytest.mark.parametrize("pd_start", [0.0, 1.2])
def test_rising_recovery_from_power_up(pd_start):
    assert settle_time(*power_up(rise, pd_start=pd_start)) == pytest.approx(TAU * np.log(200),
                                                                            rel=2e-3)


def test_rising_recovery_after_a_run_from_power_down():
    # PD follows the supply up until 2 us, the macro runs from 3 us, sleeps and wakes
    time, vref, pd = record(rise)
    start = time < 2e-6
    pd[start] = np.clip(1.2 * time[start] / 1e-6, 0, 1.2)
    vref[time < 3e-6] = 0.0
    assert settle_time(time, vref, pd) == pytest.approx(TAU * np.log(200), rel=2e-3)


def test_overshoot_enters_from_above():
    def overshoot(t):
        return 0.6 * (1 + 0.05 * np.exp(-t / TAU))
    assert settle_time(*record(overshoot)) == pytest.approx(TAU * np.log(10), rel=2e-3)


def test_reference_is_the_final_value():
    # VREF sits 3 % higher before sleep, and settles at 0.6 V after the wake
    time, vref, pd = record(rise)
    vref[time < SLEEP] = 0.618
    assert settle_time(time, vref, pd) == pytest.approx(TAU * np.log(200), rel=2e-3)
    assert settle_time(*power_up(lambda t: 0.59 * (1 - np.exp(-t / TAU)))) == pytest.approx(
        TAU * np.log(200), rel=2e-3)


@pytest.mark.parametrize("case", [
    dict(after_wake=rise, stop=WAKE + 14e-6),
    dict(after_wake=lambda t: rise(t) + 1e-4 * t / 1e-6),
    dict(after_wake=rise, asleep=0.55),
    dict(after_wake=rise, asleep=0.6),
    dict(after_wake=rise, pd_start=1.2, pd_steps=((SLEEP, 0.0), (WAKE, 1.2))),
    dict(after_wake=rise, pd_steps=((SLEEP, 1.2), (15e-6, 0.0), (17e-6, 1.2), (WAKE, 0.0))),
    dict(after_wake=rise, pd_steps=()),
])
def test_refused(case):
    with pytest.raises(MeasurementError):
        settle_time(*record(**case))


def test_unsettled_end_within_the_band():
    # a drift of 1 mV over the last 10 us stays in the band but moves the reference
    time, vref, pd = power_up(rise)
    vref = vref + 0.001 * np.clip((time - 50e-6) / 10e-6, 0, None)
    with pytest.raises(MeasurementError, match="not settled"):
        settle_time(time, vref, pd)


def test_recovered_while_pd_is_high():
    # VREF falls, then comes back into the band 3 us after sleep, 7 us before PD falls
    time = np.arange(0, 60e-6, 10e-9)
    sleeping = time[(time >= SLEEP) & (time < WAKE)]
    asleep = np.where(sleeping < SLEEP + 3e-6, 0.0, 0.6)
    with pytest.raises(MeasurementError, match="before PD falls"):
        settle_time(*record(lambda t: np.full_like(t, 0.6), asleep=asleep))


def test_not_held_low_while_pd_is_high():
    # VREF falls, then climbs to 0.3 V, out of the band, before PD falls
    time = np.arange(0, 60e-6, 10e-9)
    sleeping = time[(time >= SLEEP) & (time < WAKE)]
    asleep = np.where(sleeping < SLEEP + 3e-6, 0.0, 0.3)
    with pytest.raises(MeasurementError, match="again while PD is high"):
        settle_time(*record(rise, asleep=asleep))
    time, vref, pd = power_up(rise)
    vref[(time > 12e-6) & (time < 13e-6)] = 0.2
    with pytest.raises(MeasurementError, match="again while PD is high"):
        settle_time(time, vref, pd)


def test_dead():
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
    time, vref, pd = power_up(rise)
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


def ramp_up(stop=100e-6, overshoot=0.04):
    """Return time, VREF and PD of a power-up that overshoots once and settles at 0.6 V."""
    time = np.arange(0, stop, 10e-9)
    vref = 0.6 * (1 - np.exp(-time / TAU)) + bump(overshoot, 25e-6)(time)
    return time, vref, np.zeros_like(time)


def test_peak_power_up_known():
    assert vref_peak_power_up(*ramp_up()) == pytest.approx(0.64, abs=5e-4)
    assert vref_peak_power_up(*ramp_up(overshoot=0.02)) == pytest.approx(0.62, abs=5e-4)


@pytest.mark.parametrize("change", ["pd_high", "not_settled", "drifting", "dead", "short"])
def test_peak_power_up_refused(change):
    time, vref, pd = ramp_up()
    if change == "pd_high":
        pd[time > 50e-6] = 1.2
    elif change == "not_settled":
        vref = vref + bump(0.05, time[-1] - 2e-6)(time)
    elif change == "drifting":
        vref = vref + 0.01 * time / time[-1]
    elif change == "dead":
        vref = vref * 0.01
    else:
        time, vref, pd = time[:500], vref[:500], pd[:500]
    with pytest.raises(MeasurementError):
        vref_peak_power_up(time, vref, pd)


@pytest.mark.parametrize("column, index, value", [(1, 100, np.nan), (0, 100, 0.0)])
def test_peak_garbled(column, index, value):
    columns = list(ramp_up())
    columns[column][index] = value
    with pytest.raises(MeasurementError):
        vref_peak_power_up(*columns)
    columns = list(record(rise))
    columns[column][index] = value
    with pytest.raises(MeasurementError):
        vref_peak_after_wake(*columns)


# VCORE at the hold's end

HOLD_END = WAKE + 7e-6


def holding(falls, high=1.2, edge=1e-6):
    """Return a HOLDX function: high, falling linearly over edge centred at each time in
    falls, and back high 2 us after each fall but the last."""
    def holdx(time):
        level = np.full_like(time, high)
        for number, at in enumerate(falls):
            span = time > at - edge
            if number < len(falls) - 1:
                span &= time < at + 2e-6
            level[span] = high * np.clip(0.5 - (time[span] - at) / edge, 0, 1)
        return level
    return holdx


def hold_record(vcore, holdx=holding([HOLD_END]), **shape):
    """Time, VREF, PD, VCORE and HOLDX of a wake at WAKE, with VCORE from vcore(time)."""
    time, vref, pd = record(rise, **shape)
    return time, vref, pd, vcore(time), holdx(time)


def test_vcore_high_and_low_at_the_hold_end():
    # VCORE is 1 % off at the HOLDX midpoint and decays to 0.6 V with TAU
    for sign in (1, -1):
        def vcore(time):
            return 0.6 * (1 + sign * 0.01 * np.exp(-(time - HOLD_END) / TAU))
        assert vcore_at_hold_end(*hold_record(vcore)) == pytest.approx(sign * 1.0, abs=1e-3)


def test_vcore_after_power_up():
    time, vref, pd = power_up(rise)
    vcore = 0.6 * (1 + 0.01 * np.exp(-(time - HOLD_END) / TAU))
    holdx = np.clip(1.2 * time / RAMP, 0, 1.2) * np.clip(0.5 - (time - HOLD_END) / 1e-6, 0, 1)
    assert vcore_at_hold_end(time, vref, pd, vcore, holdx) == pytest.approx(1.0, abs=1e-3)


def test_hold_end_is_at_half_of_the_holdx_high_level():
    # HOLDX high at 1.0 V with PD at 1.2 V: half of PD's level would be 0.1 us early
    def vcore(time):
        return 0.6 * (1 + 0.01 * np.exp(-(time - HOLD_END) / TAU))
    assert vcore_at_hold_end(*hold_record(vcore, holding([HOLD_END], high=1.0))) == \
        pytest.approx(1.0, abs=1e-3)


def test_reference_is_the_vcore_final_value():
    # VCORE settles at 0.59 V, VREF at 0.6 V
    def vcore(time):
        return 0.59 * (1 + 0.01 * np.exp(-(time - HOLD_END) / TAU))
    assert vcore_at_hold_end(*hold_record(vcore)) == pytest.approx(1.0, abs=1e-3)


@pytest.mark.parametrize("first, second", [(0.006, 0.003), (0.003, 0.006)])
def test_first_hold_end_after_wake(first, second):
    # HOLDX falls at HOLD_END, rises 2 us later and falls again 5 us after the first; VCORE
    # bumps by first and second at those falls, and by 2 % at a HOLDX fall before sleep
    falls = [HOLD_END, HOLD_END + 5e-6]

    def vcore(time):
        return 0.6 + sum(height * np.exp(-0.5 * ((time - at) / 0.3e-6) ** 2)
                         for height, at in ((first, falls[0]), (second, falls[1]),
                                            (0.012, 5e-6)))

    def holdx(time):
        level = holding(falls)(time)
        level[(time > 5e-6) & (time < SLEEP)] = 0.0
        return level

    assert vcore_at_hold_end(*hold_record(vcore, holdx)) == pytest.approx(first / 0.006,
                                                                          abs=1e-3)


@pytest.mark.parametrize("holdx, message", [
    (holding([]), "does not fall"),
    (holding([15e-6]), "never high"),
    (holding([HOLD_END], high=0.4), "never high"),
])
def test_hold_end_refused(holdx, message):
    with pytest.raises(MeasurementError, match=message):
        vcore_at_hold_end(*hold_record(lambda time: np.full_like(time, 0.6), holdx))


@pytest.mark.parametrize("vcore, message", [
    (lambda time: 0.6 + 0.001 * np.clip((time - 50e-6) / 10e-6, 0, None), "VCORE is not settled"),
    (lambda time: np.full_like(time, 0.3), "VCORE at the end of the record is 0.3000 V"),
])
def test_vcore_unsettled_refused(vcore, message):
    with pytest.raises(MeasurementError, match=message):
        vcore_at_hold_end(*hold_record(vcore))


def test_vcore_pd_refused():
    with pytest.raises(MeasurementError, match="PD must rise and fall once"):
        vcore_at_hold_end(*hold_record(lambda time: np.full_like(time, 0.6), pd_steps=()))


@pytest.mark.parametrize("column, index, value", [(3, 100, np.nan), (4, 5, np.inf), (0, 100, 0.0)])
def test_vcore_garbled(column, index, value):
    columns = list(hold_record(lambda time: np.full_like(time, 0.6)))
    columns[column][index] = value
    with pytest.raises(MeasurementError):
        vcore_at_hold_end(*columns)
    columns = list(hold_record(lambda time: np.full_like(time, 0.6)))
    columns[column] = columns[column][:-1]
    with pytest.raises(MeasurementError, match="differ in length|not strictly increasing"):
        vcore_at_hold_end(*columns)
