"""VREF above its own final value, and recovery from a PD pulse or a supply dip"""

import numpy as np

from qbg import MeasurementError
from qbg.wakeup import (DWELL, band_entry, crossings, final_value, pd_pulse, peak_from, records,
                        settled_value)

# The value before a PD pulse or a supply dip ends this long before its start, clear of
# the edge itself
GUARD = 0.1e-6

# The supply is in a dip while it is more than this below its level before the dip
SUPPLY_TOLERANCE = 10e-3

# The dip starts where the supply first leaves its level by this much, because VREF already
# moves with the supply's slope before the supply is 10 mV down
DEPARTURE = 1e-3


def overshoot_pct(time, vref, start):
    """Highest VREF from start to the end of the record, in % above the final value."""
    return (peak_from(time, vref, start) / final_value(time, vref) - 1) * 100


def recovery_time(time, vref, start, back, what):
    """Time from back until VREF is back, to stay, within 0.5 % of its settled value before
    start; 0 if VREF never leaves that band from start on."""
    if start - GUARD - DWELL < time[0]:
        raise MeasurementError(f"less than {DWELL * 1e6:g} us of record before {what}")
    if time[-1] - back < DWELL:
        raise MeasurementError(f"less than {DWELL * 1e6:g} us of record after {what}")
    before = settled_value(time, vref, start - GUARD - DWELL, start - GUARD, f"before {what}")

    # Find the entry into the band after start
    entry = band_entry(time, vref, before, start)
    return 0.0 if entry is None else max(entry - back, 0.0)


def pulse_recovery(time, vref, pd):
    """Time from the falling edge of a PD pulse until VREF is back, to stay, within 0.5 %
    of its settled value before the pulse, and the highest VREF after that edge in % above
    the final value."""
    time, vref, pd = records(time, vref, pd)
    rise, fall = pd_pulse(time, vref, pd)
    return recovery_time(time, vref, rise, fall, "the pulse"), overshoot_pct(time, vref, fall)


def supply_dip(time, vdd):
    """Start and end of the one supply dip in the record. The supply is in a dip where it
    falls more than SUPPLY_TOLERANCE below its highest value so far, which is its level; the
    dip starts where it last left its level by DEPARTURE before that, and ends where it is
    back within SUPPLY_TOLERANCE."""
    highest = np.maximum.accumulate(vdd)
    low = np.flatnonzero(vdd < highest - SUPPLY_TOLERANCE)
    if low.size == 0:
        raise MeasurementError(f"v(vdd) never falls more than {SUPPLY_TOLERANCE * 1e3:g} mV "
                               "below its level, no dip")
    level = highest[low[0]]

    # Time the edges from the last sample before the dip, which is at or above the threshold
    first = low[0] - 1
    edges = crossings(time[first:], vdd[first:], level - SUPPLY_TOLERANCE)
    if len(edges) > 2:
        raise MeasurementError(f"more than one supply dip, v(vdd) falls {(len(edges) + 1) // 2} "
                               f"times below {level - SUPPLY_TOLERANCE:.3f} V")
    if len(edges) < 2:
        raise MeasurementError(f"v(vdd) is not back within {SUPPLY_TOLERANCE * 1e3:g} mV of "
                               f"{level:.3f} V by the end of the record")
    back = edges[1][0]
    leaving = [when for when, direction in
               crossings(time[:low[0] + 1], vdd[:low[0] + 1], level - DEPARTURE) if direction < 0]
    start = leaving[-1] if leaving else edges[0][0]
    if np.any(vdd[time > back] > level + SUPPLY_TOLERANCE):
        raise MeasurementError(f"v(vdd) returns more than {SUPPLY_TOLERANCE * 1e3:g} mV above "
                               f"its level {level:.3f} V")
    return start, back


def dip_recovery(time, vref, vdd):
    """Time from the supply's return until VREF is back, to stay, within 0.5 % of its
    settled value before the dip, the highest VREF from the dip's start in % above the final
    value, and the lowest supply from the dip's start."""
    time, vref, vdd = records(time, vref, vdd, names=("VREF", "VDD"))
    start, back = supply_dip(time, vdd)
    settle = recovery_time(time, vref, start, back, "the dip")
    return settle, overshoot_pct(time, vref, start), vdd[time >= start].min()
