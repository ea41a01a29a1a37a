"""Phasor extraction and loop gain from tones"""

import numpy as np
import pytest

from qbg import MeasurementError
from qbg.loop import margin_from_tones, phase_margin, read_tone_plan, tone_loop_gain
from qbg.phasor import phasor, settled_phasor
from qbg.post import main
from test_loop import probe_runs

FREQ = 100e3


def uneven_time(stop, step, seed=3):
    """Time points from 0 to stop with steps between 0.3 and 1 times step."""
    steps = np.random.default_rng(seed).uniform(0.3 * step, step, int(2 * stop / step))
    time = np.concatenate(([0], np.cumsum(steps)))
    return time[time < stop]


def sine(time, amplitude, phase, freq=FREQ, reference=0.0):
    return amplitude * np.sin(2 * np.pi * freq * (time - reference) + phase)


@pytest.mark.parametrize("phase", [0.7, -0.7, 2.9])
def test_known_sine(phase):
    time = uneven_time(60e-6, 100e-9)
    values = 0.6 + sine(time, 1.5e-3, phase) + sine(time, 0.4e-3, 0.2, freq=2 * FREQ)
    found = phasor(time, values, FREQ, 10e-6, 50e-6)
    print(f"phase {phase}: {abs(found):.6e} at {np.angle(found):.5f} rad")
    assert abs(found) == pytest.approx(1.5e-3, rel=2e-3)
    assert np.angle(found) == pytest.approx(phase, abs=2e-3)


def test_reference_time():
    time = uneven_time(60e-6, 100e-9)
    values = sine(time, 2.0, 0.0, reference=3e-6)
    found = phasor(time, values, FREQ, 20e-6, 40e-6, reference=3e-6)
    assert found == pytest.approx(2.0, abs=5e-3)
    # the same window referred to its own start is 108 deg later
    shifted = phasor(time, values, FREQ, 20e-6, 40e-6)
    assert np.degrees(np.angle(shifted)) == pytest.approx(-108, abs=0.2)


@pytest.mark.parametrize("start, stop", [
    (10e-6, 35e-6),     # two and a half periods
    (10e-6, 15e-6),     # half a period
    (30e-6, 70e-6),     # past the end of the record
    (-10e-6, 10e-6),    # before its start
    (20e-6, 10e-6),     # empty
])
def test_bad_window(start, stop):
    time = uneven_time(60e-6, 100e-9)
    with pytest.raises(MeasurementError):
        phasor(time, sine(time, 1.0, 0.0), FREQ, start, stop)


def test_coarse_record():
    time = np.arange(0, 60e-6, 2e-6)
    with pytest.raises(MeasurementError, match="coarse"):
        phasor(time, sine(time, 1.0, 0.0), FREQ, 10e-6, 50e-6)


@pytest.mark.parametrize("time, values", [
    (np.linspace(0, 60e-6, 601), np.r_[np.nan, np.zeros(600)]),
    (np.linspace(0, 60e-6, 601), np.zeros(600)),
    (np.linspace(60e-6, 0, 601), np.zeros(601)),
])
def test_garbled_record(time, values):
    with pytest.raises(MeasurementError):
        phasor(time, values, FREQ, 10e-6, 50e-6)


def test_settling():
    time = uneven_time(80e-6, 100e-9)
    values = sine(time, 1.0, 0.3)
    assert abs(settled_phasor(time, values, FREQ, 10e-6, 50e-6)) == pytest.approx(1, rel=2e-3)
    decaying = values + 0.2 * np.exp(-time / 8e-6)
    with pytest.raises(MeasurementError, match="settled"):
        settled_phasor(time, decaying, FREQ, 10e-6, 50e-6)


def two_pole(freq, dc_gain=500, first=1e3, second=150e3):
    return dc_gain / ((1 + 1j * freq / first) * (1 + 1j * freq / second))


def two_pole_answer(dc_gain=500, first=1e3, second=150e3):
    roots = np.roots([1 / (first * second) ** 2, 1 / first**2 + 1 / second**2, 1 - dc_gain**2])
    crossover = np.sqrt(roots[roots > 0][0])
    margin = 180 - np.degrees(np.arctan(crossover / first) + np.arctan(crossover / second))
    return margin, crossover


@pytest.mark.parametrize("centre", [200e3, 300e3, 450e3])
def test_margin_from_five_tones(centre):
    freq = centre * 3.0 ** np.linspace(-1, 1, 5)
    margin, crossover = margin_from_tones(freq, two_pole(freq))
    expected, expected_crossover = two_pole_answer()
    print(f"centre {centre:g} Hz: {margin:.4f} deg at {crossover:.1f} Hz, "
          f"exact {expected:.4f} deg at {expected_crossover:.1f} Hz")
    assert margin == pytest.approx(expected, abs=0.05)
    assert crossover == pytest.approx(expected_crossover, rel=2e-3)


@pytest.mark.parametrize("first, second", [(-140, -110), (-110, -140)])
def test_lowest_of_two_tone_crossings(first, second):
    log_freq = np.arange(0.6, 3.7, 0.5)
    magnitude_db = -20 * (log_freq - 1) * (log_freq - 2) * (log_freq - 3)
    phase = first + (second - first) * (log_freq - 1) / 2
    gain = 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))
    margin, crossover = margin_from_tones(10 ** (log_freq + 4), gain)
    assert margin == pytest.approx(40, abs=1e-6)
    assert crossover == pytest.approx(10 ** (5 if first < second else 7), rel=1e-6)


