"""Core equations"""

from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq

from model.junction import law_current, law_voltage
from qbg import MeasurementError


@dataclass
class Junction:
    """One group of identical instances with its per-instance law."""
    count: int
    saturation: float
    ideality: float

    def current(self, volts, temp_c):
        return self.count * law_current(volts, self.saturation, self.ideality, temp_c)

    def voltage(self, amps, temp_c):
        return law_voltage(amps / self.count, self.saturation, self.ideality, temp_c)


@dataclass
class Unit:
    """rhigh unit resistance against the unit's voltage above VSS, at one temperature."""
    volts: np.ndarray
    ohms: np.ndarray

    def string(self, units, top):
        """Resistance of a string of units whose top sits at top volts."""
        return self.tap(units, units, top)

    def tap(self, units, below, top):
        """Resistance from a tap below units up from VSS down to VSS."""
        middles = top * (np.arange(below) + 0.5) / units
        return float(np.sum(np.interp(middles, self.volts, self.ohms)))


@dataclass
class Core:
    """Everything the core equations need at one temperature and supply."""
    temp_c: float
    q1: Junction
    q2: Junction
    q3: Junction
    unit: Unit
    strings: dict           # R2A, R2B, R2F, R1 and R3 in units
    halves: dict            # M1 to M4 in half units
    tap_units: int          # R3 units below the code's tap
    ratio_error: dict = field(default_factory=lambda: {"M1": 1.0, "M3": 1.0, "M4": 1.0})
    offset: float = 0.0     # V(A) - V(B) that the op-amp leaves
    buffer_offset: float = 0.0
    start_current: float = 0.0      # drawn from node A by the start-up's sense
    tap_currents: np.ndarray = None  # from the trim tree into T0, T1, ... of R3
    buffer_current: float = 0.0     # drawn from the selected tap by the buffer's input


def node_a(core, current):
    """V(A) where Q1, R2A and the start-up's sense take the M1 current."""
    def balance(volts):
        r2a = core.unit.string(core.strings["R2A"], volts)
        return core.q1.current(volts, core.temp_c) + volts / r2a + core.start_current - current

    return brentq(balance, 0.0, 1.5, xtol=1e-12)


def branch_f(core, current, emitter):
    """V(F) and the Q3 current where Q3 and R2F take the M3 current, Q3's emitter at E."""
    def balance(volts):
        r2f = core.unit.string(core.strings["R2F"], volts)
        return core.q3.current(volts - emitter, core.temp_c) + volts / r2f - current

    volts = brentq(balance, emitter, 1.5, xtol=1e-12)
    return volts, current - volts / core.unit.string(core.strings["R2F"], volts)


def state(core, i2):
    """Node voltages and branch currents for an M2 current of i2, and E's own error."""
    halves, error = core.halves, core.ratio_error
    i1 = i2 * halves["M1"] / halves["M2"] * error["M1"]
    i3 = i2 * halves["M3"] / halves["M2"] * error["M3"]

    # Node A, then B through the op-amp's offset
    va = node_a(core, i1)
    vb = va - core.offset

    # Q2 from B to E takes what R2B leaves
    r2b = core.unit.string(core.strings["R2B"], vb)
    iq2 = i2 - vb / r2b
    if iq2 <= 0:
        return None
    ve = vb - core.q2.voltage(iq2, core.temp_c)

    # Q3 from F to E, then R1 must carry both
    vf, iq3 = branch_f(core, i3, ve)
    r1 = core.unit.string(core.strings["R1"], ve)
    return {"i2": i2, "va": va, "vb": vb, "ve": ve, "vf": vf, "iq2": iq2, "iq3": iq3,
            "residual": ve - r1 * (iq2 + iq3)}


def solve(core, low=2e-8, high=2e-5, points=200):
    """The operating state: the largest M2 current at which R1 closes node E."""
    grid = np.geomspace(low, high, points)
    residuals = []
    for i2 in grid:
        found = state(core, i2)
        residuals.append(np.nan if found is None else found["residual"])
    residuals = np.array(residuals)
    changes = [index for index in range(points - 1)
               if np.isfinite(residuals[index]) and np.isfinite(residuals[index + 1])
               and np.sign(residuals[index]) != np.sign(residuals[index + 1])]
    if not changes:
        raise MeasurementError(f"the core equations have no operating state at {core.temp_c:g} C")
    index = changes[-1]
    i2 = brentq(lambda current: state(core, current)["residual"], grid[index], grid[index + 1],
                xtol=1e-16, rtol=1e-13)
    found = state(core, i2)

    # Output: M4 and the trim tree's currents into R3, tapped, then the buffer
    i4 = i2 * core.halves["M4"] / core.halves["M2"] * core.ratio_error["M4"]
    units, below = core.strings["R3"], core.tap_units
    injected = tap_injection(core)
    top = 0.63
    for _ in range(4):
        top = output_string(core, i4, injected, units, top)
    string = core.unit.tap(units, below, top)
    tree = output_string(core, 0.0, injected, below, top)

    # Split VREF into its PTAT part (Q2's current) and its junction part (R2B's current)
    ptat = found["iq2"] * i4 / i2 * string
    junction = (i2 - found["iq2"]) * i4 / i2 * string
    found.update(i4=i4, vt0=top, ptat=ptat, junction=junction, tree=tree,
                 vcore=ptat + junction + tree, vref=ptat + junction + tree + core.buffer_offset)
    return found


def tap_injection(core):
    """Current into R3 at each tap, counted down from T0: the trim tree's, less the buffer's
    input at the selected tap."""
    units = core.strings["R3"]
    injected = np.zeros(units + 1)
    if core.tap_currents is not None:
        currents = np.asarray(core.tap_currents, dtype=float)
        injected[:currents.size] = currents
    injected[units - core.tap_units] -= core.buffer_current
    return injected


def output_string(core, i4, injected, below, top):
    """Voltage of the R3 node below units up from VSS: M4's current through every unit
    beneath it, and each injected current through the units beneath its own tap.

    V = I4 R(below) + sum over taps k of I_k R(min(below, units below k))
    """
    units = core.strings["R3"]
    volts = i4 * core.unit.tap(units, below, top)
    for position in np.flatnonzero(injected):
        volts += injected[position] * core.unit.tap(units, min(below, units - position), top)
    return volts
