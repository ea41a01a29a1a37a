"""Resistor unit counts of an extracted core"""

import argparse
import importlib.util
import pathlib
import re
import sys
from collections import defaultdict
from dataclasses import dataclass

from qbg import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parents[1]
GROUND = "VSS"
UNIT_MODEL = "rhigh"

# Sizes in um are compared on the 1 nm grid
GRID = 1e-3

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$",
                    re.IGNORECASE)
NAME = re.compile(r"[A-Za-z_][\w.$]*$")


@dataclass
class Unit:
    name: str
    upper: str
    lower: str
    line: int


@dataclass
class Segment:
    string: str
    upper: str
    lower: str
    drawn: int
    expected: int

    @property
    def ok(self):
        return self.drawn == self.expected


def spice_number(text):
    """Value of a SPICE number with an optional scale suffix, or None."""
    match = NUMBER.match(text)
    if not match:
        return None
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def _parameters(tokens, where):
    values = {}
    for token in tokens:
        key, _, text = token.partition("=")
        value = spice_number(text)
        if not NAME.match(key) or value is None:
            raise MeasurementError(f"{where}: cannot parse parameter {token!r}")
        values[key.lower()] = value
    return values


def _logical_lines(path):
    """Lines of a netlist with continuations joined, each with its first line number."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read the netlist ({error.strerror})") from None
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise MeasurementError(f"{path}:{number}: continuation without a line")
            lines[-1][1] += " " + line[1:]
        else:
            lines.append([number, line])
    return lines


def read_units(path, width, length):
    """Resistor units and the dummy count of a flat extracted netlist; sizes in um."""
    units, dummies, subcircuits = [], 0, 0
    for number, line in _logical_lines(path):
        where = f"{path}:{number}"
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue

        # check the dot lines and the element letter
        head = tokens[0].lower()
        if head.startswith("."):
            if head == ".subckt":
                subcircuits += 1
                if subcircuits > 1:
                    raise MeasurementError(f"{where}: a second .subckt, the netlist is not flat")
            elif head not in (".ends", ".end"):
                raise MeasurementError(f"{where}: cannot parse {tokens[0]}")
            continue
        if not NAME.match(tokens[0]) or head[0] not in "xrc":
            raise MeasurementError(f"{where}: cannot parse {line!r}")

        # split nodes from parameters
        split = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
        positional, parameters = tokens[1:split], _parameters(tokens[split:], where)
        if head[0] in "rc":
            if len(positional) != 3 or spice_number(positional[2]) is None:
                raise MeasurementError(f"{where}: cannot parse {line!r}")
            continue
        if len(positional) < 3 or not parameters:
            raise MeasurementError(f"{where}: cannot parse {line!r}")
        if positional[-1].lower() != UNIT_MODEL:
            continue

        # check the unit's terminals and size
        if len(positional) != 4:
            raise MeasurementError(f"{where}: {UNIT_MODEL} needs three terminals")
        for key, target in (("w", width), ("l", length)):
            if key not in parameters:
                raise MeasurementError(f"{where}: {tokens[0]} has no {key}")
            drawn = parameters[key] * 1e6
            if round(drawn / GRID) != round(target / GRID):
                raise MeasurementError(
                    f"{where}: {tokens[0]} has {key}={drawn:g} um, not {target:g} um")
        upper, lower = positional[0].upper(), positional[1].upper()
        if upper == lower:
            dummies += 1
        else:
            units.append(Unit(tokens[0], upper, lower, number))
    return units, dummies


def _walk(string, start, stops, boundaries, ends, used):
    """Follow a chain of units from start to the next boundary net: (net, count)."""
    net, count = start, 0
    while True:
        joined = len(ends[net])
        if net != start and joined > 2:
            raise MeasurementError(f"{string}: net {net} branches to {joined} units after {count} units")
        free = [index for index in ends[net] if index not in used]
        if len(free) > 1:
            raise MeasurementError(f"{string}: net {net} branches to {len(free)} units after {count} units")
        if not free:
            raise MeasurementError(f"{string}: the chain stops at net {net} after {count} units")
        index = free[0]
        used.add(index)
        count += 1
        upper, lower = boundaries[index]
        net = lower if upper == net else upper
        if net in stops:
            return net, count


def count_strings(units, strings):
    """Drawn and expected units of each string and tap segment, in the order of strings.

    strings holds (name, top net, units, {units above ground: tap net}) as in the
    netlist writer."""
    ends = defaultdict(list)
    boundaries = [(unit.upper, unit.lower) for unit in units]
    for index, (upper, lower) in enumerate(boundaries):
        ends[upper].append(index)
        ends[lower].append(index)

    ports = {GROUND}
    for _, top, _, taps in strings:
        ports |= {top.upper(), *(net.upper() for net in taps.values())}

    # walk each string from its top, tap by tap
    used, results = set(), []
    for name, top, total, taps in strings:
        stations = [(total, top.upper())] + sorted(
            ((above, net.upper()) for above, net in taps.items()), reverse=True) + [(0, GROUND)]
        if top.upper() not in ends:
            raise MeasurementError(f"{name}: no unit reaches {top}")
        segments = []
        for (above, upper), (below, lower) in zip(stations, stations[1:]):
            reached, count = _walk(name, upper, ports, boundaries, ends, used)
            if reached != lower:
                raise MeasurementError(
                    f"{name}: {count} units from {upper} reach {reached}, not {lower}")
            segments.append(Segment(name, upper, lower, count, above - below))
        if taps:
            results.append(Segment(name, top.upper(), GROUND,
                                   sum(segment.drawn for segment in segments), total))
        results += segments

    # refuse units left outside every string
    stray = [units[index].name for index in range(len(units)) if index not in used]
    if stray:
        shown = ", ".join(stray[:5]) + (" ..." if len(stray) > 5 else "")
        raise MeasurementError(f"{len(stray)} units in no string: {shown}")
    return results


def load_writer():
    """The core netlist writer, which holds the string counts and the unit size."""
    spec = importlib.util.spec_from_file_location("make_qbg_core", ROOT / "cells" / "make_qbg_core.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def check(path, strings, width, length, out=None):
    """Print every string and segment; True when every count matches."""
    out = out or sys.stdout
    units, dummies = read_units(path, width, length)
    print(f"{path}: {len(units)} units, {dummies} dummies, {width:g}/{length:g} um", file=out)
    results = count_strings(units, strings)
    for segment in results:
        mark = "ok" if segment.ok else "MISCOUNT"
        print(f"{segment.string:<5} {segment.upper:>4} to {segment.lower:<4} "
              f"drawn {segment.drawn:4d}  expected {segment.expected:4d}  {mark}", file=out)
    wrong = sum(not segment.ok for segment in results)
    print(f"{wrong} miscounts in {len(results)} strings and segments", file=out)
    return wrong == 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Count the resistor units of an extracted core")
    parser.add_argument("netlist", help="flat extracted netlist")
    arguments = parser.parse_args(argv)
    writer = load_writer()
    try:
        passed = check(arguments.netlist, writer.STRINGS, writer.RUNIT_W, writer.RUNIT_L)
    except MeasurementError as error:
        print(f"unitcount: {error}", file=sys.stderr)
        return 1
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
