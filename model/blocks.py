"""Block simulations for the error model"""

import sys
from pathlib import Path

import numpy as np

from model.junction import fit_law
from qbg import MeasurementError
from qbg.loop import check_converged_log
from qbg.macro import code_bits
from qbg.ngspice import run_deck
from qbg.wrdata import read_columns

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "cells"))
import make_qbg_core as writer  # noqa: E402

# Instances of the circuit blocks, the only lines here that follow the cells' ports
OPAMP = "XOP vdd 0 d1 d2 tail pg vcp pd_b qbg_opamp"
STARTUP = "XSTART vdd 0 a bn pg dn dn 0 pd_b kick started qbg_startup"
TRIM = ("XTRIM vdd 0 b3 b2 b1 b0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 "
        "vcore qbg_trim")
BUFFER = "XBUF vdd 0 inp out out ib 0 pd_b pd_b pd_b qbg_buffer"

# Junction sweep: per-instance currents kept for the law, around the core's 4 to 60 nA
JUNCTION_VOLTS = (0.2, 0.9, 0.002)
JUNCTION_AMPS = (2e-9, 1e-7)
UNIT_VOLTS = np.arange(0.0, 0.81, 0.05)
UNIT_HALF_SPAN = 0.005
OFFSET_SPAN = 5e-3
OFFSET_STEP = 2e-6

# Mirror gate drive VDD - PG, which holds the operating point at every corner and
# temperature; below 0.42 V the mirror is nearly off, and Newton iteration fails there at
# scattered points
GATE_DRIVE = (0.42, 0.72)
PG_STEP = 2.5e-3

# The buffer's bias diode sits at 0.19 to 0.32 V over the corners
IB_BUF_VOLTS = 0.25

# Restore gmin stepping: the macro's own start-up file turns it off for the self-biased
# core, and without it a junction's sweep at 85 C starts from a false transient state
SCRIPT_HEAD = "set wr_singlescale\nset wr_vecnames\noptran 1 1 1 100n 10u 0\n"

# Newton iteration with the default pivoting fails at scattered points of the mirror and
# buffer decks, and the transient fallback then stops short of the operating point (the
# buffer's hold timer at 0.70 V in place of VDD, slow_cold, -30 C, 1.20 V). A larger
# pivot ratio and a 10 TOhm shunt on every node (0.1 pA) let these points converge.
ROBUST = "option pivrel=1e-2\noption rshunt=1e13\n"

# With a relative tolerance of 1e-4 Newton iteration cannot settle the cascodes' gate
# current (tens of pA) at about one mirror point in 25,000. At 1e-3 the mirror currents
# move by 1e-4 of their value at most, and near the operating points the ratio errors by
# 5e-6 at most, under 1 uV of VREF.
MIRROR_HEAD = SCRIPT_HEAD + ROBUST + "option reltol=1e-3\n"


def control(lines, head=SCRIPT_HEAD):
    return "\n".join([".control", head.rstrip(), *lines, ".endc"])


def run_block(folder, name, includes, body):
    """Run one block deck, refusing it where any operating point did not converge."""
    log = run_deck(folder, name, includes, body)
    try:
        check_converged_log(log)
    except MeasurementError as error:
        reason = str(error).split(", so ")[0]
        raise MeasurementError(f"the {name} block did not converge: {reason} (see {log})") from None
    return log


def junctions(folder, header, temps):
    """Per-instance junction law of each Nx at each temperature, as {nx: [(IS, NF)]}."""
    sizes = sorted({nx for _, _, nx, _, _ in writer.JUNCTIONS})
    cards = ["VJ bias 0 0"]
    for nx in sizes:
        cards += [f"VI{nx} bias base{nx} 0", f"XQ{nx} base{nx} base{nx} 0 0 npn13G2 Nx={nx} selft=0"]
    start, stop, step = JUNCTION_VOLTS
    lines = []
    for index, temp in enumerate(temps):
        columns = " ".join(f"i(vi{nx})" for nx in sizes)
        lines += [f"option temp={temp}", f"dc VJ {start} {stop} {step}",
                  f"wrdata junctions_{index}.txt v(bias) {columns}", "destroy all"]
    run_block(folder, "junctions", [header], "\n".join(cards) + "\n" + control(lines))

    laws = {nx: [] for nx in sizes}
    for index, temp in enumerate(temps):
        names = ["v(bias)"] + [f"i(vi{nx})" for nx in sizes]
        sweep, volts, *currents = read_columns(folder / f"junctions_{index}.txt", ["v-sweep"] + names)
        if np.max(np.abs(sweep - volts)) > 1e-9:
            raise MeasurementError(f"junction sweep at {temp:g} C did not hold its bias")
        for nx, amps in zip(sizes, currents):
            used = (amps > JUNCTION_AMPS[0]) & (amps < JUNCTION_AMPS[1])
            laws[nx].append(fit_law(volts[used], amps[used], temp))
    return laws


