"""Model bench"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.predict import parts_at, report, terms_at, vref_at  # noqa: E402
from qbg import MeasurementError, finite_array  # noqa: E402
from qbg.drift import box_tc_ppm, line_mv_per_v  # noqa: E402
from qbg.macro import (FIXTURE, POWER_UP_TRAN, SAMPLE, SETTLED_US, TEMPS, code_deck, fixed_bits,  # noqa: E402
                       read_samples, temperature_deck)
from qbg.ngspice import run_deck  # noqa: E402
from qbg.trim import CODES, UNTRIMMED, trim_figures  # noqa: E402

LINE_SUPPLIES = (1.08, 1.32)


def transistors(folder, header, netlist, temps, corner_temp):
    """VREF of the whole macro over temperature at code 1000, at both supply ends, and at
    every code, each from a power-up transient."""
    includes = [header, netlist, ROOT / "cells/quasibandgap.spice", ROOT / "benches/load.spice"]

    def run(name, body, count, where):
        (folder / f"{name}.txt").unlink(missing_ok=True)
        run_deck(folder, name, includes, body)
        return read_samples(folder / f"{name}.txt", count, where)[1]

    # Sweep temperature at code 1000
    print("model: transistor VREF over temperature", flush=True)
    body = temperature_deck(UNTRIMMED, temps, "macro_temps.txt")
    by_temp = run("macro_temps", body, len(temps), "C")

    # Both supply ends at the corner's temperature
    print("model: transistor VREF at both supply ends", flush=True)
    steps = "".join(f"alterparam vdd={supply}\nreset\n" + POWER_UP_TRAN.format(stop=SETTLED_US) + "\n"
                    + SAMPLE.format(start=SETTLED_US - 10, stop=SETTLED_US, label=supply,
                                    table="macro_supplies.txt") + "destroy\n"
                    for supply in LINE_SUPPLIES)
    fixture = FIXTURE.format(bits=fixed_bits(UNTRIMMED))
    body = (fixture + f".control\noption temp={corner_temp}\n"
            "save v(vref) v(xdut.a) v(xdut.b) v(xdut.e)\n" + steps + ".endc")
    by_supply = run("macro_supplies", body, len(LINE_SUPPLIES), "V")

    # Every code at the corner's temperature
    print("model: transistor VREF at every code", flush=True)
    body = code_deck(corner_temp, "macro_codes.txt")
    by_code = run("macro_codes", body, CODES, "code")
    return by_temp, by_supply, by_code


def model(folder, header, netlist, temps, corner_temp, vdd):
    """The model's states over temperature, at both supply ends and at every code."""
    parts = parts_at(folder, header, temps)
    cases = [(temp, vdd) for temp in temps] + [(corner_temp, supply) for supply in LINE_SUPPLIES]
    terms = terms_at(folder, header, netlist, parts, cases, codes=range(CODES))
    states = [vref_at(parts, case, term, UNTRIMMED) for case, term in zip(cases, terms)]
    for case, term, state in zip(cases, terms, states):
        report(case, term, state)

    # Codes at the corner's temperature
    term = terms[temps.index(corner_temp)]
    by_code = [vref_at(parts, (corner_temp, vdd), term, code) for code in range(CODES)]
    return states[:len(temps)], states[len(temps):], by_code


def volts(states):
    return np.array([state["vref"] for state in states])


def largest_difference(predicted, simulated):
    """Largest absolute difference of two VREF arrays, in mV."""
    predicted = finite_array(predicted, "model VREF")
    simulated = finite_array(simulated, "transistor VREF")
    if predicted.size != simulated.size or predicted.size == 0:
        raise MeasurementError("model and transistor VREF differ in length")
    return float(np.max(np.abs(predicted - simulated))) * 1e3


def figures(temps, by_temp, by_supply, by_code):
    """TC, line regulation and largest trim step of one set of VREF values."""
    step, _ = trim_figures(np.arange(CODES), by_code)
    return {"tc": box_tc_ppm(temps, by_temp),
            "line": line_mv_per_v(np.array(LINE_SUPPLIES), by_supply), "step": step}


def line_difference(predicted, simulated):
    """Difference of the model's and the transistors' VREF change over the supply range, in mV/V."""
    predicted = finite_array(predicted, "model VREF at the supply ends")
    simulated = finite_array(simulated, "transistor VREF at the supply ends")
    if predicted.size != 2 or simulated.size != 2:
        raise MeasurementError("need VREF at both supply ends from the model and the transistors")
    span = LINE_SUPPLIES[1] - LINE_SUPPLIES[0]
    return abs(np.diff(predicted)[0] - np.diff(simulated)[0]) / span * 1e3


def print_terms(temps, by_temp, by_supply):
    """The PTAT and junction parts of the model's VREF over temperature and over the supply."""
    for temp, state in zip(temps, by_temp):
        print(f"model: {temp:4g} C  PTAT {state['ptat']:.6f} V  junction {state['junction']:.6f} V  "
              f"trim tree {state['tree'] * 1e6:+6.1f} uV  buffer {(state['vref'] - state['vcore']) * 1e6:+6.1f} uV",
              flush=True)
    low, high = by_supply
    changes = ", ".join(f"{name} {(high[key] - low[key]) * 1e6:+.1f} uV"
                        for name, key in (("PTAT", "ptat"), ("junction", "junction"),
                                          ("trim tree", "tree"), ("VREF", "vref")))
    print(f"model: {LINE_SUPPLIES[0]:g} to {LINE_SUPPLIES[1]:g} V: {changes}", flush=True)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        corner_temp, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        print(f"error: model: {error.args[0]} is not set", file=sys.stderr)
        return 1
    temps = list(TEMPS)
    if corner_temp not in temps:
        print(f"error: model: the corner's {corner_temp:g} C is not in the sweep", file=sys.stderr)
        return 1

    # Predict, then simulate the whole macro
    try:
        states = model(folder, header, netlist, temps, corner_temp, vdd)
        predicted = [volts(group) for group in states]
        simulated = transistors(folder, header, netlist, temps, corner_temp)
        error_mv = largest_difference(predicted[0], simulated[0])
        line_mv = line_difference(predicted[1], simulated[1])
        ours, theirs = figures(temps, *predicted), figures(temps, *simulated)
    except MeasurementError as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1

    # Compare
    print_terms(temps, states[0], states[1])
    for temp, model_volts, macro_volts in zip(temps, predicted[0], simulated[0]):
        print(f"model: {temp:4g} C  model {model_volts:.6f} V  transistors {macro_volts:.6f} V  "
              f"{(model_volts - macro_volts) * 1e3:+.3f} mV", flush=True)
    print(f"error_mv = {error_mv:.6g}")
    for name, unit in (("tc", "ppm"), ("line", "mv_per_v"), ("step", "pct")):
        print(f"model_{name}_{unit} = {ours[name]:.6g}")
        print(f"transistor_{name}_{unit} = {theirs[name]:.6g}")
    print(f"line_difference_mv_per_v = {line_mv:.6g}")
    for name in ("ptat", "junction"):
        drift = states[0][-1][name] - states[0][0][name]
        print(f"model_{name}_drift_mv = {drift * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
