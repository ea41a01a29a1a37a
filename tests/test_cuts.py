"""Loop-cut writer tests"""

import pytest

from scripts import load_script

cuts = load_script("benches/make_cuts.py", "make_cuts")


def test_committed_cuts_match_the_top_level():
    assert cuts.TARGET.read_text() == cuts.netlist()


def test_cut_renames_one_pin():
    lines = ["XA N1 N2 N1 cell", "XB N1 N2 other"]
    assert cuts.cut(lines, "XA", "N1", "M", 3) == ["XA N1 N2 M cell", "XB N1 N2 other"]
    assert cuts.cut(lines, "XB", "N2", "M") == ["XA N1 N2 N1 cell", "XB N1 M other"]


def test_ambiguous_or_missing_pin_fails():
    with pytest.raises(SystemExit):
        cuts.cut(["XA N1 N2 N1 cell"], "XA", "N1", "M")
    with pytest.raises(SystemExit):
        cuts.cut(["XA N1 N2 cell"], "XA", "N9", "M")
