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
    terms = terms_at(folder, header, netlist, parts, cases)
    print(f"model record: VREF in V from the error model at {vdd:g} V, "
          "not from a transistor simulation")
    print("code  " + " ".join(f"{temp:>9g}C" for temp in TEMPS) + "   tc_ppm")
    for code in range(CODES):
        volts = [vref_at(parts, case, term, code)["vref"] for case, term in zip(cases, terms)]
        print(f"{code:4d}  " + " ".join(f"{volt:10.6f}" for volt in volts)
              + f"  {box_tc_ppm(TEMPS, volts):7.2f}")
        print(f"code{code}_tc_ppm = {box_tc_ppm(TEMPS, volts):.6g}")


def grid(folder, header, netlist):
    """VREF of the model at code 1000 over temperature and supply."""
    parts = parts_at(folder, header, TEMPS)
    cases = [(temp, supply) for supply in SUPPLIES for temp in TEMPS]
    terms = terms_at(folder, header, netlist, parts, cases)
    volts = np.array([vref_at(parts, case, term, UNTRIMMED)["vref"]
                      for case, term in zip(cases, terms)]).reshape(len(SUPPLIES), len(TEMPS))
    print("model record: VREF in V at code 1000 from the error model, "
          "not from a transistor simulation")
    print("supply " + " ".join(f"{temp:>9g}C" for temp in TEMPS))
    for supply, row in zip(SUPPLIES, volts):
        print(f"{supply:5.2f}V " + " ".join(f"{volt:10.6f}" for volt in row))
    line = (volts.max(axis=0) - volts.min(axis=0)) / (SUPPLIES[-1] - SUPPLIES[0]) * 1e3
    print("line mV/V " + " ".join(f"{value:10.3f}" for value in line))
    print(f"grid_line_mv_per_v = {line.max():.6g}")
    print(f"grid_span_mv = {(volts.max() - volts.min()) * 1e3:.6g}")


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
