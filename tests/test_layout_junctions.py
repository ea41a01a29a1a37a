"""Junction array layout against the netlist writer"""
import collections

import pytest

from scripts import load_script

junctions = load_script("layout/junctions.py", "junctions")
core = junctions.core
kit = junctions.kit


@pytest.fixture(scope="module")
def drawn():
    print("drawing the junction array")
    layout = kit.new_layout()
    cell, pins = junctions.draw(layout)
    return layout, cell, pins


@pytest.fixture(scope="module")
def footprint():
    """Device widths by Nx and the common height, um, from the kit's PCells."""
    layout = kit.new_layout()
    boxes = {nx: cell.dbbox() for nx, cell in junctions.variants(layout).items()}
    return {nx: box.width() for nx, box in boxes.items()}, boxes[junctions.dummy_nx()].height()


@pytest.fixture(scope="module")
def slots(footprint):
    return junctions.placement(*footprint)


def instances(cell, prefix):
    return [inst for inst in cell.each_inst() if inst.cell.name.startswith(prefix)]


def test_npn_counts_by_size(drawn, slots):
    _, cell, _ = drawn
    npn = [inst for inst in instances(cell, "npn13G2") if inst.cell.is_pcell_variant()]
    found = collections.Counter(inst.cell.pcell_parameters_by_name()["Nx"] for inst in npn)
    wanted = collections.Counter()
    for _, count, nx, _, _ in core.JUNCTIONS:
        wanted[nx] += count
    dummies = sum(1 for slot in slots if slot.name == junctions.DUMMY)
    drawn_dummies = instances(cell, f"{junctions.DEVICE}_dummy")
    print(f"npn13G2 by Nx: {dict(sorted(found.items()))}, and {len(drawn_dummies)} dummies")
    assert found == wanted
    assert len(drawn_dummies) == dummies


def test_dummies_have_no_emitter_window(drawn):
    _, cell, _ = drawn
    dummy = instances(cell, f"{junctions.DEVICE}_dummy")[0].cell
    layout = cell.layout()
    emitters = dummy.begin_shapes_rec(layout.layer(*kit.LAYERS["EmWind"]))
    print(f"dummy cell {dummy.name}")
    assert emitters.at_end()
    assert not dummy.is_pcell_variant()


def test_slots_hold_every_junction(slots):
    counts = collections.Counter(slot.name for slot in slots)
    for name, count, nx, _, _ in core.JUNCTIONS:
        print(f"{name}: {counts[name]} slots")
        assert counts[name] == count
        assert {slot.nx for slot in slots if slot.name == name} == {nx}


def test_drawn_where_placed(drawn, slots, footprint):
    _, cell, _ = drawn
    boxes = sorted((round(inst.dbbox().left, 3), round(inst.dbbox().bottom, 3), round(inst.dbbox().width(), 3))
                   for inst in instances(cell, "npn13G2"))
    widths = footprint[0]
    shift = min(box[0] for box in boxes)
    planned = sorted((round(slot.left + shift, 3), round(slot.bottom, 3), round(widths[slot.nx], 3))
                     for slot in slots)
    assert boxes == planned


def test_rows_mirror_about_the_centre(slots):
    rows = collections.defaultdict(list)
    for slot in slots:
        rows[slot.bottom].append(slot.name)
    order = [rows[bottom] for bottom in sorted(rows)]
    sets = [next((name for name in row if name != junctions.DUMMY), junctions.DUMMY) for row in order]
    print("rows, bottom up:", " ".join(sets))
    assert order == order[::-1]
    assert sets[0] == sets[-1] == junctions.DUMMY
    middle = len(sets) // 2
    assert sets[middle - 1] == sets[middle] == core.JUNCTIONS[0][0]
    for row in order[1:-1]:
        assert row[0] == row[-1] == junctions.DUMMY
        assert len(set(row) - {junctions.DUMMY}) == 1


def test_centroids_at_the_centre(slots, footprint):
    widths, height = footprint
    left = min(slot.left for slot in slots)
    right = max(slot.left + widths[slot.nx] for slot in slots)
    top = max(slot.bottom for slot in slots) + height
    centre = ((left + right) / 2, top / 2)
    groups = collections.defaultdict(list)
    for slot in slots:
        groups[slot.name].append((slot.left + widths[slot.nx] / 2, slot.bottom + height / 2))
    for name, points in groups.items():
        x = sum(point[0] for point in points) / len(points)
        y = sum(point[1] for point in points) / len(points)
        print(f"{name}: {len(points)} at ({x - centre[0]:+.4f}, {y - centre[1]:+.4f}) from the centre")
        assert abs(x - centre[0]) < junctions.GRID and abs(y - centre[1]) < junctions.GRID


def test_array_nearly_square(drawn):
    _, cell, _ = drawn
    npn = instances(cell, "npn13G2")
    box = kit.db.DBox()
    for inst in npn:
        box += inst.dbbox()
    print(f"array {box.width():.2f} x {box.height():.2f} um")
    assert max(box.width(), box.height()) <= junctions.ASPECT * min(box.width(), box.height())


def test_substrate_ties_reach_every_device(drawn):
    _, cell, _ = drawn
    ties = [inst.dbbox().center() for inst in instances(cell, "ptap1")]
    npn = instances(cell, "npn13G2")
    print(f"{len(ties)} substrate ties for {len(npn)} npn13G2")
    worst = 0.0
    for inst in npn:
        box = inst.dbbox()
        corners = [kit.db.DPoint(box.left, box.bottom), kit.db.DPoint(box.left, box.top),
                   kit.db.DPoint(box.right, box.bottom), kit.db.DPoint(box.right, box.top)]
        far = max(min(corner.distance(tie) for tie in ties) for corner in corners)
        worst = max(worst, far)
    print(f"farthest device corner from a tie: {worst:.2f} um")
    assert worst < 20.0


def test_pins_hold_the_group_nets(drawn):
    _, _, pins = drawn
    nets = set()
    for line in core.junction_lines():
        nets.update(line.split()[1:5])
    assert set(pins) == nets
    for net, boxes in pins.items():
        assert boxes
        for box in boxes:
            assert box.width() >= 2.0 and box.height() >= 2.0, net


def test_pins_on_metal3(drawn):
    layout, cell, pins = drawn
    metal3 = kit.db.Region(cell.begin_shapes_rec(kit.layer(layout, "Metal3")))
    for net, boxes in pins.items():
        for box in boxes:
            probe = kit.db.Region(box.to_itype(layout.dbu))
            assert (probe - metal3).is_empty(), net


def test_nothing_on_via3_or_above(drawn):
    layout, cell, _ = drawn
    for name in ["Via3", "Metal4", "Via4", "Metal5"]:
        assert kit.db.Region(cell.begin_shapes_rec(kit.layer(layout, name))).is_empty(), name
    for number in (126, 133, 134, 125):
        index = layout.find_layer(number, 0)
        if index is not None:
            assert kit.db.Region(cell.begin_shapes_rec(index)).is_empty(), number


def test_origin_at_lower_left(drawn):
    _, cell, _ = drawn
    box = cell.dbbox()
    print(f"{junctions.CELL}: {box.width():.2f} x {box.height():.2f} um")
    assert abs(box.left) < 1e-6 and abs(box.bottom) < 1e-6


def test_schematic_is_the_writer_lines():
    text = junctions.schematic()
    assert f".subckt {junctions.GROUP} A B E F VSS" in text
    lines = [line for line in text.splitlines() if line.startswith("X")]
    assert lines == core.junction_lines()
