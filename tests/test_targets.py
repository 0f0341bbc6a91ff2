"""Tests of the recorded targets' configuration writer and spread."""

import importlib.util
import tomllib
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("targets", Path(__file__).parents[1] / "benches" / "targets.py")
targets = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(targets)

CONFIG = {
    "kit": "ihp-sg13g2",
    "library": {"cells": ["comparator"], "schematic": "ip/{cell}.spice"},
    "spice": {"include": ["$PDK_ROOT/cells.spice"]},
    "bench": [{"name": "comparator", "deck": "benches/comparator.spice"},
              {"name": "noise", "deck": "benches/noise.spice", "post": "python3 -m measure.noise"}],
    "spec": [{"name": "noise_row", "figure": "noise.irn_pa", "max": 3, "corners": ["tt"], "reason": "r"},
             {"name": "charge", "figure": "dac_charge.error_pct", "max": 1.5, "samples": 40,
              "at": {"temp": [0, 70]}},
             {"name": "goal", "figure": "noise.irn_pa", "max": 2, "stretch": True}],
}


@pytest.mark.parametrize("values, worst", [([-3.0, 2.0, 1.0], -3.0), ([2.0, -3.0, 1.0], -3.0),
                                           ([1.0, 3.0, -2.0], 3.0), ([-2.0, 3.0, 1.0], 3.0)])
def test_spread_picks_largest_magnitude_in_either_order(values, worst):
    count, mean, sigma, picked = targets.spread(values)
    assert (count, picked) == (3, worst)
    assert mean == pytest.approx(sum(values) / 3)


def test_spread_sigma_of_known_values():
    assert targets.spread([1.0, 3.0])[2] == pytest.approx(2 ** 0.5)


def test_spread_of_one_value_fails():
    with pytest.raises(targets.TargetError):
        targets.spread([1.0])


def test_crossed_rows_hold_at_every_corner_without_mismatch():
    rows = targets.crossed_rows(CONFIG, ["noise", "dac_charge"])
    assert [row["name"] for row in rows] == ["noise_row", "charge"]
    assert all(not {"corners", "samples", "at", "reason"} & set(row) for row in rows)
    assert rows[0]["max"] == 3


def test_written_configuration_reads_back(tmp_path):
    path = tmp_path / "crossed.toml"
    targets.write_configuration(path, CONFIG, targets.crossed_corners(), ["noise"],
                                targets.crossed_rows(CONFIG, ["noise"]))
    written = tomllib.loads(path.read_text())
    assert written["kind"] == "models"
    assert [bench["name"] for bench in written["bench"]] == ["noise"]
    assert written["bench"][0]["post"] == "python3 -m measure.noise"
    assert written["spice"]["include"] == ["$PDK_ROOT/cells.spice"]
    corners = {corner["name"]: corner for corner in written["corner"]}
    assert corners["ff_hot_low"] == {"name": "ff_hot_low", "process": "ff", "vdd": 1.08, "temp": 70,
                                     "res": "bcs", "cap": "bcs", "hbt": "bcs"}
    assert "res" not in corners["sf"]
    assert len(corners) == 8


def test_unknown_bench_fails(tmp_path):
    with pytest.raises(targets.TargetError, match="not in"):
        targets.write_configuration(tmp_path / "x.toml", CONFIG, [], ["startup"], [])


