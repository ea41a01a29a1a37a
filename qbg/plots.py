"""Datasheet plots from a sign-off run"""

import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from qbg import MeasurementError  # noqa: E402
from qbg.wrdata import read_columns  # noqa: E402

CORNERS = ("typical", "slow_cold", "fast_hot")
COMPARISON = re.compile(r"^model:\s+(-?[\d.]+) C\s+model ([\d.]+) V\s+transistors ([\d.]+) V")


def model_comparison(path):
    """Temperature, model VREF and transistor VREF from a model bench's log."""
    if not path.exists():
        raise MeasurementError(f"{path} is missing")
    rows = [[float(value) for value in found.groups()]
            for found in map(COMPARISON.match, path.read_text().splitlines()) if found]
    if len(rows) < 2:
        raise MeasurementError(f"{path}: no model comparison lines")
    return np.array(rows).T


def figure():
    fig, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    axes.grid(True, alpha=0.3)
    return fig, axes


def finish(fig, axes, xlabel, ylabel, title, path):
    """Label, title and legend, then write the figure."""
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.legend(fontsize=7)
    save(fig, path)


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    print(f"plots: wrote {path} ({path.stat().st_size // 1024} kB)", flush=True)


def temperature(spec, out):
    fig, axes = figure()
    for corner in CORNERS:
        temps, model, macro = model_comparison(spec / "model" / corner / "command.log")
        line, = axes.plot(temps, macro, "o-", markersize=3, label=f"{corner}, transistors")
        axes.plot(temps, model, "--", color=line.get_color(), label=f"{corner}, model")
    finish(fig, axes, "Temperature (C)", "VREF (V)", "VREF at code 1000, extracted core",
           out / "vref_temperature.png")


def supply(spec, out):
    fig, axes = figure()
    for corner in CORNERS:
        vdd, vref = read_columns(spec / "line" / corner / "line.txt", ("supply", "v(vref)"))
        axes.plot(vdd, (vref - vref.mean()) * 1e3, "o-", markersize=3, label=corner)
    finish(fig, axes, "VDD (V)", "VREF - mean (mV)", "VREF against supply, code 1000, extracted core",
           out / "vref_supply.png")


def codes(spec, out):
    fig, axes = figure()
    for corner in CORNERS:
        code, vref = read_columns(spec / "trim" / corner / "trim.txt", ("code", "v(vref)"))
        axes.plot(code, vref, "o-", markersize=3, label=corner)
    axes.axhline(0.6, color="grey", linewidth=0.8)
    finish(fig, axes, "Trim code", "VREF (V)", "VREF at the 16 trim codes, extracted core",
           out / "vref_codes.png")


def wakeup(spec, out):
    fig, axes = figure()
    for corner in ("typical", "fast_hot"):
        time, vref, pd, vcore = read_columns(spec / "wakeup" / corner / "wakeup.txt",
                                             ("time", "v(vref)", "v(pd)", "v(xdut.vcore)"))
        edge = time[np.flatnonzero((pd[:-1] > 0.5 * pd.max()) & (pd[1:] <= 0.5 * pd.max()))[0]]
        shown = (time > edge - 2e-6) & (time < edge + 30e-6)
        line, = axes.plot((time[shown] - edge) * 1e6, vref[shown], label=f"VREF, {corner}")
        axes.plot((time[shown] - edge) * 1e6, vcore[shown], ":", color=line.get_color(),
                  label=f"VCORE, {corner}")
    axes.set_ylim(0.5, 0.66)
    finish(fig, axes, "Time from PD falling (us)", "V", "Wake-up, extracted core",
           out / "wakeup.png")


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m qbg.plots SPEC_FOLDER OUT_FOLDER", file=sys.stderr)
        return 2
    spec, out = Path(argv[0]), Path(argv[1])
    commit = subprocess.run(["git", "-C", str(spec), "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True).stdout.strip() or "unknown"
    print(f"plots: from the runs in {spec} (signoff run, commit {commit})", flush=True)
    try:
        for plot in (temperature, supply, codes, wakeup):
            plot(spec, out)
    except MeasurementError as error:
        print(f"error: plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
