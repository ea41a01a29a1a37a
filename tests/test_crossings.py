"""Crossing corners: configuration, summaries and verdicts"""

import tomllib

import pytest

from qbg import MeasurementError
from qbg import crossings

ROWS = {"dc.vref_v": [("vref_corners", 0.582, 0.618, False)],
        "tc.tc_ppm": [("tc", None, 50, False), ("tc_stretch", None, 30, True)],
        "loop.pm_deg": [("loop_phase_margin", 45, None, False)]}


def test_config_holds_new_corners_only():
    data = tomllib.loads(crossings.config_text())
    assert set(data) == {"include", "corner"}
    assert data["include"] == "signoff/quasibandgap.toml"
    names = [corner["name"] for corner in data["corner"]]
    assert names == list(crossings.CORNERS)
    assert "slow_cold" not in names
    high = data["corner"][names.index("slow_cold_high")]
    assert (high["process"], high["vdd"], high["temp"], high["hbt"]) == ("ss", 1.32, -40, "wcs")
    mixed = data["corner"][names.index("ff_passives_slow_hot")]
    assert (mixed["process"], mixed["res"], mixed["cap"], mixed["hbt"], mixed["temp"]) \
        == ("ff", "wcs", "wcs", "bcs", 85)


def test_project_config_has_every_crossing(tmp_path):
    path = tmp_path / "quasibandgap.toml"
    path.write_text(crossings.config_text())
    merged = crossings.load_config(path)
    crossings.check_corners(merged)
    rows = crossings.limits(merged)
    assert rows["dc.vref_v"] == [("vref_corners", 0.582, 0.618, False)]
    assert ("tc_stretch", None, 30, True) in rows["tc.tc_ppm"]
    assert "wakeup_mismatch" not in [row for entries in rows.values() for row, *_ in entries]


def test_check_corners_refuses_moved_and_repeated_corners():
    merged = crossings.load_config(crossings.ROOT / crossings.BASE)
    with pytest.raises(MeasurementError, match="slow_cold_high is None"):
        crossings.check_corners(merged)
    corners = [*merged["corner"]] + [{"name": name, **dict(zip(crossings.PARTS, parts))}
                                     for name, parts in crossings.CORNERS.items()]
    copy = dict(corners[-1], name="again")
    with pytest.raises(MeasurementError, match="ff_passives_slow_hot repeats again"):
        crossings.check_corners({"corner": [*corners, copy], "spec": []})
    moved = [dict(corner, vdd=1.2) if corner["name"] == "slow_cold" else corner
             for corner in corners]
    with pytest.raises(MeasurementError, match="locked corner slow_cold"):
        crossings.check_corners({"corner": moved, "spec": []})


def test_parse_summary_figures():
    output = ("loop slow_cold_high: volt=0.6001, pm_deg=56.477, crossover_khz=1.1624e+02\n"
              "loop typical: volt=0.59984, pm_deg=55.278\n"
              "Not a sign-off.\n")
    figures, failure = crossings.parse_summary(output, "loop", "slow_cold_high")
    assert failure == ""
    assert figures == {"volt": 0.6001, "pm_deg": 56.477, "crossover_khz": 116.24}


def test_parse_summary_ranges():
    output = "line x: volt=0.6001..0.60032, line_mv_per_v=0.91667\n"
    figures, failure = crossings.parse_summary(output, "line", "x")
    assert failure == ""
    assert figures == {"volt": (0.6001, 0.60032), "line_mv_per_v": 0.91667}
    with pytest.raises(MeasurementError, match="more than once"):
        crossings.judge({"vref_v": (0.6, 0.61)}, "dc", ROWS)
    line = crossings.record_line(("line", "x", figures, "", 18), {})
    assert "volt = 0.6001..0.60032, line_mv_per_v = 0.91667" in line


def test_parse_summary_failure():
    output = "dc fast_hot_low: no line 'name = number' was printed\n"
    assert crossings.parse_summary(output, "dc", "fast_hot_low") \
        == ({}, "no line 'name = number' was printed")
    figures, failure = crossings.parse_summary("wakeup fast_hot_low: t_settle_us=none\n",
                                               "wakeup", "fast_hot_low")
    assert figures == {} and failure == "t_settle_us=none"


@pytest.mark.parametrize("output", ["", "dc typical: vref_v=0.6\n",
                                    "dc x: vref_v=0.6\ndc x: vref_v=0.7\n"])
def test_parse_summary_refuses_missing_or_repeated_line(output):
    with pytest.raises(MeasurementError):
        crossings.parse_summary(output, "dc", "x")


@pytest.mark.parametrize("value, verdict", [(0.6, "met"), (0.5819, "missed"), (0.6181, "missed")])
def test_judge_both_bounds(value, verdict):
    assert crossings.judge({"vref_v": value}, "dc", ROWS) \
        == [f"vref_corners 0.582 to 0.618: {verdict}"]


def test_judge_lone_bounds_and_stretch():
    assert crossings.judge({"tc_ppm": 40}, "tc", ROWS) \
        == ["tc at most 50: met", "tc_stretch at most 30: missed (stretch)"]
    assert crossings.judge({"pm_deg": 44.9}, "loop", ROWS) \
        == ["loop_phase_margin at least 45: missed"]
    assert crossings.judge({"pm_deg": 45.1}, "loop", ROWS) \
        == ["loop_phase_margin at least 45: met"]


def test_judge_refuses_missing_figure():
    with pytest.raises(MeasurementError, match="tc.tc_ppm"):
        crossings.judge({"tc_code": 8}, "tc", ROWS)


def test_record_line_failure_and_figures():
    line = crossings.record_line(("dc", "fast_hot_low", {}, "ngspice: timestep too small", 12), ROWS)
    assert line.startswith("dc      fast_hot_low") and "FAILED: ngspice" in line
    line = crossings.record_line(("dc", "slow_cold", {"vref_v": 0.6005}, "", 30), ROWS)
    assert "vref_v = 0.6005" in line and line.endswith("vref_corners 0.582 to 0.618: met")


def test_load_config_refuses_garbled_file(tmp_path):
    path = tmp_path / "bad.toml"
    path.write_text("[[corner]\nname = ")
    with pytest.raises(MeasurementError):
        crossings.load_config(path)


def test_failure_detail_names_the_log(tmp_path, monkeypatch):
    folder = tmp_path / "sim" / "dc" / "x"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "run.log").write_text("Note: op\nno figure: the core is not in its operating state\n")
    monkeypatch.chdir(tmp_path)
    detail = crossings.failure_detail(folder.relative_to(tmp_path))
    assert detail == "sim/dc/x/spec/run.log: no figure: the core is not in its operating state"
    (folder / "spec" / "run.log").write_text("vref_v = 0.6\n")
    assert crossings.failure_detail(folder) == ""
