"""Bench figures from wrdata files"""

import sys

from qbg import MeasurementError
from qbg.drift import line_mv_per_v
from qbg.loop import phase_margin, read_loop_gain
from qbg.trim import trim_figures
from qbg.wakeup import settle_time
from qbg.wrdata import read_columns


def wakeup(path):
    time, vref, pd = read_columns(path, ("time", "v(vref)", "v(pd)"))
    return {"t_settle_us": settle_time(time, vref, pd) * 1e6}


def line(path):
    vdd, vref = read_columns(path, ("v-sweep", "v(vref)"))
    return {"line_mv_per_v": line_mv_per_v(vdd, vref)}


def trim(path):
    step, cover = trim_figures(*read_columns(path, ("code", "v(vref)")))
    return {"step_pct": step, "cover_pct": cover}


def loop(path):
    margin, crossover = phase_margin(*read_loop_gain(path))
    return {"pm_deg": margin, "crossover_khz": crossover / 1e3}


KINDS = {"wakeup": wakeup, "line": line, "trim": trim, "loop": loop}


def main(arguments):
    if len(arguments) != 2 or arguments[0] not in KINDS:
        print(f"error: usage: python3 -m qbg.post {{{'|'.join(KINDS)}}} FILE",
              file=sys.stderr)
        return 1
    kind, path = arguments
    try:
        figures = KINDS[kind](path)
    except MeasurementError as error:
        print(f"error: {kind}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
