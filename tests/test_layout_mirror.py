"""Mirror and capacitor layout checks"""

import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import kit  # noqa: E402
import mirror  # noqa: E402
from mirror import core, parse  # noqa: E402

import klayout.db as db  # noqa: E402

GRID = 0.005
UPPER_LAYERS = {49, 50, 66, 67, 125, 126, 133, 134}   # Via3 and above


@pytest.fixture(scope="module")
def group():
    layout = kit.new_layout()
    cell, pins = mirror.draw(layout)
    print(f"drew {cell.name}: {cell.dbbox().width():.1f} x {cell.dbbox().height():.1f} um")
    return layout, cell, pins


@pytest.fixture(scope="module")
def capacitor():
    layout = kit.new_layout()
    cell, pins = mirror.draw_capacitor(layout)
    print(f"drew {cell.name}: {cell.dbbox().width():.1f} x {cell.dbbox().height():.1f} um")
    return layout, cell, pins


def variants(cell):
    """Instances counted by PCell name, w and l."""
    found = Counter()
    for instance in cell.each_inst():
        params = instance.cell.pcell_parameters_by_name()
        found[(instance.cell.basic_name(), params.get("w"), params.get("l"))] += instance.size()
    return found


def expected(lines):
    pcell = {"sg13_lv_pmos": "pmos", "sg13_lv_nmos": "nmos", "cap_cmim": "cmim"}
    return Counter((pcell[line["model"]], line["params"]["w"], line["params"]["l"])
                   for line in map(parse, lines))


def centres(cell, key):
    """x of the centres of the instances of one variant, left to right."""
    return sorted(instance.dbbox().center().x for instance in cell.each_inst()
                  if (instance.cell.basic_name(), instance.cell.pcell_parameters_by_name().get("w"),
                      instance.cell.pcell_parameters_by_name().get("l")) == key)


def metal(cell, name):
    layout = cell.layout()
    return db.Region(cell.begin_shapes_rec(kit.layer(layout, name))).merged()


def covered(region, box, dbu):
    return (db.Region(box.to_itype(dbu)) - region).is_empty()


def test_device_counts(group):
    _, cell, _ = group
    found = variants(cell)
    want = expected(mirror.group_lines())
    dummies = 2 * mirror.DUMMIES
    first = core.MIRROR[0][0]
    rows = [line for line in core.mirror_lines() if parse(line)["name"] in (f"{first}_1", f"{first}C_1")]
    for line in rows + core.pair_lines()[:1]:
        want.update(expected([line] * dummies))
    print("devices:", dict(found))
    assert {key: found[key] for key in want} == dict(want)


def test_sizes_follow_netlist_writer(group):
    _, cell, _ = group
    found = variants(cell)
    halves = sum(halves for _, halves, _, _ in core.MIRROR)
    dummies = 2 * mirror.DUMMIES
    assert found[("pmos", f"{core.MIRROR_W}u", f"{core.MIRROR_L}u")] == halves + dummies
    assert found[("pmos", f"{core.CASCODE_W}u", f"{core.CASCODE_L}u")] == halves + dummies
    assert found[("pmos", f"{core.HEADER_W}u", f"{core.HEADER_L}u")] == 1
    pair = len(core.PAIR) * core.PAIR_FINGERS
    assert found[("nmos", f"{core.PAIR_W}u", f"{core.PAIR_L}u")] == pair + dummies


def test_ties_present(group):
    _, cell, _ = group
    names = Counter(instance.cell.basic_name() for instance in cell.each_inst())
    assert names["ntap1"] > 0 and names["ptap1"] > 0


def test_pins(group):
    layout, cell, pins = group
    assert list(pins) == mirror.mirror_ports()
    assert not set(pins) & mirror.internal_nets()
    metal3 = metal(cell, "Metal3")
    for net, boxes in pins.items():
        for box in boxes:
            assert box.width() >= 2.0 - 1e-9 and box.height() >= 2.0 - 1e-9, net
            assert covered(metal3, box, layout.dbu), net
            assert cell.dbbox().contains(box.p1) and cell.dbbox().contains(box.p2), net
    print("pins:", " ".join(pins))


