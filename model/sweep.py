"""Model sweeps too long for the transistors"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.predict import parts_at, terms_at, vref_at  # noqa: E402
from qbg import MeasurementError  # noqa: E402
from qbg.drift import box_tc_ppm  # noqa: E402
from qbg.macro import TEMPS  # noqa: E402
from qbg.trim import CODES, UNTRIMMED  # noqa: E402

SUPPLIES = (1.08, 1.14, 1.2, 1.26, 1.32)


def codes(folder, header, netlist, vdd):
    """VREF of the model over temperature at every code, at the corner's supply."""
    parts = parts_at(folder, header, TEMPS)
    cases = [(temp, vdd) for temp in TEMPS]
    terms = terms_at(folder, header, netlist, parts, cases, codes=range(CODES))
    states = [[vref_at(parts, case, term, code) for case, term in zip(cases, terms)]
              for code in range(CODES)]
    print(f"model record: VREF in V from the error model at {vdd:g} V, "
          "not from a transistor simulation")
    print("code  " + " ".join(f"{temp:>9g}C" for temp in TEMPS) + "   tc_ppm")
    for code, row in enumerate(states):
        volts = [state["vref"] for state in row]
        print(f"{code:4d}  " + " ".join(f"{volt:10.6f}" for volt in volts)
              + f"  {box_tc_ppm(TEMPS, volts):7.2f}")
        print(f"code{code}_tc_ppm = {box_tc_ppm(TEMPS, volts):.6g}")
    print_parts("code 1000", TEMPS, states[UNTRIMMED])


def grid(folder, header, netlist):
    """VREF of the model at code 1000 over temperature and supply."""
    parts = parts_at(folder, header, TEMPS)
    cases = [(temp, supply) for supply in SUPPLIES for temp in TEMPS]
    terms = terms_at(folder, header, netlist, parts, cases)
    states = [vref_at(parts, case, term, UNTRIMMED) for case, term in zip(cases, terms)]
    volts = np.array([state["vref"] for state in states]).reshape(len(SUPPLIES), len(TEMPS))
    print("model record: VREF in V at code 1000 from the error model, "
          "not from a transistor simulation")
    print("supply " + " ".join(f"{temp:>9g}C" for temp in TEMPS))
    for supply, row in zip(SUPPLIES, volts):
        print(f"{supply:5.2f}V " + " ".join(f"{volt:10.6f}" for volt in row))
    line = (volts.max(axis=0) - volts.min(axis=0)) / (SUPPLIES[-1] - SUPPLIES[0]) * 1e3
    print("line mV/V " + " ".join(f"{value:10.3f}" for value in line))
    for index, supply in enumerate(SUPPLIES):
        print_parts(f"{supply:.2f} V", TEMPS, states[index * len(TEMPS):(index + 1) * len(TEMPS)])
    print(f"grid_line_mv_per_v = {line.max():.6g}")
    print(f"grid_span_mv = {(volts.max() - volts.min()) * 1e3:.6g}")


def print_parts(label, temps, states):
    """The PTAT and junction parts of VREF over temperature, and their drift from the coldest."""
    print(f"model record: parts of VREF at {label} in V, and their drift from {temps[0]:g} C in mV")
    print("part      " + " ".join(f"{temp:>9g}C" for temp in temps) + "   drift_mv")
    for name, key in (("PTAT", "ptat"), ("junction", "junction"), ("trim tree", "tree")):
        values = [state[key] for state in states]
        print(f"{name:9s} " + " ".join(f"{value:10.6f}" for value in values)
              + f"  {(values[-1] - values[0]) * 1e3:+8.3f}")


def main(argv):
    if len(argv) != 1 or argv[0] not in ("codes", "grid"):
        print("usage: python3 -m model.sweep codes|grid", file=sys.stderr)
        return 2
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        print(f"error: model sweep: {error.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        if argv[0] == "codes":
            codes(folder, header, netlist, vdd)
        else:
            grid(folder, header, netlist)
    except MeasurementError as error:
        print(f"error: model sweep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
