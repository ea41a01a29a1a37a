"""Command-line tests"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from qbg.post import main

ROOT = Path(__file__).resolve().parents[1]


def figures(output):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in output.splitlines())}


def hold(time, end, error):
    """HOLDX at 1.2 V falling over 1 us centred at end, and VCORE error (a fraction) off its
    0.6 V final value there, decaying over 2 us."""
    holdx = 1.2 * np.clip(0.5 - (time - end) / 1e-6, 0, 1)
    return {"v(xdut.vcore)": 0.6 * (1 + error * np.exp(-(time - end) / 2e-6)),
            "v(xdut.holdx)": holdx}


def test_wakeup(wrdata, capsys):
    time = np.arange(0, 60e-6, 10e-9)
    pd = np.where((time >= 10e-6) & (time < 20e-6), 1.2, 0.0)
    vref = np.where(time < 10.5e-6, 0.6, 0.0)
    vref = np.where(time >= 20e-6, 0.6 * (1 - np.exp(-(time - 20e-6) / 2e-6)), vref)
    path = wrdata({"time": time, "v(vref)": vref, "v(pd)": pd, **hold(time, 27e-6, 0.01)})
    assert main(["wakeup", str(path)]) == 0
    result = figures(capsys.readouterr().out)
    assert result["t_settle_us"] == pytest.approx(2 * np.log(200), rel=2e-3)
    assert result["vref_peak_v"] == pytest.approx(0.6 * (1 - np.exp(-20)), abs=1e-6)
    assert result["vcore_hold_pct"] == pytest.approx(1.0, abs=1e-3)


def test_wakeup_from_power_up(wrdata, capsys):
    # PD follows a 5 us supply ramp and falls at 6 us, VREF comes down from 5 % high, and
    # VCORE is 1 % low where HOLDX falls at 13 us
    time = np.arange(0, 50e-6, 10e-9)
    pd = np.where(time < 6e-6, np.clip(1.2 * time / 5e-6, 0, 1.2), 0.0)
    vref = np.where(time < 6e-6, 0.0, 0.6 * (1 + 0.05 * np.exp(-(time - 6e-6) / 2e-6)))
    path = wrdata({"time": time, "v(vref)": vref, "v(pd)": pd, **hold(time, 13e-6, -0.01)})
    assert main(["wakeup", str(path)]) == 0
    assert figures(capsys.readouterr().out) == {
        "t_settle_us": pytest.approx(2 * np.log(10), rel=2e-3),
        "vref_peak_v": pytest.approx(0.63, abs=1e-4),
        "overshoot_pct": pytest.approx(5.0, abs=0.02),
        "vcore_hold_pct": pytest.approx(-1.0, abs=1e-3)}


@pytest.mark.parametrize("missing", ["v(xdut.vcore)", "v(xdut.holdx)"])
def test_wakeup_needs_vcore_and_holdx(wrdata, capsys, missing):
    # a record with only the first three columns, or without one of the new ones
    time = np.arange(0, 60e-6, 10e-9)
    pd = np.where((time >= 10e-6) & (time < 20e-6), 1.2, 0.0)
    vref = np.where((time >= 10.5e-6) & (time < 22e-6), 0.0, 0.6)
    columns = {"time": time, "v(vref)": vref, "v(pd)": pd, **hold(time, 27e-6, 0.0)}
    for path in (wrdata({name: columns[name] for name in ("time", "v(vref)", "v(pd)")}),
                 wrdata({name: value for name, value in columns.items() if name != missing},
                        name="four.txt")):
        assert main(["wakeup", str(path)]) == 1
        output = capsys.readouterr()
        assert output.out == ""
        assert "no single column named v(xdut." in output.err
    assert f"named {missing}" in output.err


def test_wakeup_refuses_holdx_that_never_falls(wrdata, capsys):
    time = np.arange(0, 60e-6, 10e-9)
    pd = np.where((time >= 10e-6) & (time < 20e-6), 1.2, 0.0)
    vref = np.where((time >= 10.5e-6) & (time < 22e-6), 0.0, 0.6)
    path = wrdata({"time": time, "v(vref)": vref, "v(pd)": pd, **hold(time, 70e-6, 0.0)})
    assert main(["wakeup", str(path)]) == 1
    assert capsys.readouterr().err.startswith("error: wakeup: HOLDX does not fall")


def dip_columns():
    """Supply ramped up to 1.2 V by 20 us, dipping to 0.7 V from 55 to 67 us and back within
    10 mV at 66.98 us; VREF 0.3 V from the dip's start and 2 % high at the return."""
    time = np.arange(0, 107e-6, 10e-9)
    vdd = np.interp(time, [0, 20e-6, 55e-6, 56e-6, 66e-6, 67e-6], [0, 1.2, 1.2, 0.7, 0.7, 1.2])
    vref = np.where(time < 23e-6, 0.0, 0.6)
    vref[time >= 55.02e-6] = 0.3
    later = time >= 66.98e-6
    vref[later] = 0.6 * (1 + 0.02 * np.exp(-(time[later] - 66.98e-6) / 2e-6))
    return {"time": time, "v(vref)": vref, "v(vdd)": vdd}


