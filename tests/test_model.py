"""Error model tests"""

import numpy as np
import pytest

from model.bench import largest_difference
from model.blocks import read_tagged
from model.build import level_crossing, offsets_at
from model.core import Core, Junction, Unit, solve
from model.junction import fit_law, law_current, law_voltage, thermal_voltage
from qbg import MeasurementError

SATURATION, IDEALITY = 1.2e-17, 1.018


def synthetic_sweep(temp=27, saturation=SATURATION, ideality=IDEALITY):
    volts = np.linspace(0.45, 0.7, 60)
    return volts, law_current(volts, saturation, ideality, temp)


# Junction law

@pytest.mark.parametrize("temp", [-40, 27, 85])
def test_fit_law_returns_the_synthetic_law(temp):
    volts, amps = synthetic_sweep(temp)
    saturation, ideality = fit_law(volts, amps, temp)
    assert saturation == pytest.approx(SATURATION, rel=1e-6)
    assert ideality == pytest.approx(IDEALITY, rel=1e-7)


def test_fit_law_sees_a_doubled_saturation_current():
    volts, amps = synthetic_sweep()
    saturation, _ = fit_law(volts, 2 * amps, 27)
    assert saturation == pytest.approx(2 * SATURATION, rel=1e-6)


def test_law_voltage_inverts_law_current():
    amps = np.array([1e-9, 4e-8, 2e-7])
    volts = law_voltage(amps, SATURATION, IDEALITY, 27)
    assert law_current(volts, SATURATION, IDEALITY, 27) == pytest.approx(amps, rel=1e-12)
    assert volts[1] == pytest.approx(IDEALITY * thermal_voltage(27) * np.log(4e-8 / SATURATION), rel=1e-9)


@pytest.mark.parametrize("volts, amps", [
    (np.linspace(0.45, 0.7, 60), -law_current(np.linspace(0.45, 0.7, 60), SATURATION, IDEALITY, 27)),
    (np.linspace(0.7, 0.45, 60), law_current(np.linspace(0.45, 0.7, 60), SATURATION, IDEALITY, 27)),
    (np.linspace(0.45, 0.7, 60), 1e-6 * np.linspace(0.45, 0.7, 60)),
    ([0.5, 0.6], [1e-9, 4e-8]),
    ([0.5, 0.55, "x"], [1e-9, 1e-8, 1e-7]),
    ([0.5, 0.55, np.nan], [1e-9, 1e-8, 1e-7]),
    ([0.5, 0.55, 0.6], [1e-9, 1e-8]),
])
def test_fit_law_refuses_what_is_no_forward_junction(volts, amps):
    with pytest.raises(MeasurementError):
        fit_law(volts, amps, 27)


def test_fit_law_refuses_a_bent_sweep():
    volts, amps = synthetic_sweep()
    with pytest.raises(MeasurementError, match="misses"):
        fit_law(volts, amps + 2e-10, 27)


# Core equations

def ideal_core(offset=0.0, temp=27, unit_ohms=3800.0):
    return Core(temp_c=temp, q1=Junction(32, SATURATION, IDEALITY),
                q2=Junction(64, 4 * SATURATION, IDEALITY), q3=Junction(64, 8 * SATURATION, IDEALITY),
                unit=Unit(np.array([0.0, 1.0]), np.array([unit_ohms, unit_ohms])),
                strings={"R2A": 96, "R2B": 288, "R2F": 144, "R1": 18, "R3": 176},
                halves={"M1": 6, "M2": 2, "M3": 4, "M4": 2}, tap_units=168, offset=offset)


def test_core_closes_on_the_junction_voltage_difference():
    state = solve(ideal_core())
    delta = IDEALITY * thermal_voltage(27) * np.log(24)
    assert state["ve"] == pytest.approx(delta, rel=1e-7)
    assert state["iq2"] == pytest.approx(delta / (3 * 18 * 3800.0), rel=1e-7)
    assert state["iq3"] == pytest.approx(2 * state["iq2"], rel=1e-7)
    assert state["vf"] == pytest.approx(state["vb"], abs=1e-9)


def test_core_output_is_the_m4_current_in_the_tapped_units():
    state = solve(ideal_core())
    assert state["i4"] == pytest.approx(state["i2"], rel=1e-12)
    assert state["vref"] == pytest.approx(state["i2"] * 168 * 3800.0, rel=1e-12)
    assert state["vt0"] == pytest.approx(state["i2"] * 176 * 3800.0, rel=1e-12)


@pytest.mark.parametrize("offset", [1e-3, -1e-3])
def test_core_offset_enters_the_junction_difference_with_its_sign(offset):
    core = ideal_core(offset)
    state = solve(core)
    iq1 = 3 * state["i2"] - state["va"] / (96 * 3800.0)
    left = core.q1.voltage(iq1, 27) - core.q2.voltage(state["iq2"], 27) - state["ve"]
    assert left == pytest.approx(offset, abs=1e-9)

    # A above B takes the offset from the junction difference across R1, so VREF falls
    assert np.sign(state["vref"] - solve(ideal_core())["vref"]) == -np.sign(offset)


