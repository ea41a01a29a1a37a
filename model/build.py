"""Model assembly from block results"""

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model.core import Core, Junction, Unit
from qbg import MeasurementError, finite_array

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "cells"))
import make_qbg_core as writer  # noqa: E402

# A ratio further than this from its design value is a wiring or reading fault
RATIO_TOLERANCE = 0.1


@dataclass
class Parts:
    """Block results that do not depend on the supply: laws per Nx and units, per temperature."""
    laws: dict
    units: list
    temps: list


def halves():
    return {name: count for name, count, _, _ in writer.MIRROR}


def assemble(parts, temp, code, ratio_error=None, offset=0.0, buffer_offset=0.0):
    """The core equations' inputs at one temperature and trim code."""
    index = parts.temps.index(temp)
    groups = {name: Junction(count, *parts.laws[nx][index])
              for name, count, nx, _, _ in writer.JUNCTIONS}
    strings = {name: units for name, _, units, _ in writer.STRINGS}
    return Core(temp_c=temp, q1=groups["Q1"], q2=groups["Q2"], q3=groups["Q3"],
                unit=Unit(*parts.units[index]), strings=strings, halves=halves(),
                tap_units=writer.R3_TOP - code,
                ratio_error=ratio_error or {"M1": 1.0, "M3": 1.0, "M4": 1.0},
                offset=offset, buffer_offset=buffer_offset)


def operating_conditions(cases, states):
    """Bias points of the blocks: temperature, supply and the core's node voltages."""
    return [{"temp": temp, "vdd": vdd, "va": state["va"], "vb": state["vb"], "vf": state["vf"],
             "vt0": state["vt0"], "vcore": state["vcore"], "i2": state["i2"]}
            for (temp, vdd), state in zip(cases, states)]


def level_crossing(x, y, level, what):
    """The x where y crosses level, refusing no crossing or more than one."""
    x, y = finite_array(x, what), finite_array(y, what)
    above = y > level
    changes = np.flatnonzero(above[1:] != above[:-1])
    if changes.size != 1:
        raise MeasurementError(f"{what}: {changes.size} crossings of {level:.6g}, expected one")
    index = changes[0]
    return x[index] + (level - y[index]) * (x[index + 1] - x[index]) / (y[index + 1] - y[index])


def mirror_ratio(output, reference, nominal):
    """Ratio error of a mirror output against the reference branch, for a design ratio."""
    if reference <= 0 or output <= 0:
        raise MeasurementError("mirror currents must be positive")
    error = output / reference / nominal
    if abs(error - 1) > RATIO_TOLERANCE:
        raise MeasurementError(f"mirror ratio {output / reference:.4f} is not the design's {nominal:g}")
    return error


def offsets_at(case, state, opamp_sweep, mirror_currents):
    """Op-amp offset, mirror ratio errors and buffer bias at one bias point."""
    size = halves()
    pg, i1, i2, i3, i4, i6 = mirror_currents

    # Find the PG that gives the core's M2 current
    gate = level_crossing(pg, i2, state["i2"], "M2 current against PG")
    at = {name: float(np.interp(gate, pg, values))
          for name, values in (("M1", i1), ("M2", i2), ("M3", i3), ("M4", i4), ("M6", i6))}
    ratio_error = {name: mirror_ratio(at[name], at["M2"], size[name] / size["M2"])
                   for name in ("M1", "M3", "M4")}

    # Find V(B) - V(A) that puts the op-amp's output at that PG
    difference, output, _ = opamp_sweep
    offset = -level_crossing(difference, output, gate, "op-amp output against its input")
    return {"vdd": case["vdd"], "pg": gate, "ratio_error": ratio_error, "offset": offset,
            "ib": at["M6"]}
