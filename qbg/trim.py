"""Trim step and coverage"""

import numpy as np

from qbg import MeasurementError, check_vref, finite_array

CODES = 16
UNTRIMMED = 8


def by_code(codes, values):
    """Order values by trim code, requiring each of 0 to 15 exactly once."""
    codes = finite_array(codes, "code")
    values = finite_array(values, "VREF")
    if codes.size != values.size:
        raise MeasurementError("codes and values differ in length")
    if sorted(codes) != list(range(CODES)):
        raise MeasurementError(f"codes must be 0 to {CODES - 1} once each")
    return values[np.argsort(codes)]


def cover_sides(codes, vref):
    """Largest step, and the coverage of a die that reads low and of one that reads
    high at code 1000, all in % of the code 1000 value."""
    volts = by_code(codes, vref)
    check_vref(volts)
    centre = volts[UNTRIMMED]

    step = np.max(np.abs(np.diff(volts))) / centre
    half = step / 2
    low = 1 - (1 - half) * centre / volts.max()
    high = (1 + half) * centre / volts.min() - 1
    return 100 * step, 100 * low, 100 * high


def trim_figures(codes, vref):
    """Largest step and coverage, both in % of the code 1000 value."""
    step, low, high = cover_sides(codes, vref)
    return step, min(low, high)


def nearest_code(values_by_code, target=0.6):
    """Code whose value is nearest the target, the lower code on a tie."""
    if not hasattr(values_by_code, "items"):
        values_by_code = dict(enumerate(values_by_code))
    codes = list(values_by_code)
    volts = by_code(codes, [values_by_code[code] for code in codes])
    return int(np.argmin(np.abs(volts - target)))
