"""Mirror, input pair and node-A capacitor"""

import math
import pathlib
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parents[1]
for folder in (ROOT / "layout", ROOT / "cells"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import kit  # noqa: E402
import make_qbg_core as core  # noqa: E402

GROUP = "mirror"
CELL = "qbg_mirror"
CAPACITOR_GROUP = "capacitor"
CAPACITOR_CELL = "qbg_capacitor"
DUMMIES = 1                     # dummy devices at each end of a row
GRID = 0.005

# Wiring, um
TRACK_WIDTH = 0.6               # Metal2 tracks, pitch leaves the wide-line space
TRACK_PITCH = 1.0
JUMPER_WIDTH = 0.3              # Metal1, at most the width below the wide-line rule
TRACK_CLEAR = 1.0               # device edge to the nearest track
TIE_HEIGHT = 2.0                # Metal1 strip over the well and substrate ties
TIE_SIZE = "1u"                 # ntap1 at 1 um clears NBL.a
DEVICE_GAP = 1.0                # between device footprints in a row
PIN_SIZE = 2.0
PIN_PITCH = 3.0
WELL_MARGIN = 1.0
WELL_TO_PAIR = 3.0
HEADER_GAP = 3.0

# Contacts on a gate head
CONT = 0.16
CONT_SPACE = 0.18
CONT_TO_ACTIV = 0.3
POLY_ENCLOSURE = 0.07
METAL_ENCLOSURE = 0.05
STRIP_CLEAR = 0.2
HEAD_CONTACTS = 8

# Top plate wiring of the capacitor
TOP_VIA = (125, 0)
TOP_METAL = (126, 0)
TOP_VIA_SIZE = 0.42
TOP_VIA_SPACE = 0.42
TOP_VIA_METAL5 = 0.1
TOP_VIA_TOP_METAL = 0.42
MIM_GAP = 2.0
PLATE_GAP = 2.0
STRAP_WIDTH = 3.0
CAPACITOR_PIN = 4.0


def snap(value):
    return round(value / GRID) * GRID


def parse(line):
    """Name, nets, model and parameters of one schematic line."""
    words = line.split()
    params = dict(word.split("=", 1) for word in words if "=" in word)
    plain = [word for word in words if "=" not in word]
    return {"name": plain[0][1:], "nets": plain[1:-1], "model": plain[-1], "params": params}


def group_lines():
    return core.header_lines() + core.mirror_lines() + core.pair_lines()


def internal_nets():
    """Nets that stay inside the mirror: the header's drain and the cascode sources."""
    header = parse(core.header_lines()[0])
    return {header["nets"][0]} | {source for _, _, _, source in core.MIRROR}


def ports(lines, internal=()):
    """Pin nets of a group, the core's ports first and in its order."""
    nets = []
    for line in lines:
        for net in parse(line)["nets"]:
            if net not in nets and net not in internal:
                nets.append(net)
    known = [net for net in core.PORTS if net in nets]
    return known + [net for net in nets if net not in known]


def mirror_ports():
    return ports(group_lines(), internal_nets())


def capacitor_ports():
    return ports(core.capacitor_lines())


def mirror_order():
    """Slot order of the half units: each set split evenly about the centre, the odd set at the centre."""
    odd = [name for name, halves, _, _ in core.MIRROR if halves % 2]
    if len(odd) > 1:
        raise ValueError(f"only one set can have an odd count of halves: {odd}")
    side = sum(halves // 2 for _, halves, _, _ in core.MIRROR)
    ideal = []
    for rank, (name, halves, _, _) in enumerate(core.MIRROR):
        count = halves // 2
        ideal += [((index + 0.5) * side / count, rank, name) for index in range(count)]
    left = [name for _, _, name in sorted(ideal)]
    return left + odd + left[::-1]


def pair_order():
    """Finger order of the pair, ABBA repeated."""
    first, second = (name for name, _, _ in core.PAIR)
    order = []
    for finger in range(core.PAIR_FINGERS):
        order += [first, second] if finger % 2 == 0 else [second, first]
    return order


# Device geometry

class Footprint:
    """Activ, gate and source/drain strips of a one-finger MOS variant, in its own um."""

    def __init__(self, cell):
        layout = cell.layout()
        self.cell = cell
        self.bbox = cell.dbbox()

        def merged(name):
            region = db.Region(cell.begin_shapes_rec(kit.layer(layout, name))).merged()
            return [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]

        self.activ = max(merged("Activ"), key=lambda box: box.area())
        self.gate = max(merged("GatPoly"), key=lambda box: box.area())
        strips = sorted(merged("Metal1"), key=lambda box: box.left)
        self.left, self.right = strips[0], strips[-1]


class Device:
    """A placed variant: its boxes moved to the parent's um."""

    def __init__(self, top, footprint, x, y_activ):
        origin = db.DVector(snap(x - footprint.bbox.left), snap(y_activ - footprint.activ.bottom))
        kit.place(top, footprint.cell, origin.x, origin.y)
        self.bbox = footprint.bbox.moved(origin)
        self.activ = footprint.activ.moved(origin)
        self.gate = footprint.gate.moved(origin)
        self.left = footprint.left.moved(origin)
        self.right = footprint.right.moved(origin)


def gate_head(cell, device, side):
    """Poly head with a row of contacts beyond one end of the gate; returns its Metal1 bar."""
    activ, gate = device.activ, device.gate
    bar_left = max(device.left.right + STRIP_CLEAR, gate.left + POLY_ENCLOSURE - METAL_ENCLOSURE)
    bar_right = min(device.right.left - STRIP_CLEAR, gate.right - POLY_ENCLOSURE + METAL_ENCLOSURE)
    first, last = bar_left + METAL_ENCLOSURE, bar_right - METAL_ENCLOSURE - CONT
    count = max(1, min(HEAD_CONTACTS, int((last - first + CONT + CONT_SPACE) // (CONT + CONT_SPACE))))
    pitch = (last - first) / (count - 1) if count > 1 else 0.0
    if side == "top":
        low = activ.top + CONT_TO_ACTIV
        head = (gate.left, activ.top, gate.right, low + CONT + POLY_ENCLOSURE)
    else:
        low = activ.bottom - CONT_TO_ACTIV - CONT
        head = (gate.left, low - POLY_ENCLOSURE, gate.right, activ.bottom)
    kit.rect(cell, "GatPoly", *head)
    xs = [snap(first + index * pitch) for index in range(count)] if count > 1 else [snap((first + last) / 2)]
    for x in xs:
        kit.rect(cell, "Cont", x, low, x + CONT, low + CONT)
    return kit.rect(cell, "Metal1", xs[0] - METAL_ENCLOSURE, low - METAL_ENCLOSURE,
                    xs[-1] + CONT + METAL_ENCLOSURE, low + CONT + METAL_ENCLOSURE)


def jumper(cell, device, side, *levels):
    """Metal1 line along one strip, on its outer side, stretched over every level given."""
    strip = device.left if side == "left" else device.right
    x1 = strip.right - JUMPER_WIDTH if side == "left" else strip.left
    low = min(device.activ.bottom, *levels)
    high = max(device.activ.top, *levels)
    return kit.rect(cell, "Metal1", x1, low, x1 + JUMPER_WIDTH, high)


def stub(cell, bar, *levels):
    """Metal1 line from the middle of a gate bar to a level."""
    middle = snap(bar.center().x - JUMPER_WIDTH / 2)
    return kit.rect(cell, "Metal1", middle, min(bar.bottom, *levels), middle + JUMPER_WIDTH, max(bar.top, *levels))


class Tracks:
    """Horizontal Metal2 tracks, one a net, stacked from a base level."""

    def __init__(self, cell, nets, base, left, right, upward=True):
        self.cell = cell
        self.boxes = {}
        for index, net in enumerate(nets):
            offset = index * TRACK_PITCH
            y = base + offset if upward else base - offset - TRACK_WIDTH
            self.boxes[net] = kit.rect(cell, "Metal2", left, y, right, y + TRACK_WIDTH)
        self.bottom = min(box.bottom for box in self.boxes.values())
        self.top = max(box.top for box in self.boxes.values())

    def far(self, net, from_below):
        box = self.boxes[net]
        return box.top if from_below else box.bottom

    def land(self, net, line):
        """Via1 where a vertical Metal1 line crosses the track."""
        box = self.boxes[net]
        kit.via_stack(self.cell, db.DBox(line.left, box.bottom, line.right, box.top), "Metal1", "Metal2")

    def pin(self, net, x):
        """A Metal3 pin box over the track at x, joined by Via2."""
        box = self.boxes[net]
        kit.via_stack(self.cell, db.DBox(x, box.bottom, x + PIN_SIZE, box.top), "Metal2", "Metal3")
        middle = box.center().y
        return kit.rect(self.cell, "Metal3", x, middle - PIN_SIZE / 2, x + PIN_SIZE, middle + PIN_SIZE / 2)


def strap_pin(cell, x, low_box, high_box):
    """A vertical Metal3 strap between two Metal2 tracks, joined to both."""
    for box in (low_box, high_box):
        kit.via_stack(cell, db.DBox(x, box.bottom, x + PIN_SIZE, box.top), "Metal2", "Metal3")
    return kit.rect(cell, "Metal3", x, low_box.bottom, x + PIN_SIZE, high_box.top)


def tie_pin(cell, x, strip):
    """A Metal3 pin box over a tie strip, joined down to its Metal1."""
    box = db.DBox(x, strip.bottom, x + PIN_SIZE, strip.top)
    kit.via_stack(cell, box, "Metal1", "Metal3")
    return box


def tie_row(cell, tie, strip, xs):
    """Ties centred in a Metal1 strip at the given x."""
    size = tie.dbbox()
    for x in xs:
        kit.place(cell, tie, snap(x - size.center().x), snap(strip.center().y - size.center().y))


def row_slots(footprint, count, left):
    """Left edges of count footprints in a row."""
    pitch = footprint.bbox.width() + DEVICE_GAP
    return [left + index * pitch for index in range(count)]


# Mirror group

def draw(layout):
    """The mirror, its header and the input pair in a new cell; returns (cell, pins)."""
    cell = layout.create_cell(CELL)
    lines = {parse(line)["name"]: parse(line) for line in group_lines()}
    header = lines.pop(parse(core.header_lines()[0])["name"])

    def variant(line):
        params = line["params"]
        pcell = {"sg13_lv_pmos": "pmos", "sg13_lv_nmos": "nmos"}[line["model"]]
        return Footprint(kit.device(layout, pcell, w=params["w"], l=params["l"], ng=1))

    # Slots and their schematic lines
    order = mirror_order()
    used = {}
    units, cascodes = [], []
    for name in order:
        used[name] = used.get(name, 0) + 1
        units.append(lines[f"{name}_{used[name]}"])
        cascodes.append(lines[f"{name}C_{used[name]}"])
    pair = []
    used = {}
    for name in pair_order():
        used[name] = used.get(name, 0) + 1
        pair.append(lines[f"{name}_{used[name]}"])
    well_net = units[0]["nets"][3]
    substrate_net = pair[0]["nets"][3]
    unit_fp, cascode_fp = variant(units[0]), variant(cascodes[0])
    header_fp, pair_fp = variant(header), variant(pair[0])
    ntap = kit.device(layout, "ntap1", w=TIE_SIZE, l=TIE_SIZE)
    ptap = kit.device(layout, "ptap1")

    def nets(line):
        drain, gate, source, _ = line["nets"]
        return source, gate, drain

    def unique(values):
        return list(dict.fromkeys(values))

    # Columns of the two rows, centred on each other
    slots = len(order) + 2 * DUMMIES
    unit_x = row_slots(unit_fp, slots, 0.0)
    row_right = unit_x[-1] + unit_fp.bbox.width()
    centres = [x + unit_fp.bbox.width() / 2 for x in unit_x]
    cascode_x = [snap(c - cascode_fp.bbox.width() / 2) for c in centres]
    active = range(DUMMIES, DUMMIES + len(order))

    # Pair row and its tracks, from the substrate strip up
    pair_count = len(pair) + 2 * DUMMIES
    pair_x = row_slots(pair_fp, pair_count, 0.0)
    column_x = [PIN_PITCH / 2 + index * PIN_PITCH for index in range(len(mirror_ports()))]
    pair_right = max(pair_x[-1] + pair_fp.bbox.width(), column_x[-1] + PIN_SIZE + PIN_PITCH / 2)
    substrate = kit.rect(cell, "Metal1", 0.0, 0.0, pair_right, TIE_HEIGHT)
    low_nets = unique([nets(line)[0] for line in pair] + [nets(line)[2] for line in pair])
    pair_low = Tracks(cell, low_nets, substrate.top + TRACK_CLEAR, 0.0, pair_right)
    pair_bottom = pair_low.top + TRACK_CLEAR
    devices = [Device(cell, pair_fp, x, pair_bottom) for x in pair_x]
    head_top = devices[0].activ.top + CONT_TO_ACTIV + CONT + POLY_ENCLOSURE
    pair_high = Tracks(cell, unique(nets(line)[1] for line in pair), head_top + TRACK_CLEAR / 2, 0.0, pair_right)
    for index, device in enumerate(devices):
        bar = gate_head(cell, device, "top")
        if index < DUMMIES or index >= DUMMIES + len(pair):
            left = jumper(cell, device, "left", substrate.center().y, bar.top)
            kit.rect(cell, "Metal1", left.left, bar.bottom, bar.right, bar.top)
            jumper(cell, device, "right", substrate.center().y)
            continue
        source, gate, drain = nets(pair[index - DUMMIES])
        pair_low.land(source, jumper(cell, device, "left", pair_low.far(source, False)))
        pair_low.land(drain, jumper(cell, device, "right", pair_low.far(drain, False)))
        pair_high.land(gate, stub(cell, bar, pair_high.far(gate, True)))
    tie_pitch = pair_fp.bbox.width() / 2
    tie_count = int(substrate.width() // tie_pitch) + 1
    tie_row(cell, ptap, substrate, [substrate.left + 1.0 + index * (substrate.width() - 2.0) / (tie_count - 1)
                                    for index in range(tie_count)])

    # Well ties and the supply track below the mirror row
    well_bottom = pair_high.top + WELL_TO_PAIR
    lower_tie = well_bottom + WELL_MARGIN
    header_x = row_right + HEADER_GAP
    header_right = header_x + header_fp.bbox.width()
    well_right = header_right + HEADER_GAP
    lower_strip = kit.rect(cell, "Metal1", 0.0, lower_tie, well_right, lower_tie + TIE_HEIGHT)
    supply_nets = unique(nets(line)[0] for line in units)
    supply = Tracks(cell, supply_nets, lower_strip.top + TRACK_CLEAR, 0.0, header_x + 1.0)

    # Mirror row
    unit_bottom = supply.top + TRACK_CLEAR
    unit_devices = [Device(cell, unit_fp, x, unit_bottom) for x in unit_x]
    unit_head = unit_devices[0].activ.top + CONT_TO_ACTIV + CONT + POLY_ENCLOSURE
    middle_nets = unique([nets(line)[1] for line in units] + [nets(line)[2] for line in units]
                         + [nets(line)[0] for line in cascodes] + [nets(line)[1] for line in cascodes])
    middle = Tracks(cell, middle_nets, unit_head + TRACK_CLEAR / 2, 0.0, row_right)
    for index, device in enumerate(unit_devices):
        bar = gate_head(cell, device, "top")
        if index not in active:
            left = jumper(cell, device, "left", lower_strip.center().y, bar.top)
            kit.rect(cell, "Metal1", left.left, bar.bottom, bar.right, bar.top)
            jumper(cell, device, "right", lower_strip.center().y)
            continue
        source, gate, drain = nets(units[index - DUMMIES])
        supply.land(source, jumper(cell, device, "left", supply.far(source, False)))
        middle.land(drain, jumper(cell, device, "right", middle.far(drain, True)))
        middle.land(gate, stub(cell, bar, middle.far(gate, True)))

    # Cascode row
    cascode_bottom = middle.top + TRACK_CLEAR / 2 + CONT_TO_ACTIV + CONT + POLY_ENCLOSURE
    cascode_devices = [Device(cell, cascode_fp, x, cascode_bottom) for x in cascode_x]
    cascode_top = cascode_devices[0].activ.top
    upper = Tracks(cell, unique(nets(line)[2] for line in cascodes), cascode_top + TRACK_CLEAR, 0.0, row_right)
    upper_tie = upper.top + TRACK_CLEAR
    upper_strip = kit.rect(cell, "Metal1", 0.0, upper_tie, well_right, upper_tie + TIE_HEIGHT)
    for index, device in enumerate(cascode_devices):
        bar = gate_head(cell, device, "bottom")
        if index not in active:
            left = jumper(cell, device, "left", upper_strip.center().y, bar.bottom)
            kit.rect(cell, "Metal1", left.left, bar.bottom, bar.right, bar.top)
            jumper(cell, device, "right", upper_strip.center().y)
            continue
        source, gate, drain = nets(cascodes[index - DUMMIES])
        middle.land(source, jumper(cell, device, "left", middle.far(source, False)))
        upper.land(drain, jumper(cell, device, "right", upper.far(drain, True)))
        middle.land(gate, stub(cell, bar, middle.far(gate, False)))

    # Well ties: both strips, and between the cascodes with a line up to the upper strip
    tie_row(cell, ntap, lower_strip, unit_x + [row_right, header_x, well_right - 1.0])
    tie_row(cell, ntap, upper_strip, unit_x + [row_right, well_right - 1.0])
    tie_size = ntap.dbbox()
    cascode_middle = (cascode_bottom + cascode_top) / 2
    for x in [unit_x[0]] + [snap(x - DEVICE_GAP / 2) for x in unit_x[1:]] + [row_right]:
        kit.place(cell, ntap, snap(x - tie_size.center().x), snap(cascode_middle - tie_size.center().y))
        kit.rect(cell, "Metal1", x - JUMPER_WIDTH / 2, cascode_middle, x + JUMPER_WIDTH / 2, upper_strip.center().y)

    # Header beside the rows, with a column of ties to its right
    header_drain, header_gate, header_source, header_bulk = header["nets"]
    if {header_source, header_bulk} != {well_net}:
        raise ValueError(f"the header's source and bulk must be on the well net {well_net}")
    header_device = Device(cell, header_fp, header_x, unit_bottom)
    supply.land(header_drain, jumper(cell, header_device, "left", supply.far(header_drain, False)))
    jumper(cell, header_device, "right", lower_strip.center().y)
    bar = gate_head(cell, header_device, "top")
    pad_bottom = bar.top + TRACK_CLEAR
    pad_x = snap(bar.center().x - PIN_SIZE / 2)
    pad = db.DBox(pad_x, pad_bottom, pad_x + PIN_SIZE, pad_bottom + PIN_SIZE)
    stub(cell, bar, pad.center().y)
    kit.via_stack(cell, pad, "Metal1", "Metal3")
    column = snap(well_right - 1.0)
    levels = max(2, math.ceil((header_device.activ.height()) / 10.0) + 1)
    for index in range(levels):
        y = header_device.activ.bottom + index * header_device.activ.height() / (levels - 1)
        kit.place(cell, ntap, snap(column - tie_size.center().x), snap(y - tie_size.center().y))
    kit.rect(cell, "Metal1", column - JUMPER_WIDTH / 2, lower_strip.center().y,
             column + JUMPER_WIDTH / 2, upper_strip.center().y)

    # One well over both rows, the header and the ties
    kit.rect(cell, "NWell", -WELL_MARGIN, well_bottom, well_right + WELL_MARGIN, upper_strip.top + WELL_MARGIN)

    # Pins in columns over the left end
    pins = {}
    columns = iter(column_x)
    for net in mirror_ports():
        if net == header_gate:
            pins[net] = [pad]
            continue
        x = next(columns)
        if net == well_net:
            pins[net] = [tie_pin(cell, x, lower_strip)]
        elif net == substrate_net:
            pins[net] = [tie_pin(cell, x, substrate)]
        elif net in pair_high.boxes and net in upper.boxes:
            pins[net] = [strap_pin(cell, x, pair_high.boxes[net], upper.boxes[net])]
        else:
            tracks = next(group for group in (pair_low, pair_high, middle, upper) if net in group.boxes)
            pins[net] = [tracks.pin(net, x)]

    return origin_at_corner(cell, pins)


def origin_at_corner(cell, pins):
    """Move the cell's contents so that its lower-left corner is the origin."""
    box = cell.dbbox()
    shift = db.DTrans(-box.left, -box.bottom)
    cell.transform(shift)
    return cell, {net: [pin.transformed(shift) for pin in boxes] for net, boxes in pins.items()}


# Capacitor

def top_via_array(cell, box):
    """TopVia1 over box, inside the enclosures of Metal5 and TopMetal1."""
    inner = box.enlarged(-TOP_VIA_TOP_METAL, -TOP_VIA_TOP_METAL)
    pitch = TOP_VIA_SIZE + TOP_VIA_SPACE
    counts = [max(1, int((span + TOP_VIA_SPACE) // pitch)) for span in (inner.width(), inner.height())]
    x0 = inner.left + (inner.width() - counts[0] * pitch + TOP_VIA_SPACE) / 2
    y0 = inner.bottom + (inner.height() - counts[1] * pitch + TOP_VIA_SPACE) / 2
    index = cell.layout().layer(*TOP_VIA)
    for i in range(counts[0]):
        for j in range(counts[1]):
            x, y = snap(x0 + i * pitch), snap(y0 + j * pitch)
            cell.shapes(index).insert(db.DBox(x, y, x + TOP_VIA_SIZE, y + TOP_VIA_SIZE))


def draw_capacitor(layout):
    """The node-A capacitor as parallel cmim units in a new cell; returns (cell, pins)."""
    cell = layout.create_cell(CAPACITOR_CELL)
    lines = [parse(line) for line in core.capacitor_lines()]
    params = lines[0]["params"]
    unit = kit.device(layout, "cmim", w=params["w"], l=params["l"])
    top_net, bottom_net = lines[0]["nets"]
    size = unit.dbbox()
    mim = db.Region(unit.begin_shapes_rec(layout.layer(36, 0))).bbox().to_dtype(layout.dbu)
    margin = mim.left - size.left
    top_metal = layout.layer(*TOP_METAL)

    # Units in a grid right of the top plate column
    columns = math.ceil(math.sqrt(len(lines)))
    rows = math.ceil(len(lines) / columns)
    pitch_x = mim.width() + MIM_GAP
    pitch_y = mim.height() + MIM_GAP
    plate_left = CAPACITOR_PIN + PLATE_GAP
    first = db.DPoint(plate_left + margin, margin)
    for index in range(len(lines)):
        row, column = divmod(index, columns)
        x = first.x + column * pitch_x
        y = first.y + row * pitch_y
        kit.place(cell, unit, snap(x - mim.left), snap(y - mim.bottom))

    # Bottom plates joined row by row in Metal5, with a tab to the right edge; an empty place
    # in the last row stays open because a sheet wider than 30 um off the MIM needs slits
    plate = db.DBox(plate_left, 0.0, first.x + (columns - 1) * pitch_x + mim.width() + margin,
                    first.y + (rows - 1) * pitch_y + mim.height() + margin)
    for row in range(rows):
        count = min(columns, len(lines) - row * columns)
        bottom = plate.bottom if row == 0 else plate.bottom + row * pitch_y - MIM_GAP
        right = plate.left + (count - 1) * pitch_x + mim.width() + 2 * margin
        kit.rect(cell, "Metal5", plate.left, bottom, right, plate.bottom + row * pitch_y + mim.height() + 2 * margin)
    tab = db.DBox(plate.right, plate.bottom, plate.right + CAPACITOR_PIN, plate.bottom + CAPACITOR_PIN)
    kit.via_stack(cell, tab, "Metal3", "Metal5")

    # Top plates: a TopMetal1 bar through each row to a column over a Metal5 island at the left edge
    island = db.DBox(0.0, 0.0, CAPACITOR_PIN, plate.top)
    kit.rect(cell, "Metal5", island.left, island.bottom, island.right, island.top)
    spine = island.enlarged(-TOP_VIA_METAL5, -TOP_VIA_METAL5)
    cell.shapes(top_metal).insert(spine)
    top_via_array(cell, spine)
    for row in range(rows):
        middle = first.y + row * pitch_y + mim.height() / 2
        last = min(columns, len(lines) - row * columns) - 1
        right = first.x + last * pitch_x + mim.width() / 2
        cell.shapes(top_metal).insert(db.DBox(spine.left, snap(middle - STRAP_WIDTH / 2),
                                              snap(right), snap(middle + STRAP_WIDTH / 2)))
    pin = db.DBox(island.left, island.bottom, island.right, island.bottom + CAPACITOR_PIN)
    kit.via_stack(cell, pin, "Metal3", "Metal5")

    return origin_at_corner(cell, {top_net: [pin], bottom_net: [tab]})


# Check cells

def write_check(layout, group, cell, pins, lines, ports, folder):
    """A top cell named as the group with labelled pins, its .subckt, and the size."""
    top = layout.create_cell(group)
    kit.place(top, cell, 0, 0)
    for net, boxes in pins.items():
        centre = boxes[0].center()
        kit.label(top, net, "Metal3", centre.x, centre.y)
    options = db.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    gds = folder / f"{group}.gds"
    layout.write(str(gds), options)
    deck = [f"* {group}: drawn group of qbg_core, typed from cells/make_qbg_core.py",
            f".subckt {group} {' '.join(ports)}", *lines, f".ends {group}", ""]
    (folder / f"{group}.spice").write_text("\n".join(deck))
    box = cell.dbbox()
    print(f"{group}: {box.width():.2f} x {box.height():.2f} um, wrote {gds} and {group}.spice")


def main():
    folder = ROOT / "build" / "mirror"
    folder.mkdir(parents=True, exist_ok=True)

    # Mirror, header and pair
    layout = kit.new_layout()
    cell, pins = draw(layout)
    write_check(layout, GROUP, cell, pins, group_lines(), mirror_ports(), folder)

    # Capacitor
    layout = kit.new_layout()
    cell, pins = draw_capacitor(layout)
    write_check(layout, CAPACITOR_GROUP, cell, pins, core.capacitor_lines(), capacitor_ports(), folder)


if __name__ == "__main__":
    main()