def test_values_are_read_by_row_and_place(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\noff,ss sample 1,-0.5,mV,schematic\noff,ff sample 2,1.25,mV,schematic\n")
    assert targets.read_values(path) == [("off", "ss sample 1", -0.5), ("off", "ff sample 2", 1.25)]


def test_missing_values_fail(tmp_path):
    with pytest.raises(targets.TargetError, match="missing"):
        targets.read_values(tmp_path / "values.csv")


def test_garbled_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value\noff,ss sample 1,n/a\n")
    with pytest.raises(targets.TargetError, match="unreadable"):
        targets.read_values(path)


def test_target_only_bench_is_written(tmp_path):
    path = tmp_path / "target.toml"
    targets.write_configuration(path, CONFIG, [], ["integrator_dc", "noise"], [])
    written = tomllib.loads(path.read_text())
    assert {bench["name"]: bench["deck"] for bench in written["bench"]} == {
        "integrator_dc": "benches/integrator_dc.spice", "noise": "benches/noise.spice"}


# Step target

LIMITS = {"corner": [{"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27},
                     {"name": "ss", "process": "ss", "vdd": 1.08, "temp": 0, "res": "wcs"}]}
CASES = (("overload", 250e-9, 50e-9, 20, 130), ("reset", 0.0, 100e-9, 0, 70))
SUMMARY = ("case,iin_na,step_iin_na,step_index,step_time_s,settle_samples\n"
           "reset,0,100,0,0,36\noverload,250,50,20,0.00205625,\nextra,0,25,0,0,0\n")


def test_step_corners_are_typical_with_the_case_params():
    corners = targets.step_corners(LIMITS, CASES)
    assert [corner["name"] for corner in corners] == ["overload", "reset"]
    assert all((corner["process"], corner["vdd"], corner["temp"]) == ("tt", 1.2, 27) for corner in corners)
    assert "res" not in corners[0]
    assert corners[0]["params"] == {"iin": "2.5e-07", "step_iin": "5e-08", "step_time": "0.00205625", "cycles": 130}
    assert corners[1]["params"]["step_time"] == "0"


def test_step_corners_without_typical_corner_fail():
    with pytest.raises(targets.TargetError, match="tt"):
        targets.step_corners({"corner": LIMITS["corner"][1:]}, CASES)


def test_model_summary_reads_back(tmp_path):
    path = tmp_path / "summary.csv"
    path.write_text(SUMMARY)
    summary = targets.read_model_summary(path)
    assert summary["reset"] == (0.0, 100.0, 0.0, 36)
    assert summary["overload"] == (250.0, 50.0, 0.00205625, None)
    targets.check_cases(summary, CASES)


@pytest.mark.parametrize("text", ["case,iin_na\nreset,0\n", "", SUMMARY.replace("36", "x")],
                         ids=["columns", "empty", "garbled"])
def test_bad_model_summary_fails(tmp_path, text):
    path = tmp_path / "summary.csv"
    path.write_text(text)
    with pytest.raises(targets.TargetError):
        targets.read_model_summary(path)


def test_missing_model_summary_fails(tmp_path):
    with pytest.raises(targets.TargetError, match="missing"):
        targets.read_model_summary(tmp_path / "summary.csv")


@pytest.mark.parametrize("cases", [(("overload", 250e-9, -50e-9, 20, 130),), (("overload", 250e-9, 50e-9, 21, 130),),
                                   (("absent", 0.0, 0.0, 0, 60),)], ids=["sign", "sample", "absent"])
def test_cases_unlike_the_model_fail(tmp_path, cases):
    path = tmp_path / "summary.csv"
    path.write_text(SUMMARY)
    with pytest.raises(targets.TargetError):
        targets.check_cases(targets.read_model_summary(path), cases)


def write_post(folder, name, text):
    (folder / name).mkdir(parents=True)
    (folder / name / "post.log").write_text(text)


def test_step_figures_and_table(tmp_path):
    write_post(tmp_path, "overload", "codes: 1 2\nstep_index = 20\nfinal_error_na = -3.5\nsettled = 0\n")
    write_post(tmp_path, "reset", "step_index = 0\nfinal_error_na = 0.25\nsettled = 1\nsettle_samples = 38\n")
    figures = targets.step_figures(tmp_path, CASES)
    assert figures == {"overload": (None, -3.5), "reset": (38, 0.25)}
    summary = {"reset": (0.0, 100.0, 0.0, 36), "overload": (250.0, 50.0, 0.00205625, None),
               "extra": (0.0, 25.0, 0.0, 0)}
    lines = targets.step_table(summary, figures, CASES)
    assert lines[2] == "| reset | 36 | 38 | +0.25 |"
    assert lines[3] == "| overload | not settled | not settled in 130 cycles | -3.50 |"
    assert lines[4] == "| extra | 0 | not run | |"


@pytest.mark.parametrize("text", ["step_index = 0\nfinal_error_na = 0.25\nsettled = 1\n",
                                  "step_index = 0\nsettled = 0\n",
                                  "step_index = 1\nfinal_error_na = 0.25\nsettled = 0\n",
                                  "step_index = 0\nfinal_error_na = x\nsettled = 0\n"],
                         ids=["no-samples", "no-error", "wrong-sample", "garbled"])
def test_bad_post_log_fails(tmp_path, text):
    write_post(tmp_path, "reset", text)
    with pytest.raises(targets.TargetError):
        targets.step_figures(tmp_path, CASES[1:])


def test_missing_post_log_fails(tmp_path):
    with pytest.raises(targets.TargetError, match="missing"):
        targets.step_figures(tmp_path, CASES[1:])


def test_crossed_runs_the_block_only_benches(tmp_path, monkeypatch):
    ran = []
    monkeypatch.setattr(targets, "OUT", tmp_path)
    monkeypatch.setattr(targets, "load_configuration", lambda: dict(CONFIG, corner=[]))
    monkeypatch.setattr(targets, "run_signoff", lambda path, benches, out, extra=(): ran.append(list(benches)))
    (tmp_path / "crossed" / "spec").mkdir(parents=True)
    (tmp_path / "crossed" / "spec" / "table.md").write_text("table\n")
    targets.crossed(["integrator_dc", "noise"])
    assert ran == [["integrator_dc", "noise"]]
    written = tomllib.loads((tmp_path / "crossed.toml").read_text())
    assert {bench["name"] for bench in written["bench"]} == {"integrator_dc", "noise"}


def test_crossed_refuses_an_unknown_bench(tmp_path, monkeypatch):
    monkeypatch.setattr(targets, "OUT", tmp_path)
    monkeypatch.setattr(targets, "load_configuration", lambda: dict(CONFIG, corner=[]))
    monkeypatch.setattr(targets, "run_signoff", lambda *arguments: pytest.fail("ran an unknown bench"))
    with pytest.raises(targets.TargetError):
        targets.crossed(["integrator_dc", "no_such_bench"])
