#!/usr/bin/env python3
"""qbg_core layout"""

import pathlib
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parents[1]
for folder in (ROOT / "layout", ROOT / "cells"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import kit  # noqa: E402
import junctions  # noqa: E402
import make_qbg_core as core  # noqa: E402
import mirror  # noqa: E402
import resistors  # noqa: E402

CELL = "qbg_core"

# Group origins, um: resistors at the left, the mirror along the bottom, the junctions and
# the capacitor above a routing channel
ORIGINS = {
    "resistors": (0.0, 0.0),
    "mirror": (200.0, 0.0),
    "junctions": (170.0, 100.0),
    "capacitor": (460.0, 100.0),
}

# Metal5 trunks in the channel between the mirror and the junctions, one a net
TRUNK_WIDTH = 1.5
TRUNKS = {"VSS": 78.0, "A": 80.5, "B": 83.0, "F": 85.5, "E": 88.0, "T0": 90.5}

# Pins of a net that leave on Metal5 to a free Metal4 column first, because another pin
# of the group sits in their own column: group, net, index, column centre x (top level)
JOGS = {
    ("resistors", "E", 0): 156.0,
    ("resistors", "F", 0): 160.0,
    ("resistors", "T0", 0): 7.0,
}

STRAP = 2.0                     # Metal4 column and Metal5 jog width


def groups(layout):
    """Every group cell with its pins, by group name."""
    drawn = {
        "resistors": resistors.draw(layout),
        "mirror": mirror.draw(layout),
        "junctions": junctions.draw(layout),
        "capacitor": mirror.draw_capacitor(layout),
    }
    return drawn


def shifted(box, origin):
    return box.moved(db.DVector(*origin))


def column(top, net, x, y_from, y_to):
    """A Metal4 column from a pin level to the net's trunk, with Via4 onto the trunk."""
    trunk = TRUNKS[net]
    low, high = sorted((y_from, y_to))
    kit.rect(top, "Metal4", x - STRAP / 2, low, x + STRAP / 2, high)
    kit.via_stack(top, db.DBox(x - STRAP / 2, trunk - TRUNK_WIDTH / 2,
                               x + STRAP / 2, trunk + TRUNK_WIDTH / 2), "Metal4", "Metal5")


def connect(top, group, net, index, pin):
    """Join one Metal3 pin (top-level box) to its net's trunk."""
    trunk = TRUNKS[net]
    jog = JOGS.get((group, net, index))
    if jog is None:
        x = pin.center().x
        kit.via_stack(top, pin, "Metal3", "Metal4")
        near = pin.bottom if pin.bottom > trunk else pin.top
        column(top, net, x, near, trunk)
        return
    kit.via_stack(top, pin, "Metal3", "Metal5")
    kit.rect(top, "Metal5", min(pin.left, jog - STRAP / 2), pin.bottom,
             max(pin.right, jog + STRAP / 2), pin.top)
    landing = db.DBox(jog - STRAP / 2, pin.bottom, jog + STRAP / 2, pin.top)
    kit.via_stack(top, landing, "Metal4", "Metal5")
    column(top, net, jog, pin.center().y, trunk)


def draw(layout):
    """The core: groups placed, joined on trunks, every port labelled on Metal3."""
    top = layout.create_cell(CELL)
    pins = {}
    for group, (cell, group_pins) in groups(layout).items():
        origin = ORIGINS[group]
        kit.place(top, cell, *origin)
        for net, boxes in group_pins.items():
            for index, box in enumerate(boxes):
                pins.setdefault(net, []).append((group, index, shifted(box, origin)))

    # Join the nets that run between groups
    for net in TRUNKS:
        ends = [box for _, _, box in pins[net]]
        left = min(box.left for box in ends) - STRAP
        right = max(box.right for box in ends) + STRAP
        kit.rect(top, "Metal5", left, TRUNKS[net] - TRUNK_WIDTH / 2, right, TRUNKS[net] + TRUNK_WIDTH / 2)
        for group, index, box in pins[net]:
            connect(top, group, net, index, box)

    # Label every port over a copy of its pin's metal in the top cell
    for net in core.PORTS:
        if net not in pins:
            raise RuntimeError(f"no group brings out the port {net}")
        _, _, box = pins[net][0]
        kit.rect(top, "Metal3", box.left, box.bottom, box.right, box.top)
        kit.label(top, net, "Metal3", box.center().x, box.center().y)
    return top, pins


def picture(gds, png):
    """A small picture of the drawn core in the kit's layer colours."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.max_hier()
    view.load_layer_props(kit.os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.zoom_fit()
    view.save_image(str(png), 1200, 400)


def main():
    out = ROOT / "build" / "gds"
    out.mkdir(parents=True, exist_ok=True)
    layout = kit.new_layout()
    top, _ = draw(layout)
    box = top.dbbox()
    target = out / f"{CELL}.gds"
    layout.write(str(target))
    print(f"wrote {target}: {box.width():.2f} x {box.height():.2f} um, {box.area():.0f} um2")
    if len(sys.argv) > 1:
        picture(target, sys.argv[1])
        print(f"wrote {sys.argv[1]}")


if __name__ == "__main__":
    main()
