"""qbg_core resistor array"""

import pathlib
import sys
from dataclasses import dataclass, field

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "cells"))
sys.path.insert(0, str(ROOT / "layout"))

import klayout.db as db  # noqa: E402

import kit  # noqa: E402
import make_qbg_core as core  # noqa: E402

GROUP = "resistors"
CELL = "qbg_resistors"

# Unit pitch, um. At 3.3 um the implant and salicide blocks of neighbouring units
# overlap instead of leaving a sliver between them.
PITCH_X = 3.3
PITCH_Y = 10.0

# Rows of each half band; a string whose half is no multiple of this goes to the middle row
HALF_ROWS = 8

# Half bands from left to right across the upper half; the tapped string sits at the
# left edge so that its taps reach their pins over one column
BAND_ORDER = ("R3", "R2B", "R2F", "R2A")

LINE = 0.38          # Metal2 and Metal3 lines and via pads, under the wide-metal width
STRAP = 1.0          # Metal1 straps across a channel and over dummy bodies
PIN = 2.2            # pin boxes on Metal3
DROP = 0.9           # x of a drop from the upper half, from the unit's left edge
RISE = core.RUNIT_W - DROP   # x of a rise from the lower half
TRACK_STEP = 1.3     # Metal3 tracks across the middle row
LANE_JOG = 2.8       # a tap lane moves by this when its own level is taken
TIE_STEP = 6         # columns between substrate ties
SPACE = {"Metal1": 0.22, "Metal2": 0.24, "Metal3": 0.24}


@dataclass
class Unit:
    row: int
    col: int
    entry: str                      # head where the current from the top net comes in

    @property
    def exit(self):
        return "bottom" if self.entry == "top" else "top"


@dataclass
class Placement:
    rows: int                       # active rows, the middle one included
    cols: int
    middle: int
    strings: dict = field(default_factory=dict)     # name: units from the top net to VSS
    halves: dict = field(default_factory=dict)      # name: units in the first half
    dummies: list = field(default_factory=list)     # (row, col), ring included

    def junction_nets(self, name):
        """Nets of the heads between consecutive units, as make_qbg_core names them."""
        top, units, taps = _string(name)[1:]
        nets = [top]
        for above in range(units - 1, 0, -1):
            nets.append(taps.get(above, f"{name}_{above}"))
        nets.append("VSS")
        return nets


def _string(name):
    for entry in core.STRINGS:
        if entry[0] == name:
            return entry
    raise KeyError(name)


def _column_walk(cols, rows, start_top):
    """Units of a band that runs down and up its columns in turn."""
    walk = []
    down = start_top
    for col in cols:
        order = list(reversed(rows)) if down else list(rows)
        for row in order:
            walk.append(Unit(row, col, "top" if down else "bottom"))
        down = not down
    return walk


def _row_walk(row, cols, start_top):
    """Units side by side in one row, joined at alternate heads."""
    walk = []
    entry = "top" if start_top else "bottom"
    for col in cols:
        walk.append(Unit(row, col, entry))
        entry = "bottom" if entry == "top" else "top"
    return walk


def _mirror(plan, units):
    """Point reflection about the array centre, in reverse order, so the walk runs on."""
    flipped = []
    for unit in reversed(units):
        row = plan.rows - 1 - unit.row
        col = plan.cols - 1 - unit.col
        flipped.append(Unit(row, col, unit.entry))
    return flipped


