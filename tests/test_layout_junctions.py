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


def instances(cell, prefix):
    return [inst for inst in cell.each_inst() if inst.cell.name.startswith(prefix)]


def test_npn_count_and_size(drawn):
    _, cell, _ = drawn
    npn = instances(cell, "npn13G2")
    active = sum(count for _, count, *_ in core.JUNCTIONS)
    rows, columns = junctions.grid_shape(active)
    print(f"{len(npn)} npn13G2 for {active} junctions in a {rows} x {columns} grid with a dummy ring")
    assert len(npn) == (rows + 2) * (columns + 2)
    assert {inst.cell.pcell_parameters_by_name()["Nx"] for inst in npn} == {core.JUNCTION_NX}


def test_substrate_ties_inside(drawn):
    _, cell, _ = drawn
    ties = instances(cell, "ptap1")
    npn = instances(cell, "npn13G2")
    print(f"{len(ties)} substrate ties")
    assert len(ties) >= len(npn)
    array = collections.Counter()
    for inst in npn:
        array[inst.dbbox().left] += 1
    inside = [inst for inst in ties if min(array) < inst.dbbox().center().x < max(array)]
    assert inside


def test_arrangement_counts():
    rows, columns, sites = junctions.arrangement(21.65, 7.11)
    counts = collections.Counter(sites.values())
    assert len(sites) == rows * columns
    assert counts == {name: count for name, count, *_ in core.JUNCTIONS}


def test_centroids_at_the_centre(drawn):
    _, cell, _ = drawn
    npn = instances(cell, "npn13G2")
    xs = sorted({inst.dcplx_trans.disp.x for inst in npn})
    ys = sorted({inst.dcplx_trans.disp.y for inst in npn})
    rows, columns, sites = junctions.arrangement(xs[1] - xs[0], ys[1] - ys[0])
    assert (len(ys), len(xs)) == (rows + 2, columns + 2)

    centre = ((xs[0] + xs[-1]) / 2, (ys[0] + ys[-1]) / 2)
    groups = collections.defaultdict(list)
    for inst in npn:
        place = (ys.index(inst.dcplx_trans.disp.y) - 1, xs.index(inst.dcplx_trans.disp.x) - 1)
        groups[sites.get(place, junctions.DUMMY)].append(inst.dcplx_trans.disp)
    for name, points in groups.items():
        x = sum(point.x for point in points) / len(points)
        y = sum(point.y for point in points) / len(points)
        print(f"{name}: {len(points)} at ({x - centre[0]:+.3f}, {y - centre[1]:+.3f}) from the centre")
        assert abs(x - centre[0]) < 1e-3 and abs(y - centre[1]) < 1e-3

    # Q1 holds the sites next to the centre
    nearest = min(groups[core.JUNCTIONS[0][0]],
                  key=lambda point: abs(point.x - centre[0]) + abs(point.y - centre[1]))
    assert abs(nearest.x - centre[0]) < xs[1] - xs[0] and abs(nearest.y - centre[1]) < ys[1] - ys[0]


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


def test_nothing_on_metal4_or_above(drawn):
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
