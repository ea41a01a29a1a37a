"""Error model terms against hand-computed VREF shifts"""

from pathlib import Path

import numpy as np
import pytest

from model import blocks
from model.bench import line_difference
from model.blocks import read_unit, run_block
from model.build import Parts, assemble, bends, check_terms
from model.core import Core, Junction, Unit, solve
from model.junction import thermal_voltage
from qbg import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"
SATURATION, IDEALITY = 1.2e-17, 1.018
OHMS = 3800.0
R1, R2B = 18, 288
LOG24 = np.log(24)


def core(**terms):
    found = Core(temp_c=27, q1=Junction(32, SATURATION, IDEALITY),
                 q2=Junction(64, 4 * SATURATION, IDEALITY), q3=Junction(64, 8 * SATURATION, IDEALITY),
                 unit=Unit(np.array([0.0, 1.0]), np.array([OHMS, OHMS])),
                 strings={"R2A": R2B // 3, "R2B": R2B, "R2F": R2B // 2, "R1": R1, "R3": 176},
                 halves={"M1": 6, "M2": 2, "M3": 4, "M4": 2}, tap_units=168)
    for name, value in terms.items():
        setattr(found, name, value)
    return found


def ratios(**errors):
    return {"M1": 1.0, "M3": 1.0, "M4": 1.0, **errors}


@pytest.fixture(scope="module")
def base():
    return solve(core())


# Output terms, exact

@pytest.mark.parametrize("offset", [100e-6, -100e-6])
def test_buffer_offset_adds_to_vref_with_its_sign(base, offset):
    assert solve(core(buffer_offset=offset))["vref"] - base["vref"] == pytest.approx(offset, rel=1e-9)


@pytest.mark.parametrize("error", [1.001, 0.999])
def test_m4_error_scales_vref(base, error):
    # 1.001 gives +0.1 % of VREF, 0.999 gives -0.1 %
    assert solve(core(ratio_error=ratios(M4=error)))["vref"] / base["vref"] == pytest.approx(error, rel=1e-10)


# Core terms, first order in the error

def test_m1_error_raises_vref(base):
    # dVREF / VREF = d / ln 24 (1 + 3 R1 / R2B (1 + 1 / ln 24)): 0.0392 % for d = 0.001
    expected = 1e-3 / LOG24 * (1 + 3 * R1 / R2B * (1 + 1 / LOG24))
    shift = solve(core(ratio_error=ratios(M1=1.001)))["vref"] / base["vref"] - 1
    assert shift == pytest.approx(expected, rel=0.02)
    assert expected == pytest.approx(3.92e-4, rel=1e-3)


def test_m3_error_lowers_vref(base):
    # Q3 takes more of R1's fixed current from Q2: dVREF / VREF = -2 d / 3, -0.0667 % for d = 0.001
    shift = solve(core(ratio_error=ratios(M3=1.001)))["vref"] / base["vref"] - 1
    assert shift == pytest.approx(-2e-3 / 3, rel=0.02)


def test_start_up_current_lowers_vref(base):
    # Drawn from node A, it acts as an M1 error of -I / (3 I2)
    drawn = 5e-9
    error = -drawn / (3 * base["i2"])
    expected = error / LOG24 * (1 + 3 * R1 / R2B * (1 + 1 / LOG24))
    shift = solve(core(start_current=drawn))["vref"] / base["vref"] - 1
    assert shift == pytest.approx(expected, rel=0.02)
    assert shift < 0


def test_offset_lowers_vref_through_the_junction_difference(base):
    # B below A by the offset also takes offset / R2B from Q1's current:
    # dVE = -offset (1 + 3 R1 / (R2B ln 24)), -105.9 uV for 100 uV
    offset = 100e-6
    state = solve(core(offset=offset))
    assert state["ve"] - base["ve"] == pytest.approx(-offset * (1 + 3 * R1 / (R2B * LOG24)), rel=0.02)
    assert state["vref"] < base["vref"]


# Trim tree and buffer input currents into R3

@pytest.mark.parametrize("tap, units_below", [(0, 168), (8, 168), (15, 161)])
def test_tap_current_flows_through_the_units_below_it(base, tap, units_below):
    currents = np.zeros(16)
    currents[tap] = 1e-9
    state = solve(core(tap_currents=currents))
    assert state["tree"] == pytest.approx(1e-9 * OHMS * units_below, rel=1e-9)
    assert state["vref"] - base["vref"] == pytest.approx(1e-9 * OHMS * units_below, rel=1e-6)


def test_buffer_input_current_is_drawn_at_the_selected_tap(base):
    state = solve(core(buffer_current=1e-9, tap_units=161))
    reference = solve(core(tap_units=161))
    assert state["vref"] - reference["vref"] == pytest.approx(-1e-9 * OHMS * 161, rel=1e-6)


def test_vref_is_the_sum_of_its_parts():
    currents = np.full(16, 1e-10)
    state = solve(core(tap_currents=currents, buffer_offset=3e-5, ratio_error=ratios(M4=1.002)))
    assert state["ptat"] + state["junction"] + state["tree"] + 3e-5 == pytest.approx(state["vref"], rel=1e-12)
    assert state["ptat"] == pytest.approx(state["iq2"] * 1.002 * 168 * OHMS, rel=1e-12)
    assert state["junction"] == pytest.approx(state["vb"] / (R2B * OHMS) * 1.002 * 168 * OHMS, rel=1e-9)


def test_ptat_part_follows_the_junction_difference(base):
    vt = IDEALITY * thermal_voltage(27) * LOG24
    assert base["ptat"] == pytest.approx(vt / (3 * R1 * OHMS) * 168 * OHMS, rel=1e-7)


# Assembly from block results

def parts(ohms=OHMS):
    laws = {1: [(SATURATION, IDEALITY)], 4: [(4 * SATURATION, IDEALITY)], 8: [(8 * SATURATION, IDEALITY)]}
    return Parts(laws=laws, units=[(np.array([0.0, 1.0]), np.array([ohms, ohms]))], temps=[27])


@pytest.mark.parametrize("code, units_below", [(0, 176), (8, 168), (15, 161)])
def test_code_taps_its_units(code, units_below):
    built = assemble(parts(), 27, code)
    assert built.tap_units == units_below
    state = solve(built)
    assert state["vref"] == pytest.approx(state["i4"] * OHMS * units_below, rel=1e-12)


def test_codes_step_vref_by_one_unit_of_168():
    volts = [solve(assemble(parts(), 27, code))["vref"] for code in (0, 8, 15)]
    assert volts[0] / volts[1] == pytest.approx(176 / 168, rel=1e-12)
    assert volts[2] / volts[1] == pytest.approx(161 / 168, rel=1e-12)


def term(**changes):
    found = {"ratio_error": ratios(M6=1.0), "offset": 0.0, "buffer_offset": 0.0, "start_current": 0.0,
             "buffer_current": 0.0, "tap_currents": {8: np.zeros(16)}}
    found.update(changes)
    return found


def test_assemble_carries_every_term():
    currents = np.arange(16) * 1e-12
    built = assemble(parts(), 27, 8, term(offset=1e-4, buffer_offset=2e-5, start_current=3e-9,
                                          buffer_current=4e-11, tap_currents={8: currents},
                                          ratio_error=ratios(M1=1.001, M6=1.0)))
    assert (built.offset, built.buffer_offset, built.start_current, built.buffer_current) == (1e-4, 2e-5, 3e-9, 4e-11)
    assert built.ratio_error["M1"] == 1.001
    assert list(built.tap_currents) == list(currents)


def test_assemble_refuses_a_code_the_trim_block_did_not_run():
    with pytest.raises(MeasurementError, match="code 3"):
        assemble(parts(), 27, 3, term())


# Unit resistance from a sweep record

def test_read_unit_takes_the_resistance_of_the_record():
    # 10 mV across the unit and 2.5 uA out of VP's positive side: 4 kOhm at every point
    volts, ohms = read_unit(CASES / "unit_4k.txt")
    assert volts == pytest.approx(np.arange(0, 0.81, 0.05))
    assert ohms == pytest.approx(np.full(17, 4000.0), rel=1e-9)


def test_read_unit_refuses_a_current_of_the_wrong_sign(tmp_path):
    text = (CASES / "unit_4k.txt").read_text().replace("-2.5", "2.5")
    path = tmp_path / "unit.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError, match="not positive"):
        read_unit(path)


def test_read_unit_refuses_a_missing_record(tmp_path):
    with pytest.raises(MeasurementError):
        read_unit(tmp_path / "none.txt")


# Convergence of the block decks

def fake_run(log_text):
    def run(folder, name, includes, body):
        log = folder / f"{name}.log"
        log.write_text(log_text)
        return log
    return run


def test_run_block_refuses_the_transient_fallback(tmp_path, monkeypatch):
    text = "Circuit: * buffer\nNote: Starting source stepping\nWarning: source stepping failed\nNote: Transient op started\n"
    monkeypatch.setattr(blocks, "run_deck", fake_run(text))
    with pytest.raises(MeasurementError, match="buffer block did not converge.*transient fallback"):
        run_block(tmp_path, "buffer", [], "")


def test_run_block_takes_a_converged_log(tmp_path, monkeypatch):
    text = "Circuit: * buffer\nNote: Starting source stepping\nNote: Source stepping completed\n"
    monkeypatch.setattr(blocks, "run_deck", fake_run(text))
    assert run_block(tmp_path, "buffer", [], "") == tmp_path / "buffer.log"


def test_run_block_refuses_an_empty_log(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "run_deck", fake_run(""))
    with pytest.raises(MeasurementError, match="not an ngspice log"):
        run_block(tmp_path, "buffer", [], "")


# Bounds and smoothness of the terms over temperature

TEMPS = [-40, -30, -20, -10, 0, 10, 20, 27, 35, 45, 55, 65, 75, 85]


def smooth_terms(supply=1.2):
    cases = [(temp, supply) for temp in TEMPS]
    terms = [term(offset=-1e-4 - 5e-7 * temp, buffer_offset=4e-5 + 5e-7 * temp,
                  ratio_error=ratios(M4=1 - 2e-7 * temp, M6=1.00003), start_current=4e-9 + 4e-11 * temp,
                  buffer_current=4e-11, tap_currents={8: np.full(16, 1e-11 * np.exp(temp / 20))})
             for temp in TEMPS]
    return cases, terms


def test_check_terms_takes_smooth_terms():
    check_terms(*smooth_terms())


def test_check_terms_refuses_the_unconverged_buffer_offset():
    # The buffer at slow_cold, -30 C, 1.20 V: -2.64 mV against about +55 uV at its neighbours
    cases, terms = smooth_terms()
    terms[1]["buffer_offset"] = -2.64e-3
    with pytest.raises(MeasurementError, match="buffer offset at -30 C, 1.20 V is -2640.0 uV"):
        check_terms(cases, terms)


@pytest.mark.parametrize("index", [1, 12])
def test_check_terms_refuses_a_step_within_the_bound(index):
    cases, terms = smooth_terms()
    terms[index]["buffer_offset"] += 2e-4
    with pytest.raises(MeasurementError, match=f"buffer offset at {TEMPS[index]:g} C, 1.20 V bends 200.0 uV"):
        check_terms(cases, terms)


@pytest.mark.parametrize("name, changes", [
    ("op-amp offset", {"offset": 4.5e-3}),
    ("M1 ratio error", {"ratio_error": ratios(M1=1.002, M6=1.0)}),
    ("M3 ratio error", {"ratio_error": ratios(M3=0.998, M6=1.0)}),
    ("M4 ratio error", {"ratio_error": ratios(M4=1.0015, M6=1.0)}),
    ("M6 ratio error", {"ratio_error": ratios(M6=0.998)}),
    ("start-up current", {"start_current": 40e-9}),
    ("trim tree current", {"tap_currents": {8: np.full(16, -3e-9)}}),
    ("buffer input current", {"buffer_current": 3e-9}),
])
def test_check_terms_bounds_every_term(name, changes):
    cases = [(27, 1.08), (27, 1.32)]
    terms = [term(), term(**changes)]
    with pytest.raises(MeasurementError, match=f"{name} at 27 C, 1.32 V"):
        check_terms(cases, terms)
    with pytest.raises(MeasurementError, match=f"{name} at 27 C, 1.08 V"):
        check_terms(cases[::-1], terms)


def test_check_terms_refuses_a_value_that_is_not_finite():
    cases, terms = smooth_terms()
    terms[3]["offset"] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        check_terms(cases, terms)


def test_check_terms_judges_each_supply_on_its_own():
    low, high = smooth_terms(1.08), smooth_terms(1.32)
    for index, found in enumerate(high[1]):
        found["buffer_offset"] += 1e-4
    check_terms(low[0] + high[0], low[1] + high[1])


def test_bends_on_an_uneven_grid():
    temps = [20, 27, 35]
    assert bends(temps, [0.0, 7.0, 15.0]) == pytest.approx([0.0], abs=1e-12)
    assert bends(temps, [0.0, 8.0, 15.0]) == pytest.approx([1.0])
    assert bends(temps, [0.0, 6.0, 15.0]) == pytest.approx([-1.0])


# Line regulation against the transistors

@pytest.mark.parametrize("predicted, simulated, expected", [
    ([0.6, 0.6003], [0.6, 0.6006], 1.25),
    ([0.6, 0.6006], [0.6, 0.6003], 1.25),
    ([0.6, 0.6003], [0.6003, 0.6], 2.5),
])
def test_line_difference_of_the_signed_changes(predicted, simulated, expected):
    assert line_difference(predicted, simulated) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("predicted, simulated", [([0.6], [0.6, 0.6]), ([0.6, np.nan], [0.6, 0.6]),
                                                  ([0.6, 0.6, 0.6], [0.6, 0.6, 0.6])])
def test_line_difference_refuses_short_or_garbled(predicted, simulated):
    with pytest.raises(MeasurementError):
        line_difference(predicted, simulated)