def placement():
    """Grid positions of every unit and dummy, derived from core.STRINGS."""
    banded, middle_strings = [], []
    for name, top, units, taps in core.STRINGS:
        if units % 2:
            raise ValueError(f"{name} has an odd count of {units}")
        half = units // 2
        if half % HALF_ROWS == 0:
            banded.append(name)
        else:
            middle_strings.append(name)
    if sorted(banded) != sorted(BAND_ORDER):
        raise ValueError(f"bands {banded} differ from {BAND_ORDER}")

    # Bands across the upper half, the middle row between the halves
    widths = {name: _string(name)[2] // 2 // HALF_ROWS for name in BAND_ORDER}
    cols = sum(widths.values())
    rows = 2 * HALF_ROWS + 1
    middle = HALF_ROWS
    result = Placement(rows=rows, cols=cols, middle=middle)
    upper = range(middle + 1, rows)

    # Upper halves: an odd band starts at the top edge, an even one next to the middle row
    first = 0
    for name in BAND_ORDER:
        width = widths[name]
        band = range(first, first + width)
        result.halves[name] = _column_walk(band, upper, start_top=width % 2 == 1)
        first += width

    # Middle row: each string's halves side by side about the centre column line
    middle_units = sum(_string(name)[2] for name in middle_strings)
    if middle_units > cols:
        raise ValueError("the middle row is too short")
    first = (cols - middle_units) // 2
    for name in middle_strings:
        half = _string(name)[2] // 2
        result.halves[name] = _row_walk(middle, range(first, first + half), start_top=True)
        first += half

    # Second halves as the point reflection of the first
    for name, top, units, taps in core.STRINGS:
        half = result.halves[name]
        result.strings[name] = half + _mirror(result, half)

    # Dummies: the ring and the rest of the middle row
    taken = {(unit.row, unit.col) for units in result.strings.values() for unit in units}
    for row in range(-1, rows + 1):
        for col in range(-1, cols + 1):
            if (row, col) not in taken:
                if 0 <= row < rows and 0 <= col < cols and row != middle:
                    raise ValueError(f"hole at row {row} column {col}")
                result.dummies.append((row, col))
    return result


class Drawing:
    """The group's cell with every wire tagged by its net, for the spacing self-check."""

    def __init__(self, layout, plan):
        self.layout = layout
        self.plan = plan
        self.cell = layout.create_cell(CELL)
        self.shapes = {name: [] for name in SPACE}
        self.pins = {}
        self.unit = kit.device(layout, "rhigh", w=f"{core.RUNIT_W}u", l=f"{core.RUNIT_L}u")
        self.tie = kit.device(layout, "ptap1")
        heads = sorted((box for box in self._boxes(self.unit, "Metal1")), key=lambda box: box.bottom)
        self.head = {"bottom": heads[0], "top": heads[-1]}

    def _boxes(self, cell, name):
        region = db.Region(cell.begin_shapes_rec(kit.layer(self.layout, name))).merged()
        return [polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each()]

    # Geometry of the grid
    def origin(self, row, col):
        return col * PITCH_X, row * PITCH_Y

    def head_box(self, row, col, side):
        x, y = self.origin(row, col)
        return self.head[side].moved(x, y)

    def head_pad(self, row, col, side, offset):
        """A via pad over a head, reaching out of the unit into the channel."""
        head = self.head_box(row, col, side)
        x = self.origin(row, col)[0] + offset
        if side == "bottom":
            return db.DBox(x - LINE / 2, head.top - LINE, x + LINE / 2, head.top)
        return db.DBox(x - LINE / 2, head.bottom, x + LINE / 2, head.bottom + LINE)

    def left_edge(self):
        return self.origin(0, -1)[0]

    def right_edge(self):
        return self.origin(0, self.plan.cols)[0] + core.RUNIT_W

    # Drawing with nets
    def rect(self, name, box, net):
        kit.rect(self.cell, name, box.left, box.bottom, box.right, box.top)
        if name in self.shapes:
            self.shapes[name].append((box, net))

    def stack(self, box, bottom, top, net):
        kit.via_stack(self.cell, box, bottom, top)
        levels = kit.METALS[kit.METALS.index(bottom):kit.METALS.index(top) + 1]
        for name in levels:
            if name in self.shapes:
                self.shapes[name].append((box, net))

    def free(self, name, box, net):
        space = SPACE[name]
        grown = box.enlarged(space - 1e-4, space - 1e-4)
        for other, other_net in self.shapes[name]:
            if other_net != net and grown.overlaps(other):
                return False
        return True

    def pin(self, net, box):
        self.rect("Metal3", box, net)
        self.pins.setdefault(net, []).append(box)


def _segment(x1, y1, x2, y2):
    """A Metal2 or Metal3 line of the standard width from one point to another."""
    half = LINE / 2
    return db.DBox(min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def _units(drawing):
    plan = drawing.plan
    for name, units in plan.strings.items():
        nets = plan.junction_nets(name)
        for index, unit in enumerate(units):
            x, y = drawing.origin(unit.row, unit.col)
            kit.place(drawing.cell, drawing.unit, x, y)
            drawing.shapes["Metal1"].append((drawing.head_box(unit.row, unit.col, unit.entry), nets[index]))
            drawing.shapes["Metal1"].append((drawing.head_box(unit.row, unit.col, unit.exit), nets[index + 1]))
    for row, col in plan.dummies:
        x, y = drawing.origin(row, col)
        kit.place(drawing.cell, drawing.unit, x, y)
        for side in ("bottom", "top"):
            drawing.shapes["Metal1"].append((drawing.head_box(row, col, side), "VSS"))


def _strap(drawing, first, first_side, second, second_side, net):
    """Metal1 between two heads of neighbouring units."""
    (row1, col1), (row2, col2) = first, second
    head1 = drawing.head_box(row1, col1, first_side)
    head2 = drawing.head_box(row2, col2, second_side)
    if row1 == row2:
        if first_side != second_side:
            raise ValueError(f"heads on opposite sides at {first} and {second}")
        left, right = sorted((head1, head2), key=lambda box: box.left)
        box = db.DBox(left.right - STRAP / 2, left.bottom, right.left + STRAP / 2, left.top)
    elif col1 == col2 and abs(row1 - row2) == 1:
        low, high = sorted((head1, head2), key=lambda box: box.bottom)
        centre = drawing.origin(row1, col1)[0] + core.RUNIT_W / 2
        box = db.DBox(centre - STRAP / 2, low.bottom, centre + STRAP / 2, high.top)
    else:
        raise ValueError(f"units {first} and {second} are not neighbours")
    drawing.rect("Metal1", box, net)
    return box


def _junction_pad(drawing, first, second):
    """A via pad on the strap between two consecutive units of a string."""
    if first.row == second.row:
        side = first.exit
        head = drawing.head_box(first.row, min(first.col, second.col), side)
        x = head.right + (PITCH_X - head.width()) / 2
        if side == "bottom":
            return db.DBox(x - LINE / 2, head.top - LINE, x + LINE / 2, head.top)
        return db.DBox(x - LINE / 2, head.bottom, x + LINE / 2, head.bottom + LINE)
    low = min(first.row, second.row)
    top = drawing.head_box(low, first.col, "top").top
    bottom = drawing.head_box(low + 1, first.col, "bottom").bottom
    x = drawing.origin(low, first.col)[0] + core.RUNIT_W / 2
    y = (top + bottom) / 2
    return db.DBox(x - LINE / 2, y - LINE / 2, x + LINE / 2, y + LINE / 2)


def _series(drawing):
    plan = drawing.plan
    for name, units in plan.strings.items():
        nets = plan.junction_nets(name)
        half = len(plan.halves[name])
        for index in range(len(units) - 1):
            if index == half - 1:
                continue
            first, second = units[index], units[index + 1]
            _strap(drawing, (first.row, first.col), first.exit, (second.row, second.col), second.entry,
                   nets[index + 1])


def _dummies(drawing):
    plan = drawing.plan
    dummies = set(plan.dummies)
    for row, col in sorted(dummies):
        x, y = drawing.origin(row, col)
        bottom = drawing.head_box(row, col, "bottom")
        top = drawing.head_box(row, col, "top")
        centre = x + core.RUNIT_W / 2

        # Heads joined over the body
        drawing.rect("Metal1", db.DBox(centre - STRAP / 2, bottom.bottom, centre + STRAP / 2, top.top), "VSS")

        # Neighbouring dummies joined at both heads
        if (row, col + 1) in dummies:
            for side in ("bottom", "top"):
                _strap(drawing, (row, col), side, (row, col + 1), side, "VSS")
        if (row + 1, col) in dummies:
            _strap(drawing, (row, col), "top", (row + 1, col), "bottom", "VSS")


def _ground_ends(drawing):
    """The last unit of each string lands on a neighbouring dummy."""
    plan = drawing.plan
    dummies = set(plan.dummies)
    for name, units in plan.strings.items():
        last = units[-1]
        side = last.exit
        step = -1 if side == "bottom" else 1
        if (last.row + step, last.col) in dummies:
            across = "top" if side == "bottom" else "bottom"
            _strap(drawing, (last.row, last.col), side, (last.row + step, last.col), across, "VSS")
            continue
        for col in (last.col - 1, last.col + 1):
            if (last.row, col) in dummies:
                _strap(drawing, (last.row, last.col), side, (last.row, col), side, "VSS")
                break
        else:
            raise ValueError(f"no dummy beside the VSS end of {name}")


def _edge_pin(drawing, side, y):
    """A pin box over the ring column at one side, centred on a lane."""
    if side == "left":
        x = drawing.left_edge() + (core.RUNIT_W - PIN) / 2
    else:
        x = drawing.right_edge() - core.RUNIT_W + (core.RUNIT_W - PIN) / 2
    return db.DBox(x, y - PIN / 2, x + PIN, y + PIN / 2)


def _lane(drawing, net, pad, sides, levels):
    """Metal3 from a pad to a pin at one side of the array, on the first free level."""
    centre = pad.center()
    for side in sides:
        for level in levels:
            box = _edge_pin(drawing, side, level)
            edge = box.center().x
            run = _segment(centre.x, level, edge, level)
            jog = _segment(centre.x, centre.y, centre.x, level)
            if all(drawing.free("Metal3", shape, net) for shape in (box, run, jog)):
                drawing.rect("Metal3", jog, net)
                drawing.rect("Metal3", run, net)
                drawing.pin(net, box)
                return
    raise ValueError(f"no lane for {net}")


def _taps(drawing):
    """Every tap of a string to an edge pin on the side of its first unit."""
    plan = drawing.plan
    for name, units in plan.strings.items():
        nets = plan.junction_nets(name)
        side = "left" if units[0].col < plan.cols / 2 else "right"
        for index in range(1, len(units)):
            net = nets[index]
            if net.startswith(f"{name}_") or net == "VSS":
                continue
            pad = _junction_pad(drawing, units[index - 1], units[index])
            drawing.stack(pad, "Metal1", "Metal3", net)
            y = pad.center().y
            _lane(drawing, net, pad, [side], [y, y + LANE_JOG, y - LANE_JOG, y + 2 * LANE_JOG])


def _tracks(drawing):
    y = drawing.origin(drawing.plan.middle, 0)[1]
    count = int((core.RUNIT_L - 1.0) / TRACK_STEP) + 1
    return [y + 1.0 + step * TRACK_STEP for step in range(count)]


def _tops(drawing):
    """The top net of each string to an edge pin."""
    plan = drawing.plan
    for name, units in plan.strings.items():
        net = _string(name)[1]
        first = units[0]
        pad = drawing.head_pad(first.row, first.col, first.entry, core.RUNIT_W / 2)
        centre = pad.center().x
        nearest = "left" if centre < (drawing.left_edge() + drawing.right_edge()) / 2 else "right"
        sides = [nearest, "right" if nearest == "left" else "left"]
        if first.row == plan.rows - 1 or first.row == plan.middle:
            drawing.stack(pad, "Metal1", "Metal3", net)
            _lane(drawing, net, pad, sides, [pad.center().y])
            continue

        # Next to the middle row: drop on Metal2 to a free track, then along it
        pad = drawing.head_pad(first.row, first.col, first.entry, DROP)
        drawing.stack(pad, "Metal1", "Metal2", net)
        _drop_to_lane(drawing, net, pad, sides)


def _drop_to_lane(drawing, net, pad, sides):
    centre = pad.center()
    for level in _tracks(drawing):
        drop = _segment(centre.x, centre.y, centre.x, level)
        via = _segment(centre.x, level, centre.x, level)
        if not (drawing.free("Metal2", drop, net) and drawing.free("Metal3", via, net)):
            continue
        for side in sides:
            box = _edge_pin(drawing, side, level)
            run = _segment(centre.x, level, box.center().x, level)
            if drawing.free("Metal3", run, net) and drawing.free("Metal3", box, net):
                drawing.rect("Metal2", drop, net)
                drawing.stack(via, "Metal2", "Metal3", net)
                drawing.rect("Metal3", run, net)
                drawing.pin(net, box)
                return
    raise ValueError(f"no track for {net}")


def _links(drawing):
    """The end of each first half to the start of its second half."""
    plan = drawing.plan
    for name, units in plan.strings.items():
        half = len(plan.halves[name])
        net = plan.junction_nets(name)[half]
        end, start = units[half - 1], units[half]

        # Halves side by side in one row: a Metal2 step through the centre
        if end.row == start.row:
            low = drawing.head_pad(end.row, end.col, end.exit, RISE)
            high = drawing.head_pad(start.row, start.col, start.entry, DROP)
            if end.exit == "top":
                low, high = high, low
            drawing.stack(low, "Metal1", "Metal2", net)
            drawing.stack(high, "Metal1", "Metal2", net)
            y = drawing.origin(end.row, 0)[1] + core.RUNIT_L / 2
            for shape in (_segment(low.center().x, low.center().y, low.center().x, y),
                          _segment(low.center().x, y, high.center().x, y),
                          _segment(high.center().x, y, high.center().x, high.center().y)):
                if not drawing.free("Metal2", shape, net):
                    raise ValueError(f"the link of {name} is blocked")
                drawing.rect("Metal2", shape, net)
            continue

        # Across the middle row: Metal2 down, Metal3 across, Metal2 down
        upper = drawing.head_pad(end.row, end.col, end.exit, DROP)
        lower = drawing.head_pad(start.row, start.col, start.entry, RISE)
        drawing.stack(upper, "Metal1", "Metal2", net)
        drawing.stack(lower, "Metal1", "Metal2", net)
        a, b = upper.center(), lower.center()
        for level in _tracks(drawing):
            drops = [_segment(a.x, a.y, a.x, level), _segment(b.x, level, b.x, b.y)]
            vias = [_segment(a.x, level, a.x, level), _segment(b.x, level, b.x, level)]
            run = _segment(a.x, level, b.x, level)
            if all(drawing.free("Metal2", shape, net) for shape in drops + vias) and \
                    all(drawing.free("Metal3", shape, net) for shape in vias + [run]):
                for shape in drops:
                    drawing.rect("Metal2", shape, net)
                for shape in vias:
                    drawing.stack(shape, "Metal2", "Metal3", net)
                drawing.rect("Metal3", run, net)
                break
        else:
            raise ValueError(f"no track for the link of {name}")


def _rails(drawing):
    """VSS rails with substrate ties beyond the outer dummy rows, and VSS pins on them."""
    plan = drawing.plan
    left = drawing.left_edge()
    right = drawing.right_edge()
    tie = drawing.tie.dbbox()
    for row, side in ((-1, "bottom"), (plan.rows, "top")):
        head = drawing.head_box(row, 0, side)
        if side == "bottom":
            inner = head.top
            tie_y = head.bottom - 1.0 - tie.height()
            outer = tie_y - 0.2
            pin_y = outer
        else:
            inner = head.bottom
            tie_y = head.top + 1.0
            outer = tie_y + tie.height() + 0.2
            pin_y = outer - PIN
        drawing.rect("Metal1", db.DBox(left, min(inner, outer), right, max(inner, outer)), "VSS")
        for col in range(-1, plan.cols + 1, TIE_STEP):
            x = drawing.origin(0, col)[0] + (core.RUNIT_W - tie.width()) / 2
            kit.place(drawing.cell, drawing.tie, x - tie.left, tie_y - tie.bottom)
        for fraction in (0.25, 0.75):
            col = int(plan.cols * fraction) + TIE_STEP // 2
            x = drawing.origin(0, col)[0] + (core.RUNIT_W - PIN) / 2
            box = db.DBox(x, min(pin_y, pin_y + PIN), x + PIN, max(pin_y, pin_y + PIN))
            drawing.stack(box, "Metal1", "Metal3", "VSS")
            drawing.pins.setdefault("VSS", []).append(box)


def check_spacing(drawing):
    """Shapes of different nets on one metal keep the wide-metal space, or raise."""
    dbu = drawing.layout.dbu
    for name, shapes in drawing.shapes.items():
        nets = {}
        for box, net in shapes:
            nets.setdefault(net, db.Region()).insert(box.to_itype(dbu))
        grown = {net: region.merged().sized(int(round(SPACE[name] / 2 / dbu)) - 1)
                 for net, region in nets.items()}
        for net, region in grown.items():
            others = db.Region()
            for other, other_region in grown.items():
                if other != net:
                    others += other_region
            clash = region & others
            if not clash.is_empty():
                where = clash.bbox().to_dtype(dbu)
                raise ValueError(f"{name}: {net} too close to another net at {where}")


def draw(layout):
    """The resistor array as a new cell of layout, and its Metal3 pins by net."""
    plan = placement()
    drawing = Drawing(layout, plan)

    # Units and their series straps
    _units(drawing)
    _series(drawing)
    _dummies(drawing)
    _ground_ends(drawing)

    # Wires to the pins, taps first
    _taps(drawing)
    _tops(drawing)
    _links(drawing)
    _rails(drawing)
    check_spacing(drawing)

    # Move the lower-left corner to the origin
    box = drawing.cell.dbbox()
    shift = db.DTrans(-box.left, -box.bottom)
    drawing.cell.transform(shift)
    pins = {net: [shift * pin for pin in boxes] for net, boxes in drawing.pins.items()}
    return drawing.cell, pins


def ports():
    return ["A", "B", "E", "F"] + [f"T{code}" for code in range(core.R3_TAPS)] + ["VSS"]


def schematic():
    lines = [
        "* resistors: resistor array of qbg_core",
        f".subckt {GROUP} {' '.join(ports())}",
        *core.resistor_lines(),
        f".ends {GROUP}",
    ]
    return "\n".join(lines) + "\n"


def main():
    out = ROOT / "build" / GROUP
    out.mkdir(parents=True, exist_ok=True)

    # Check cell with pin labels
    layout = kit.new_layout()
    cell, pins = draw(layout)
    top = layout.create_cell(GROUP)
    kit.place(top, cell, 0, 0)
    for net, boxes in pins.items():
        for box in boxes:
            kit.label(top, net, "Metal3", box.center().x, box.center().y)
    layout.write(str(out / f"{GROUP}.gds"))
    (out / f"{GROUP}.spice").write_text(schematic())

    size = cell.dbbox()
    print(f"wrote {out / (GROUP + '.gds')} and {out / (GROUP + '.spice')}")
    print(f"{GROUP}: {size.width():.2f} x {size.height():.2f} um")


if __name__ == "__main__":
    main()
