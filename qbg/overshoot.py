"""VREF above its own final value"""

import numpy as np

from qbg import MeasurementError
from qbg.wakeup import BAND, DWELL, WINDOW, window_mean


def final_value(time, vref):
    """Mean VREF over the last WINDOW of the record, which must end settled."""
    if time[-1] - time[0] < 2 * DWELL:
        raise MeasurementError("record too short")
    final = window_mean(time, vref, time[-1] - WINDOW, time[-1])
    if not 0.5 < final < 0.7:
        raise MeasurementError(f"VREF at the end of the record is {final:.4f} V")
    tail = time >= time[-1] - DWELL
    if np.ptp(vref[tail]) > BAND * final:
        raise MeasurementError("VREF has not settled by the end of the record")
    return final


def overshoot_pct(time, vref, start):
    """Highest VREF from start to the end of the record, in % above the final value."""
    final = final_value(time, vref)
    after = time >= start
    peak = max(np.interp(start, time, vref), vref[after].max())
    return (peak / final - 1) * 100
