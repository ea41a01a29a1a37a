"""Phasors of a sine response in a transient record"""

import numpy as np

from qbg import MeasurementError, finite_array

# fewest samples a period, and the largest gap as a part of a period
SAMPLES_PER_PERIOD = 20
LARGEST_STEP = 1 / 8

# whole periods must hold to this part of a period
PERIOD_TOLERANCE = 1e-6


def phasor(time, values, frequency, start, stop, reference=None):
    """Complex amplitude X of values at frequency over the window start to stop.

    values ~ mean + |X| sin(2 pi f (t - reference) + arg X), with reference at
    start unless given. X is twice the mean over the window of the products of
    values with sin and cos of the reference phase, sin for its real part.
    The record is taken as linear between samples, and each product is
    integrated exactly, so a constant gives exactly nothing over whole periods.
    """
    time = finite_array(time, "time")
    values = finite_array(values, "values")
    if time.size != values.size:
        raise MeasurementError("time and values differ in length")
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not strictly increasing")
    if not np.isfinite(frequency) or frequency <= 0:
        raise MeasurementError(f"frequency {frequency} is not positive")
    if not start < stop:
        raise MeasurementError(f"window {start:g} to {stop:g} s is empty")
    reference = start if reference is None else reference

    # Check whole periods inside the record
    periods = (stop - start) * frequency
    if periods < 1 - PERIOD_TOLERANCE or abs(periods - round(periods)) > PERIOD_TOLERANCE:
        raise MeasurementError(
            f"window {start:g} to {stop:g} s holds {periods:.6f} periods of {frequency:g} Hz, "
            "not a whole number")
    if time[0] > start or time[-1] < stop:
        raise MeasurementError(
            f"record {time[0]:g} to {time[-1]:g} s does not cover the window "
            f"{start:g} to {stop:g} s")

    # Clip the record to the window
    inside = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_values = np.interp(window_time, time, values)
    steps = np.diff(window_time)
    if window_time.size - 1 < SAMPLES_PER_PERIOD * round(periods) \
            or steps.max() > LARGEST_STEP / frequency:
        raise MeasurementError(
            f"record too coarse at {frequency:g} Hz: {window_time.size - 1} steps over "
            f"{round(periods)} periods, largest {steps.max():.3g} s")

    # Remove the mean, which whole periods reject, to keep the sums small
    window_values = window_values - np.sum(
        steps * (window_values[1:] + window_values[:-1]) / 2) / (stop - start)

    # Integrate each linear piece against exp(-j theta) exactly
    rate = -2j * np.pi * frequency
    slope = np.diff(window_values) / steps
    turn = np.exp(rate * (window_time - reference))
    upper = turn[1:] * (window_values[1:] / rate - slope / rate**2)
    lower = turn[:-1] * (window_values[:-1] / rate - slope / rate**2)
    integral = np.sum(upper - lower)

    # sin + j cos is j exp(-j theta)
    return 2j * integral / (stop - start)


def settled_phasor(time, values, frequency, start, stop, reference=None, tolerance=1e-2):
    """Phasor over the window, refused when the first and last periods differ
    by more than tolerance of its magnitude (a response still settling)."""
    whole = phasor(time, values, frequency, start, stop, reference)
    period = 1 / frequency
    periods = round((stop - start) * frequency)
    if periods < 2:
        raise MeasurementError(f"window holds {periods} period, need two to check settling")
    first = phasor(time, values, frequency, start, start + period, reference)
    last = phasor(time, values, frequency, start + (periods - 1) * period, stop, reference)
    if abs(last - first) > tolerance * abs(whole):
        raise MeasurementError(
            f"response at {frequency:g} Hz has not settled: first and last periods differ "
            f"by {abs(last - first) / abs(whole) * 100:.2f} %")
    return whole
