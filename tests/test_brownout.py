"""Supply-dip recovery tests"""

import numpy as np
import pytest

from qbg import MeasurementError
from qbg.overshoot import dip_recovery

DOWN, BOTTOM = 55e-6, 56e-6
TAU = 2e-6


def supply(time, level=1.2, dip=0.7, back_over=1e-6, back_to=None, bottom=10e-6):
    """Supply ramped up over 20 us, falling from DOWN to dip in 1 us, and back to back_to
    (its level unless given) over back_over after bottom at the dip."""
    up = BOTTOM + bottom
    return np.interp(time, [0, 20e-6, DOWN, BOTTOM, up, up + back_over],
                     [0, level, level, dip, dip, level if back_to is None else back_to])


def start_time(level=1.2, dip=0.7, **_):
    """Time where the supply first falls 10 mV below its level."""
    return DOWN + (BOTTOM - DOWN) * 0.01 / (level - dip)


def return_time(level=1.2, dip=0.7, back_over=1e-6, bottom=10e-6, **_):
    """Time where the supply is back within 10 mV of its level."""
    return BOTTOM + bottom + back_over * (level - 0.01 - dip) / (level - dip)


def dip_record(after, stop=107e-6, **shape):
    """Time, VREF and v(vdd): VREF up from 23 us, at 0.3 V from the dip's start, and
    after(t) from the supply's return."""
    time = np.arange(0, stop, 10e-9)
    vdd = supply(time, **shape)
    back = return_time(**shape)
    vref = np.where(time < 23e-6, 0.0, 0.6)
    vref[time >= start_time(**shape)] = 0.3
    later = time >= back
    vref[later] = after(time[later] - back)
    return time, vref, vdd


def flat(t):
    return np.full_like(t, 0.6)


def test_settle_is_timed_from_the_return():
    # VREF re-enters the band exactly 7 us after the supply is back
    tau = 7e-6 / np.log(100)
    settle, over, lowest = dip_recovery(*dip_record(lambda t: 0.6 - 0.3 * np.exp(-t / tau)))
    assert settle == pytest.approx(7e-6, rel=1e-3)
    assert over == pytest.approx(0.0, abs=1e-6)
    assert lowest == pytest.approx(0.7, abs=1e-9)


@pytest.mark.parametrize("level, back_over", [(1.2, 1e-6), (1.08, 1e-6), (1.32, 10e-6)])
def test_return_is_within_10_mv_of_the_level(level, back_over):
    # a slow return puts the half-way point 4.9 us before the 10 mV point
    tau = 7e-6 / np.log(100)
    settle, _, lowest = dip_recovery(*dip_record(lambda t: 0.6 - 0.3 * np.exp(-t / tau),
                                                 level=level, back_over=back_over))
    assert settle == pytest.approx(7e-6, rel=1e-3)
    assert lowest == pytest.approx(0.7, abs=1e-9)


def test_overshoot_after_the_return():
    settle, over, _ = dip_recovery(*dip_record(lambda t: 0.6 * (1 + 0.02 * np.exp(-t / TAU))))
    assert settle == pytest.approx(TAU * np.log(4), rel=2e-3)
    assert over == pytest.approx(2.0, rel=1e-3)


def test_overshoot_counts_from_the_dip_start():
    # VREF 1 % high for 1 us inside the dip counts, a 3 % bump 15 us before the dip does not
    time, vref, vdd = dip_record(lambda t: np.full_like(t, 0.6))
    inside = vref.copy()
    inside[(time >= 59e-6) & (time < 60e-6)] = 0.606
    before = vref + 0.018 * np.exp(-0.5 * ((time - 40e-6) / 0.5e-6) ** 2)
    assert dip_recovery(time, inside, vdd)[1] == pytest.approx(1.0, rel=1e-6)
    assert dip_recovery(time, before, vdd)[1] == pytest.approx(0.0, abs=1e-6)


def test_overshoot_is_above_the_final_value():
    # VREF is 0.6 V before the dip, comes back at 0.6 V and settles at 0.5985 V, within
    # 0.5 % of 0.6 V
    settle, over, _ = dip_recovery(*dip_record(lambda t: 0.5985 + 0.0015 * np.exp(-t / TAU)))
    assert settle == pytest.approx(0.0, abs=1e-9)
    assert over == pytest.approx(0.6 / 0.5985 * 100 - 100, rel=1e-3)


@pytest.mark.parametrize("first, second", [(0.006, 0.003), (0.003, 0.006)])
def test_highest_of_two_peaks(first, second):
    time, vref, vdd = dip_record(lambda t: np.full_like(t, 0.6))
    vref = vref + first * np.exp(-0.5 * ((time - 75e-6) / 0.5e-6) ** 2)
    vref = vref + second * np.exp(-0.5 * ((time - 85e-6) / 0.5e-6) ** 2)
    assert dip_recovery(time, vref, vdd)[1] == pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("deeper_first", [True, False])
def test_lowest_supply_of_a_two_step_dip(deeper_first):
    time, vref, vdd = dip_record(lambda t: np.full_like(t, 0.6), dip=0.9)
    levels = (0.7, 0.9) if deeper_first else (0.9, 0.7)
    vdd[(time >= BOTTOM) & (time < 61e-6)] = levels[0]
    vdd[(time >= 61e-6) & (time < 66e-6)] = levels[1]
    assert dip_recovery(time, vref, vdd)[2] == pytest.approx(0.7, abs=1e-9)


