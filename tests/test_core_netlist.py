"""Core netlist against its writer"""
from scripts import ROOT, load_script


def load_writer():
    return load_script("cells/make_qbg_core.py", "make_qbg_core")


def test_committed_core_is_the_writer_output():
    assert (ROOT / "cells" / "qbg_core.spice").read_text() == load_writer().netlist()


def units_below(lines, node):
    """Walk the R3 string from a node down to VSS, counting units."""
    below = {line.split()[1]: line.split()[2] for line in lines}
    count = 0
    while node != "VSS":
        node, count = below[node], count + 1
    return count


def test_taps_sit_176_minus_code_units_up():
    lines = [line for line in load_writer().netlist().splitlines() if line.startswith("XR3_")]
    assert len(lines) == 176
    assert [units_below(lines, f"T{code}") for code in (0, 8, 15)] == [176, 168, 161]


def test_ratio_branches():
    text = load_writer().netlist()
    count = lambda prefix: sum(line.startswith(prefix) for line in text.splitlines())
    assert (count("XR2B_"), count("XR2A_"), count("XR2F_"), count("XR1_")) == (288, 96, 144, 18)
    assert (count("XM1_"), count("XM2_"), count("XM3_"), count("XM4_"), count("XM6_")) == (6, 2, 4, 2, 1)
    assert (count("XM1C_"), count("XM2C_"), count("XM3C_"), count("XM4C_"), count("XM6C_")) == (6, 2, 4, 2, 1)
    assert (count("XQ1_"), count("XQ2_"), count("XQ3_")) == (32, 64, 64)
    assert (text.count("Nx=1 "), text.count("Nx=4 "), text.count("Nx=8 ")) == (32, 64, 64)


def test_every_mirror_half_has_its_cascode():
    lines = [line.split() for line in load_writer().netlist().splitlines() if line.startswith("XM")]
    halves = {line[0]: line for line in lines if not line[0].startswith(("XMH", "XMN")) and "C_" not in line[0]}
    for name, half in halves.items():
        cascode = next(line for line in lines if line[0] == name.replace("_", "C_", 1))
        assert cascode[3] == half[1] and cascode[2] == "VCP" and half[2] == "PG"
