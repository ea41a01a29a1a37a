"""qbg_core junction array"""

import itertools
import pathlib
import sys
from collections import namedtuple

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "cells"))
import kit  # noqa: E402
import make_qbg_core as core  # noqa: E402

GROUP = "junctions"
CELL = "qbg_junctions"
DEVICE = "npn13G2"
DUMMY = "dummy"
# Layers left out of a dummy: the emitter window and the self-heating marker
DUMMY_DROPS = ("EmWind", "HeatTrans")
DUMMY_BAR_ENCLOSURE = 0.05
NETS = ["A", "B", "E", "F", "VSS"]

# Array shape: the smallest area whose longer side is at most ASPECT times the shorter
ASPECT = 1.2

# Wiring geometry, um
TRACK = 0.38            # Metal2 track and Metal1 stub width, under the 0.39 um wide-metal limit
TRACK_PITCH = 0.8
TRACK_CLEARANCE = 0.3   # from the emitter strip, which is a wide Metal2 line
GAP = 2.0               # between devices in a row, holds the substrate ties
ROW_SPACE = 0.4         # between rows, see placement()
PIN_WIDTH = 2.0
PIN_PITCH = 3.0
BAR_WIDTH = 0.6
BAR_CLEARANCE = 0.3     # from the first emitter finger
CB_STUB_AT = 0.5        # along the collector strip, as a fraction
EMITTER_STUB_AT = 0.2   # along the emitter strip
GRID = 0.005

Slot = namedtuple("Slot", "name nx left bottom")


def dummy_nx():
    """Dummies take the smallest device of the set."""
    return min(nx for _, _, nx, _, _ in core.JUNCTIONS)