def test_vref_that_stays_in_the_band_gives_zero():
    time = np.arange(0, 107e-6, 10e-9)
    vref = np.where(time < 23e-6, 0.0, 0.6 + 0.002 * np.exp(-0.5 * ((time - 62e-6) / 1e-6) ** 2))
    settle, over, _ = dip_recovery(time, vref, supply(time))
    assert settle == 0.0
    assert over == pytest.approx(0.002 / 0.6 * 100, rel=1e-3)


def test_vref_back_before_the_supply_gives_zero():
    # VREF falls out of the band at the dip's start and is back 2 us later, inside the dip
    time, vref, vdd = dip_record(flat)
    vref[(time >= start_time()) & (time < start_time() + 2e-6)] = 0.3
    vref[time >= start_time() + 2e-6] = 0.6
    assert dip_recovery(time, vref, vdd)[0] == 0.0


def test_band_is_around_the_value_before_the_dip():
    # VREF settles 1 % low after the dip, so it never comes back within 0.5 % of 0.6 V
    with pytest.raises(MeasurementError, match="outside the band"):
        dip_recovery(*dip_record(lambda t: np.full_like(t, 0.594)))


@pytest.mark.parametrize("depth, found", [(0.009, False), (0.011, True)])
def test_dip_threshold(depth, found):
    time, vref, vdd = dip_record(lambda t: np.full_like(t, 0.6), dip=1.2 - depth)
    if found:
        assert dip_recovery(time, vref, vdd)[2] == pytest.approx(1.2 - depth, abs=1e-9)
    else:
        with pytest.raises(MeasurementError, match="no dip"):
            dip_recovery(time, vref, vdd)


@pytest.mark.parametrize("change, message", [
    ("no_dip", "no dip"),
    ("two_dips", "more than one supply dip"),
    ("not_back", "not back"),
    ("back_high", "above its level"),
    ("unsettled_before", "not settled before the dip"),
    ("unsettled_end", "not settled at the end"),
    ("short_after", "record after the dip"),
    ("short_before", "record before the dip"),
    ("dead", "VREF before the dip is"),
])
def test_refused(change, message):
    time, vref, vdd = dip_record(flat)
    if change == "no_dip":
        vdd = supply(time, dip=1.2)
    elif change == "two_dips":
        vdd[(time > 80e-6) & (time < 82e-6)] = 0.9
    elif change == "not_back":
        vdd = supply(time, back_to=1.15)
    elif change == "back_high":
        vdd = supply(time, back_to=1.25)
    elif change == "unsettled_before":
        climbing = (time > 45e-6) & (time < DOWN)
        vref[climbing] = 0.6 - 1e3 * (DOWN - time[climbing])
    elif change == "unsettled_end":
        vref = vref + 0.001 * np.clip((time - 97e-6) / 10e-6, 0, None)
    elif change == "short_after":
        time, vref, vdd = dip_record(flat, stop=return_time() + 4e-6)
    elif change == "short_before":
        time = time - 52e-6
        keep = time >= 0
        time, vref, vdd = time[keep], vref[keep], vdd[keep]
    else:
        vref = vref * 0.5
    with pytest.raises(MeasurementError, match=message):
        dip_recovery(time, vref, vdd)


@pytest.mark.parametrize("column, index, value", [(0, 100, 0.0), (1, 100, np.nan), (2, 5, np.inf)])
def test_garbled(column, index, value):
    columns = list(dip_record(flat))
    columns[column][index] = value
    with pytest.raises(MeasurementError):
        dip_recovery(*columns)


def test_columns_of_unequal_length():
    time, vref, vdd = dip_record(flat)
    with pytest.raises(MeasurementError, match="differ in length"):
        dip_recovery(time, vref, vdd[:-1])


def test_value_before_the_dip_ends_where_the_supply_leaves_its_level():
    # the supply falls over 8 us, and VREF follows its slope at once: 1 % low by the time the
    # supply is 10 mV down, so only the value before the supply leaves its level is settled
    time = np.arange(0, 107e-6, 10e-9)
    vdd = np.interp(time, [0, 20e-6, 55e-6, 63e-6, 73e-6, 81e-6], [0, 1.2, 1.2, 0.7, 0.7, 1.2])
    vref = np.where(time < 23e-6, 0.0, 0.6)
    falling = (time >= 55e-6) & (time < 90e-6)
    vref[falling] = 0.594
    settle, over, lowest = dip_recovery(time, vref, vdd)
    back = 73e-6 + 8e-6 * (0.49 / 0.5)
    assert settle == pytest.approx(90e-6 - back, rel=1e-3)
    assert over == pytest.approx(0.0, abs=1e-6)
    assert lowest == pytest.approx(0.7, abs=1e-9)


def test_a_step_before_the_supply_leaves_its_level_is_refused():
    # VREF steps 1 % at 54.8 us, before the supply moves: not settled before the dip
    time = np.arange(0, 107e-6, 10e-9)
    vdd = np.interp(time, [0, 20e-6, 55e-6, 63e-6, 73e-6, 81e-6], [0, 1.2, 1.2, 0.7, 0.7, 1.2])
    vref = np.where(time < 23e-6, 0.0, 0.6)
    vref[(time >= 54.8e-6) & (time < 90e-6)] = 0.594
    with pytest.raises(MeasurementError):
        dip_recovery(time, vref, vdd)
