"""VREF above its own final value, and recovery from a PD pulse"""

import numpy as np

from qbg import MeasurementError
from qbg.wakeup import BAND, DWELL, WINDOW, crossings, final_value, records, window_mean

# The value before the pulse ends this long before its edge, clear of the edge itself
GUARD = 0.1e-6


def overshoot_pct(time, vref, start):
    """Highest VREF from start to the end of the record, in % above the final value."""
    final = final_value(time, vref)
    after = time >= start
    peak = max(np.interp(start, time, vref), vref[after].max())
    return (peak / final - 1) * 100


def pulse_edges(time, pd):
    """Rising and falling edge of the one PD pulse in the record."""
    edges = crossings(time, pd, 0.5 * pd.max())
    if [direction for _, direction in edges] != [1, -1]:
        raise MeasurementError("PD must rise once and then fall once")
    return edges[0][0], edges[1][0]


def pulse_recovery(time, vref, pd):
    """Time from the falling edge of a PD pulse until VREF is back, to stay, within 0.5 %
    of its value before the pulse, and the highest VREF after that edge in % above the
    final value."""
    time, vref, pd = records(time, vref, pd)
    rise, fall = pulse_edges(time, pd)
    if rise - GUARD - WINDOW < time[0]:
        raise MeasurementError(f"less than {WINDOW * 1e6:g} us of record before PD rises")
    before = window_mean(time, vref, rise - GUARD - WINDOW, rise - GUARD)
    if not 0.5 < before < 0.7:
        raise MeasurementError(f"VREF before the pulse is {before:.4f} V")

    # Find the last sample outside the band after the rising edge
    outside = np.flatnonzero((time >= rise) & (np.abs(vref - before) > BAND * before))
    if outside.size == 0:
        return 0.0, overshoot_pct(time, vref, fall)
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasurementError("VREF is outside the band at the end of the record")
    edge = before + np.copysign(BAND * before, vref[last] - before)
    fraction = (edge - vref[last]) / (vref[last + 1] - vref[last])
    entry = time[last] + fraction * (time[last + 1] - time[last])
    if time[-1] - entry < DWELL:
        raise MeasurementError(
            f"VREF has been in the band for only {(time[-1] - entry) * 1e6:.2f} us")
    return max(entry - fall, 0.0), overshoot_pct(time, vref, fall)
