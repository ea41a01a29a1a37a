"""Block simulations for the error model"""

import sys
from pathlib import Path

import numpy as np

from model.junction import fit_law
from qbg import MeasurementError
from qbg.ngspice import run_deck
from qbg.wrdata import read_columns

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "cells"))
import make_qbg_core as writer  # noqa: E402

# Junction sweep: per-instance currents kept for the law, around the core's 4 to 60 nA
JUNCTION_VOLTS = (0.2, 0.9, 0.002)
JUNCTION_AMPS = (2e-9, 1e-7)
UNIT_VOLTS = np.arange(0.0, 0.81, 0.05)
UNIT_HALF_SPAN = 0.005
OFFSET_SPAN = 4e-3
OFFSET_STEP = 2e-6
PG_SPAN = 0.9
PG_STEP = 5e-4
IB_BUF_VOLTS = 0.5

# Restore gmin stepping: the macro's own start-up file turns it off for the self-biased
# core, and without it a junction's sweep at 85 C starts from a false transient state
SCRIPT_HEAD = "set wr_singlescale\nset wr_vecnames\noptran 1 1 1 100n 10u 0\n"


def control(lines):
    return "\n".join([".control", SCRIPT_HEAD.rstrip(), *lines, ".endc"])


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
    run_deck(folder, "junctions", [header], "\n".join(cards) + "\n" + control(lines))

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
    run_deck(folder, "unit", [header], "\n".join(cards) + "\n" + control(lines))

    tables = []
    for index in range(len(temps)):
        volts, amps = read_columns(folder / f"unit_{index}.txt", ["v(mid)", "i(vp)"])
        ohms = 2 * UNIT_HALF_SPAN / -amps
        if np.any(ohms <= 0):
            raise MeasurementError("unit resistance is not positive")
        tables.append((volts, ohms))
    return tables


def opamp(folder, header, netlist, conditions):
    """PG and VCP of the op-amp with the core's pair against V(B) - V(A), per condition.

    conditions: dicts with temp, vdd and va.
    """
    pair = writer.pair_lines()
    cards = ["VDD vdd 0 1.2", "VPDB pd_b 0 1.2", "VA a 0 0.6", "VD b a 0",
             "XOP vdd 0 d1 d2 tail pg vcp nbias pd_b qbg_opamp",
             ".subckt pair D1 D2 A B TAIL VSS", *pair, ".ends pair",
             "XPAIR d1 d2 a b tail 0 pair"]
    lines = []
    for index, case in enumerate(conditions):
        lines += [f"option temp={case['temp']}", f"alter @vdd[dc]={case['vdd']}",
                  f"alter @vpdb[dc]={case['vdd']}", f"alter @va[dc]={case['va']}",
                  f"dc VD {-OFFSET_SPAN} {OFFSET_SPAN} {OFFSET_STEP}",
                  f"wrdata opamp_{index}.txt v(b,a) v(pg) v(vcp)", "destroy all"]
    run_deck(folder, "opamp", [header, netlist], "\n".join(cards) + "\n" + control(lines))

    found = []
    for index in range(len(conditions)):
        found.append(read_columns(folder / f"opamp_{index}.txt", ["v(b,a)", "v(pg)", "v(vcp)"]))
    return found


def mirror(folder, header, conditions):
    """Mirror output currents against PG with the drains held, per condition.

    conditions: dicts with temp, vdd, vcp and the drain voltages va, vb, vf and vt0.
    """
    cards = ["VDD vdd 0 1.2", "VPG pg 0 0.7", "VCP vcp 0 0.6",
             "VA a 0 0.6", "VB b 0 0.6", "VF f 0 0.6", "VT t0 0 0.6", f"VI ib_buf 0 {IB_BUF_VOLTS}",
             ".subckt mirror VDD PG VCP A B F T0 IB_BUF PD",
             *writer.header_lines(), *writer.mirror_lines(), ".ends mirror",
             "XM vdd pg vcp a b f t0 ib_buf 0 mirror"]
    lines = []
    for index, case in enumerate(conditions):
        lines += [f"option temp={case['temp']}", f"alter @vdd[dc]={case['vdd']}",
                  f"alter @vcp[dc]={case['vcp']}"]
        lines += [f"alter @{source}[dc]={case[node]}"
                  for source, node in (("va", "va"), ("vb", "vb"), ("vf", "vf"), ("vt", "vt0"))]
        lines += [f"dc VPG {case['vdd'] - PG_SPAN:.4f} {case['vdd'] - 0.2:.4f} {PG_STEP}",
                  f"wrdata mirror_{index}.txt v(pg) i(va) i(vb) i(vf) i(vt) i(vi)", "destroy all"]
    run_deck(folder, "mirror", [header], "\n".join(cards) + "\n" + control(lines))

    found = []
    for index in range(len(conditions)):
        pg, *amps = read_columns(folder / f"mirror_{index}.txt",
                                 ["v(pg)", "i(va)", "i(vb)", "i(vf)", "i(vt)", "i(vi)"])
        found.append((pg, *amps))
    return found


def buffer(folder, header, netlist, conditions):
    """Buffer output minus input with its bias current and load, per condition.

    conditions: dicts with temp, vdd, vin and ib.
    """
    cards = ["VDD vdd 0 1.2", "VPDB pd_b 0 1.2", "VIN inp 0 0.6", "IB vdd ib 1u",
             "XBUF vdd 0 inp out out ib 0 0 pd_b qbg_buffer", "XLOAD out 0 vref_load"]
    lines = []
    for index, case in enumerate(conditions):
        lines += [f"option temp={case['temp']}", f"alter @vdd[dc]={case['vdd']}",
                  f"alter @vpdb[dc]={case['vdd']}", f"alter @vin[dc]={case['vin']}",
                  f"alter @ib[dc]={case['ib']}", "op",
                  "let offset = v(out) - v(inp)", f"echo \"buffer {index} $&offset\" >> buffer.txt",
                  "destroy all"]
    (folder / "buffer.txt").unlink(missing_ok=True)
    run_deck(folder, "buffer", [header, netlist, ROOT / "benches/load.spice"],
             "\n".join(cards) + "\n" + control(lines))
    return read_tagged(folder / "buffer.txt", "buffer", len(conditions))


def read_tagged(path, tag, count):
    """Values of lines 'tag index value', in index order, refusing a gap or a garbled line."""
    if not path.exists():
        raise MeasurementError(f"{path} was not written")
    values = {}
    for line in path.read_text().splitlines():
        words = line.split()
        try:
            if len(words) != 3 or words[0] != tag:
                raise ValueError
            values[int(words[1])] = float(words[2])
        except ValueError:
            raise MeasurementError(f"{path}: cannot read {line!r}") from None
    if sorted(values) != list(range(count)):
        raise MeasurementError(f"{path}: {len(values)} values, expected {count}")
    found = np.array([values[index] for index in range(count)])
    if not np.all(np.isfinite(found)):
        raise MeasurementError(f"{path}: value is not finite")
    return found
