"""Drift over temperature and supply"""

import numpy as np

from qbg import MeasurementError, check_vref, finite_array


def box_tc_ppm(temps_c, volts):
    """Box TC from -40 to 85 C in ppm/C, relative to VREF at 27 C."""
    temps_c = finite_array(temps_c, "temperature")
    volts = finite_array(volts, "VREF")
    if temps_c.size != volts.size or temps_c.size < 2:
        raise MeasurementError("need matching temperature and VREF arrays")
    if np.any(np.diff(temps_c) <= 0):
        raise MeasurementError("temperatures are not strictly increasing")
    if temps_c[0] > -40 + 0.01 or temps_c[-1] < 85 - 0.01:
        raise MeasurementError(
            f"sweep {temps_c[0]:g} to {temps_c[-1]:g} C does not cover -40 to 85 C")
    check_vref(volts)

    # Take the box over the range, ends interpolated
    inside = (temps_c > -40) & (temps_c < 85)
    box = np.concatenate([np.interp([-40, 85], temps_c, volts), volts[inside]])
    return (box.max() - box.min()) / np.interp(27, temps_c, volts) / 125 * 1e6


def line_mv_per_v(vdd, vref):
    """Line regulation from 1.08 to 1.32 V in mV/V."""
    vdd = finite_array(vdd, "supply")
    vref = finite_array(vref, "VREF")
    if vdd.size != vref.size:
        raise MeasurementError("need matching supply and VREF arrays")

    # Keep the supply range
    used = (vdd >= 1.08 - 1e-3) & (vdd <= 1.32 + 1e-3)
    if not used.any() or vdd[used].min() > 1.08 + 1e-3 or vdd[used].max() < 1.32 - 1e-3:
        raise MeasurementError("sweep does not cover 1.08 to 1.32 V")
    check_vref(vref[used])

    return (vref[used].max() - vref[used].min()) / 0.24 * 1e3
