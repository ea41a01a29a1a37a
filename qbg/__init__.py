"""quasibandgap measurement code"""

import numpy as np


class MeasurementError(Exception):
    """A figure that cannot be measured from the data given."""


def finite_array(values, what):
    """Return values as a 1-D float array, refusing text, NaN and inf."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"{what}: not a list of numbers") from None
    if array.ndim != 1 or not np.all(np.isfinite(array)):
        raise MeasurementError(f"{what}: not a list of finite numbers")
    return array


def check_vref(volts):
    """Refuse VREF values outside 0.5 to 0.7 V."""
    if np.any((volts < 0.5) | (volts > 0.7)):
        raise MeasurementError(
            f"VREF {np.min(volts):.4f} to {np.max(volts):.4f} V is outside 0.5 to 0.7 V")
