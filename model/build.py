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

# Plausible bounds of each block term: the largest magnitude, and the largest bend, the
# distance of one value from the straight line through its neighbours in temperature. Each
# bend bound is five times or more the largest bend seen at any corner.
TERM_BOUNDS = [
    # D2 sits where D1 does, which leaves 0.05 to 0.24 mV; a skewed load mirror (the planted
    # fault) gives 3.8 mV
    ("op-amp offset", "uV", 1e6, lambda term: term["offset"], 4e-3, 20e-6),
    # XRM matches the buffer's mirror; with the input pair at L 12.5 um, for the release,
    # about 0.2 mV is left at typical and 0.51 mV at slow_cold (35 C, 1.08 V); an
    # unconverged block run gave -2.64 mV
    ("buffer offset", "uV", 1e6, lambda term: term["buffer_offset"], 1e-3, 50e-6),
    # Every mirror output is cascoded, which holds the ratios within 1e-4; 0.1 % is the
    # budget of I(M4) / I(M2) over the supply
    ("M1 ratio error", "ppm", 1e6, lambda term: term["ratio_error"]["M1"] - 1, 1e-3, 5e-5),
    ("M3 ratio error", "ppm", 1e6, lambda term: term["ratio_error"]["M3"] - 1, 1e-3, 5e-5),
    ("M4 ratio error", "ppm", 1e6, lambda term: term["ratio_error"]["M4"] - 1, 1e-3, 5e-5),
    ("M6 ratio error", "ppm", 1e6, lambda term: term["ratio_error"]["M6"] - 1, 1e-3, 5e-5),
    # Base current of eight sense junctions, 2 to 9 nA; 30 nA would take 2.5 % of Q1's current
    ("start-up current", "nA", 1e9, lambda term: term["start_current"], 30e-9, 1e-9),
    # Gate and junction leakage of the tree's 1/0.5 um switches, 0.44 nA a tap at most
    # (fast_hot, 85 C); 2 nA would move VCORE by 1.3 mV
    ("trim tree current", "nA", 1e9,
     lambda term: np.array([currents for _, currents in sorted(term["tap_currents"].items())]),
     2e-9, 0.2e-9),
    # Gate leakage of the buffer's 3/25 um input, 0.32 nA at most (fast_hot, 85 C)
    ("buffer input current", "nA", 1e9, lambda term: term["buffer_current"], 2e-9, 0.2e-9),
]


@dataclass
class Parts:
    """Block results that do not depend on the supply: laws per Nx and units, per temperature."""
    laws: dict
    units: list
    temps: list


def halves():
    return {name: count for name, count, _, _ in writer.MIRROR}


def assemble(parts, temp, code, term=None):
    """The core equations' inputs at one temperature and trim code, with the block terms."""
    index = parts.temps.index(temp)
    groups = {name: Junction(count, *parts.laws[nx][index])
              for name, count, nx, _, _ in writer.JUNCTIONS}
    strings = {name: units for name, _, units, _ in writer.STRINGS}
    core = Core(temp_c=temp, q1=groups["Q1"], q2=groups["Q2"], q3=groups["Q3"],
                unit=Unit(*parts.units[index]), strings=strings, halves=halves(),
                tap_units=writer.R3_TOP - code)
    if term is None:
        return core
    if code not in term["tap_currents"]:
        raise MeasurementError(f"the trim block did not run at code {code}")
    core.ratio_error = term["ratio_error"]
    core.offset, core.buffer_offset = term["offset"], term["buffer_offset"]
    core.start_current, core.buffer_current = term["start_current"], term["buffer_current"]
    core.tap_currents = term["tap_currents"][code]
    return core


def tap_voltages(parts, temp, state):
    """Voltage of each R3 tap, T0 first, at a core state."""
    units = writer.R3_TOP
    unit = Unit(*parts.units[parts.temps.index(temp)])
    return [state["i4"] * unit.tap(units, units - code, state["vt0"])
            for code in range(writer.R3_TAPS)]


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


def offsets_at(case, state, opamp_sweep, mirror_sweep):
    """Op-amp offset, mirror ratio errors and buffer bias at one bias point."""
    pg, i2, *errors, i6 = mirror_sweep

    # Find the PG that gives the core's M2 current
    gate = level_crossing(pg, i2, state["i2"], "M2 current against PG")
    ratio_error = {name: 1 + float(np.interp(gate, pg, values))
                   for name, values in zip(("M1", "M3", "M4", "M6"), errors)}

    # Find V(B) - V(A) that puts the op-amp's output at that PG
    difference, output, _ = opamp_sweep
    offset = -level_crossing(difference, output, gate, "op-amp output against its input")
    return {"vdd": case["vdd"], "pg": gate, "ratio_error": ratio_error, "offset": offset,
            "ib": float(np.interp(gate, pg, i6))}


def bends(temps, values):
    """Distance of each inner value from the straight line through its two neighbours."""
    temps, values = np.asarray(temps, dtype=float), np.asarray(values, dtype=float)
    weight = (temps[1:-1] - temps[:-2]) / (temps[2:] - temps[:-2])
    weight = weight.reshape((-1,) + (1,) * (values.ndim - 1))
    return values[1:-1] - (values[:-2] + weight * (values[2:] - values[:-2]))


def check_terms(cases, terms):
    """Refuse a block term beyond its bound, or one that bends over temperature at one supply."""
    for name, unit, scale, read, bound, bend in TERM_BOUNDS:
        values = [np.asarray(read(term), dtype=float) for term in terms]
        for (temp, vdd), value in zip(cases, values):
            if not np.all(np.isfinite(value)):
                raise MeasurementError(f"{name} at {temp:g} C, {vdd:.2f} V is not finite")
            worst = float(value.flat[np.argmax(np.abs(value))])
            if abs(worst) > bound:
                raise MeasurementError(f"{name} at {temp:g} C, {vdd:.2f} V is {worst * scale:.1f} {unit}, "
                                       f"beyond its bound of {bound * scale:g} {unit}")
        for supply in sorted({vdd for _, vdd in cases}):
            rows = sorted((temp, index) for index, (temp, vdd) in enumerate(cases) if vdd == supply)
            if len(rows) < 3:
                continue
            temps = [temp for temp, _ in rows]
            found = bends(temps, np.array([values[index] for _, index in rows]))
            flat = np.abs(found).reshape(len(found), -1).max(axis=1)
            worst = int(np.argmax(flat))
            if flat[worst] > bend:
                raise MeasurementError(f"{name} at {temps[worst + 1]:g} C, {supply:.2f} V bends "
                                       f"{flat[worst] * scale:.1f} {unit} from its neighbours in "
                                       f"temperature, more than {bend * scale:g} {unit}")
