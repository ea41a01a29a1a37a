"""Crossing corners"""

import argparse
import hashlib
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

from qbg import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
BASE = "signoff/quasibandgap.toml"
BENCHES = ("dc", "tc", "line", "wakeup", "loop", "buffer")
PARTS = ("process", "vdd", "temp", "res", "cap", "hbt")

# Slow and cold at 1.08 V is the locked slow_cold corner, so it runs under that name
LOCKED = {"slow_cold": ("ss", 1.08, -40, "wcs", "wcs", "wcs")}

# name: process, vdd, temp, res, cap, hbt
CORNERS = {
    "slow_cold_high": ("ss", 1.32, -40, "wcs", "wcs", "wcs"),
    "fast_hot_low": ("ff", 1.08, 85, "bcs", "bcs", "bcs"),
    "ss_passives_fast_cold": ("ss", 1.2, -40, "bcs", "bcs", "wcs"),
    "ss_passives_fast_room": ("ss", 1.2, 27, "bcs", "bcs", "wcs"),
    "ss_passives_fast_hot": ("ss", 1.2, 85, "bcs", "bcs", "wcs"),
    "ff_passives_slow_cold": ("ff", 1.2, -40, "wcs", "wcs", "bcs"),
    "ff_passives_slow_room": ("ff", 1.2, 27, "wcs", "wcs", "bcs"),
    "ff_passives_slow_hot": ("ff", 1.2, 85, "wcs", "wcs", "bcs"),
}

FIGURE = re.compile(r"(\w+)=(\S+)")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
CELLS = ("qbg_pdctl", "qbg_core", "qbg_opamp", "qbg_startup", "qbg_trim", "qbg_buffer",
         "quasibandgap")


def corner_text(name, parts):
    """One [[corner]] table."""
    process, vdd, temp, res, cap, hbt = parts
    return (f'[[corner]]\nname = "{name}"\nprocess = "{process}"\nvdd = {vdd}\n'
            f'temp = {temp}\nres = "{res}"\ncap = "{cap}"\nhbt = "{hbt}"\n')


def config_text():
    """The crossing configuration: the project's, and the new corners alone."""
    tables = [corner_text(name, parts) for name, parts in CORNERS.items()]
    return f'include = "{BASE}"\n\n' + "\n".join(tables)


def load_config(path):
    """Every table of a configuration and of the files it includes, merged by list."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasurementError(f"{path}: {error}") from None
    merged = {"corner": [], "spec": []}
    if "include" in data:
        for key, tables in load_config(ROOT / data["include"]).items():
            merged[key] += tables
    for key in merged:
        merged[key] += data.get(key, [])
    return merged


def check_corners(config):
    """Refuse a locked corner that moved, or a crossing that repeats a corner."""
    known = {corner["name"]: tuple(corner.get(part, "typ") for part in PARTS)
             for corner in config["corner"]}
    for name, parts in LOCKED.items():
        if known.get(name) != parts:
            raise MeasurementError(f"the locked corner {name} is {known.get(name)}, not {parts}")
    for name, parts in CORNERS.items():
        if known.get(name) != parts:
            raise MeasurementError(f"the corner {name} is {known.get(name)}, not {parts}")
        twins = [other for other, those in known.items() if those == parts and other != name]
        if twins:
            raise MeasurementError(f"the corner {name} repeats {twins[0]}")


def limits(config):
    """{figure: [(row, min, max, stretch)]} of the rows that hold at every corner."""
    found = {}
    for row in config["spec"]:
        if "corners" in row or row.get("samples"):
            continue
        bench = row["figure"].partition(".")[0]
        if bench in BENCHES:
            found.setdefault(row["figure"], []).append(
                (row["name"], row.get("min"), row.get("max"), row.get("stretch", False)))
    missing = [bench for bench in BENCHES if not any(key.startswith(bench + ".") for key in found)]
    if missing:
        raise MeasurementError(f"no row on every corner for {', '.join(missing)}")
    return found


def parse_summary(output, bench, corner):
    """Figures of one bench at one corner from signoff sim's output, or the failure it gives."""
    prefix = f"{bench} {corner}: "
    lines = [line[len(prefix):] for line in output.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        raise MeasurementError(f"signoff sim printed {len(lines)} lines for {bench} at {corner}")
    figures = {}
    for word in lines[0].split(", "):
        pair = FIGURE.fullmatch(word)
        if not pair:
            return {}, lines[0]
        ends = pair[2].split("..")
        if len(ends) > 2 or not all(NUMBER.fullmatch(end) for end in ends):
            return {}, lines[0]
        figures[pair[1]] = float(ends[0]) if len(ends) == 1 else tuple(map(float, ends))
    return figures, ""


def judge(figures, bench, rows):
    """Words for each row of a bench: the figure against its limit, met or missed."""
    words = []
    for figure, entries in sorted(rows.items()):
        if not figure.startswith(bench + "."):
            continue
        name = figure.partition(".")[2]
        if name not in figures:
            raise MeasurementError(f"the figure {figure} was not printed")
        value = figures[name]
        if isinstance(value, tuple):
            raise MeasurementError(f"the figure {figure} was printed more than once")
        for row, low, high, stretch in entries:
            held = (low is None or value >= low) and (high is None or value <= high)
            bound = " to ".join(str(limit) for limit in (low, high) if limit is not None)
            side = "at least " if high is None else "at most " if low is None else ""
            verdict = "met" if held else "missed"
            words.append(f"{row} {side}{bound}: {verdict}" + " (stretch)" * stretch)
    return words


def failure_detail(folder):
    """The first line of a run's logs that says why there is no figure."""
    for log in sorted(folder.rglob("*.log")):
        for line in log.read_text(errors="replace").splitlines():
            if line.startswith(("no figure", "error:")) or "not in its operating state" in line:
                return f"{log}: {line.strip()}"
    return ""


def run(config, bench, corner, out):
    """One signoff sim run, as (bench, corner, figures, failure, seconds)."""
    folder = out / bench / corner
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--samples", "0",
               "-j", "1", "--out", str(folder)]
    start = time.monotonic()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - start
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sim.txt").write_text(done.stdout + done.stderr)
    try:
        figures, failure = parse_summary(done.stdout, bench, corner)
    except MeasurementError as error:
        tail = (done.stderr.strip().splitlines() or ["nothing on stderr"])[-1]
        figures, failure = {}, f"{error}; exit code {done.returncode}; {tail}"
    if failure and (detail := failure_detail(folder)):
        failure += f" ({detail})"
    return bench, corner, figures, failure, seconds