def test_brownout(wrdata, capsys):
    path = wrdata(dip_columns())
    assert main(["brownout", str(path)]) == 0
    assert figures(capsys.readouterr().out) == {
        "t_settle_us": pytest.approx(2 * np.log(4), rel=2e-3),
        "overshoot_pct": pytest.approx(2.0, rel=1e-3),
        "dip_min_v": pytest.approx(0.7, abs=1e-6)}


@pytest.mark.parametrize("change, message", [
    ("no v(vdd)", "no single column named v(vdd)"),
    ("garbled", "not a number"),
    ("no dip", "no dip"),
])
def test_brownout_refused(wrdata, tmp_path, capsys, change, message):
    columns = dip_columns()
    if change == "no v(vdd)":
        del columns["v(vdd)"]
    if change == "no dip":
        columns["v(vdd)"] = np.clip(columns["v(vdd)"], 1.195, None)
    path = wrdata(columns)
    if change == "garbled":
        lines = path.read_text().splitlines()
        lines[4000] = lines[4000].replace("e-", "x-", 1)
        path.write_text("\n".join(lines) + "\n")
    assert main(["brownout", str(path)]) == 1
    output = capsys.readouterr()
    assert output.out == "" and output.err.startswith("error: brownout: ")
    assert message in output.err


def test_pdpulse_after_power_up(wrdata, capsys):
    # power-down from the start until 6 us, then a 1 us pulse at 30 us
    time = np.arange(0, 70e-6, 10e-9)
    pd = np.where(time < 6e-6, np.clip(1.2 * time / 5e-6, 0, 1.2), 0.0)
    pd[(time >= 30e-6) & (time < 31e-6)] = 1.2
    vref = np.where(time < 8e-6, 0.0, 0.6)
    vref[(time >= 30e-6) & (time < 31e-6)] = 0.0
    later = time >= 31e-6
    vref[later] = 0.6 * (1 - np.exp(-(time[later] - 31e-6) / 2e-6))
    path = wrdata({"time": time, "v(vref)": vref, "v(pd)": pd})
    assert main(["pdpulse", str(path)]) == 0
    assert figures(capsys.readouterr().out) == {
        "t_settle_us": pytest.approx(2 * np.log(200), rel=2e-3),
        "overshoot_pct": pytest.approx(0.0, abs=1e-5)}


def test_powerup(wrdata, capsys):
    time = np.arange(0, 60e-6, 10e-9)
    vref = 0.6 * (1 - np.exp(-time / 2e-6)) + 0.03 * np.exp(-0.5 * ((time - 20e-6) / 1e-6) ** 2)
    path = wrdata({"time": time, "v(vref)": vref, "v(pd)": np.zeros_like(time)})
    assert main(["powerup", str(path)]) == 0
    assert figures(capsys.readouterr().out) == {"vref_peak_v": pytest.approx(0.63, abs=1e-4),
                                                "overshoot_pct": pytest.approx(5.0, abs=0.01)}


