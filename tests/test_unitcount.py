"""Resistor unit count tests"""

import io
from pathlib import Path

import pytest

from qbg import MeasurementError
from qbg.unitcount import check, count_strings, load_writer, main, read_units, spice_number

CASES = Path(__file__).resolve().parent / "cases"
STRINGS = [
    ("RB", "B", 4, {}),
    ("RE", "E", 2, {}),
    ("RT", "T0", 6, {4: "T1", 2: "T2"}),
]
WIDTH, LENGTH = 3, 8


def counts(name, strings=STRINGS):
    units, _ = read_units(CASES / f"unitcount_{name}.spice", WIDTH, LENGTH)
    return [(s.string, s.upper, s.lower, s.drawn, s.expected) for s in count_strings(units, strings)]


def edited(tmp_path, old, new):
    text = (CASES / "unitcount_good.spice").read_text()
    assert old in text
    path = tmp_path / "edited.spice"
    path.write_text(text.replace(old, new))
    return path


def test_spice_numbers():
    assert spice_number("3u") == pytest.approx(3e-6)
    assert spice_number("8e-06") == pytest.approx(8e-6)
    assert spice_number("1.5meg") == pytest.approx(1.5e6)
    assert spice_number("2m") == pytest.approx(2e-3)
    assert spice_number("3um") == pytest.approx(3e-6)
    assert spice_number("u3") is None


def test_good_case():
    units, dummies = read_units(CASES / "unitcount_good.spice", WIDTH, LENGTH)
    print(f"{len(units)} units, {dummies} dummies")
    assert (len(units), dummies) == (12, 2)
    assert counts("good") == [
        ("RB", "B", "VSS", 4, 4),
        ("RE", "E", "VSS", 2, 2),
        ("RT", "T0", "VSS", 6, 6),
        ("RT", "T0", "T1", 2, 2),
        ("RT", "T1", "T2", 2, 2),
        ("RT", "T2", "VSS", 2, 2),
    ]
    out = io.StringIO()
    assert check(CASES / "unitcount_good.spice", STRINGS, WIDTH, LENGTH, out=out)
    assert "0 miscounts in 6" in out.getvalue()


def test_one_unit_short():
    assert counts("short")[0] == ("RB", "B", "VSS", 3, 4)
    out = io.StringIO()
    assert not check(CASES / "unitcount_short.spice", STRINGS, WIDTH, LENGTH, out=out)
    print(out.getvalue())
    assert "1 miscounts" in out.getvalue()


def test_one_unit_long_against_a_shorter_count():
    strings = [("RB", "B", 5, {})] + STRINGS[1:]
    assert counts("good", strings)[0] == ("RB", "B", "VSS", 4, 5)


def test_tap_moved_by_one():
    rows = counts("tap_moved")
    print(rows)
    assert rows[2:] == [
        ("RT", "T0", "VSS", 6, 6),
        ("RT", "T0", "T1", 3, 2),
        ("RT", "T1", "T2", 1, 2),
        ("RT", "T2", "VSS", 2, 2),
    ]


def test_taps_swapped_in_the_count():
    strings = STRINGS[:2] + [("RT", "T0", 6, {2: "T1", 4: "T2"})]
    with pytest.raises(MeasurementError, match="reach T1, not T2"):
        counts("good", strings)


def test_branch():
    with pytest.raises(MeasurementError, match="net NET_2 branches"):
        counts("branch")


def test_unit_in_no_string(tmp_path):
    path = edited(tmp_path, "X13 VSS VSS VSS", "X13 net_9 net_10 VSS")
    units, dummies = read_units(path, WIDTH, LENGTH)
    assert dummies == 1
    with pytest.raises(MeasurementError, match="1 units in no string: X13"):
        count_strings(units, STRINGS)


def test_open_string(tmp_path):
    path = edited(tmp_path, "X10 net_4 VSS VSS", "X10 net_9 VSS VSS")
    units, _ = read_units(path, WIDTH, LENGTH)
    with pytest.raises(MeasurementError, match="RE: the chain stops at net NET_4 after 1 units"):
        count_strings(units, STRINGS)


def test_missing_string():
    strings = STRINGS + [("RX", "X", 2, {})]
    with pytest.raises(MeasurementError, match="no unit reaches X"):
        counts("good", strings)


