"""TC bench"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from qbg import MeasurementError  # noqa: E402
from qbg.drift import box_tc_ppm  # noqa: E402
from qbg.ngspice import ngspice_errors, run_deck  # noqa: E402,F401
from qbg.macro import (FIXTURE, SAMPLE, SETTLED_US, STEPPED_BITS, STEPS_FROM_US, TEMPS, WINDOW_US,  # noqa: E402,F401
                       code_bits, code_deck, dead_points, fixed_bits, read_samples,
                       temperature_deck)
from qbg.trim import CODES, nearest_code  # noqa: E402

CENTRE_TEMP = 27
SCHEMATICS = ("qbg_pdctl", "qbg_opamp", "qbg_startup", "qbg_trim", "qbg_buffer")
def simulate(folder, name, body):
    """Write and run one deck in folder, refusing a log with errors."""
    includes = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]]
    includes += [ROOT / "cells" / f"{cell}.spice" for cell in SCHEMATICS]
    includes += [ROOT / "cells/quasibandgap.spice", ROOT / "benches/load.spice"]
    (folder / f"{name}.txt").unlink(missing_ok=True)
    run_deck(folder, name, includes, body)


def centre_code(folder):
    """The code whose VREF is nearest 0.6 V at CENTRE_TEMP."""
    print(f"tc: VREF at every code, {CENTRE_TEMP} C", flush=True)
    body = code_deck(CENTRE_TEMP, "codes.txt")
    simulate(folder, "codes", body)
    codes, volts = read_samples(folder / "codes.txt", CODES, "code")
    for code, volt in zip(codes, volts):
        print(f"tc: code {code:2.0f}  VREF {volt:.6f} V", flush=True)
    code = nearest_code(dict(zip(codes.astype(int), volts)))
    print(f"tc: code {code} centres VREF", flush=True)
    return code


def sweep(folder, code):
    """VREF from -40 to 85 C at one code, as (temperatures, volts)."""
    print(f"tc: VREF over temperature at code {code}", flush=True)
    body = temperature_deck(code, TEMPS, "temps.txt")
    simulate(folder, "temps", body)
    temps, volts = read_samples(folder / "temps.txt", len(TEMPS), "C")
    for temp, volt in zip(temps, volts):
        print(f"tc: {temp:4.0f} C  VREF {volt:.6f} V", flush=True)
    return temps, volts


def main():
    # Find the centring code at 27 C, then sweep temperature at that code
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        code = centre_code(folder)
        tc_ppm = box_tc_ppm(*sweep(folder, code))
    except KeyError as error:
        print(f"error: tc: {error.args[0]} is not set", file=sys.stderr)
        return 1
    except MeasurementError as error:
        print(f"error: tc: {error}", file=sys.stderr)
        return 1
    print(f"tc_ppm = {tc_ppm:.6g}")
    print(f"tc_code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
