"""Wake-up settling time and VREF peaks"""

import numpy as np

from qbg import MeasurementError, finite_array

BAND = 0.005
WINDOW = 2e-6
DWELL = 5e-6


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


def records(time, vref, pd):
    """Time, VREF and PD as finite arrays of one length, time strictly increasing."""
    time, vref, pd = (finite_array(values, name) for values, name
                      in ((time, "time"), (vref, "VREF"), (pd, "PD")))
    if not time.size == vref.size == pd.size:
        raise MeasurementError("time, VREF and PD differ in length")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not strictly increasing")
    return time, vref, pd


def pd_pulse(time, pd):
    """Rising and falling edge of the one PD pulse in the record."""
    edges = crossings(time, pd, 0.5 * pd.max())
    if [direction for _, direction in edges] != [1, -1]:
        found = ", ".join(f"{'rise' if direction > 0 else 'fall'} at {when * 1e6:.3f} us"
                          for when, direction in edges)
        raise MeasurementError(f"PD must rise once and then fall once, found: {found or 'no edge'}")
    return edges[0][0], edges[1][0]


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


def settle_time(time, vref, pd):
    """Time from the falling PD edge until VREF enters, and then stays
    within, 0.5 % of its value before sleep."""
    time, vref, pd = records(time, vref, pd)
    sleep, wake = pd_pulse(time, pd)

    # Take the value before sleep
    if sleep - WINDOW < time[0]:
        raise MeasurementError(f"less than {WINDOW * 1e6:g} us of record before PD rises")
    final = window_mean(time, vref, sleep - WINDOW, sleep)
    if not 0.5 < final < 0.7:
        raise MeasurementError(f"VREF before sleep is {final:.4f} V")

    # Check that power-down holds VREF low
    asleep = (time > sleep) & (time < wake)
    if not np.any(vref[asleep] < 0.1):
        raise MeasurementError("VREF never falls below 0.1 V while PD is high")

    # Find the last entry into the band
    entry = band_entry(time, vref, final, sleep)
    if entry < wake:
        raise MeasurementError("VREF is back in the band before PD falls")
    return entry - wake


def vref_peak_after_wake(time, vref, pd):
    """Highest VREF from the falling PD edge to the end of the record."""
    time, vref, pd = records(time, vref, pd)
    wake = pd_pulse(time, pd)[1]
    if time[-1] - wake < DWELL:
        raise MeasurementError(f"less than {DWELL * 1e6:g} us of record after PD falls")
    return peak_from(time, vref, wake)


def final_value(time, vref):
    """Mean VREF over the last DWELL of the record, which must end settled."""
    if time[-1] - time[0] < 2 * DWELL:
        raise MeasurementError("record too short")
    final = window_mean(time, vref, time[-1] - DWELL, time[-1])
    if not 0.5 < final < 0.7:
        raise MeasurementError(f"VREF at the end of the record is {final:.4f} V")
    tail = time >= time[-1] - DWELL
    if np.ptp(vref[tail]) > BAND * final:
        raise MeasurementError("VREF has not settled by the end of the record")
    return final


def vref_peak_power_up(time, vref, pd):
    """Highest VREF of a power-up with PD held low, once VREF has settled."""
    time, vref, pd = records(time, vref, pd)
    if np.any(pd > 0.3):
        raise MeasurementError(f"PD reaches {pd.max():.3f} V, it must stay low")
    final_value(time, vref)
    return vref.max()
