import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from vco import datasheet
from vco.datasheet import DatasheetError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "datasheet"


def test_min_typ_max_known_answer():
    summaries = datasheet.summarize(datasheet.read_values(CASES / "values.csv"))
    found = {row: (summary.least, summary.typical, summary.greatest) for row, summary in summaries.items()}
    assert found["low_first"] == (2.25, 2.5, 2.75)
    assert found["high_first"] == (-120, -110, -105)
    assert found["typical_last"] == (70, 75, 80)
    assert found["duty_mismatch"] == (48.5, 51, 53.5)
    assert found["power"] == (8, 8, 8)
    assert summaries["high_first"].unit == "dBc/Hz"
    assert summaries["typical_last"].wheres == ("ss_cold", "ff_hot", "tt")


def test_missing_values_fail():
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.read_values(CASES / "no_such_values.csv")


@pytest.mark.parametrize("name", ["values_text.csv", "values_header.csv", "values_short.csv", "values_nan.csv",
                                  "values_empty.csv"])
def test_garbled_values_fail(name):
    with pytest.raises(DatasheetError, match=name):
        datasheet.read_values(CASES / name)


def test_mismatch_bounds_at_every_corner():
    values = datasheet.read_values(CASES / "values_corners.csv")
    summary = datasheet.summarize(values)["duty_mismatch"]
    assert (summary.least, summary.typical, summary.greatest) == (47.5, 50.25, 52.5)
    assert [datasheet.corner_of(where) for where in summary.wheres] == ["ss_cold", "tt", "ff_hot"]
    assert datasheet.bounds_by_corner(values, "duty_mismatch") == {
        "ss_cold": (47.5, 52.5), "tt": (49, 51.5), "ff_hot": (48, 50)}


@pytest.mark.parametrize("name", ["values_twice.csv", "values_units.csv", "values_bounds_mixed.csv",
                                  "values_bounds_three.csv"])
def test_inconsistent_rows_fail(name):
    with pytest.raises(DatasheetError):
        datasheet.summarize(datasheet.read_values(CASES / name))


def test_corner_without_two_bounds_fails():
    values = datasheet.read_values(CASES / "values_bounds_mixed.csv")
    with pytest.raises(DatasheetError, match="ss_cold"):
        datasheet.bounds_by_corner(values, "duty_mismatch")
    with pytest.raises(DatasheetError, match="no duty"):
        datasheet.bounds_by_corner(values, "duty")


def test_log_without_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Doing analysis at TEMP = 27.000000\nduty_pct = 51.25\nt90 = nan\n")
    figures = datasheet.printed(log, "the duty bench")
    assert figures["duty_pct"] == 51.25
    with pytest.raises(DatasheetError, match="prints no duty_vdd_pct"):
        figures["duty_vdd_pct"]
    with pytest.raises(DatasheetError, match="t90 is nan"):
        figures["t90"]


def run_script(run, core_run, *extra):
    command = [sys.executable, "-m", "vco.datasheet", "--run", str(run), "--core-run", str(core_run),
               "--records", str(run / "records"), "--out", str(run / "doc"), *extra]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


@pytest.fixture
def runs(tmp_path):
    run, core_run = tmp_path / "run", tmp_path / "core"
    (run / "spec").mkdir(parents=True)
    (core_run / "spec").mkdir(parents=True)
    shutil.copy(CASES / "report.json", run / "report.json")
    shutil.copy(CASES / "core_report.json", core_run / "report.json")
    return run, core_run


def test_script_stops_without_values(runs):
    done = run_script(*runs, "--run-name", "a test run")
    assert done.returncode == 1
    assert "values.csv: missing" in done.stderr
    assert not (runs[0] / "doc" / "datasheet.md").exists()


def test_script_stops_on_garbled_values(runs):
    shutil.copy(CASES / "values_text.csv", runs[0] / "spec" / "values.csv")
    done = run_script(*runs, "--run-name", "a test run")
    assert done.returncode == 1
    assert "is not a number" in done.stderr


