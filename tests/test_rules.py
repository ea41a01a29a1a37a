"""Latch-up and wide-metal space check tests"""

import io
import math

import klayout.db as db
import pytest

from qbg import MeasurementError
from scripts import load_script

rules = load_script("layout/rules.py", "rules")

# A Metal1 pad far from everything, so that a cell always draws the layer the space rules need
PAD = ("Metal1", (-200, -200, -199, -199))
TIE = [("Activ", (0, 0, 1, 1)), ("pSD", (-0.1, -0.1, 1.1, 1.1))]


def write(tmp_path, shapes, name="cell.gds", cell="cell"):
    """A one-cell GDS of (layer, (x1, y1, x2, y2) um) rectangles."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in shapes:
        index = layout.layer(*rules.LAYERS[layer])
        top.shapes(index).insert(db.DBox(*box))
    path = tmp_path / name
    layout.write(str(path))
    return path


def counts(path):
    layout, cell = rules.load(path)
    found = {"LU.b": rules.latch_up(layout, cell)[1]}
    for rule in rules.SPACE_RULES:
        found[rule.name] = rules.wide_space(layout, cell, rule)[1]
    return {name: count for name, count in found.items() if count}


# Latch-up

@pytest.mark.parametrize("reach, expected", [(19.99, {}), (20.01, {"LU.b": 1})])
def test_n_plus_beside_a_tie(tmp_path, reach, expected):
    path = write(tmp_path, TIE + [PAD, ("Activ", (reach, 0, reach + 1, 1))])
    print(f"N+ {reach} um from the tie: {counts(path)}")
    assert counts(path) == expected


@pytest.mark.parametrize("reach, expected", [(19.99, {}), (20.01, {"LU.b": 1})])
def test_n_plus_diagonal_to_a_tie(tmp_path, reach, expected):
    corner = 1 + reach / math.sqrt(2)
    path = write(tmp_path, TIE + [PAD, ("Activ", (corner - 2, corner - 2, corner, corner))])
    assert counts(path) == expected


def test_long_n_plus_is_measured_at_every_part(tmp_path):
    # the N+ runs on from the tie's pSD edge at 1.1 um to 31 um
    path = write(tmp_path, TIE + [PAD, ("Activ", (1, 0, 31, 1))])
    layout, cell = rules.load(path)
    result, count = rules.latch_up(layout, cell)
    assert count == 1
    assert result.markers[0].left == pytest.approx(21.1, abs=0.002)
    assert result.markers[0].right == pytest.approx(31.0, abs=1e-6)


def test_tie_in_nwell_is_no_tie(tmp_path):
    n_plus = ("Activ", (10, 0, 11, 1))
    assert counts(write(tmp_path, TIE + [PAD, n_plus])) == {}
    nwell = ("NWell", (-1, -1, 2, 2))
    assert counts(write(tmp_path, TIE + [PAD, n_plus, nwell], "nwell.gds")) == {"LU.b": 1}


def test_n_plus_in_nwell_is_not_checked(tmp_path):
    path = write(tmp_path, TIE + [PAD, ("Activ", (40, 0, 41, 1)), ("NWell", (39, -1, 42, 2))])
    layout, cell = rules.load(path)
    result, count = rules.latch_up(layout, cell)
    assert count == 0 and "N+ areas 0" in result.summary


def test_blocked_n_plus_is_not_checked(tmp_path):
    path = write(tmp_path, TIE + [PAD, ("Activ", (40, 0, 41, 1)), ("nSD:block", (39, -1, 42, 2))])
    assert counts(path) == {}


def test_no_tie_at_all(tmp_path):
    path = write(tmp_path, [PAD, ("Activ", (0, 0, 1, 1)), ("pSD", (5, 5, 6, 6))])
    assert counts(path) == {"LU.b": 1}


# Wide-metal spaces

RULES = {rule.name: rule for rule in rules.SPACE_RULES}


def pair(rule, width=None, run=None, space=None, turned=False):
    """A wide line and a narrow neighbour beside it, just outside the rule unless told."""
    width = rule.width + 0.01 if width is None else width
    run = rule.run + 0.01 if run is None else run
    space = rule.space - 0.01 if space is None else space
    boxes = [(0, 0, rule.run + 10, width), (5, width + space, 5 + run, width + space + 0.2)]
    if turned:
        boxes = [(-y2, x1, -y1, x2) for x1, y1, x2, y2 in boxes]
    return [(rule.layer, box) for box in boxes] + [PAD] + TIE


@pytest.mark.parametrize("turned", [False, True])
@pytest.mark.parametrize("name", list(RULES))
def test_space_just_outside(tmp_path, name, turned):
    rule = RULES[name]
    found = counts(write(tmp_path, pair(rule, turned=turned)))
    print(f"{name}: {found}")
    assert found == {name: 1}


@pytest.mark.parametrize("name", list(RULES))
@pytest.mark.parametrize("limit", ["width", "run", "space"])
def test_at_each_limit(tmp_path, name, limit):
    rule = RULES[name]
    found = counts(write(tmp_path, pair(rule, **{limit: getattr(rule, limit)})))
    assert found == {}


def test_markers_lie_between_the_lines(tmp_path):
    rule = RULES["M1.e"]
    layout, cell = rules.load(write(tmp_path, pair(rule)))
    result, count = rules.wide_space(layout, cell, rule)
    assert count == 1
    box = result.markers[0]
    assert (box.bottom, box.top) == pytest.approx((0.31, 0.52), abs=0.002)
    assert (box.left, box.right) == pytest.approx((5.0, 6.01), abs=0.002)


def test_shapes_of_one_wide_line_make_no_space(tmp_path):
    # a wide line with a narrow branch and a bend, drawn from overlapping boxes
    shapes = [("Metal2", (0, 0, 20, 2)), ("Metal2", (8, 2, 8.2, 6)), ("Metal2", (18, 0, 20, 15)),
              ("Metal2", (0, 1, 4, 1.3)), PAD] + TIE
    assert counts(write(tmp_path, shapes)) == {}


def test_notch_of_one_wide_line(tmp_path):
    # a U whose arms face each other 0.23 um apart over 3 um
    shapes = [("Metal2", (0, 0, 0.5, 3)), ("Metal2", (0.73, 0, 1.23, 3)), ("Metal2", (0, -1, 1.23, 0)), PAD] + TIE
    assert counts(write(tmp_path, shapes)) == {"M2.e": 1}


@pytest.mark.parametrize("space, expected", [(0.23, {"M3.e": 1}), (0.24, {})])
def test_two_wide_lines(tmp_path, space, expected):
    shapes = [("Metal3", (0, 0, 5, 0.4)), ("Metal3", (0, 0.4 + space, 5, 0.8 + space)), PAD] + TIE
    assert counts(write(tmp_path, shapes)) == expected


def test_inductor_lines_are_not_wide(tmp_path):
    rule = RULES["TM2.bR"]
    shapes = pair(rule)
    assert counts(write(tmp_path, shapes)) == {"TM2.bR": 1}
    covered = shapes + [("IND", (-1, -1, rule.run + 11, rule.width + 1))]
    assert counts(write(tmp_path, covered, "inductor.gds")) == {}


# Command line

def test_command_passes_a_clean_cell(tmp_path, capsys):
    path = write(tmp_path, TIE + [PAD, ("Activ", (5, 0, 6, 1))])
    assert rules.main([str(path)]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "LU.b    ok    N+ areas 1, substrate ties 1" in out
    assert "TopMetal2 not drawn" in out
    assert out.strip().endswith("0 violations")


def test_command_counts_violations_by_rule(tmp_path, capsys):
    shapes = TIE + [("Activ", (30, 0, 31, 1))] + pair(RULES["M1.e"]) + pair(RULES["M4.f"])
    assert rules.main([str(write(tmp_path, shapes)), "cell"]) == 1
    out = capsys.readouterr().out
    print(out)
    assert "LU.b    FAIL" in out and "M1.e    FAIL" in out and "M4.f    FAIL" in out
    assert "M4.e    ok" in out
    assert out.strip().endswith("3 violations")


def test_missing_layers(tmp_path, capsys):
    no_psd = write(tmp_path, [PAD, ("Activ", (0, 0, 1, 1))], "no_psd.gds")
    with pytest.raises(MeasurementError, match=r"LU.b needs pSD \(14/0\)"):
        rules.check(no_psd, out=io.StringIO())
    no_metal = write(tmp_path, TIE, "no_metal1.gds")
    assert rules.main([str(no_metal)]) == 2
    assert "space needs Metal1 (8/0)" in capsys.readouterr().err
    no_activ = write(tmp_path, [PAD, ("pSD", (0, 0, 1, 1))], "no_activ.gds")
    with pytest.raises(MeasurementError, match="needs Activ"):
        rules.check(no_activ, out=io.StringIO())


def test_missing_file_and_cell(tmp_path, capsys):
    assert rules.main([str(tmp_path / "absent.gds")]) == 2
    assert "no such GDS file" in capsys.readouterr().err
    path = write(tmp_path, TIE + [PAD])
    with pytest.raises(MeasurementError, match="no cell other"):
        rules.check(path, "other", out=io.StringIO())


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout\n")
    with pytest.raises(MeasurementError, match="cannot read"):
        rules.check(path, out=io.StringIO())
