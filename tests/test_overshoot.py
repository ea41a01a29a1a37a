"""Overshoot and PD-pulse recovery tests"""

import numpy as np
import pytest

from qbg import MeasurementError
from qbg.overshoot import overshoot_pct, pulse_recovery

RISE, FALL = 20e-6, 20.2e-6
TAU = 2e-6


def pulse_record(after, stop=60e-6, release=None):
    """Time, VREF and PD with a PD pulse from RISE to FALL; VREF dips to 0.3 V in the
    pulse and then follows after(t) from FALL. With release, the record starts in
    power-down, PD following the supply up over 2 us, and VREF comes up 2 us after PD
    falls at release."""
    time = np.arange(0, stop, 10e-9)
    pd = np.where((time >= RISE) & (time < FALL), 1.2, 0.0)
    vref = np.full_like(time, 0.6)
    if release is not None:
        start = time < release
        pd[start] = np.clip(1.2 * time[start] / 2e-6, 0, 1.2)
        vref[time < release + 2e-6] = 0.0
    vref[(time >= RISE) & (time < FALL)] = 0.3
    later = time >= FALL
    vref[later] = after(time[later] - FALL)
    return time, vref, pd


@pytest.mark.parametrize("release", [None, 5e-6])
def test_recovery_from_below(release):
    settle, over = pulse_recovery(*pulse_record(lambda t: 0.6 - 0.3 * np.exp(-t / TAU),
                                                release=release))
    assert settle == pytest.approx(TAU * np.log(100), rel=2e-3)
    assert over == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("release", [None, 5e-6])
def test_recovery_with_overshoot(release):
    settle, over = pulse_recovery(*pulse_record(lambda t: 0.6 * (1 + 0.02 * np.exp(-t / TAU)),
                                                release=release))
    assert settle == pytest.approx(TAU * np.log(4), rel=2e-3)
    assert over == pytest.approx(2.0, rel=1e-3)


def test_reference_is_the_value_before_the_pulse():
    # VREF settles 1 % low after the pulse, so it never comes back within 0.5 % of 0.6 V
    with pytest.raises(MeasurementError, match="outside the band"):
        pulse_recovery(*pulse_record(lambda t: np.full_like(t, 0.594), release=5e-6))
    settle, over = pulse_recovery(*pulse_record(lambda t: np.full_like(t, 0.5985), release=5e-6))
    assert settle == pytest.approx(0.0, abs=1e-8)
    assert over == pytest.approx(0.0, abs=1e-6)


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


def test_pulse_that_never_recovers_fails():
    with pytest.raises(MeasurementError):
        pulse_recovery(*pulse_record(lambda t: np.full_like(t, 0.5)))


def test_two_pulses_fail():
    time, vref, pd = pulse_record(lambda t: np.full_like(t, 0.6))
    pd[(time > 40e-6) & (time < 41e-6)] = 1.2
    with pytest.raises(MeasurementError):
        pulse_recovery(time, vref, pd)
    # a first pulse while VREF is up is no power-down from the start
    time, vref, pd = pulse_record(lambda t: np.full_like(t, 0.6))
    pd[(time > 5e-6) & (time < 6e-6)] = 1.2
    with pytest.raises(MeasurementError, match="VREF is up before"):
        pulse_recovery(time, vref, pd)


@pytest.mark.parametrize("release", [None, 5e-6])
def test_missing_fall_fails(release):
    time, vref, pd = pulse_record(lambda t: np.full_like(t, 0.6), release=release)
    pd[time >= RISE] = 1.2
    with pytest.raises(MeasurementError, match="PD must rise and fall once"):
        pulse_recovery(time, vref, pd)


def test_unsettled_before_the_pulse_fails():
    # VREF still climbs at 1 mV/us up to the pulse
    time, vref, pd = pulse_record(lambda t: np.full_like(t, 0.6), release=5e-6)
    climbing = (time > 12e-6) & (time < RISE)
    vref[climbing] = 0.6 - 1e3 * (RISE - time[climbing])
    with pytest.raises(MeasurementError, match="not settled before the pulse"):
        pulse_recovery(time, vref, pd)


def test_short_record_after_the_pulse_fails():
    # VREF stays in the band, and the record ends 4 us after PD falls
    time, vref, pd = pulse_record(lambda t: np.full_like(t, 0.6), stop=FALL + 4e-6)
    with pytest.raises(MeasurementError, match="record after the pulse"):
        pulse_recovery(time, vref, pd)


def test_garbled_record_fails():
    time, vref, pd = pulse_record(lambda t: np.full_like(t, 0.6))
    vref[100] = np.nan
    with pytest.raises(MeasurementError):
        pulse_recovery(time, vref, pd)
    with pytest.raises(MeasurementError):
        pulse_recovery(time[:-1], vref, pd)