def test_script_needs_a_run_name(runs):
    done = run_script(*runs)
    assert done.returncode == 1
    assert "--run-name" in done.stderr


def test_view_follows_the_deck(tmp_path):
    config = {"library": {"cells": ["vco_reg", "vco_core", "vco_out"]},
              "cell": [{"name": "vco_core", "extracted": "build/extracted/vco_core_merged.spice"}],
              "bench": [{"name": "top", "deck": "bench/top.sp"}, {"name": "selfbias", "deck": "bench/selfbias.sp"},
                        {"name": "leeson", "command": "python3 -m vco.leeson_bench", "cell": ["vco_reg"]}]}
    decks = {"top": "* top\n.subckt wires a b\nXw a b vco_out\n.ends wires\nXdut vdd 0 clk dibcolpittsvco\n",
             "selfbias": "* selfbias\nXlp tp 0 vco_ind\nXdut vdd 0 tp tn en clk vco_out\n"}
    for bench, text in decks.items():
        (tmp_path / "spec" / bench / "tt").mkdir(parents=True)
        (tmp_path / "spec" / bench / "tt" / "run.sp").write_text(text)
    views = datasheet.Views(config, tmp_path, "dibcolpittsvco")
    assert views.of_figure("top.f_ghz") == "extracted"
    assert views.of_figure("selfbias.i_ratio") == "schematic (vco_out)"
    assert views.of_figure("leeson.pn_1m_dbc") == "schematic (vco_reg)"
    assert views.of_figure("model.f_err_pct") == "model"


def test_view_of_a_blocks_own_subcircuit(tmp_path):
    config = {"library": {"cells": ["vco_tail", "vco_core"]},
              "bench": [{"name": "tailloop", "deck": "bench/tailloop.sp"}, {"name": "stray", "deck": "bench/stray.sp"}]}
    decks = {"tailloop": "* tailloop\nXbias vreg 0 amp gx pg vcas vco_tail_bias\n",
             "stray": "* stray\nXbias vreg 0 amp gx pg vcas other_bias\n"}
    for bench, text in decks.items():
        (tmp_path / "spec" / bench / "tt").mkdir(parents=True)
        (tmp_path / "spec" / bench / "tt" / "run.sp").write_text(text)
    views = datasheet.Views(config, tmp_path, "dibcolpittsvco")
    assert views.of_figure("tailloop.pm_deg") == "schematic (vco_tail)"
    with pytest.raises(datasheet.DatasheetError, match="places none"):
        views.of_figure("stray.pm_deg")


def test_reference_text_in_either_order(tmp_path):
    logs = {}
    for corner, slope in (("tt", -795.0), ("ss_cold", -830.2), ("ff_hot", -665.1)):
        (tmp_path / f"{corner}.log").write_text(f"f_err_pct = 0.002\ndfdvref_mhz_per_v = {slope}\n")
        logs[corner] = datasheet.printed(tmp_path / f"{corner}.log", "the model bench")
    expected = "-795 MHz/V at tt, -830.2 to -665.1 MHz/V over the corners (extracted, model bench)"
    for corners in (["tt", "ss_cold", "ff_hot"], ["ff_hot", "ss_cold", "tt"]):
        assert datasheet.reference_text(logs, corners, "extracted") == expected


def test_reference_text_without_the_figure_fails(tmp_path):
    (tmp_path / "tt.log").write_text("f_err_pct = 0.002\n")
    logs = {"tt": datasheet.printed(tmp_path / "tt.log", "the model bench")}
    with pytest.raises(DatasheetError, match="prints no dfdvref_mhz_per_v"):
        datasheet.reference_text(logs, ["tt"], "extracted")


def test_example_paths_read_from_the_checkout(tmp_path):
    assert datasheet.in_checkout(ROOT / "build" / "model" / "dibcolpittsvco.osdi") == \
        f"{datasheet.CHECKOUT}/build/model/dibcolpittsvco.osdi"
    with pytest.raises(DatasheetError, match="outside the project"):
        datasheet.in_checkout(tmp_path / "card.spice")
