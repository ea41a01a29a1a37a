"""Model predictions from block simulations"""

import numpy as np

from model import blocks
from model.build import Parts, assemble, offsets_at, operating_conditions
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


def terms_at(folder, header, netlist, parts, cases):
    """Op-amp offset, mirror ratio errors and buffer offset at each (temperature, supply)."""
    # First pass with an exact mirror and no offsets, for the blocks' bias points
    ideal = [solve(assemble(parts, temp, UNTRIMMED)) for temp, _ in cases]
    conditions = operating_conditions(cases, ideal)

    # Op-amp first, for VCP, then the mirror, then the buffer at the mirror's bias
    print("model: op-amp, mirror and buffer blocks", flush=True)
    found_opamp = blocks.opamp(folder, header, netlist, conditions)
    for case, (_, _, vcp) in zip(conditions, found_opamp):
        case["vcp"] = float(np.median(vcp))
    found_mirror = blocks.mirror(folder, header, conditions)
    terms = [offsets_at(case, state, sweep, currents)
             for case, state, sweep, currents in zip(conditions, ideal, found_opamp, found_mirror)]
    for case, term in zip(conditions, terms):
        case["vin"], case["ib"] = case["vcore"], term["ib"]
    for term, offset in zip(terms, blocks.buffer(folder, header, netlist, conditions)):
        term["buffer_offset"] = float(offset)
    return terms


def vref_at(parts, case, term, code):
    """The model's VREF and core state at one (temperature, supply) and code."""
    core = assemble(parts, case[0], code, ratio_error=term["ratio_error"], offset=term["offset"],
                    buffer_offset=term["buffer_offset"])
    return solve(core)


def report(case, term, state):
    error = term["ratio_error"]
    print(f"model: {case[0]:4g} C {case[1]:.2f} V  op-amp {term['offset'] * 1e6:7.1f} uV, "
          f"M1 {error['M1'] - 1:+.1e}, M3 {error['M3'] - 1:+.1e}, M4 {error['M4'] - 1:+.1e}, "
          f"buffer {term['buffer_offset'] * 1e6:6.1f} uV, A {state['va']:.5f} V, "
          f"E {state['ve']:.5f} V, VREF {state['vref']:.6f} V", flush=True)