@pytest.mark.parametrize("freq, gain", [
    (3e5 * 3.0 ** np.linspace(-1, 1, 5), -two_pole(3e5 * 3.0 ** np.linspace(-1, 1, 5))),
    (3e3 * 3.0 ** np.linspace(-1, 1, 5), two_pole(3e3 * 3.0 ** np.linspace(-1, 1, 5))),
    (3e7 * 3.0 ** np.linspace(-1, 1, 5), two_pole(3e7 * 3.0 ** np.linspace(-1, 1, 5))),
    (3e5 * 3.0 ** np.linspace(1, -1, 5), two_pole(3e5 * 3.0 ** np.linspace(1, -1, 5))),
    (np.array([1e5, 1e6]), two_pole(np.array([1e5, 1e6]))),
])
def test_margin_from_tones_refused(freq, gain):
    with pytest.raises(MeasurementError):
        margin_from_tones(freq, gain)


# Tones of a plan as a deck prints it: 1 mV and 20 nA, back to back
PLAN_FREQ = 300e3 * 3.0 ** np.linspace(-1, 1, 5)
SETTLE = [1, 2, 2, 4, 6]
MEASURE = [2, 2, 3, 6, 9]
START = 20e-6


def plan_text():
    lengths = [(s + m) / f for s, m, f in zip(SETTLE, MEASURE, PLAN_FREQ)]
    starts = START + np.cumsum([0] + lengths + lengths)
    lines = [f"f{k + 1} = {f:.10e}" for k, f in enumerate(PLAN_FREQ)]
    lines += [f"v{k + 1} = {starts[k]:.10e}" for k in range(5)]
    lines += [f"c{k + 1} = {starts[k + 5]:.10e}" for k in range(5)]
    lines += [f"stop = {starts[10]:.10e}"]
    lines += [f"w{k + 1} = {s / f:.10e}" for k, (s, f) in enumerate(zip(SETTLE, PLAN_FREQ))]
    return "\n".join(lines + ["volt_amp = 1.0e-03", "curr_amp = 2.0e-08"]) + "\n", starts


def bilateral_loop(freq):
    """Probe runs and loop gain of a two-pole amplifier driving a capacitive input."""
    gain = two_pole(freq)
    out_impedance = 20e3 / (1 + 1j * freq / 2e6)
    in_impedance = 1 / (2j * np.pi * freq * 5e-12) + 2e3
    runs = [probe_runs(g, zo, zi, 0) for g, zo, zi in zip(gain, out_impedance, in_impedance)]
    expected = gain * in_impedance / (out_impedance + in_impedance)
    return np.array(runs).T, expected


def tone_record(runs, starts):
    """Probe voltage and current of a transient whose tones follow the plan.
    A sample is placed at each tone's end, because the record jumps there."""
    time = np.union1d(uneven_time(starts[10] + 1e-6, 20e-9), starts)
    vx = np.full(time.size, 0.612)
    ix = np.zeros(time.size)
    for k, freq in enumerate(PLAN_FREQ):
        for start, stop, amplitude, (volt, curr) in (
                (starts[k], starts[k + 1], 1e-3, runs[:2, k]),
                (starts[k + 5], starts[k + 6], 2e-8, runs[2:, k])):
            on = (time > start) & (time <= stop)
            for signal, value in ((vx, volt), (ix, curr)):
                signal[on] += amplitude * abs(value) * np.sin(
                    2 * np.pi * freq * (time[on] - start) + np.angle(value))
    return time, vx, ix


def test_tone_loop_gain(tmp_path):
    text, starts = plan_text()
    (tmp_path / "plan.txt").write_text(text)
    runs, expected = bilateral_loop(PLAN_FREQ)
    freq, gain = tone_loop_gain(*tone_record(runs, starts), read_tone_plan(tmp_path / "plan.txt"))
    assert freq == pytest.approx(PLAN_FREQ, rel=1e-9)
    assert np.abs(gain) == pytest.approx(np.abs(expected), rel=5e-3)
    assert np.degrees(np.angle(gain)) == pytest.approx(np.degrees(np.angle(expected)), abs=0.3)


def test_post_tian(tmp_path, wrdata, capsys):
    text, starts = plan_text()
    plan = tmp_path / "plan.txt"
    plan.write_text(text)
    runs, expected = bilateral_loop(PLAN_FREQ)
    time, vx, ix = tone_record(runs, starts)
    path = wrdata({"time": time, "vx": vx, "ix": ix})
    assert main(["tian", str(path), str(plan)]) == 0
    result = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    dense = np.logspace(4, 7, 3001)
    margin, crossover = phase_margin(dense, bilateral_loop(dense)[1])
    print(f"tones {result}, dense {margin:.3f} deg at {crossover / 1e3:.2f} kHz")
    assert float(result["pm_deg"]) == pytest.approx(margin, abs=0.3)
    assert float(result["crossover_khz"]) == pytest.approx(crossover / 1e3, rel=5e-3)

    # a missing column or plan entry gives no figure
    missing = wrdata({"time": time, "vx": vx}, name="missing.txt")
    assert main(["tian", str(missing), str(plan)]) == 1
    plan.write_text(text.replace("curr_amp", "current"))
    assert main(["tian", str(path), str(plan)]) == 1
    assert "curr_amp" in capsys.readouterr().err


def test_plan_refused(tmp_path):
    text, _ = plan_text()
    plan = tmp_path / "plan.txt"
    for broken in (text.replace("f4 =", "g4 ="), text.replace("c3 = ", "c3 = x"),
                   text.replace("volt_amp = 1.0e-03", "volt_amp = -1.0e-03"), ""):
        plan.write_text(broken)
        with pytest.raises(MeasurementError):
            read_tone_plan(plan)
    with pytest.raises(MeasurementError):
        read_tone_plan(tmp_path / "absent.txt")
