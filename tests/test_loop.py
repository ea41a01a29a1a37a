"""Loop gain and phase margin tests"""

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from qbg import MeasurementError, loop
from qbg.loop import phase_margin, read_loop_gain, tian_loop_gain

CASES = Path(__file__).parent / "cases"


def probe_runs(gain, out_impedance, in_impedance, inject):
    """Probe voltage and current of both runs for an amplifier of voltage
    gain -gain and output impedance out_impedance (node 0) driving an input
    impedance in_impedance (node 1), with Vprobe from node inject to the
    other and Iprobe into node inject."""
    other = 1 - inject
    matrix = np.zeros((3, 3), complex)
    matrix[0, :2] = 1 / out_impedance, gain / out_impedance
    matrix[1, 1] = 1 / in_impedance
    matrix[inject, 2] += 1
    matrix[other, 2] -= 1
    matrix[2, inject], matrix[2, other] = 1, -1
    run1 = np.linalg.solve(matrix, [0, 0, 1])
    run2 = np.linalg.solve(matrix, np.eye(3)[inject])
    return run1[inject], run1[2], run2[inject], run2[2]


@pytest.mark.parametrize("inject", [0, 1])
def test_tian_formula_on_bilateral_cut(inject):
    gain, out_impedance, in_impedance = 40 - 30j, 2e3 + 1e3j, 5e3 - 4e3j
    expected = gain * in_impedance / (out_impedance + in_impedance)
    runs = probe_runs(gain, out_impedance, in_impedance, inject)
    assert tian_loop_gain(*runs) == pytest.approx(expected, rel=1e-9)


def two_pole(freq, dc_gain=500, first=1e3, second=1e6):
    return dc_gain / ((1 + 1j * freq / first) * (1 + 1j * freq / second))


def test_two_pole_margin():
    freq = np.logspace(0, 9, 181)
    roots = np.roots([1 / (1e3 * 1e6) ** 2, 1 / 1e3**2 + 1 / 1e6**2, 1 - 500**2])
    crossover = np.sqrt(roots[roots > 0][0])
    expected = 180 - np.degrees(np.arctan(crossover / 1e3) + np.arctan(crossover / 1e6))
    margin, found = phase_margin(freq, two_pole(freq))
    assert margin == pytest.approx(expected, abs=0.1)
    assert found == pytest.approx(crossover, rel=5e-3)


@pytest.mark.parametrize("first, second", [(-110, -140), (-140, -110)])
def test_lowest_of_two_crossings(first, second):
    log_freq = np.linspace(0, 8, 161)
    magnitude_db = np.interp(log_freq, [0, 4, 5, 7, 8], [40, -10, 10, -30, -40])
    phase = np.interp(log_freq, [0, 3.2, 5.5, 8], [-10, first, second, -170])
    gain = 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))
    margin, crossover = phase_margin(10**log_freq, gain)
    assert margin == pytest.approx(40, abs=1e-6)
    assert crossover == pytest.approx(10 ** (5.5 if second < first else 3.2), rel=1e-6)


@pytest.mark.parametrize("freq, gain", [
    (np.logspace(0, 9, 91), -two_pole(np.logspace(0, 9, 91))),
    (np.logspace(0, 9, 91), two_pole(np.logspace(0, 9, 91), dc_gain=0.5)),
    (np.logspace(0, 4, 41), two_pole(np.logspace(0, 4, 41))),
    (np.logspace(9, 0, 91), two_pole(np.logspace(9, 0, 91))),
    (np.r_[np.nan, np.logspace(1, 9, 90)], two_pole(np.logspace(0, 9, 91))),
])
def test_margin_refused(freq, gain):
    with pytest.raises(MeasurementError):
        phase_margin(freq, gain)


def bilateral(freq):
    s = 2j * np.pi * freq
    amplifier = 1000 / ((1 + 1j * freq / 1e3) * (1 + 1j * freq / 500e3))
    ground_side = 1 / (1 / 100e3 + 1 / 400e3 + s * 1e-12)
    load = 1 / (1 / (100e3 + ground_side) + s * 2e-12)
    return amplifier * load / (20e3 + load) * ground_side / (100e3 + ground_side)


def analytic_margin(gain):
    """Phase margin of a gain that falls through 1 once, by bisection."""
    low, high = 0.0, 9.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if abs(gain(10**middle)) > 1 else (low, middle)
    return 180 + np.degrees(np.angle(gain(10**low)))


def simulate(tmp_path, circuit):
    """Run the circuit with the documented probes, return frequency and T."""
    snippet = "\n".join(line[4:] for line in loop.__doc__.splitlines()
                        if line.startswith("    "))
    (tmp_path / "deck.sp").write_text(circuit + "\n" + snippet + "\n.end\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return read_loop_gain(tmp_path / "loop.dat")


def swap_sides(circuit):
    return re.sub(r"\bbrk(_fb)?\b", lambda match: "brk" if match[1] else "brk_fb", circuit)


@pytest.mark.parametrize("case, gain, swapped", [
    ("loop_two_pole.cir", two_pole, False),
    ("loop_bilateral.cir", bilateral, False),
    ("loop_bilateral.cir", bilateral, True),
])
def test_ngspice_loop(tmp_path, case, gain, swapped):
    circuit = (CASES / case).read_text()
    freq, measured = simulate(tmp_path, swap_sides(circuit) if swapped else circuit)
    for index in np.searchsorted(freq, [10, 1e4, 3e5, 3e6]):
        assert measured[index] == pytest.approx(gain(freq[index]), rel=1e-3)
    assert phase_margin(freq, measured)[0] == pytest.approx(analytic_margin(gain), abs=1)