def unit(folder, header, temps):
    """rhigh unit resistance against its voltage above VSS, at each temperature."""
    cards = ["VM mid 0 0", f"VP top mid {UNIT_HALF_SPAN}", f"VN mid bottom {UNIT_HALF_SPAN}",
             f"XR top bottom 0 {writer.RUNIT}"]
    lines = []
    for index, temp in enumerate(temps):
        lines += [f"option temp={temp}",
                  f"dc VM {UNIT_VOLTS[0]:g} {UNIT_VOLTS[-1]:g} {UNIT_VOLTS[1] - UNIT_VOLTS[0]:g}",
                  f"wrdata unit_{index}.txt v(mid) i(vp)", "destroy all"]
    run_block(folder, "unit", [header], "\n".join(cards) + "\n" + control(lines))
    return [read_unit(folder / f"unit_{index}.txt") for index in range(len(temps))]


def read_unit(path):
    """Unit voltage and resistance from a sweep with UNIT_HALF_SPAN on either side of mid."""
    volts, amps = read_columns(path, ["v(mid)", "i(vp)"])
    ohms = 2 * UNIT_HALF_SPAN / -amps
    if np.any(ohms <= 0):
        raise MeasurementError(f"{path}: unit resistance is not positive")
    return volts, ohms


def opamp(folder, header, netlist, conditions):
    """PG and VCP of the op-amp with the core's pair against V(B) - V(A), per condition.

    conditions: dicts with temp, vdd and va.
    """
    pair = writer.pair_lines()
    cards = ["VDD vdd 0 1.2", "VPDB pd_b 0 1.2", "VA a 0 0.6", "VD b a 0", OPAMP,
             ".subckt pair D1 D2 A B TAIL VSS", *pair, ".ends pair",
             "XPAIR d1 d2 a b tail 0 pair"]
    lines = []
    for index, case in enumerate(conditions):
        lines += [f"option temp={case['temp']}", f"alter @vdd[dc]={case['vdd']}",
                  f"alter @vpdb[dc]={case['vdd']}", f"alter @va[dc]={case['va']}",
                  f"dc VD {-OFFSET_SPAN} {OFFSET_SPAN} {OFFSET_STEP}",
                  f"wrdata opamp_{index}.txt v(b,a) v(pg) v(vcp)", "destroy all"]
    run_block(folder, "opamp", [header, netlist], "\n".join(cards) + "\n" + control(lines))

    found = []
    for index in range(len(conditions)):
        found.append(read_columns(folder / f"opamp_{index}.txt", ["v(b,a)", "v(pg)", "v(vcp)"]))
    return found


# Mirror outputs against M2, each with the source that holds its drain
MIRROR_OUTPUTS = [("M1", "va"), ("M3", "vf"), ("M4", "vt"), ("M6", "vi")]
MIRROR_COLUMNS = ["pg", "m2_amps", *(f"{name.lower()}_error" for name, _ in MIRROR_OUTPUTS), "m6_amps"]


def mirror(folder, header, conditions):
    """M2 current and the ratio errors of M1, M3, M4 and M6 against PG, drains held, per condition.

    conditions: dicts with temp, vdd, vcp and the drain voltages va, vb, vf and vt0. Each
    gate voltage is its own operating point: a dc sweep of PG fails Newton iteration at
    scattered steps, an operating point from zero does not.
    """
    size = {name: halves for name, halves, _, _ in writer.MIRROR}
    cards = ["VDD vdd 0 1.2", "VPG pg 0 0.7", "VCP vcp 0 0.6",
             "VA a 0 0.6", "VB b 0 0.6", "VF f 0 0.6", "VT t0 0 0.6", f"VI ib_buf 0 {IB_BUF_VOLTS}",
             ".subckt mirror VDD PG VCP A B F T0 IB_BUF PD",
             *writer.header_lines(), *writer.mirror_lines(), ".ends mirror",
             "XM vdd pg vcp a b f t0 ib_buf 0 mirror"]
    low, high = GATE_DRIVE
    count = int(round((high - low) / PG_STEP)) + 1
    errors = [f"let {name.lower()}_error = i({source}) / i(vb) / {size[name] / size['M2']:.12g} - 1"
              for name, source in MIRROR_OUTPUTS]
    row = " ".join(f"$&{name.lower()}_error" for name, _ in MIRROR_OUTPUTS)
    lines = []
    for index, case in enumerate(conditions):
        table = f"mirror_{index}.txt"
        lines += [f"option temp={case['temp']}", f"alter @vdd[dc]={case['vdd']}",
                  f"alter @vcp[dc]={case['vcp']}"]
        lines += [f"alter @{source}[dc]={case[node]}"
                  for source, node in (("va", "va"), ("vb", "vb"), ("vf", "vf"), ("vt", "vt0"))]
        lines += [f"echo \"{' '.join(MIRROR_COLUMNS)}\" > {table}",
                  f"let gate = {case['vdd'] - high:.6f}", f"repeat {count}",
                  "alter @vpg[dc]=$&gate", "op", *errors,
                  f"echo \"$&gate $&i(vb) {row} $&i(vi)\" >> {table}",
                  "destroy all", f"let gate = gate + {PG_STEP}", "end"]
    run_block(folder, "mirror", [header], "\n".join(cards) + "\n" + control(lines, MIRROR_HEAD))
    return [read_columns(folder / f"mirror_{index}.txt", MIRROR_COLUMNS)
            for index in range(len(conditions))]


