"""Model predictions from block simulations"""

import numpy as np

from model import blocks
from model.build import (Parts, assemble, check_terms, offsets_at, operating_conditions,
                         tap_voltages)
from model.core import solve
from qbg.trim import UNTRIMMED


def parts_at(folder, header, temps):
    """Junction laws and rhigh units at every temperature."""
    print("model: junction and rhigh unit blocks", flush=True)
    parts = Parts(laws=blocks.junctions(folder, header, temps),
                  units=blocks.unit(folder, header, temps), temps=list(temps))
    for index, temp in enumerate(temps):
        laws = ", ".join(f"Nx={nx} IS {found[index][0]:.4e} A NF {found[index][1]:.4f}"
                         for nx, found in parts.laws.items())
        ohms = np.interp(0.3, *parts.units[index])
        print(f"model: {temp:4g} C  {laws}, unit {ohms:.1f} Ohm at 0.3 V", flush=True)
    return parts


def terms_at(folder, header, netlist, parts, cases, codes=(UNTRIMMED,)):
    """Block terms at each (temperature, supply), the trim tree's at each of codes."""
    # First pass with an exact mirror and no offsets, for the blocks' bias points
    ideal = [solve(assemble(parts, temp, UNTRIMMED)) for temp, _ in cases]
    conditions = operating_conditions(cases, ideal)

    # Op-amp first, for VCP, then the mirror, and the start-up at the mirror's gate
    print("model: op-amp, mirror, start-up, trim and buffer blocks", flush=True)
    found_opamp = blocks.opamp(folder, header, netlist, conditions)
    for case, (_, _, vcp) in zip(conditions, found_opamp):
        case["vcp"] = float(np.median(vcp))
    found_mirror = blocks.mirror(folder, header, conditions)
    terms = [offsets_at(case, state, sweep, columns)
             for case, state, sweep, columns in zip(conditions, ideal, found_opamp, found_mirror)]
    for case, term in zip(conditions, terms):
        case["pg"] = term["pg"]
    for term, drawn in zip(terms, blocks.startup(folder, header, netlist, conditions)):
        term["start_current"] = float(drawn)

    # Trim tree with its taps at the core's voltages, at every code asked for
    trim_cases = [{"temp": temp, "vdd": vdd, "code": code,
                   "taps": tap_voltages(parts, temp, state)}
                  for (temp, vdd), state in zip(cases, ideal) for code in codes]
    currents = iter(blocks.trim(folder, header, netlist, trim_cases))
    for term in terms:
        term["tap_currents"] = {code: next(currents) for code in codes}

    # Buffer at the mirror's bias
    for case, term in zip(conditions, terms):
        case["vin"], case["ib"] = case["vcore"], term["ib"]
    for term, (offset, drawn) in zip(terms, blocks.buffer(folder, header, netlist, conditions)):
        term["buffer_offset"], term["buffer_current"] = float(offset), float(drawn)

    check_terms(cases, terms)
    return terms


def vref_at(parts, case, term, code):
    """The model's VREF and core state at one (temperature, supply) and code."""
    return solve(assemble(parts, case[0], code, term))


def report(case, term, state):
    error = term["ratio_error"]
    where = f"model: {case[0]:4g} C {case[1]:.2f} V "
    print(f"{where} VDD - PG {case[1] - term['pg']:.4f} V, op-amp {term['offset'] * 1e6:7.1f} uV, M1 {error['M1'] - 1:+.1e}, "
          f"M3 {error['M3'] - 1:+.1e}, M4 {error['M4'] - 1:+.1e}, M6 {error['M6'] - 1:+.1e}, "
          f"buffer {term['buffer_offset'] * 1e6:6.1f} uV, start-up {term['start_current'] * 1e9:5.2f} nA, "
          f"buffer input {term['buffer_current'] * 1e12:6.1f} pA", flush=True)
    print(f"{where} A {state['va']:.5f} V, E {state['ve']:.5f} V, PTAT {state['ptat']:.6f} V, "
          f"junction {state['junction']:.6f} V, trim tree {state['tree'] * 1e6:+6.1f} uV, "
          f"VREF {state['vref']:.6f} V", flush=True)