@pytest.mark.parametrize("kind", ["wakeup", "powerup"])
def test_peak_missing_column(wrdata, capsys, kind):
    time = np.arange(0, 60e-6, 10e-9)
    path = wrdata({"time": time, "v(vref)": np.full_like(time, 0.6)})
    assert main([kind, str(path)]) == 1
    assert "no single column named v(pd)" in capsys.readouterr().err


def test_line(wrdata, capsys):
    vdd = np.linspace(1.32, 1.08, 25)
    path = wrdata({"supply": vdd, "v(vref)": 0.6 + 3e-3 * vdd})
    assert main(["line", str(path)]) == 0
    assert figures(capsys.readouterr().out) == {"line_mv_per_v": pytest.approx(3, rel=1e-5)}


def test_trim(wrdata, capsys):
    codes = np.arange(16)[::-1]
    path = wrdata({"code": codes, "v(vref)": 0.6 / 167 * (175 - codes)})
    assert main(["trim", str(path)]) == 0
    assert figures(capsys.readouterr().out) == {"step_pct": pytest.approx(0.5988, abs=1e-4),
                                                "cover_pct": pytest.approx(4.6875, abs=1e-4),
                                                "cover_low_pct": pytest.approx(4.8571, abs=1e-4),
                                                "cover_high_pct": pytest.approx(4.6875, abs=1e-4)}


def test_loop(wrdata, capsys):
    freq = np.logspace(0, 9, 181)
    gain = 500 / ((1 + 1j * freq / 1e3) * (1 + 1j * freq / 1e6))
    vx1 = gain / (1 + gain)
    zero = np.zeros_like(freq)
    path = wrdata({"frequency": freq, "vx1_re": vx1.real, "vx1_im": vx1.imag,
                   **{name: zero for name in ("ix1_re", "ix1_im", "vx2_re", "vx2_im",
                                              "ix2_re", "ix2_im")}})
    log = path.with_name("run.log")
    log.write_text(NEWTON_LOG)
    assert main(["loop", str(path), str(log)]) == 0
    result = figures(capsys.readouterr().out)
    assert result == {"pm_deg": pytest.approx(65.66, abs=0.1),
                      "crossover_khz": pytest.approx(455.0, rel=5e-3)}


NEWTON_LOG = """Circuit: * run at tt, 1.2 V, 27 C
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 181
"""

FALLBACK_LOG = """Circuit: * run at ff, 1.32 V, 85 C
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
No. of Data Rows : 181
"""


@pytest.mark.parametrize("log, message", [
    (FALLBACK_LOG, "transient fallback"),
    ("", "not an ngspice log"),
    (None, "cannot read"),
])
def test_loop_refuses_unconverged_or_missing_log(wrdata, capsys, log, message):
    freq = np.logspace(0, 9, 181)
    vx1 = 0.99 + 0 * freq
    zero = np.zeros_like(freq)
    path = wrdata({"frequency": freq, "vx1_re": vx1, "vx1_im": zero,
                   **{name: zero for name in ("ix1_re", "ix1_im", "vx2_re", "vx2_im",
                                              "ix2_re", "ix2_im")}})
    log_path = path.with_name("run.log")
    if log is not None:
        log_path.write_text(log)
    assert main(["loop", str(path), str(log_path)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("error: loop: ") and message in error


@pytest.mark.parametrize("arguments", [
    ["wakeup", "absent.txt"],
    ["trim"],
    ["noise", "data.txt"],
    ["loop", "data.txt"],
    ["line", "data.txt", "data.txt"],
    ["line", "data.txt"],
])
def test_error_line(tmp_path, monkeypatch, capsys, arguments):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "data.txt").write_text(" supply v(vref)\n 1.08 0.6\n 1.2 text\n")
    assert main(arguments) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith("error: ") and output.err.count("\n") == 1


def test_module_entry(tmp_path):
    (tmp_path / "trim.txt").write_text(" code v(vref)\n 0 0.6\n 1 0.6\n")
    result = subprocess.run([sys.executable, "-m", "qbg.post", "trim", str(tmp_path / "trim.txt")],
                            cwd=ROOT, capture_output=True, text=True, timeout=30)
    assert (result.returncode, result.stdout) == (1, "")
    assert result.stderr.startswith("error: trim: ")
