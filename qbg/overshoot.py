"""VREF above its own final value, and recovery from a PD pulse"""

from qbg import MeasurementError
from qbg.wakeup import WINDOW, band_entry, final_value, pd_pulse, peak_from, records, window_mean

# The value before the pulse ends this long before its edge, clear of the edge itself
GUARD = 0.1e-6


def overshoot_pct(time, vref, start):
    """Highest VREF from start to the end of the record, in % above the final value."""
    return (peak_from(time, vref, start) / final_value(time, vref) - 1) * 100


def pulse_recovery(time, vref, pd):
    """Time from the falling edge of a PD pulse until VREF is back, to stay, within 0.5 %
    of its value before the pulse, and the highest VREF after that edge in % above the
    final value."""
    time, vref, pd = records(time, vref, pd)
    rise, fall = pd_pulse(time, pd)
    if rise - GUARD - WINDOW < time[0]:
        raise MeasurementError(f"less than {WINDOW * 1e6:g} us of record before PD rises")
    before = window_mean(time, vref, rise - GUARD - WINDOW, rise - GUARD)
    if not 0.5 < before < 0.7:
        raise MeasurementError(f"VREF before the pulse is {before:.4f} V")

    # Find the entry into the band after the rising edge
    entry = band_entry(time, vref, before, rise)
    settle = 0.0 if entry is None else max(entry - fall, 0.0)
    return settle, overshoot_pct(time, vref, fall)
