"""Whole-macro transients"""

import numpy as np

from qbg import MeasurementError
from qbg.trim import CODES

TEMPS = [-40, -30, -20, -10, 0, 10, 20, 27, 35, 45, 55, 65, 75, 85]
WINDOW_US = 10
SETTLED_US = 60
STEPS_FROM_US = 60

# Largest time step of the power-up transients below: 0.05 us, as in the wake-up, pulse
# and dip benches. With 0.5 us and with 0.2 us the start-up's kick stopped some of these
# power-ups with a time step too small.
POWER_UP_TRAN = "tran 0.05u {stop}u 0 0.05u uic"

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

# Code k from STEPS_FROM_US + k windows, each bit a pulse train with 10 ns edges
STEPPED_BITS = "\n".join(
    f"Vb{bit} b{bit} 0 pulse(0 {{vdd}} {STEPS_FROM_US + WINDOW_US * 2**bit}u 10n 10n "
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


def temperature_deck(code, temps, table):
    """Control body: one power-up transient at each temperature, at one code."""
    runs = "".join(f"option temp={temp}\n" + POWER_UP_TRAN.format(stop=SETTLED_US) + "\n"
                   + SAMPLE.format(start=SETTLED_US - 10, stop=SETTLED_US, label=temp, table=table)
                   + "destroy\n" for temp in temps)
    return (FIXTURE.format(bits=fixed_bits(code)) + "\n.control\n"
            "save v(vref) v(xdut.a) v(xdut.b) v(xdut.e)\n" + runs + ".endc")


def code_deck(temp, table):
    """Control body: one power-up transient that steps through every code, at one temperature."""
    samples = "".join(SAMPLE.format(start=STEPS_FROM_US + WINDOW_US * (code + 1) - 5,
                                    stop=STEPS_FROM_US + WINDOW_US * (code + 1), label=code,
                                    table=table) for code in range(CODES))
    return (FIXTURE.format(bits=STEPPED_BITS) + "\n.control\n"
            f"option temp={temp}\nsave v(vref) v(xdut.a) v(xdut.b) v(xdut.e)\n"
            + POWER_UP_TRAN.format(stop=STEPS_FROM_US + WINDOW_US * CODES) + "\n" + samples + ".endc")
