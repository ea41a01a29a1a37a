"""TC bench helpers: code pins, sample tables, ngspice log errors"""

import re

import pytest

from qbg import MeasurementError
from scripts import load_script

tc = load_script("benches/tc.py", "tc_bench")


def pulse_level(card, time_us):
    """0 or 1 for a pulse(0 {vdd} td tr tf pw per) card at a time in us (edges ignored)."""
    delay, _, _, width, period = (float(word.rstrip("u").rstrip("n")) * (1e-3 if word.endswith("n") else 1)
                                  for word in re.search(r"pulse\(0 \{vdd\} (.*)\)", card).group(1).split())
    if time_us < delay:
        return 0
    return int((time_us - delay) % period < width)


def test_code_bits_msb_first():
    assert tc.code_bits(8) == [1, 0, 0, 0]
    assert tc.code_bits(1) == [0, 0, 0, 1]
    assert tc.code_bits(6) == [0, 1, 1, 0]


@pytest.mark.parametrize("code", [-1, 16])
def test_code_bits_refuses_other_codes(code):
    with pytest.raises(ValueError):
        tc.code_bits(code)


def test_fixed_bits_drive_the_code():
    cards = dict(line.split(" ", 1) for line in tc.fixed_bits(9).splitlines())
    assert cards == {"Vb3": "b3 0 {vdd}", "Vb2": "b2 0 0", "Vb1": "b1 0 0", "Vb0": "b0 0 {vdd}"}


def test_stepped_bits_hold_each_code_for_its_window():
    cards = {line.split()[0]: line for line in tc.STEPPED_BITS.splitlines()}
    for code in range(16):
        middle = tc.STEPS_FROM_US + tc.WINDOW_US * (code + 0.5)
        read = sum(pulse_level(cards[f"Vb{bit}"], middle) << bit for bit in range(4))
        assert read == code
    # before the first window every pin is low
    assert all(pulse_level(card, tc.STEPS_FROM_US - 1) == 0 for card in cards.values())


def write(tmp_path, lines):
    path = tmp_path / "table.txt"
    path.write_text("".join(line + "\n" for line in lines))
    return path


def test_read_samples_keeps_order(tmp_path):
    path = write(tmp_path, ["sample 27 0.601 0.58 0.5801 0.084",
                            "sample -40 0.599 0.68 0.6801 0.065"])
    labels, vref = tc.read_samples(path, 2, "C")
    assert list(labels) == [27, -40]
    assert list(vref) == [0.601, 0.599]


@pytest.mark.parametrize("line", [
    "sample 27 0.45 0.58 0.5801 0.084",     # VREF low
    "sample 27 0.71 0.58 0.5801 0.084",     # VREF high
    "sample 27 0.60 0.58 0.5950 0.084",     # A and B 15 mV apart
    "sample 27 0.60 0.595 0.58 0.084",      # the other way round
    "sample 27 0.60 0.58 0.5801 0.001",     # no junction current
])
def test_read_samples_refuses_a_dead_core(tmp_path, line):
    path = write(tmp_path, ["sample 85 0.601 0.49 0.4901 0.1", line])
    with pytest.raises(MeasurementError, match="operating state at C 27"):
        tc.read_samples(path, 2, "C")


@pytest.mark.parametrize("lines, count", [
    (["sample 27 0.601 0.58 0.5801 0.084"], 2),
    (["sample 27 0.601 0.58 0.5801 0.084", "sample 35 0.601 0.58 0.5801"], 2),
    (["sample 27 0.601 0.58 0.5801 0.084", "sample 35 0.6x 0.58 0.5801 0.084"], 2),
    (["sample 27 0.601 0.58 0.5801 0.084", "Error: no such vector volt"], 2),
    ([], 1),
])
def test_read_samples_refuses_short_or_garbled_tables(tmp_path, lines, count):
    with pytest.raises(MeasurementError):
        tc.read_samples(write(tmp_path, lines), count, "C")


def test_read_samples_refuses_a_missing_table(tmp_path):
    with pytest.raises(MeasurementError, match="not written"):
        tc.read_samples(tmp_path / "none.txt", 1, "C")


def test_ngspice_errors():
    log = "\n".join(["Circuit: * tc temps", "Error: no such vector volt", "tran simulation(s) aborted",
                     "doAnalyses: TRAN:  Timestep too small; time = 1e-05", "vref = 6.0e-01"])
    assert tc.ngspice_errors(log) == ["Error: no such vector volt", "tran simulation(s) aborted",
                                      "doAnalyses: TRAN:  Timestep too small; time = 1e-05"]
    assert tc.ngspice_errors("Circuit: * tc codes\nvolt = 6.0e-01\n") == []
