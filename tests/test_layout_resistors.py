"""Resistor array layout tests"""

import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "cells"))

import make_qbg_core as core  # noqa: E402
import resistors  # noqa: E402

import kit  # noqa: E402
import klayout.db as db  # noqa: E402


@pytest.fixture(scope="module")
def drawn():
    print("drawing the resistor array")
    layout = kit.new_layout()
    cell, pins = resistors.draw(layout)
    return layout, cell, pins


@pytest.fixture(scope="module")
def plan():
    return resistors.placement()


def _group_nets():
    nets = set()
    for line in core.resistor_lines():
        nets.update(line.split()[1:4])
    return nets


def _pin_nets():
    """Nets of the group that leave it: string tops, taps and VSS."""
    return {name for name in _group_nets() if not any(name.startswith(f"{s[0]}_") for s in core.STRINGS)}


def test_instances_match_the_schematic(drawn, plan):
    layout, cell, pins = drawn
    kinds = Counter()
    for instance in cell.each_inst():
        declaration = instance.pcell_declaration()
        assert declaration is not None, "every instance is a kit PCell"
        name = declaration.name()
        if name == "rhigh":
            size = (instance.pcell_parameter("w"), instance.pcell_parameter("l"))
            assert size == (f"{core.RUNIT_W}u", f"{core.RUNIT_L}u")
        kinds[name] += 1
    units = len(core.resistor_lines())
    print(f"rhigh {kinds['rhigh']}, of which {units} in strings; ptap1 {kinds['ptap1']}")
    assert kinds["rhigh"] == units + len(plan.dummies)
    assert kinds["ptap1"] > 0
    assert set(kinds) == {"rhigh", "ptap1"}


def test_pins_hold_the_group_nets(drawn):
    layout, cell, pins = drawn
    assert set(pins) == _pin_nets()
    metal3 = db.Region(cell.begin_shapes_rec(kit.layer(layout, "Metal3"))).merged()
    for net, boxes in pins.items():
        assert boxes, net
        for box in boxes:
            assert box.width() >= 2.0 and box.height() >= 2.0, net
            inside = db.Region(box.to_itype(layout.dbu)) - metal3
            assert inside.is_empty(), f"{net} pin is not on Metal3"
    print(f"{len(pins)} pin nets on Metal3")


def test_nothing_above_metal3(drawn):
    layout, cell, pins = drawn
    for name in ("Via3", "Metal4", "Via4", "Metal5"):
        region = db.Region(cell.begin_shapes_rec(kit.layer(layout, name)))
        assert region.is_empty(), name


def test_origin_is_lower_left(drawn):
    layout, cell, pins = drawn
    box = cell.dbbox()
    assert abs(box.left) < 1e-6 and abs(box.bottom) < 1e-6
    print(f"size {box.width():.2f} x {box.height():.2f} um")


def test_strings_walk_unit_by_unit(plan):
    for name, top, units, taps in core.STRINGS:
        walk = plan.strings[name]
        print(f"{name}: {len(walk)} units from {top} to VSS")
        assert len(walk) == units
        assert len({(unit.row, unit.col) for unit in walk}) == units
        for first, second in zip(walk, walk[1:]):
            if first is plan.halves[name][-1]:
                continue
            if first.row == second.row:
                assert abs(first.col - second.col) == 1
                assert second.entry == first.exit
            else:
                assert first.col == second.col and abs(first.row - second.row) == 1
                assert first.exit == ("bottom" if second.row < first.row else "top")
                assert second.entry != first.exit


def test_taps_sit_at_their_unit_counts(plan):
    for name, top, units, taps in core.STRINGS:
        nets = plan.junction_nets(name)
        assert nets[0] == top and nets[-1] == "VSS"
        for above, net in taps.items():
            # The node below the unit that lies `above` units over VSS
            position = units - above
            assert nets[position] == net
            assert sum(1 for unit in plan.strings[name][position:]) == above
        print(f"{name}: {len(taps)} taps in place")


def test_halves_are_point_symmetric(plan):
    rows, cols = plan.rows, plan.cols
    for name, top, units, taps in core.STRINGS:
        first = plan.halves[name]
        second = plan.strings[name][len(first):]
        assert len(first) == len(second) == units // 2
        mirrored = {(rows - 1 - unit.row, cols - 1 - unit.col) for unit in first}
        assert mirrored == {(unit.row, unit.col) for unit in second}
        row = sum(unit.row for unit in plan.strings[name]) / units
        col = sum(unit.col for unit in plan.strings[name]) / units
        assert row == pytest.approx((rows - 1) / 2) and col == pytest.approx((cols - 1) / 2)
    print(f"every string centred on the {rows} by {cols} array")


def test_no_holes_and_a_full_ring(plan):
    taken = [(unit.row, unit.col) for walk in plan.strings.values() for unit in walk]
    dummies = set(plan.dummies)
    assert not dummies & set(taken)
    for row in range(-1, plan.rows + 1):
        for col in range(-1, plan.cols + 1):
            edge = row in (-1, plan.rows) or col in (-1, plan.cols)
            if edge:
                assert (row, col) in dummies
            elif row != plan.middle:
                assert (row, col) in set(taken)


def test_schematic_has_every_line():
    text = resistors.schematic()
    lines = text.splitlines()
    assert lines[1].split()[2:] == resistors.ports()
    assert set(resistors.ports()) == _pin_nets()
    assert lines[2:-1] == core.resistor_lines()