def startup(folder, header, netlist, conditions):
    """Current that the start-up draws from node A, with A and PG held, per condition.

    conditions: dicts with temp, vdd, va and pg.
    """
    cards = ["VDD vdd 0 1.2", "VPDB pd_b 0 1.2", "VA a 0 0.6", "VB bn 0 0.6", "VD dn 0 0.8",
             "VPG pg 0 0.7", STARTUP]
    lines = []
    for index, case in enumerate(conditions):
        lines += [f"option temp={case['temp']}", f"alter @vdd[dc]={case['vdd']}",
                  f"alter @vpdb[dc]={case['vdd']}", f"alter @va[dc]={case['va']}",
                  f"alter @vb[dc]={case['va']}", f"alter @vpg[dc]={case['pg']}", "op",
                  "let drawn = -i(va)", f"echo \"startup {index} $&drawn\" >> startup.txt",
                  "destroy all"]
    (folder / "startup.txt").unlink(missing_ok=True)
    run_block(folder, "startup", [header, netlist], "\n".join(cards) + "\n" + control(lines, SCRIPT_HEAD + ROBUST))
    return read_tagged(folder / "startup.txt", "startup", len(conditions))


def trim(folder, header, netlist, conditions):
    """Current from the trim tree into each R3 tap, T0 to T15, per condition.

    conditions: dicts with temp, vdd, code and taps, the 16 tap voltages.
    """
    taps = writer.R3_TAPS
    cards = ["VDD vdd 0 1.2", *(f"VB{bit} b{bit} 0 0" for bit in range(4)),
             *(f"VT{code} t{code} 0 0.6" for code in range(taps)), TRIM]
    lines = []
    for index, case in enumerate(conditions):
        lines += [f"option temp={case['temp']}", f"alter @vdd[dc]={case['vdd']}"]
        lines += [f"alter @vb{3 - position}[dc]={case['vdd'] if bit else 0}"
                  for position, bit in enumerate(code_bits(case["code"]))]
        lines += [f"alter @vt{code}[dc]={volts}" for code, volts in enumerate(case["taps"])]
        lines += ["op", f"echo \"trim {index} " + " ".join(f"$&i(vt{code})" for code in range(taps))
                  + "\" >> trim.txt", "destroy all"]
    (folder / "trim.txt").unlink(missing_ok=True)
    run_block(folder, "trim", [header, netlist], "\n".join(cards) + "\n" + control(lines))
    return read_tagged(folder / "trim.txt", "trim", len(conditions), taps)


def buffer(folder, header, netlist, conditions):
    """Buffer output minus input, and the current into its input, with its bias current and
    load, per condition.

    conditions: dicts with temp, vdd, vin and ib.
    """
    cards = ["VDD vdd 0 1.2", "VPDB pd_b 0 1.2", "VIN inp 0 0.6", "IB vdd ib 1u", BUFFER,
             "XLOAD out 0 vref_load"]
    lines = []
    for index, case in enumerate(conditions):
        lines += [f"option temp={case['temp']}", f"alter @vdd[dc]={case['vdd']}",
                  f"alter @vpdb[dc]={case['vdd']}", f"alter @vin[dc]={case['vin']}",
                  f"alter @ib[dc]={case['ib']}", "op",
                  "let offset = v(out) - v(inp)", "let drawn = -i(vin)",
                  f"echo \"buffer {index} $&offset $&drawn\" >> buffer.txt", "destroy all"]
    (folder / "buffer.txt").unlink(missing_ok=True)
    run_block(folder, "buffer", [header, netlist, ROOT / "benches/load.spice"],
              "\n".join(cards) + "\n" + control(lines, SCRIPT_HEAD + ROBUST))
    return read_tagged(folder / "buffer.txt", "buffer", len(conditions), 2)


def read_tagged(path, tag, count, width=1):
    """Values of lines 'tag index value...', in index order, refusing a gap or a garbled line.

    Returns one value an index, or a row of width values an index.
    """
    if not path.exists():
        raise MeasurementError(f"{path} was not written")
    values = {}
    for line in path.read_text().splitlines():
        words = line.split()
        try:
            if len(words) != 2 + width or words[0] != tag:
                raise ValueError
            values[int(words[1])] = [float(word) for word in words[2:]]
        except ValueError:
            raise MeasurementError(f"{path}: cannot read {line!r}") from None
    if sorted(values) != list(range(count)):
        raise MeasurementError(f"{path}: {len(values)} values, expected {count}")
    found = np.array([values[index] for index in range(count)])
    if not np.all(np.isfinite(found)):
        raise MeasurementError(f"{path}: value is not finite")
    return found[:, 0] if width == 1 else found
