#!/usr/bin/env python3
"""Loop-cut netlist writer"""
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
TOP = ROOT / "cells" / "quasibandgap.spice"
TARGET = ROOT / "benches" / "cuts.spice"

# name, added ports, instance, (port position in the instance, new net)
CUTS = [
    ("quasibandgap_pg_cut", "PG_OA PG", "XOPAMP", "PG", "PG_OA"),
    ("quasibandgap_fb_cut", "FB", "XBUF", "VREF", "FB", 4),
]


def instances(text):
    """The top level's instance lines, continuation lines joined."""
    body = text.split(".subckt quasibandgap", 1)[1].split(".ends", 1)[0]
    lines = []
    for line in body.splitlines()[1:]:
        if line.startswith("+"):
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    return lines


def ports(text):
    return re.search(r"^\.subckt quasibandgap (.*)$", text, re.M).group(1).split()


def cut(lines, instance, net, new, position=None):
    """Rename net to new on one instance line; at one pin position, or wherever it stands."""
    out = []
    for line in lines:
        words = line.split()
        if words[0] == instance:
            found = [index for index, word in enumerate(words) if word == net]
            if position is not None:
                found = [index for index in found if index == position]
            if len(found) != 1:
                raise SystemExit(f"error: {instance} has {len(found)} pins on {net} to cut")
            words[found[0]] = new
        out.append(" ".join(words))
    return out


def netlist():
    text = TOP.read_text()
    lines = instances(text)
    out = ["* Loop cuts of the macro",
           "* Typed out by benches/make_cuts.py from cells/quasibandgap.spice; edit the top level."]
    for name, added, instance, net, new, *position in CUTS:
        wiring = cut(lines, instance, net, new, position[0] if position else None)
        out += ["", f".subckt {name} {' '.join(ports(text))} {added}", *wiring, f".ends {name}"]
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    target = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else TARGET
    target.write_text(netlist())
    print(f"wrote {target}")
