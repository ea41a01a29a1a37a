"""Junction law"""

import numpy as np

from qbg import MeasurementError, finite_array

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE


def fit_law(volts, amps, temp_c):
    """IS and NF of I = IS (exp(V / (NF VT)) - 1) from a forward sweep at one temperature."""
    volts = finite_array(volts, "junction voltage")
    amps = finite_array(amps, "junction current")
    if volts.size != amps.size or volts.size < 3:
        raise MeasurementError("need at least three matching voltage and current points")
    if np.any(amps <= 0):
        raise MeasurementError("junction currents must be positive")
    if np.any(np.diff(volts) <= 0) or np.any(np.diff(amps) <= 0):
        raise MeasurementError("voltage and current must rise together")

    # Fit ln I against V; the -1 is below 1e-9 of I at these biases
    vt = thermal_voltage(temp_c)
    slope, intercept = np.polyfit(volts, np.log(amps), 1)
    saturation, ideality = np.exp(intercept), 1 / (slope * vt)
    if not 0.9 < ideality < 1.3:
        raise MeasurementError(f"ideality {ideality:.3f} is no forward junction law")

    # Refuse a sweep that the law does not describe
    worst = np.max(np.abs(volts - law_voltage(amps, saturation, ideality, temp_c)))
    if worst > 1e-4:
        raise MeasurementError(f"the law misses the sweep by {worst * 1e3:.3f} mV")
    return saturation, ideality


def law_current(volts, saturation, ideality, temp_c):
    return saturation * np.expm1(np.asarray(volts) / (ideality * thermal_voltage(temp_c)))


def law_voltage(amps, saturation, ideality, temp_c):
    return ideality * thermal_voltage(temp_c) * np.log1p(np.asarray(amps) / saturation)
