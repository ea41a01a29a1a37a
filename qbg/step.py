"""Closed-loop step overshoot"""

import numpy as np

from qbg import MeasurementError, finite_array
from qbg.wakeup import window_mean

BEFORE = 5e-6       # baseline window ending at the step
FINAL = 10e-6       # final-value window ending at the end of the record


def overshoot(time, value, step):
    """Overshoot of value after a step at time step, as a fraction of its
    change; zero when the response never passes its final value."""
    time = finite_array(time, "time")
    value = finite_array(value, "value")
    if time.size != value.size:
        raise MeasurementError("time and value differ in length")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not strictly increasing")
    if not time[0] <= step - BEFORE or not step + 2 * FINAL <= time[-1]:
        raise MeasurementError(f"the record must run from {BEFORE * 1e6:g} us before the "
                               f"step to {2 * FINAL * 1e6:g} us after it")

    start = window_mean(time, value, step - BEFORE, step)
    final = window_mean(time, value, time[-1] - FINAL, time[-1])
    change = final - start
    after = time > step
    spread = np.ptp(value[time > time[-1] - FINAL])
    if abs(change) == 0 or spread > 0.05 * abs(change):
        raise MeasurementError("the response has not settled by the end of the record")
    peak = np.max((value[after] - final) * np.sign(change)) / abs(change)
    # below 0.01 % the overshoot is the final window's own ripple
    return peak if peak > 1e-4 else 0.0


def damping(fraction):
    """Damping ratio of a pole pair from its overshoot M (1 for none).

        zeta = -ln M / sqrt(pi^2 + ln^2 M)
    """
    if not 0 <= fraction < 1:
        raise MeasurementError(f"overshoot {fraction:.3g} is outside 0 to 1")
    if fraction == 0:
        return 1.0
    log = np.log(fraction)
    return min(1.0, -log / np.sqrt(np.pi**2 + log**2))


def phase_margin_from_damping(zeta):
    """Phase margin in degrees of the open loop whose closed loop has damping zeta.

        PM = atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2))

    This is an estimate for a loop that is not second order, and no overshoot
    only bounds the margin from below (76.3 deg at zeta = 1).
    """
    return np.degrees(np.arctan(2 * zeta / np.sqrt(np.sqrt(1 + 4 * zeta**4) - 2 * zeta**2)))


def step_figures(time, value, step):
    """Overshoot in % and the phase margin estimate in degrees."""
    fraction = overshoot(time, value, step)
    return 100 * fraction, phase_margin_from_damping(damping(fraction))
