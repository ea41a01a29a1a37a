#!/usr/bin/env python3
"""qbg_core netlist writer"""
import pathlib
import sys

# Design point
P, J, N = 2, 3, 8
R2_UNITS = 288                  # R3 / R2 = 168 / 288 puts VREF at 0.6 V at code 1000 (TC bench, typical)
R1_UNITS = 18                   # R2 / R1 = 16.0 cancels the junction drift (TC bench, typical: 15.9 and 16.1 tilt it)
R3_TOP, R3_TAPS = 176, 16      # step 1/168 = 0.595 %, inside 0.587 % to 0.600 %

# Resistor strings: name, top node, units, taps (units above VSS to net); every count is even
# so that each string splits into two point-symmetric halves in the array
RUNIT_W, RUNIT_L = 3, 8        # um, rhigh
RUNIT = f"rhigh w={RUNIT_W}u l={RUNIT_L}u"
STRINGS = [
    ("R2B", "B", R2_UNITS, {}),
    ("R2A", "A", R2_UNITS // J, {}),
    ("R2F", "F", R2_UNITS // P, {}),
    ("R1", "E", R1_UNITS, {}),
    ("R3", "T0", R3_TOP, {R3_TOP - code: f"T{code}" for code in range(1, R3_TAPS)}),
]

# Junctions: name, instances, Nx, collector and base, emitter; the kit draws area mismatch
# once an instance whatever Nx is, so the counts of Q1 and Q2 set the ΔVBE spread
JUNCTIONS = [
    ("Q1", 32, 1, "A", "VSS"),
    ("Q2", 64, 4, "B", "E"),
    ("Q3", 64, 8, "F", "E"),
]

# Mirror in half units: name, halves, drain, cascode source; the buffer bias is one half
MIRROR_W, MIRROR_L = 9, 25      # um, half unit
CASCODE_W, CASCODE_L = 20, 1    # um, one cascode per half unit
MIRROR = [
    ("M1", 2 * J, "A", "CA"),
    ("M2", 2, "B", "CB"),
    ("M3", 2 * P, "F", "CF"),
    ("M4", 2, "T0", "CT"),
    ("M6", 1, "IB_BUF", "CI"),
]
HEADER_W, HEADER_L = 30, 1      # um

# Input pair, two fingers a side
PAIR_W, PAIR_L, PAIR_FINGERS = 10, 8, 2
PAIR = [("MNA", "D1", "A"), ("MNB", "D2", "B")]

# Node-A capacitor as parallel cmim units, each below the PCell's 8 pF
CAP_SIDE, CAP_UNITS = 50, 4     # um, 3.75 pF a unit

PORTS = ["VDD", "VSS", "PD", "PG", "VCP", "A", "B", "E", "D1", "D2", "TAIL", "IB_BUF"] + [
    f"T{code}" for code in range(R3_TAPS)]


def mos(w, l):
    """Device size card with the diffusion of a single finger (0.3 um long)."""
    return (f"w={w}u l={l}u as={w * 0.3:g}e-12 ad={w * 0.3:g}e-12 "
            f"ps={2 * (w + 0.3):g}u pd={2 * (w + 0.3):g}u")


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


def header_lines():
    return [f"XMH VDDM PD VDD VDD sg13_lv_pmos {mos(HEADER_W, HEADER_L)}"]


def mirror_lines():
    lines = []
    for name, halves, drain, source in MIRROR:
        lines += devices(name, halves, f"{source} PG VDDM VDD sg13_lv_pmos {mos(MIRROR_W, MIRROR_L)}")
        lines += devices(name + "C", halves, f"{drain} VCP {source} VDD sg13_lv_pmos {mos(CASCODE_W, CASCODE_L)}")
    return lines


def junction_lines():
    lines = []
    for name, count, nx, base, emitter in JUNCTIONS:
        lines += devices(name, count, f"{base} {base} {emitter} VSS npn13G2 Nx={nx} selft=0")
    return lines


def resistor_lines():
    lines = []
    for name, top, units, taps in STRINGS:
        lines += chain(name, top, "VSS", units, taps)
    return lines


def pair_lines():
    lines = []
    for name, drain, gate in PAIR:
        lines += devices(name, PAIR_FINGERS, f"{drain} {gate} TAIL VSS sg13_lv_nmos {mos(PAIR_W, PAIR_L)}")
    return lines


def capacitor_lines():
    return devices("CA", CAP_UNITS, f"A VSS cap_cmim w={CAP_SIDE}u l={CAP_SIDE}u")


def netlist():
    out = [
        "* qbg_core: Banba core with injection branch",
        "* Typed out by cells/make_qbg_core.py, which holds the sizes and their reasons; edit the script.",
        f".subckt qbg_core {' '.join(PORTS)}",
        "",
        "* header, L = 1 um because a short PMOS leaks 4 nA/um at fast_hot and a 1 um one 0.15 nA/um;",
        "* 30 um wide for a drop of 5 mV",
        *header_lines(),
        "",
        f"* mirror in half units of {MIRROR_W}/{MIRROR_L} um, each with its own {CASCODE_W}/{CASCODE_L} um cascode:",
        "* every output drain then sits at one voltage, so the ratios hold against the supply;",
        "* the units are wide for a low saturation voltage, as the stack above T0 has 0.44 V at",
        "* fast_hot and 1.08 V; the buffer bias M6 is one half unit",
        *mirror_lines(),
        "",
        "* junctions, Q2 N times and Q3 P N times the Q1 area, in many instances for the area mismatch;",
        "* selft=0 as 40 nA makes no self-heating",
        *junction_lines(),
        "",
        f"* R2B = {R2_UNITS} units, R2A = R2B / J, R2F = R2B / P, R1 = {R1_UNITS} units carrying (1 + P)",
        f"* times the PTAT current; R3 = {R3_TOP} units, code k taps {R3_TOP} - k units, so code 1000 sits at {R3_TOP - 8}",
        *resistor_lines(),
        "",
        f"* op-amp input pair, {PAIR_FINGERS} fingers of {PAIR_W}/{PAIR_L} um a side, 160 um2 each for offset;",
        "* B drives the non-inverting side",
        *pair_lines(),
        "",
        f"* node A capacitor, {CAP_UNITS} units of {CAP_SIDE} x {CAP_SIDE} um (15 pF): with the junctions off,",
        "* R2A C_A must exceed R2B C_B so that the positive path through A never wins",
        *capacitor_lines(),
        ".ends qbg_core",
    ]
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    target = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else pathlib.Path(__file__).with_name("qbg_core.spice"))
    target.write_text(netlist())
    print(f"wrote {target}")
