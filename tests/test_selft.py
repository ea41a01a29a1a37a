"""Extraction selft writer tests"""

import pytest

from qbg import MeasurementError
from qbg.selft import main, without_self_heating

NETLIST = """.subckt qbg_core VDD VSS A B E
X919 B B E VSS npn13g2 nx=4
X1 A A VSS VSS npn13G2 nx=1
X2 A VSS VSS rhigh l=8u w=3u b=0
XM1 A B VDD VDD sg13_lv_pmos w=1u l=1u
.ends qbg_core
"""


def test_every_junction_and_nothing_else():
    text, count = without_self_heating(NETLIST)
    assert count == 2
    lines = text.splitlines()
    assert lines[1] == "X919 B B E VSS npn13g2 nx=4 selft=0"
    assert lines[2] == "X1 A A VSS VSS npn13G2 nx=1 selft=0"
    assert lines[3:5] == NETLIST.splitlines()[3:5]


def test_no_junction_fails():
    with pytest.raises(MeasurementError):
        without_self_heating(".subckt a X\nX2 A VSS VSS rhigh l=8u w=3u\n.ends a\n")


def test_selft_already_set_fails():
    with pytest.raises(MeasurementError):
        without_self_heating("X1 A A VSS VSS npn13g2 nx=1 selft=1\n")


def test_continued_junction_line_fails():
    with pytest.raises(MeasurementError):
        without_self_heating("X1 A A VSS VSS npn13g2\n+ nx=1\n")


def test_missing_file_fails(tmp_path):
    assert main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert main([]) == 1
