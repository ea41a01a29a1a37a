"""TC bench"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from qbg import MeasurementError  # noqa: E402
from qbg.drift import box_tc_ppm  # noqa: E402
from qbg.trim import CODES, nearest_code  # noqa: E402
from qbg.wrdata import read_columns  # noqa: E402

CENTRE_TEMP = 27
TEMPS = [-40, -30, -20, -10, 0, 10, 20, 27, 35, 45, 55, 65, 75, 85]
SCHEMATICS = ("qbg_pdctl", "qbg_opamp", "qbg_startup", "qbg_trim", "qbg_buffer")
WINDOW_US = 30
SETTLED_US = 150

ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                   r"no such (vector|command)|unable to open|undefined parameter", re.I | re.M)

# Every figure comes from a power-up transient, because the operating point of the
# self-biased core is not reliable at every corner.
FIXTURE = """\
* supply ramp through 10 Ohm
Vsup sup 0 pwl(0 0 20u {{vdd}})
Rsup sup vdd 10

* pins through 1 kOhm, PD low
Rpd pd 0 1k
{bits}
Rt3 b3 t3 1k
Rt2 b2 t2 1k
Rt1 b1 t1 1k
Rt0 b0 t0 1k

XDUT vdd 0 pd t3 t2 t1 t0 vref quasibandgap
XLOAD vref 0 vref_load
"""

# Code k from 100 us + k windows, each bit a pulse train with 10 ns edges
STEPPED_BITS = "\n".join(
    f"Vb{bit} b{bit} 0 pulse(0 {{vdd}} {100 + WINDOW_US * 2**bit}u 10n 10n "
    f"{WINDOW_US * 2**bit - 0.01}u {2 * WINDOW_US * 2**bit}u)" for bit in range(4))

SAMPLE = """\
meas tran volt avg v(vref) from={start}u to={stop}u
meas tran node_a avg v(xdut.a) from={start}u to={stop}u
meas tran node_b avg v(xdut.b) from={start}u to={stop}u
meas tran node_e avg v(xdut.e) from={start}u to={stop}u
echo "sample {label} $&volt $&node_a $&node_b $&node_e" >> {table}
"""


def code_bits(code):
    """TRIM3 to TRIM0 of a code, as 0 or 1."""
    if not 0 <= code < CODES:
        raise ValueError(f"no trim code {code}")
    return [(code >> bit) & 1 for bit in (3, 2, 1, 0)]


def fixed_bits(code):
    """Pin sources that hold one code."""
    return "\n".join(f"Vb{3 - index} b{3 - index} 0 {'{vdd}' if bit else 0}"
                     for index, bit in enumerate(code_bits(code)))


def dead_points(vref, node_a, node_b, node_e):
    """Indices where the core is not in its operating state."""
    vref, node_a, node_b, node_e = map(np.asarray, (vref, node_a, node_b, node_e))
    alive = ((vref > 0.5) & (vref < 0.7) & (np.abs(node_a - node_b) < 0.01)
             & (node_e > 0.03))
    return np.flatnonzero(~alive)


def ngspice_errors(text):
    """Lines of an ngspice log that void its results."""
    return [line.strip() for line in text.splitlines() if ERROR.search(line)]


def simulate(folder, name, body):
    """Write and run one deck in folder, refusing a log with errors."""
    includes = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]]
    includes += [ROOT / "cells" / f"{cell}.spice" for cell in SCHEMATICS]
    includes += [ROOT / "cells/quasibandgap.spice", ROOT / "benches/load.spice"]
    deck = folder / f"{name}.sp"
    (folder / f"{name}.txt").unlink(missing_ok=True)
    lines = [f"* tc {name}", *(f".include {path}" for path in includes), "", body, ".end"]
    deck.write_text("\n".join(lines) + "\n")

    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                              stdout=handle, stderr=subprocess.STDOUT)
    found = ngspice_errors(log.read_text(errors="replace"))
    if done.returncode != 0 or found:
        reason = found[0] if found else f"exit code {done.returncode}"
        raise MeasurementError(f"ngspice {name}: {reason} (see {log})")


def read_samples(path, count, where):
    """The sample lines of a table, in order, refusing a missing, short or dead one."""
    if not path.exists():
        raise MeasurementError(f"{path} was not written")
    rows = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) != 6 or words[0] != "sample":
            raise MeasurementError(f"{path}: cannot read {line!r}")
        try:
            rows.append([float(word) for word in words[1:]])
        except ValueError:
            raise MeasurementError(f"{path}: cannot read {line!r}") from None
    if len(rows) != count:
        raise MeasurementError(f"{path}: {len(rows)} samples, expected {count}")
    labels, vref, node_a, node_b, node_e = np.array(rows).T
    dead = dead_points(vref, node_a, node_b, node_e)
    if dead.size:
        at = ", ".join(f"{value:g}" for value in labels[dead])
        raise MeasurementError(f"the core is not in its operating state at {where} {at}")
    return labels, vref


def centre_code(folder):
    """The code whose VREF is nearest 0.6 V at CENTRE_TEMP."""
    print(f"tc: VREF at every code, {CENTRE_TEMP} C", flush=True)
    samples = "".join(SAMPLE.format(start=100 + WINDOW_US * (code + 1) - 5,
                                    stop=100 + WINDOW_US * (code + 1), label=code,
                                    table="codes.txt") for code in range(CODES))
    body = (FIXTURE.format(bits=STEPPED_BITS) + "\n.control\n"
            f"option temp={CENTRE_TEMP}\nsave v(vref) v(xdut.a) v(xdut.b) v(xdut.e)\n"
            f"tran 0.2u {100 + WINDOW_US * CODES}u uic\n" + samples + ".endc")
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
    runs = "".join(f"option temp={temp}\ntran 0.5u {SETTLED_US}u uic\n"
                   + SAMPLE.format(start=SETTLED_US - 10, stop=SETTLED_US, label=temp,
                                   table="temps.txt")
                   + "destroy\n" for temp in TEMPS)
    body = (FIXTURE.format(bits=fixed_bits(code)) + "\n.control\n"
            "save v(vref) v(xdut.a) v(xdut.b) v(xdut.e)\n" + runs + ".endc")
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