def show(value):
    """A figure, or the range of a figure printed more than once."""
    if isinstance(value, tuple):
        return "..".join(f"{end:.5g}" for end in value)
    return f"{value:.5g}"


def record_line(result, rows):
    """One line of the record: bench, corner, figures and rows, or the failure."""
    bench, corner, figures, failure, seconds = result
    head = f"{bench:<7} {corner:<22} {seconds:5.0f} s  "
    if failure:
        return head + f"FAILED: {failure}"
    values = ", ".join(f"{name} = {show(value)}" for name, value in figures.items())
    try:
        verdicts = judge(figures, bench, rows)
    except MeasurementError as error:
        return head + f"FAILED: {error}; printed {values}"
    return head + values + " | " + "; ".join(verdicts)


def cell_digests():
    """A short digest of each cell netlist, to tell whether a cell changed during the run."""
    return {cell: hashlib.sha256((ROOT / "cells" / f"{cell}.spice").read_bytes()).hexdigest()[:10]
            for cell in CELLS}


def tree_state():
    """The commit and the cells that differ from it."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--short", "--", "cells"], cwd=ROOT,
                             capture_output=True, text=True, check=True).stdout.split()
    changed = [word for word in changed if word.startswith("cells/")]
    return commit, changed


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m qbg.crossings")
    parser.add_argument("folder", type=Path, help="scratch folder, such as build/crossings")
    parser.add_argument("record", type=Path, help="record file, such as runs/crossings.txt")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    args = parser.parse_args(arguments)

    # Write and check the configuration
    args.folder.mkdir(parents=True, exist_ok=True)
    config = args.folder / "quasibandgap.toml"
    config.write_text(config_text())
    print(f"crossings: wrote {config}", flush=True)
    checked = subprocess.run(["signoff", "validate", str(config)], cwd=ROOT,
                             capture_output=True, text=True)
    if checked.returncode != 0:
        print(f"error: crossings: signoff validate {config}:\n{checked.stdout}{checked.stderr}",
              file=sys.stderr)
        return 1
    try:
        merged = load_config(config)
        check_corners(merged)
        rows = limits(merged)
    except MeasurementError as error:
        print(f"error: crossings: {error}", file=sys.stderr)
        return 1

    # Run every bench at every crossing, two at a time
    commit, changed = tree_state()
    digests = cell_digests()
    started = datetime.now(timezone.utc)
    pairs = [(bench, corner) for corner in [*LOCKED, *CORNERS] for bench in BENCHES]
    print(f"crossings: {len(pairs)} runs, {args.jobs} at a time, from "
          f"{started:%Y-%m-%d %H:%M} UTC", flush=True)
    results = []
    out = args.folder / "sim"
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(run, config, bench, corner, out) for bench, corner in pairs]
        for future in futures:
            results.append(future.result())
            print(f"crossings: {record_line(results[-1], rows)}", flush=True)
    finished = datetime.now(timezone.utc)

    # Record every result, failures too
    moved = [cell for cell, digest in cell_digests().items() if digests[cell] != digest]
    header = [
        f"# quasibandgap at the crossings, {started:%Y-%m-%d %H:%M} to {finished:%H:%M} UTC",
        f"# commit {commit}; cells changed in the tree: {', '.join(changed) or 'none'}",
        "# cell digests: " + ", ".join(f"{cell} {digest}" for cell, digest in digests.items()),
        f"# cells that changed during the run: {', '.join(moved) or 'none'}",
        f"# configuration {config}; runs in {out}",
        "# bench  corner                 time  figures | rows",
    ]
    order = {pair: index for index, pair in enumerate(pairs)}
    results.sort(key=lambda result: (BENCHES.index(result[0]), order[result[:2]]))
    lines = [record_line(result, rows) for result in results]
    args.record.parent.mkdir(parents=True, exist_ok=True)
    args.record.write_text("\n".join(header + lines) + "\n")
    print(f"crossings: wrote {args.record}", flush=True)

    # Fail when a run gave no figure
    failed = [line for line in lines if "FAILED:" in line]
    if failed:
        print(f"error: crossings: {len(failed)} of {len(lines)} runs gave no figure",
              file=sys.stderr)
        return 1
    if moved:
        print(f"error: crossings: {', '.join(moved)} changed during the run", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