def split(count, rows):
    """count devices over rows as evenly as possible, larger rows first."""
    return [count // rows + (1 if index < count % rows else 0) for index in range(rows)]


def row_width(count, width):
    return count * width + (count - 1) * GAP


def shape(widths, height):
    """Rows per half of each set: the smallest array that keeps within ASPECT.

    widths maps Nx to the device width and height is the common device height, um.
    """
    halves = {}
    for name, count, *_ in core.JUNCTIONS:
        if count % 2:
            raise ValueError(f"{name} has an odd count {count}")
        halves[name] = count // 2
    padding = 2 * (widths[dummy_nx()] + GAP)

    best = None
    choices = [range(1, halves[name] + 1) for name, *_ in core.JUNCTIONS]
    for rows in itertools.product(*choices):
        wide = 0.0
        for (name, _, nx, _, _), number in zip(core.JUNCTIONS, rows):
            wide = max(wide, row_width(split(halves[name], number)[0], widths[nx]) + padding)
        tall = (2 * sum(rows) + 2) * (height + ROW_SPACE) - ROW_SPACE
        if max(wide, tall) > ASPECT * min(wide, tall):
            continue
        if best is None or wide * tall < best[0] - 1e-6:
            best = (wide * tall, rows)
    if best is None:
        raise ValueError("no array shape within the aspect limit")
    return {name: number for (name, *_), number in zip(core.JUNCTIONS, best[1])}


def row_order(rows):
    """Rows of the upper half from the centre out: (set name, count).

    The first set of core.JUNCTIONS takes the rows at the centre, and the others are
    interleaved by largest remainder, which spreads each set evenly from the centre out.
    """
    names = [name for name, *_ in core.JUNCTIONS]
    counts = {name: count // 2 for name, count, *_ in core.JUNCTIONS}
    queues = {name: split(counts[name], rows[name]) for name in names}
    order = [(names[0], count) for count in queues[names[0]]]

    rest = names[1:]
    total = sum(rows[name] for name in rest)
    given = {name: 0 for name in rest}
    for step in range(total):
        due = {name: (step + 1) * rows[name] / total - given[name] for name in rest}
        name = max(rest, key=lambda key: (due[key], -names.index(key)))
        order.append((name, queues[name][given[name]]))
        given[name] += 1
    return order


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def placement(widths, height):
    """Every device of the array as a Slot, from the bottom row up, left to right.

    left and bottom are the device's box corner in um from the array's lower-left
    corner. Rows mirror about the horizontal centre line and each row is centred on
    the vertical one, so every set has its centroid at the array centre.

    Rows are kept ROW_SPACE apart, because devices of different widths never line up
    from row to row, and the pSD of each device box would otherwise meet the row
    above in slivers and notches under 0.31 um (pSD.a, pSD.b). A pSD sheet over the
    whole array closes them too, but Magic then no longer finds the npn13G2.
    """
    nx_of = {name: nx for name, _, nx, _, _ in core.JUNCTIONS}
    small = dummy_nx()
    half = row_order(shape(widths, height))
    rows = list(reversed(half)) + half

    # Fix the array width by the widest row with one dummy at each end
    pad = widths[small] + GAP
    width = max(row_width(count, widths[nx_of[name]]) + 2 * pad for name, count in rows)

    slots = []
    for index, row in enumerate([(DUMMY, 0)] + rows + [(DUMMY, 0)]):
        name, count = row
        if name == DUMMY:
            count = int((width + GAP) // (widths[small] + GAP) + 1e-9)
            devices = [(DUMMY, small)] * count
        else:
            active = row_width(count, widths[nx_of[name]])

            # Fill each end with dummies up to the array width
            ends = max(1, int((width - active) / 2 // pad + 1e-9))
            devices = ([(DUMMY, small)] * ends + [(name, nx_of[name])] * count
                       + [(DUMMY, small)] * ends)
        span = sum(widths[nx] for _, nx in devices) + (len(devices) - 1) * GAP
        x = snap((width - span) / 2)
        for name, nx in devices:
            slots.append(Slot(name, nx, x, snap(index * (height + ROW_SPACE))))
            x = snap(x + widths[nx] + GAP)
    return slots


def device_geometry(cell):
    """Collector, base and emitter strips and the first emitter finger of an npn13G2 variant."""
    layout = cell.layout()
    pins = db.Region(cell.begin_shapes_rec(layout.layer(8, 2))).merged()
    strips = sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in pins.each()),
                    key=lambda box: box.bottom)
    base, collector = strips[0], strips[-1]
    emitter = db.Region(cell.begin_shapes_rec(kit.layer(layout, "Metal2"))).bbox().to_dtype(layout.dbu)
    metal1 = db.Region(cell.begin_shapes_rec(kit.layer(layout, "Metal1"))).merged()
    boxes = [polygon.bbox().to_dtype(layout.dbu) for polygon in metal1.each()]
    first = min(box.left for box in boxes if box.bottom > base.top and box.top < collector.bottom)
    return collector, base, emitter, first


def nets_of(name):
    """Collector-base and emitter nets of a set, dummies on VSS."""
    for group, _, _, cb, emitter in core.JUNCTIONS:
        if group == name:
            return cb, emitter
    return "VSS", "VSS"


def variants(layout):
    """One npn13G2 variant for each Nx of the set and of the dummies."""
    sizes = sorted({nx for _, _, nx, _, _ in core.JUNCTIONS} | {dummy_nx()})
    return {nx: kit.device(layout, DEVICE, Nx=nx) for nx in sizes}


def dummy_device(layout, device):
    """A copy of an npn13G2 variant without its emitter window.

    It keeps every layer that shapes the neighbours' surroundings (active, implants,
    contacts, metal), but with no emitter window Magic finds no npn13G2 in it, so the
    extracted netlist holds no junction at zero bias whose self-heating node ngspice
    cannot solve (design note on the extracted operating point).
    """
    cell = layout.create_cell(f"{DEVICE}_dummy")
    cell.copy_tree(device)
    for name in DUMMY_DROPS:
        cell.clear(layout.layer(*kit.LAYERS[name]))

    # Outside an npn13G2 the contact bars need the ordinary Metal1 enclosure (CntB.h1)
    contacts = db.Region(cell.shapes(kit.layer(layout, "Cont")))
    for polygon in contacts.each():
        box = polygon.bbox().to_dtype(layout.dbu).enlarged(DUMMY_BAR_ENCLOSURE, DUMMY_BAR_ENCLOSURE)
        kit.rect(cell, "Metal1", box.left, box.bottom, box.right, box.top)
    return cell


def draw(layout):
    top = layout.create_cell(CELL)
    npn = variants(layout)
    dummy = dummy_device(layout, npn[dummy_nx()])
    tie = kit.device(layout, "ptap1")
    tie_box = tie.dbbox()
    boxes = {nx: cell.dbbox() for nx, cell in npn.items()}
    geometry = {nx: device_geometry(cell) for nx, cell in npn.items()}
    heights = {round(box.height(), 3) for box in boxes.values()}
    bottoms = {round(box.bottom, 3) for box in boxes.values()}
    if len(heights) != 1 or len(bottoms) != 1:
        raise ValueError("the npn13G2 variants differ in height")
    height, bottom = heights.pop(), bottoms.pop()
    slots = placement({nx: box.width() for nx, box in boxes.items()}, height)

    # Set the track heights from a device origin, the same for every Nx
    emitters = {(round(g[2].bottom, 3), round(g[2].top, 3)) for g in geometry.values()}
    if len(emitters) != 1:
        raise ValueError("the npn13G2 variants differ in emitter height")
    emitter_bottom, emitter_top = emitters.pop()
    emitter_track = emitter_top + TRACK_CLEARANCE + TRACK / 2
    cb_track = emitter_track + TRACK_PITCH
    vss_track = emitter_bottom - TRACK_CLEARANCE - TRACK / 2
    reach = height + min(g[1].bottom for g in geometry.values()) - 0.22 - TRACK / 2
    if cb_track > reach:
        raise ValueError("tracks do not fit between the rows")

    # Put the pin columns on the left, then the array after a tie gap
    pin_x = {net: index * PIN_PITCH for index, net in enumerate(NETS)}
    array_left = len(NETS) * PIN_PITCH - (PIN_PITCH - PIN_WIDTH) + GAP
    top_edge = max(slot.bottom for slot in slots) + height

    def via1(x, y):
        kit.via_stack(top, db.DBox(x - TRACK / 2, y - TRACK / 2, x + TRACK / 2, y + TRACK / 2),
                      "Metal1", "Metal2")

    # Group the slots by row
    rows = {}
    for slot in slots:
        rows.setdefault(slot.bottom, []).append(slot)

    for row_bottom, row in sorted(rows.items()):
        y = row_bottom - bottom
        right = array_left + max(slot.left + boxes[slot.nx].width() for slot in row)
        active = [slot.name for slot in row if slot.name != DUMMY]
        used = {"VSS"}

        for slot in row:
            collector, base, emitter, first_finger = geometry[slot.nx]
            x = array_left + slot.left - boxes[slot.nx].left
            kit.place(top, dummy if slot.name == DUMMY else npn[slot.nx], x, y)
            cb_net, emitter_net = nets_of(slot.name)

            # Tie collector to base beside the emitter fingers
            bar_right = first_finger - BAR_CLEARANCE
            bar_left = bar_right - BAR_WIDTH
            kit.rect(top, "Metal1", x + bar_left, y + base.bottom, x + bar_right, y + collector.top)

            emitter_x = x + emitter.left + EMITTER_STUB_AT * emitter.width()
            if slot.name == DUMMY:
                # Short the emitter to the bar, then take it down to VSS
                kit.rect(top, "Metal2", x + bar_left, y + emitter.bottom, x + emitter.left, y + emitter.top)
                middle = (emitter.bottom + emitter.top) / 2
                kit.via_stack(top, db.DBox(x + bar_left, y + middle - BAR_WIDTH / 2,
                                           x + bar_right, y + middle + BAR_WIDTH / 2),
                              "Metal1", "Metal2")
                kit.rect(top, "Metal2", emitter_x - TRACK / 2, y + vss_track,
                         emitter_x + TRACK / 2, y + emitter.bottom + 0.1)
                continue

            # Run the collector stub up to its track
            cb_x = x + collector.left + CB_STUB_AT * collector.width()
            kit.rect(top, "Metal1", cb_x - TRACK / 2, y + collector.bottom,
                     cb_x + TRACK / 2, y + cb_track + TRACK / 2)
            via1(cb_x, y + cb_track)
            used.add(cb_net)

            # Take the emitter straight up to E, or down to VSS
            if emitter_net == "E":
                kit.rect(top, "Metal2", emitter_x - TRACK / 2, y + emitter.top - 0.1,
                         emitter_x + TRACK / 2, y + emitter_track)
                used.add("E")
            elif emitter_net == "VSS":
                kit.rect(top, "Metal2", emitter_x - TRACK / 2, y + vss_track,
                         emitter_x + TRACK / 2, y + emitter.bottom + 0.1)
            else:
                raise ValueError(f"no track for emitter net {emitter_net}")

        if len({nets_of(name) for name in active}) > 1:
            raise ValueError("a row holds more than one set")

        # Draw the row's tracks out to the pin columns
        heights_of = {"VSS": vss_track, "E": emitter_track}
        for net in sorted(used):
            offset = heights_of.get(net, cb_track)
            middle = y + offset
            kit.rect(top, "Metal2", 0, middle - TRACK / 2, right, middle + TRACK / 2)
            kit.via_stack(top, db.DBox(pin_x[net], middle - TRACK / 2,
                                       pin_x[net] + PIN_WIDTH, middle + TRACK / 2),
                          "Metal2", "Metal3")

        # Place substrate ties in the gaps between devices, on the VSS track
        for left, right_slot in zip(row, row[1:]):
            gap_x = array_left + (left.left + boxes[left.nx].width() + right_slot.left) / 2
            middle = y + vss_track
            kit.place(top, tie, gap_x - tie_box.center().x, middle - tie_box.center().y)
            kit.via_stack(top, db.DBox(gap_x - 0.25, middle - TRACK / 2, gap_x + 0.25, middle + TRACK / 2),
                          "Metal1", "Metal2")

    # Draw the pin columns over the whole height
    pins = {}
    for net in NETS:
        pins[net] = [kit.rect(top, "Metal3", pin_x[net], 0, pin_x[net] + PIN_WIDTH, top_edge)]
    return top, pins


def schematic():
    lines = core.junction_lines()
    return "\n".join([
        f"* {GROUP}: junction array of qbg_core",
        f".subckt {GROUP} {' '.join(NETS)}",
        *lines,
        ".ends",
        "",
    ])


def main():
    build = ROOT / "build" / GROUP
    build.mkdir(parents=True, exist_ok=True)
    layout = kit.new_layout()
    cell, pins = draw(layout)

    # Write the check cell with its pins labelled
    check = layout.create_cell(GROUP)
    check.insert(db.DCellInstArray(cell.cell_index(), db.DTrans()))
    for net, boxes in pins.items():
        for box in boxes:
            kit.label(check, net, "Metal3", box.center().x, box.center().y)
    layout.write(str(build / f"{GROUP}.gds"))
    (build / f"{GROUP}.spice").write_text(schematic())

    size = cell.dbbox()
    print(f"wrote {build / (GROUP + '.gds')} and {build / (GROUP + '.spice')}")
    print(f"{CELL}: {size.width():.2f} x {size.height():.2f} um")


if __name__ == "__main__":
    main()
