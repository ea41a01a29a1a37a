#!/usr/bin/env python3
"""Latch-up and wide-metal space checks"""

import argparse
import math
import pathlib
import sys
from dataclasses import dataclass, field

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from qbg import MeasurementError  # noqa: E402

# GDS layer and datatype, as in the kit's DRC deck
LAYERS = {
    "Activ": (1, 0),
    "nSD:block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell:block": (46, 21),
    "Metal4": (50, 0),
    "DigiSub": (60, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# Layers without which a rule cannot run; the others may be absent from a block
NEEDED = {"LU.b": ("Activ", "pSD"), "space": ("Metal1",)}

TIE_REACH = 20.0     # um, LU.b

# The tie reach is a polygon inscribed in the circle, within 1 nm of it
REACH_VERTICES = 512


@dataclass(frozen=True)
class SpaceRule:
    name: str
    layer: str
    space: float     # um, least space beside a wide line
    width: float     # um, a line wider than this is wide
    run: float       # um, over a parallel run longer than this


SPACE_RULES = [
    SpaceRule("M1.e", "Metal1", 0.22, 0.3, 1.0),
    SpaceRule("M1.f", "Metal1", 0.6, 10.0, 10.0),
    *(rule for level in range(2, 6) for rule in (
        SpaceRule(f"M{level}.e", f"Metal{level}", 0.24, 0.39, 1.0),
        SpaceRule(f"M{level}.f", f"Metal{level}", 0.6, 10.0, 10.0))),
    SpaceRule("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
]


@dataclass
class Result:
    rule: str
    summary: str
    markers: list = field(default_factory=list)   # DBox in um


def load(path, cell_name=None):
    """Layout and the cell to check."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MeasurementError(f"{path}: cannot read ({error})") from None
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise MeasurementError(f"{path}: no cell {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(top.name for top in tops) or "none"
        raise MeasurementError(f"{path}: name the cell, the top cells are {names}")
    return layout, tops[0]


def region(layout, cell, name):
    """Merged shapes of a layer under cell; empty when the layer is not there."""
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def require(layout, cell, rule):
    """Refuse a rule whose layers the cell does not draw."""
    missing = [name for name in NEEDED[rule] if region(layout, cell, name).is_empty()]
    if missing:
        layers = ", ".join(f"{name} ({LAYERS[name][0]}/{LAYERS[name][1]})" for name in missing)
        raise MeasurementError(f"{cell.name}: {rule} needs {layers}, which the cell does not draw")


def reach_polygon(radius, vertices=REACH_VERTICES):
    """Polygon inscribed in a circle of radius (dbu) about the origin, vertices on the axes."""
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / vertices)),
                       round(radius * math.sin(2 * math.pi * k / vertices)))
              for k in range(vertices)]
    return db.Polygon(points)


def beyond_reach(targets, ties, radius):
    """Parts of targets farther than radius (dbu) from every tie."""
    if ties.is_empty():
        return targets.merged()

    # Grow by the inscribed octagon first, which lies inside the fine polygon, and
    # refine only what is left, because a sum with the fine polygon is slow
    beyond = (targets - ties.minkowski_sum(reach_polygon(radius, 8))).merged()
    if beyond.is_empty():
        return beyond
    frames = db.Region([polygon.bbox().enlarged(radius + 1, radius + 1) for polygon in beyond.each()])
    near = ties.interacting(frames)
    return (beyond - near.minkowski_sum(reach_polygon(radius))).merged()


def boxes(shapes, dbu, limit=5):
    return [polygon.bbox().to_dtype(dbu) for polygon in list(shapes.each())[:limit]]


def latch_up(layout, cell):
    """LU.b: every part of N+ Activ in PWell within TIE_REACH of a pSD substrate tie."""
    require(layout, cell, "LU.b")
    dbu = layout.dbu
    activ = region(layout, cell, "Activ")
    psd = region(layout, cell, "pSD")

    # derive PWell, N+ and the ties as the kit's deck does
    chip = db.Region(cell.bbox())
    digisub = region(layout, cell, "DigiSub")
    digisub_edge = digisub - digisub.sized(-1)
    pwell = chip - region(layout, cell, "PWell:block") - region(layout, cell, "NWell") - digisub_edge
    n_active = (activ - (psd + region(layout, cell, "nSD:block"))) & pwell
    ties = (activ & psd & pwell).merged()

    # keep the N+ beyond the reach of every tie
    beyond = beyond_reach(n_active, ties, round(TIE_REACH / dbu))
    summary = (f"N+ areas {n_active.count()}, substrate ties {ties.count()}, "
               f"N+ parts beyond {TIE_REACH:g} um of a tie {beyond.count()}")
    return Result("LU.b", summary, boxes(beyond, dbu)), beyond.count()


def wide_space(layout, cell, rule):
    """Spaces under rule.space beside lines wider than rule.width over runs above rule.run."""
    dbu = layout.dbu
    metal = region(layout, cell, rule.layer)
    if metal.is_empty():
        return Result(rule.name, f"{rule.layer} not drawn"), 0

    # open the metal by half the width, so only lines wider than it stay
    half = round(rule.width / dbu / 2)
    candidates = metal - region(layout, cell, "IND") if rule.layer == "TopMetal2" else metal
    wide = candidates.sized(-half).sized(half) & metal

    # Measure without shielding, because a wide line is in both inputs and its own
    # edges would otherwise hide a wide neighbour
    pairs = metal.separation_check(wide, round(rule.space / dbu), False, db.Region.Projection,
                                   None, round(rule.run / dbu) + 1, None, False)
    markers = pairs.polygons(1).merged()
    summary = (f"{rule.layer} lines wider than {rule.width:g} um {wide.count()}, "
               f"spaces under {rule.space:g} um over a run above {rule.run:g} um {markers.count()}")
    return Result(rule.name, summary, boxes(markers, dbu)), markers.count()


def check(path, cell_name=None, out=None):
    """Run both rules and print their counts; the number of violations."""
    out = out or sys.stdout
    layout, cell = load(path, cell_name)
    print(f"{path}: cell {cell.name}", file=out)
    require(layout, cell, "space")
    outcomes = [latch_up(layout, cell)] + [wide_space(layout, cell, rule) for rule in SPACE_RULES]

    # report each rule, then the first markers of a failing one
    for result, count in outcomes:
        print(f"{result.rule:<7} {'FAIL' if count else 'ok':<5} {result.summary}", file=out)
        for box in result.markers:
            print(f"        at ({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f}) um",
                  file=out)
    total = sum(count for _, count in outcomes)
    print(f"{total} violations", file=out)
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check LU.b and the wide-metal spaces of a GDS cell")
    parser.add_argument("gds")
    parser.add_argument("cell", nargs="?", help="cell to check, the top cell if left out")
    arguments = parser.parse_args(argv)
    try:
        violations = check(arguments.gds, arguments.cell)
    except MeasurementError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