def test_core_refuses_a_law_with_no_operating_state():
    core = ideal_core()
    core.q2 = Junction(64, SATURATION / 1e3, IDEALITY)
    with pytest.raises(MeasurementError, match="no operating state"):
        solve(core)


def test_unit_string_follows_the_voltage_of_each_unit():
    unit = Unit(np.array([0.0, 1.0]), np.array([1000.0, 2000.0]))
    assert unit.string(4, 1.0) == pytest.approx(1000 * 4 + 1000 * (0.125 + 0.375 + 0.625 + 0.875))
    assert unit.tap(4, 2, 1.0) == pytest.approx(1000 * 2 + 1000 * (0.125 + 0.375))


# Block readings

@pytest.mark.parametrize("x, y, level, expected", [
    ([0, 1, 2, 3], [0.0, 1.0, 2.0, 3.0], 1.5, 1.5),
    ([0, 1, 2, 3], [3.0, 2.0, 1.0, 0.0], 2.25, 0.75),
])
def test_level_crossing_both_slopes(x, y, level, expected):
    assert level_crossing(x, y, level, "test") == pytest.approx(expected)


@pytest.mark.parametrize("y", [[0.0, 1.0, 2.0, 3.0], [0.0, 2.0, 0.0, 2.0], [0.0, np.nan, 2.0, 3.0]])
def test_level_crossing_refuses_none_many_or_garbled(y):
    with pytest.raises(MeasurementError):
        level_crossing([0, 1, 2, 3], y, 5.0 if y[1] == 1.0 else 1.0, "test")


def test_offsets_at_reads_gate_ratios_and_offset():
    pg = np.linspace(0.3, 1.0, 701)
    i2 = 2e-6 * (1.0 - pg)
    errors = (np.full_like(pg, 1e-3), np.zeros_like(pg), -2e-3 * pg / 0.5, np.full_like(pg, 5e-4))
    difference = np.linspace(-4e-3, 4e-3, 801)
    output = 0.6 + 100 * (difference - 2e-4)
    term = offsets_at({"vdd": 1.2}, {"i2": 1e-6}, (difference, output, output),
                      (pg, i2, *errors, 0.5 * i2))
    assert term["pg"] == pytest.approx(0.5, abs=1e-9)
    assert term["ratio_error"]["M1"] == pytest.approx(1.001)
    assert term["ratio_error"]["M3"] == pytest.approx(1.0)
    assert term["ratio_error"]["M4"] == pytest.approx(0.998)
    assert term["ratio_error"]["M6"] == pytest.approx(1.0005)
    assert term["offset"] == pytest.approx(-(2e-4 - 1e-3), abs=1e-12)
    assert term["ib"] == pytest.approx(0.5e-6)


def test_read_tagged_in_order(tmp_path):
    path = tmp_path / "buffer.txt"
    path.write_text("buffer 1 2e-5\nbuffer 0 -1e-5\n")
    assert read_tagged(path, "buffer", 2) == pytest.approx([-1e-5, 2e-5])


def test_read_tagged_rows_of_several_values(tmp_path):
    path = tmp_path / "buffer.txt"
    path.write_text("buffer 1 2e-5 3e-10\nbuffer 0 -1e-5 1e-10\n")
    assert read_tagged(path, "buffer", 2, 2) == pytest.approx(np.array([[-1e-5, 1e-10], [2e-5, 3e-10]]))


@pytest.mark.parametrize("text", ["buffer 0 1e-5\n", "buffer 0 1e-5\nbuffer 1 x\n",
                                  "buffer 0 1e-5\nopamp 1 1e-5\n", "buffer 0 1e-5\nbuffer 1 nan\n", ""])
def test_read_tagged_refuses_short_or_garbled(tmp_path, text):
    path = tmp_path / "buffer.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_tagged(path, "buffer", 2)


def test_read_tagged_refuses_a_short_row(tmp_path):
    path = tmp_path / "buffer.txt"
    path.write_text("buffer 0 1e-5 1e-10\nbuffer 1 2e-5\n")
    with pytest.raises(MeasurementError):
        read_tagged(path, "buffer", 2, 2)


def test_read_tagged_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        read_tagged(tmp_path / "none.txt", "buffer", 1)


# Agreement

@pytest.mark.parametrize("predicted, simulated", [([0.6, 0.6003, 0.5995], [0.6, 0.6, 0.6]),
                                                  ([0.6, 0.6, 0.6], [0.6, 0.6003, 0.5995])])
def test_largest_difference_takes_the_worst_of_either_sign(predicted, simulated):
    assert largest_difference(predicted, simulated) == pytest.approx(0.5, rel=1e-9)


@pytest.mark.parametrize("predicted, simulated", [([0.6, 0.6], [0.6]), ([], []), ([0.6, np.nan], [0.6, 0.6])])
def test_largest_difference_refuses_mismatched_or_garbled(predicted, simulated):
    with pytest.raises(MeasurementError):
        largest_difference(predicted, simulated)
