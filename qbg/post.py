"""Bench figures from wrdata files"""

import sys

from qbg import MeasurementError
from qbg.drift import line_mv_per_v
from qbg.overshoot import dip_recovery, overshoot_pct, pulse_recovery
from qbg.loop import (check_converged_log, margin_from_tones, phase_margin, read_loop_gain,
                      read_tone_plan, tone_loop_gain)
from qbg.step import step_figures
from qbg.trim import cover_sides
from qbg.wakeup import (pd_pulse, settle_time, vcore_at_hold_end, vref_peak_after_wake,
                        vref_peak_power_up)
from qbg.wrdata import read_columns


def wakeup(path):
    time, vref, pd, vcore, holdx = read_columns(
        path, ("time", "v(vref)", "v(pd)", "v(xdut.vcore)", "v(xdut.holdx)"))
    settle = settle_time(time, vref, pd)
    wake = pd_pulse(time, vref, pd)[1]
    return {"t_settle_us": settle * 1e6,
            "vref_peak_v": vref_peak_after_wake(time, vref, pd),
            "overshoot_pct": overshoot_pct(time, vref, wake),
            "vcore_hold_pct": vcore_at_hold_end(time, vref, pd, vcore, holdx)}


def powerup(path):
    time, vref, pd = read_columns(path, ("time", "v(vref)", "v(pd)"))
    return {"vref_peak_v": vref_peak_power_up(time, vref, pd),
            "overshoot_pct": overshoot_pct(time, vref, time[0])}


def pdpulse(path):
    settle, overshoot = pulse_recovery(*read_columns(path, ("time", "v(vref)", "v(pd)")))
    return {"t_settle_us": settle * 1e6, "overshoot_pct": overshoot}


def brownout(path):
    settle, overshoot, lowest = dip_recovery(*read_columns(path, ("time", "v(vref)", "v(vdd)")))
    return {"t_settle_us": settle * 1e6, "overshoot_pct": overshoot, "dip_min_v": lowest}


def line(path):
    vdd, vref = read_columns(path, ("supply", "v(vref)"))
    return {"line_mv_per_v": line_mv_per_v(vdd, vref)}


def trim(path):
    step, low, high = cover_sides(*read_columns(path, ("code", "v(vref)")))
    return {"step_pct": step, "cover_pct": min(low, high), "cover_low_pct": low,
            "cover_high_pct": high}


def loop(path, log):
    check_converged_log(log)
    margin, crossover = phase_margin(*read_loop_gain(path))
    return {"pm_deg": margin, "crossover_khz": crossover / 1e3}


def tian(path, plan):
    time, vx, ix = read_columns(path, ("time", "vx", "ix"))
    margin, crossover = margin_from_tones(*tone_loop_gain(time, vx, ix, read_tone_plan(plan)))
    return {"pm_deg": margin, "crossover_khz": crossover / 1e3}


# the step benches step their loop 150 us after power-up
STEP_AT = 150e-6


def step(path):
    overshoot, margin = step_figures(*read_columns(path, ("time", "response")), STEP_AT)
    return {"overshoot_pct": overshoot, "pm_est_deg": margin}


# kind: (function, its files)
KINDS = {"wakeup": (wakeup, "FILE"), "powerup": (powerup, "FILE"), "pdpulse": (pdpulse, "FILE"),
         "brownout": (brownout, "FILE"), "line": (line, "FILE"), "trim": (trim, "FILE"),
         "loop": (loop, "FILE LOG"), "tian": (tian, "FILE PLAN"),
         "step": (step, "FILE")}


def main(arguments):
    if not arguments or arguments[0] not in KINDS \
            or len(arguments) != 1 + len(KINDS[arguments[0]][1].split()):
        usage = " | ".join(f"{kind} {files}" for kind, (_, files) in KINDS.items())
        print(f"error: usage: python3 -m qbg.post {{{usage}}}", file=sys.stderr)
        return 1
    kind, *paths = arguments
    try:
        figures = KINDS[kind][0](*paths)
    except MeasurementError as error:
        print(f"error: {kind}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
