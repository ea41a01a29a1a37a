"""Wake-up settling time and VREF peaks"""

import numpy as np

from qbg import MeasurementError, finite_array

BAND = 0.005
DWELL = 5e-6
HELD = 0.1

# A reference value counts as settled when VREF stays within a tenth of the band of it
# for DWELL, so that it moves the band edges by no more than that
FLAT = 0.1 * BAND


def crossings(time, value, level):
    """Interpolated times where value crosses level, with +1 for a rising
    crossing and -1 for a falling one."""
    above = value >= level
    found = []
    for i in np.flatnonzero(above[1:] != above[:-1]):
        fraction = (level - value[i]) / (value[i + 1] - value[i])
        found.append((time[i] + fraction * (time[i + 1] - time[i]),
                      1 if above[i + 1] else -1))
    return found


def window_mean(time, value, start, stop):
    """Time average of value from start to stop."""
    inner = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inner], [stop]])
    values = np.interp(points, time, value)
    return np.trapezoid(values, points) / (stop - start)


def records(time, *columns, names=("VREF", "PD")):
    """Time and the named columns as finite arrays of one length, time strictly increasing."""
    arrays = [finite_array(time, "time")]
    arrays += [finite_array(values, name) for values, name in zip(columns, names, strict=True)]
    if len({array.size for array in arrays}) != 1:
        raise MeasurementError(f"time, {', '.join(names[:-1])} and {names[-1]} differ in length")
    if np.any(np.diff(arrays[0]) <= 0):
        raise MeasurementError("time is not strictly increasing")
    return tuple(arrays)


def pd_edges(time, pd):
    """PD crossings of half its highest level, as (time, +1 rising or -1 falling). A record
    that starts with PD high, or with PD following the supply up, begins with a rising edge."""
    level = 0.5 * pd.max()
    edges = crossings(time, pd, level)
    if level > 0 and pd[0] >= level:
        edges.insert(0, (time[0], 1))
    return edges


def describe(edges):
    """PD edges in words for an error message."""
    return ", ".join(f"{'rise' if direction > 0 else 'fall'} at {when * 1e6:.3f} us"
                     for when, direction in edges) or "no edge"


def pd_pulse(time, vref, pd):
    """Rising and falling edge of the last PD pulse. One power-down may come before it, from
    the start of the record while VREF is still low."""
    edges = pd_edges(time, pd)
    if [direction for _, direction in edges] not in ([1, -1], [1, -1, 1, -1]):
        raise MeasurementError("PD must rise and fall once, after at most one power-down "
                               f"at the start, found: {describe(edges)}")
    if len(edges) == 4 and vref[time <= edges[1][0]].max() >= HELD:
        raise MeasurementError(f"VREF is up before the first of two PD pulses: {describe(edges)}")
    return edges[-2][0], edges[-1][0]


def band_entry(time, vref, reference, after):
    """Time after which VREF stays within 0.5 % of reference, searched from the time
    given; None if VREF never leaves that band."""
    tolerance = BAND * reference
    outside = np.flatnonzero((time > after) & (np.abs(vref - reference) > tolerance))
    if outside.size == 0:
        return None
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasurementError("VREF is outside the band at the end of the record")
    edge = reference + np.copysign(tolerance, vref[last] - reference)
    fraction = (edge - vref[last]) / (vref[last + 1] - vref[last])
    entry = time[last] + fraction * (time[last + 1] - time[last])
    if time[-1] - entry < DWELL:
        raise MeasurementError(
            f"VREF has been in the band for only {(time[-1] - entry) * 1e6:.2f} us")
    return entry


def peak_from(time, vref, start):
    """Highest VREF from start to the end of the record, the value at start included."""
    return max(np.interp(start, time, vref), vref[time >= start].max())


def settled_value(time, vref, start, stop, what, name="VREF"):
    """Mean of a 0.6 V level (VREF unless named otherwise) from start to stop, refused unless
    it lies in 0.5 to 0.7 V and the level stays within FLAT of it there."""
    value = window_mean(time, vref, start, stop)
    if not 0.5 < value < 0.7:
        raise MeasurementError(f"{name} {what} is {value:.4f} V")
    inner = (time > start) & (time < stop)
    if np.ptp(np.concatenate([np.interp([start, stop], time, vref), vref[inner]])) > FLAT * value:
        raise MeasurementError(f"{name} is not settled {what}")
    return value


def final_value(time, vref, name="VREF"):
    """Mean over the last DWELL of the record, which must end settled."""
    if time[-1] - time[0] < 2 * DWELL:
        raise MeasurementError("record too short")
    return settled_value(time, vref, time[-1] - DWELL, time[-1], "at the end of the record", name)


def settle_time(time, vref, pd):
    """Time from the falling PD edge until VREF enters, and then stays
    within, 0.5 % of its final value."""
    time, vref, pd = records(time, vref, pd)
    sleep, wake = pd_pulse(time, vref, pd)
    final = final_value(time, vref)

    # Check that power-down pulls VREF low
    asleep = vref[(time > sleep) & (time < wake)]
    low = np.flatnonzero(asleep < HELD)
    if low.size == 0:
        raise MeasurementError(f"VREF never falls below {HELD:g} V while PD is high")

    # Find the last entry into the band
    entry = band_entry(time, vref, final, sleep)
    if entry < wake:
        raise MeasurementError("VREF is back in the band before PD falls")

    # Check that VREF stays low until PD falls
    if np.any(asleep[low[0]:] >= HELD):
        raise MeasurementError(f"VREF rises above {HELD:g} V again while PD is high")
    return entry - wake


def hold_end(time, pd, holdx, wake):
    """Time where HOLDX first falls through half its high level after wake. HOLDX is a
    full-swing level, so its high level after wake must reach half of PD's, which follows
    the supply."""
    high = peak_from(time, holdx, wake)
    if high < 0.5 * pd.max():
        raise MeasurementError(f"HOLDX is never high after PD falls, it reaches only {high:.3f} V")
    falls = [when for when, direction in crossings(time, holdx, 0.5 * high)
             if direction < 0 and when > wake]
    if not falls:
        raise MeasurementError("HOLDX does not fall after PD falls")
    return falls[0]


def vcore_at_hold_end(time, vref, pd, vcore, holdx):
    """VCORE where HOLDX first falls after the falling PD edge, in % above VCORE's settled
    final value."""
    time, vref, pd, vcore, holdx = records(time, vref, pd, vcore, holdx,
                                           names=("VREF", "PD", "VCORE", "HOLDX"))
    wake = pd_pulse(time, vref, pd)[1]
    final = final_value(time, vcore, "VCORE")
    release = hold_end(time, pd, holdx, wake)
    return (np.interp(release, time, vcore) / final - 1) * 100


def vref_peak_after_wake(time, vref, pd):
    """Highest VREF from the falling PD edge to the end of the record."""
    time, vref, pd = records(time, vref, pd)
    wake = pd_pulse(time, vref, pd)[1]
    if time[-1] - wake < DWELL:
        raise MeasurementError(f"less than {DWELL * 1e6:g} us of record after PD falls")
    return peak_from(time, vref, wake)


def vref_peak_power_up(time, vref, pd):
    """Highest VREF of a power-up with PD held low, once VREF has settled."""
    time, vref, pd = records(time, vref, pd)
    if np.any(pd > 0.3):
        raise MeasurementError(f"PD reaches {pd.max():.3f} V, it must stay low")
    final_value(time, vref)
    return vref.max()
