#!/usr/bin/env python3
"""qbg_core netlist writer"""
import pathlib
import sys

# Design point
P, J, N = 2, 3, 8
Q1_COUNT = 32
R2_UNITS = 288                  # R3 / R2 = 168 / 288 puts VREF at 0.6 V at code 1000 (TC bench, typical)
R1_UNITS = 18                   # R2 / R1 = 16.0 cancels the junction drift (TC bench, typical: 15.9 and 16.1 tilt it)
R3_TOP, R3_TAPS = 176, 16      # step 1/168 = 0.595 %, inside 0.587 % to 0.600 %

# Device cards
RUNIT = "rhigh w=3u l=8u"
MIRROR = "w=10u l=25u as=3e-12 ad=3e-12 ps=20.6u pd=20.6u"
BIAS = "w=5u l=25u as=1.5e-12 ad=1.5e-12 ps=10.6u pd=10.6u"
PAIR = "w=20u l=8u as=6e-12 ad=6e-12 ps=40.6u pd=40.6u"


def chain(name, top, bottom, units, taps=None):
    """A string of identical rhigh units from top to bottom; taps maps unit counts above bottom to net names."""
    taps = taps or {}
    lines = []
    for index in range(units):
        above = units - index
        upper = top if index == 0 else taps.get(above, f"{name}_{above}")
        lower = bottom if index == units - 1 else taps.get(above - 1, f"{name}_{above - 1}")
        lines.append(f"X{name}_{index + 1} {upper} {lower} VSS {RUNIT}")
    return lines


def devices(prefix, count, card):
    return [f"X{prefix}_{index + 1} {card}" for index in range(count)]


def netlist():
    taps = {R3_TOP - code: f"T{code}" for code in range(R3_TAPS)}
    ports = "VDD VSS PD PG A B E D1 D2 TAIL IB_BUF " + " ".join(f"T{code}" for code in range(R3_TAPS))
    out = [
        "* qbg_core: Banba core with injection branch",
        "* Typed out by cells/make_qbg_core.py, which holds the sizes and their reasons; edit the script.",
        f".subckt qbg_core {ports}",
        "",
        "* header, L = 1 um because a short PMOS leaks 4 nA/um at fast_hot and a 1 um one 0.15 nA/um;",
        "* 30 um wide for a drop of 5 mV, as M4 has little headroom at 1.08 V",
        "XMH VDDM PD VDD VDD sg13_lv_pmos w=30u l=1u as=9e-12 ad=9e-12 ps=60.6u pd=60.6u",
        "",
        "* mirror units 10/25 um: L for Early voltage, W so that M4 stays saturated with T0 at 0.63 V",
        "* and VDD at 1.08 V at fast_hot (VSG 0.78 V at 4 um wide, with 0.43 V across M4)",
        *devices("M1", J, f"A PG VDDM VDD sg13_lv_pmos {MIRROR}"),
        *devices("M2", 1, f"B PG VDDM VDD sg13_lv_pmos {MIRROR}"),
        *devices("M3", P, f"F PG VDDM VDD sg13_lv_pmos {MIRROR}"),
        *devices("M4", 1, f"T0 PG VDDM VDD sg13_lv_pmos {MIRROR}"),
        "",
        "* buffer bias, half a unit",
        f"XM6 IB_BUF PG VDDM VDD sg13_lv_pmos {BIAS}",
        "",
        "* Q1 diode branch, one Nx=1 instance per unit area; selft=0 as 40 nA makes no self-heating",
        *devices("Q1", Q1_COUNT, "A A VSS VSS npn13G2 Nx=1 selft=0"),
        "",
        f"* Q2 PTAT branch, N = {N} times the Q1 area as 64 instances of Nx=4",
        *devices("Q2", 64, "B B E VSS npn13G2 Nx=4 selft=0"),
        "",
        "* Q3 injection branch, P N times the Q1 area as 64 instances of Nx=8",
        *devices("Q3", 64, "F F E VSS npn13G2 Nx=8 selft=0"),
        "",
        f"* R2B = {R2_UNITS} units, R2A = R2B / J = {R2_UNITS // J}, R2F = R2B / P = {R2_UNITS // P}",
        *chain("R2B", "B", "VSS", R2_UNITS),
        *chain("R2A", "A", "VSS", R2_UNITS // J),
        *chain("R2F", "F", "VSS", R2_UNITS // P),
        "",
        f"* R1 = {R1_UNITS} units, carries (1 + P) times the PTAT current",
        *chain("R1", "E", "VSS", R1_UNITS),
        "",
        f"* R3 string, {R3_TOP} units; code k taps {R3_TOP} - k units, so code 1000 sits at {R3_TOP - 8}",
        *chain("R3", "T0", "VSS", R3_TOP, taps),
        "",
        "* op-amp input pair, 160 um2 each for offset; B drives the non-inverting side",
        f"XMNA D1 A TAIL VSS sg13_lv_nmos {PAIR}",
        f"XMNB D2 B TAIL VSS sg13_lv_nmos {PAIR}",
        "",
        "* node A capacitor, 15 pF: with the junctions off, R2A C_A must exceed R2B C_B so that",
        "* the positive path through A never wins (else the loop oscillates while it starts)",
        "XCA A VSS cap_cmim w=100u l=100u",
        "",
        "* wire loads",
        "XWPG PG VSS cparasitic c=60f",
        "XWA A VSS cparasitic c=40f",
        "XWB B VSS cparasitic c=40f",
        "XWE E VSS cparasitic c=60f",
        "XWF F VSS cparasitic c=40f",
        "XWT0 T0 VSS cparasitic c=50f",
        "XWTAIL TAIL VSS cparasitic c=10f",
        ".ends qbg_core",
    ]
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    target = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else pathlib.Path(__file__).with_name("qbg_core.spice"))
    target.write_text(netlist())
    print(f"wrote {target}")