def test_nothing_above_metal3(group):
    layout, cell, _ = group
    for index in layout.layer_indexes():
        if layout.get_info(index).layer in UPPER_LAYERS:
            assert db.Region(cell.begin_shapes_rec(index)).is_empty(), layout.get_info(index)


def test_origin_at_lower_left(group, capacitor):
    for _, cell, _ in (group, capacitor):
        box = cell.dbbox()
        assert abs(box.left) < 1e-9 and abs(box.bottom) < 1e-9


def test_mirror_order_centroids():
    order = mirror.mirror_order()
    assert Counter(order) == {name: halves for name, halves, _, _ in core.MIRROR}
    middle = (len(order) - 1) / 2
    odd = [name for name, halves, _, _ in core.MIRROR if halves % 2]
    assert order[int(middle)] in odd
    for name in set(order):
        slots = [index for index, value in enumerate(order) if value == name]
        assert sum(slots) / len(slots) == pytest.approx(middle), name
    print("mirror order:", " ".join(order))


def test_pair_order_centroids():
    order = mirror.pair_order()
    middle = (len(order) - 1) / 2
    if core.PAIR_FINGERS % 2 == 0:
        for name, _, _ in core.PAIR:
            slots = [index for index, value in enumerate(order) if value == name]
            assert sum(slots) / len(slots) == pytest.approx(middle), name
    print("pair order:", " ".join(order))


def test_placed_rows_symmetric(group):
    _, cell, _ = group
    for key, order in (
        (("pmos", f"{core.MIRROR_W}u", f"{core.MIRROR_L}u"), mirror.mirror_order()),
        (("pmos", f"{core.CASCODE_W}u", f"{core.CASCODE_L}u"), mirror.mirror_order()),
        (("nmos", f"{core.PAIR_W}u", f"{core.PAIR_L}u"), mirror.pair_order()),
    ):
        xs = centres(cell, key)
        middle = (xs[0] + xs[-1]) / 2
        for left, right in zip(xs, reversed(xs)):
            assert left + right == pytest.approx(2 * middle, abs=GRID)
        active = xs[mirror.DUMMIES:len(xs) - mirror.DUMMIES]
        for name in set(order):
            placed = [x for x, value in zip(active, order) if value == name]
            if len(placed) % 2 == 0 or len(placed) == 1:
                assert sum(placed) / len(placed) == pytest.approx(middle, abs=GRID), (key, name)


def test_cascodes_over_their_units(group):
    _, cell, _ = group
    units = centres(cell, ("pmos", f"{core.MIRROR_W}u", f"{core.MIRROR_L}u"))
    cascodes = centres(cell, ("pmos", f"{core.CASCODE_W}u", f"{core.CASCODE_L}u"))
    for unit, cascode in zip(units, cascodes):
        assert cascode == pytest.approx(unit, abs=GRID)


def test_capacitor(capacitor):
    layout, cell, pins = capacitor
    assert variants(cell) == expected(core.capacitor_lines())
    assert set(pins) == set(mirror.capacitor_ports())
    metal3 = metal(cell, "Metal3")
    edge = cell.dbbox()
    for net, boxes in pins.items():
        for box in boxes:
            assert box.width() >= 2.0 - 1e-9 and box.height() >= 2.0 - 1e-9, net
            assert covered(metal3, box, layout.dbu), net
            on_edge = (abs(box.left - edge.left) < 1e-9 or abs(box.right - edge.right) < 1e-9
                       or abs(box.bottom - edge.bottom) < 1e-9 or abs(box.top - edge.top) < 1e-9)
            assert on_edge, net
    print("capacitor pins:", " ".join(pins))