@pytest.mark.parametrize("old, new, message", [
    ("X8 T1 net_6 VSS rhigh l=8u w=3u", "X8 T1 net_6 VSS rhigh l=8u w=1.5u", "w=1.5 um, not 3 um"),
    ("X8 T1 net_6 VSS rhigh l=8u w=3u", "X8 T1 net_6 VSS rhigh l=16u w=3u", "l=16 um, not 8 um"),
    ("X8 T1 net_6 VSS rhigh l=8u w=3u", "X8 T1 net_6 VSS rhigh l=8.001u w=3u", "l=8.001 um"),
    ("X2 VSS VSS VSS rhigh l=8u w=3u", "X2 VSS VSS VSS rhigh l=3u w=8u", "X2 has w=8 um"),
    ("X8 T1 net_6 VSS rhigh l=8u w=3u", "X8 T1 net_6 VSS rhigh w=3u", "X8 has no l"),
    ("X8 T1 net_6 VSS rhigh l=8u w=3u", "X8 T1 net_6 VSS rhigh l=8u", "X8 has no w"),
])
def test_unit_size(tmp_path, old, new, message):
    with pytest.raises(MeasurementError, match=message):
        read_units(edited(tmp_path, old, new), WIDTH, LENGTH)


def test_size_in_metres(tmp_path):
    path = edited(tmp_path, "X8 T1 net_6 VSS rhigh l=8u w=3u", "X8 T1 net_6 VSS rhigh l=8e-06 w=3e-6")
    assert len(read_units(path, WIDTH, LENGTH)[0]) == 12


def test_garbled_line():
    with pytest.raises(MeasurementError, match="unitcount_garbled.spice:7: cannot parse"):
        read_units(CASES / "unitcount_garbled.spice", WIDTH, LENGTH)


@pytest.mark.parametrize("old, new", [
    ("X8 T1 net_6 VSS rhigh l=8u w=3u b=0", "X8 T1 net_6 VSS rhigh l=8u w= b=0"),
    ("X8 T1 net_6 VSS rhigh l=8u w=3u b=0", "X8 T1 net_6 VSS rhigh l=8u w=3u b=0 )"),
    ("X8 T1 net_6 VSS rhigh l=8u w=3u b=0", "X8 T1 net_6 rhigh l=8u w=3u b=0"),
    ("Cw0 B VSS 1.2e-15", "Cw0 B VSS"),
    ("Cw0 B VSS 1.2e-15", "Qw0 B VSS 1.2e-15"),
    (".ends small", ".include other.spice\n.ends small"),
    (".ends small", ".ends small\n.subckt other A\n.ends other"),
])
def test_garbled_forms(tmp_path, old, new):
    with pytest.raises(MeasurementError):
        read_units(edited(tmp_path, old, new), WIDTH, LENGTH)


def test_continuation_line(tmp_path):
    path = edited(tmp_path, "X8 T1 net_6 VSS rhigh l=8u w=3u", "X8 T1 net_6 VSS rhigh\n+ l=8u w=3u")
    assert counts("good") == [(s.string, s.upper, s.lower, s.drawn, s.expected)
                              for s in count_strings(read_units(path, WIDTH, LENGTH)[0], STRINGS)]


def test_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_units(tmp_path / "absent.spice", WIDTH, LENGTH)
    assert main([str(tmp_path / "absent.spice")]) == 1


def test_command_on_the_writer_counts(tmp_path, capsys):
    writer = load_writer()
    lines = writer.resistor_lines()
    print(f"{len(lines)} units from the netlist writer")
    path = tmp_path / "writer.spice"
    path.write_text("\n".join([".subckt core A B E F T0 VSS", *lines, ".ends core"]) + "\n")
    assert main([str(path)]) == 0
    out = capsys.readouterr().out
    assert "R2B      B to VSS  drawn  288  expected  288  ok" in out
    assert "R3     T15 to VSS  drawn  161  expected  161  ok" in out

    # one R3 unit below T15 missing, joined over
    short = [line for line in lines if not line.startswith("XR3_176 ")]
    short = [line.replace(" R3_1 VSS ", " VSS VSS ") if line.startswith("XR3_175 ") else line
             for line in short]
    path.write_text("\n".join([".subckt core A B E F T0 VSS", *short, ".ends core"]) + "\n")
    assert main([str(path)]) == 1
    assert "R3     T15 to VSS  drawn  160  expected  161  MISCOUNT" in capsys.readouterr().out


def test_command_on_a_garbled_line(capsys):
    assert main([str(CASES / "unitcount_garbled.spice")]) == 1
    assert "cannot parse" in capsys.readouterr().err
