"""qbg_core junction array"""

import math
import pathlib
import sys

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
NETS = ["A", "B", "E", "F", "VSS"]

# Wiring geometry, um
TRACK = 0.38            # Metal2 track and Metal1 stub width, under the 0.39 um wide-metal limit
TRACK_PITCH = 0.8
TRACK_CLEARANCE = 0.3   # from the emitter strip, which is a wide Metal2 line
COLUMN_GAP = 2.0        # between device columns, holds the substrate ties
PIN_WIDTH = 2.0
PIN_PITCH = 3.0
BAR_WIDTH = 0.6
BAR_CLEARANCE = 0.3     # from the first emitter finger
CB_STUB_AT = 0.5        # along the collector strip, as a fraction
EMITTER_STUB_AT = 0.2   # along the emitter strip


def grid_shape(total):
    """Rows and columns of the active grid, both even and as near square as they come."""
    best = None
    for columns in range(2, total + 1, 2):
        if total % columns or (total // columns) % 2:
            continue
        rows = total // columns
        if best is None or abs(columns - rows) < abs(best[1] - best[0]):
            best = (rows, columns)
    if best is None:
        raise ValueError(f"{total} junctions make no even grid")
    return best


def arrangement(pitch_x=1.0, pitch_y=1.0):
    """Group name at each active site (row, column), point-symmetric about the grid centre.

    The first group of core.JUNCTIONS takes the pairs nearest the centre and the others
    share the remaining pairs in proportion, ring by ring.
    """
    counts = {name: count for name, count, *_ in core.JUNCTIONS}
    for name, count in counts.items():
        if count % 2:
            raise ValueError(f"{name} has an odd count {count}")
    rows, columns = grid_shape(sum(counts.values()))

    # Order the pairs by distance from the centre
    centre_row, centre_column = (rows - 1) / 2, (columns - 1) / 2
    pairs = []
    for row in range(rows):
        for column in range(columns):
            partner = (rows - 1 - row, columns - 1 - column)
            if (row, column) < partner:
                dy, dx = (row - centre_row) * pitch_y, (column - centre_column) * pitch_x
                pairs.append((round(dx * dx + dy * dy, 6), round(math.atan2(dy, dx), 6),
                              (row, column), partner))
    pairs.sort()

    # Give the centre pairs to the first group, the rest by largest remainder
    names = list(counts)
    order = [names[0]] * (counts[names[0]] // 2)
    rest = {name: counts[name] // 2 for name in names[1:]}
    total = sum(rest.values())
    given = {name: 0 for name in rest}
    for step in range(total):
        due = {name: (step + 1) * rest[name] / total - given[name] for name in rest}
        name = max(rest, key=lambda key: (due[key], -names.index(key)))
        given[name] += 1
        order.append(name)

    sites = {}
    for name, (_, _, site, partner) in zip(order, pairs):
        sites[site] = name
        sites[partner] = name
    return rows, columns, sites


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
    """Collector-base and emitter nets of a group, dummies on VSS."""
    for group, _, _, cb, emitter in core.JUNCTIONS:
        if group == name:
            return cb, emitter
    return "VSS", "VSS"


def draw(layout):
    top = layout.create_cell(CELL)
    nx = {nx for _, _, nx, _, _ in core.JUNCTIONS}
    if len(nx) != 1:
        raise ValueError("the array needs one device size")
    npn = kit.device(layout, DEVICE, Nx=nx.pop())
    tie = kit.device(layout, "ptap1")
    box = npn.dbbox()
    tie_box = tie.dbbox()
    collector, base, emitter, first_finger = device_geometry(npn)
    width, height = box.width(), box.height()
    pitch_x = width + COLUMN_GAP

    rows, columns, sites = arrangement(pitch_x, height)
    all_rows, all_columns = rows + 2, columns + 2

    # Set the track heights from a device origin
    emitter_track = emitter.top + TRACK_CLEARANCE + TRACK / 2
    track_y = {"E": emitter_track}
    for index, net in enumerate(["A", "B", "F"]):
        track_y[net] = emitter_track + (index + 1) * TRACK_PITCH
    vss_track = emitter.bottom - TRACK_CLEARANCE - TRACK / 2
    reach = height + base.bottom - 0.22 - TRACK / 2
    if max(track_y.values()) > reach:
        raise ValueError("tracks do not fit between the rows")

    # Put the pin columns on the left, then the device columns with a tie gap each side
    pin_x = {net: index * PIN_PITCH for index, net in enumerate(NETS)}
    array_left = len(NETS) * PIN_PITCH - (PIN_PITCH - PIN_WIDTH) + COLUMN_GAP
    right = array_left + all_columns * pitch_x
    top_edge = all_rows * height

    def origin(row, column):
        return array_left + column * pitch_x - box.left, row * height - box.bottom

    def track(net, y):
        kit.rect(top, "Metal2", 0, y - TRACK / 2, right, y + TRACK / 2)
        left = pin_x[net]
        kit.via_stack(top, db.DBox(left, y - TRACK / 2, left + PIN_WIDTH, y + TRACK / 2),
                      "Metal2", "Metal3")

    def via1(x, y):
        kit.via_stack(top, db.DBox(x - TRACK / 2, y - TRACK / 2, x + TRACK / 2, y + TRACK / 2),
                      "Metal1", "Metal2")

    # Place the active grid inside a ring of dummies
    bar_right = first_finger - BAR_CLEARANCE
    bar_left = bar_right - BAR_WIDTH
    cb_x = collector.left + CB_STUB_AT * collector.width()
    emitter_x = emitter.left + EMITTER_STUB_AT * emitter.width()
    for row in range(all_rows):
        for column in range(all_columns):
            name = sites.get((row - 1, column - 1), DUMMY)
            cb_net, emitter_net = nets_of(name)
            x, y = origin(row, column)
            kit.place(top, npn, x, y)

            # Tie collector to base around the emitter fingers
            kit.rect(top, "Metal1", x + bar_left, y + base.bottom, x + bar_right, y + collector.top)

            if name == DUMMY:
                # Short the emitter to the bar, then take it down to VSS
                kit.rect(top, "Metal2", x + bar_left, y + emitter.bottom, x + emitter.left, y + emitter.top)
                middle = (emitter.bottom + emitter.top) / 2
                kit.via_stack(top, db.DBox(x + bar_left, y + middle - BAR_WIDTH / 2,
                                           x + bar_right, y + middle + BAR_WIDTH / 2),
                              "Metal1", "Metal2")
                kit.rect(top, "Metal2", x + emitter_x - TRACK / 2, y + vss_track,
                         x + emitter_x + TRACK / 2, y + emitter.bottom + 0.1)
                continue

            # Run the collector stub up to its track
            target = y + track_y[cb_net]
            kit.rect(top, "Metal1", x + cb_x - TRACK / 2, y + collector.bottom,
                     x + cb_x + TRACK / 2, target + TRACK / 2)
            via1(x + cb_x, target)

            # Take the emitter straight up to E, or down to VSS
            if emitter_net == "E":
                kit.rect(top, "Metal2", x + emitter_x - TRACK / 2, y + emitter.top - 0.1,
                         x + emitter_x + TRACK / 2, y + emitter_track)
            elif emitter_net == "VSS":
                kit.rect(top, "Metal2", x + emitter_x - TRACK / 2, y + vss_track,
                         x + emitter_x + TRACK / 2, y + emitter.bottom + 0.1)
            else:
                raise ValueError(f"no track for emitter net {emitter_net}")

    # Draw VSS tracks in every row and the others above each active row
    for row in range(all_rows):
        y = origin(row, 0)[1]
        track("VSS", y + vss_track)
        if 1 <= row <= rows:
            for net, offset in track_y.items():
                track(net, y + offset)

    # Place substrate ties in every column gap, on the VSS track
    for row in range(all_rows):
        y = origin(row, 0)[1] + vss_track
        for gap in range(all_columns + 1):
            x = array_left + gap * pitch_x - COLUMN_GAP / 2
            kit.place(top, tie, x - tie_box.center().x, y - tie_box.center().y)
            kit.via_stack(top, db.DBox(x - 0.25, y - TRACK / 2, x + 0.25, y + TRACK / 2),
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
