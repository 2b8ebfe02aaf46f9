import csv
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from vco import measure, model_bench, model_fit, model_records
from vco.leeson_bench import BenchError, Setting
from vco.model_bench import Point
from vco.model_fit import FitError, Tuning

ROOT = Path(__file__).resolve().parents[1]

# A band like the corner's at typical: 2.16 to 2.57 GHz with its steepest slope near 0.65 V.
KNOWN = Tuning(capacitance=2.4e-12, a_capacitance=0.78e-12, a_midpoint=0.62, b_capacitance=0.24e-12,
               b_midpoint=0.84, width=0.24)
VTUNES = np.array(model_bench.VTUNES)


def setting(folder):
    return Setting(ROOT, folder, folder / "header.spice", folder / "cells.spice", "tt", 27.0, 1)


# TUNING LAW
def test_tuning_fit_finds_a_known_band():
    found = model_fit.fit_tuning(VTUNES, KNOWN.frequency(VTUNES))
    sweep = np.linspace(0.2, 1.2, 41)
    assert np.max(np.abs(found.frequency(sweep) / KNOWN.frequency(sweep) - 1)) < 1e-5
    assert found.a_midpoint == pytest.approx(0.62, abs=1e-3)
    assert found.b_midpoint == pytest.approx(0.84, abs=1e-3)
    assert found.a_capacitance == pytest.approx(0.78e-12, rel=1e-3)
    assert found.capacitance == pytest.approx(2.4e-12, rel=1e-4)


def test_tuning_frequency_is_the_tank_resonance():
    # 1.6 nH with 2.4 pF alone, far above both midpoints
    only = Tuning(2.4e-12, 0.0, 0.6, 0.0, 0.8, 0.2)
    assert only.frequency(1.0) == pytest.approx(1 / (2 * math.pi * math.sqrt(1.6e-9 * 2.4e-12)))


def test_falling_tuning_fails():
    with pytest.raises(FitError, match="does not rise"):
        model_fit.fit_tuning(VTUNES, KNOWN.frequency(VTUNES)[::-1])


@pytest.mark.parametrize("vtunes, frequencies, message", [
    (VTUNES[:5], KNOWN.frequency(VTUNES[:5]), "7 points"),
    (VTUNES, np.append(KNOWN.frequency(VTUNES)[:-1], np.nan), "finite"),
    (VTUNES, -KNOWN.frequency(VTUNES), "not positive"),
])
def test_bad_tuning_points_fail(vtunes, frequencies, message):
    with pytest.raises(FitError, match=message):
        model_fit.fit_tuning(vtunes, frequencies)


# BANDS
def band_frequencies(fixed, band0, band1, tuning=KNOWN, vtune=0.7):
    varactors = tuning.total(vtune) - tuning.capacitance
    return {code: float(model_fit.frequency_of(fixed + band0 * (code & 1) + band1 * (code >> 1) + varactors))
            for code in range(4)}


def test_bands_from_every_code():
    # the corner's band is code 1, so its own capacitance is fixed + band0
    tuning = Tuning(2.1e-12 + 0.27e-12, *list(vars(KNOWN).values())[1:])
    fixed, band0, band1 = model_fit.fit_bands(band_frequencies(2.1e-12, 0.27e-12, 0.54e-12, tuning), 1, tuning)
    assert (fixed, band0, band1) == pytest.approx((2.1e-12, 0.27e-12, 0.54e-12), rel=1e-6)


def test_bands_with_a_missing_code_fail():
    frequencies = band_frequencies(2.1e-12, 0.27e-12, 0.54e-12)
    del frequencies[3]
    with pytest.raises(FitError, match="every code"):
        model_fit.fit_bands(frequencies, 1, KNOWN)


def test_bands_in_the_wrong_order_fail():
    frequencies = band_frequencies(2.1e-12, 0.27e-12, 0.54e-12)
    swapped = {code: frequencies[3 - code] for code in range(4)}
    with pytest.raises(FitError, match="higher code raises"):
        model_fit.fit_bands(swapped, 1, KNOWN)


# SUPPLY AND AMPLITUDE
def test_pushing_through_three_supplies():
    supplies = np.array([1.62, 1.8, 1.98])
    frequencies = 2.4e9 + 0.5e6 * (supplies - 1.8) - 2e6 * (supplies - 1.8) ** 2
    assert model_fit.fit_pushing(supplies, frequencies, 1.8) == pytest.approx((0.5e6, -2e6), rel=1e-6)


def test_pushing_through_two_supplies_is_a_line():
    assert model_fit.fit_pushing([1.62, 1.98], [2.4e9, 2.4e9 + 0.36e6], 1.62) == pytest.approx((1e6, 0.0))


def test_repeated_supply_fails():
    with pytest.raises(FitError, match="repeated"):
        model_fit.fit_pushing([1.62, 1.62, 1.98], [2.4e9, 2.4e9, 2.41e9], 1.62)


def test_amplitude_about_the_lock_point():
    vtunes = np.array([0.2, 0.45, 0.7, 0.95, 1.2])
    amplitudes = 0.34 + 0.08 * (vtunes - 0.7) - 0.1 * (vtunes - 0.7) ** 2
    assert model_fit.fit_amplitude(vtunes, amplitudes) == pytest.approx((0.34, 0.08, -0.1), rel=1e-6)


def test_dead_tank_fails():
    with pytest.raises(FitError, match="did not oscillate"):
        model_fit.fit_amplitude([0.2, 0.7, 1.2], [0.3, 0.0, 0.3])


# RIPPLE
def test_phase_modulation_phasor_of_a_known_clock():
    time = np.linspace(0, 200e-9, 400001)
    for beta, lag in ((0.01, 0.0), (0.004, math.pi / 2)):
        value = np.sin(2 * math.pi * 2.4e9 * time + beta * np.cos(2 * math.pi * 50e6 * time - lag))
        found = measure.pm_phasor(time, value, 50e6, 20e-9, 200e-9, 0.0)
        assert found == pytest.approx(beta * complex(math.cos(lag), -math.sin(lag)), abs=2e-5)
        assert measure.pm_sideband_dbc(time, value, 50e6, 20e-9, 200e-9, 0.0) == pytest.approx(
            20 * math.log10(beta / 2), abs=0.02)


def test_ripple_delay_adds_to_or_takes_from_the_clock_level_term():
    # the model's own modulation is 2 mrad, and each ps/V of delay adds 1 mrad in phase with it
    base, per_delay = 0.002 + 0j, 0.001 / 1e-12
    assert model_fit.fit_ripple_delay(base, base + per_delay * 3e-12, 3e-12, 0.005) == pytest.approx(3e-12)
    assert model_fit.fit_ripple_delay(base, base + per_delay * 3e-12, 3e-12, 0.001) == pytest.approx(-1e-12)
    # at right angles the two smallest roots are equal and opposite; either gives the target
    found = model_fit.fit_ripple_delay(0.003 + 0j, 0.003 + 1j * per_delay * 1e-12, 1e-12, 0.005)
    assert abs(found) == pytest.approx(4e-12)


def test_ripple_target_below_reach_fails():
    with pytest.raises(FitError, match="no delay"):
        model_fit.fit_ripple_delay(0.003j, 0.003j + 0.001, 1e-12, 0.001)


# FIGURES
def test_band_overlap_in_both_orders():
    ends = {0: (2.30e9, 2.70e9), 1: (2.20e9, 2.60e9), 2: (2.10e9, 2.25e9), 3: (2.00e9, 2.40e9)}
    assert model_bench.band_overlap(ends) == pytest.approx((0.05e9, 1))
    ends = {0: (2.30e9, 2.70e9), 1: (2.20e9, 2.40e9), 2: (2.10e9, 2.50e9), 3: (2.00e9, 2.40e9)}
    assert model_bench.band_overlap(ends) == pytest.approx((0.10e9, 0))


def test_band_gap_is_negative():
    ends = {0: (2.30e9, 2.70e9), 1: (2.20e9, 2.60e9), 2: (1.60e9, 2.00e9), 3: (1.50e9, 1.90e9)}
    assert model_bench.band_overlap(ends)[0] == pytest.approx(-0.2e9)


def test_band_steps_in_both_orders():
    assert model_bench.band_steps({0: 2.5e9, 1: 2.4e9, 2: 2.34e9, 3: 2.2e9}) == pytest.approx((2.5, 1))
    assert model_bench.band_steps({0: 2.5e9, 1: 2.45e9, 2: 2.3e9, 3: 2.2e9}) == pytest.approx((2.0, 0))


def test_band_out_of_order_is_a_negative_step():
    assert model_bench.band_steps({0: 2.5e9, 1: 2.4e9, 2: 2.448e9, 3: 2.3e9})[0] == pytest.approx(-2.0)


def test_rise_time_of_a_trapezoid():
    time = np.linspace(0, 4e-9, 4001)
    phase = np.mod(time, 1e-9)
    # 100 ps rising ramp from 0 to 1.8 V, so 10 to 90 percent takes 80 ps
    clk = np.clip(phase / 100e-12, 0, 1) * 1.8 * (phase < 0.5e-9)
    assert measure.rise_time(time, clk, 0.18, 1.62, 0.2e-9, 4e-9) == pytest.approx(80e-12, rel=1e-3)
    with pytest.raises(measure.MeasureError, match="not above"):
        measure.rise_time(time, clk, 1.62, 0.18)


def test_points_cover_the_band_supplies_and_codes():
    points = model_bench.points_of(1, 1.62)
    assert len(points) == len(model_bench.VTUNES) + 2 + 3
    assert Point(0.7, 1.8, 1) in points and Point(0.7, 1.98, 1) in points and Point(0.7, 1.62, 3) in points
    assert len(set(point.name for point in points)) == len(points)


def test_settled_conditions_move_each_gate_by_its_error():
    run = model_bench.Run(2.4e9, 0.3, {"vbpa": 1.2, "vbna": 1.2, "vbpb": 1.4, "vbnb": 1.4, "vba": 1.2, "vbb": 1.4},
                          {"vbpa": 1.194, "vbna": 1.195, "vbpb": 1.396, "vbnb": 1.397})
    line = model_bench.settled_conditions(run)
    assert "v(xdut.vbpa)=1.206 " in line and "v(xdut.vbnb)=1.403" in line and "v(xdut.xtank.vba)=1.2 " in line


# SIMULATION LOGS
def test_missing_transistor_run_fails(tmp_path):
    with pytest.raises(BenchError, match="no such file"):
        model_bench.read_run(setting(tmp_path), "v0700_s180_c1")


def test_garbled_transistor_run_fails(tmp_path):
    (tmp_path / "v0700_s180_c1.txt").write_text(" time tp tn\n 0 0.1 -0.1\n 1e-12 0.2 garbled\n")
    with pytest.raises(BenchError, match="non-numeric"):
        model_bench.read_run(setting(tmp_path), "v0700_s180_c1")


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\necho 'Error: unknown model type dibcolpittsvco'\necho '@@ done 1'\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin")


def test_model_run_that_fails_stops_the_bench(tmp_path, fake_ngspice):
    parameters = model_fit.Parameters(**{name: 1.0 for name in model_fit.Parameters.__dataclass_fields__})
    runs = {point: None for point in model_bench.points_of(1, 1.8)}
    with pytest.raises(BenchError, match="ngspice failed on model_ripple_base"):
        model_bench.model_stage(setting(tmp_path), parameters, runs, 1, 1.8, 0.005)


def test_parameters_print_in_their_units():
    printed = model_bench.parameter_figures(CARD)
    assert printed["fixed_capacitance_pf"] == pytest.approx(2.1)
    assert printed["pushing_slope_mhz_per_v"] == pytest.approx(2.0)
    assert printed["duty_pct"] == pytest.approx(47.0)
    assert printed["varactor_width_v"] == pytest.approx(0.24)
    assert printed["ripple_delay_ps_per_v"] == 0.0
    assert len(printed) == len(model_fit.Parameters.__dataclass_fields__)


def test_card_names_every_parameter():
    parameters = model_fit.Parameters(**{name: 1.0 for name in model_fit.Parameters.__dataclass_fields__})
    card = parameters.card("dibcolpittsvco_tt")
    source = (ROOT / "model" / "dibcolpittsvco.va").read_text()
    assert card.startswith(".model dibcolpittsvco_tt dibcolpittsvco ")
    for name in model_fit.Parameters.__dataclass_fields__:
        assert f"{name}=" in card
        assert f"parameter real {name} " in source


# THE COMPILED MODEL
@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    folder = tmp_path_factory.mktemp("model")
    subprocess.run(["openvaf", str(ROOT / "model" / "dibcolpittsvco.va"), "-o", str(folder / "model.osdi")],
                   check=True, capture_output=True)
    return folder


CARD = model_fit.Parameters(
    fixed_capacitance=2.1e-12, band0_capacitance=0.27e-12, band1_capacitance=0.54e-12,
    varactor_a_capacitance=0.78e-12, varactor_a_midpoint=0.62, varactor_b_capacitance=0.24e-12,
    varactor_b_midpoint=0.84, varactor_width=0.24, fit_supply=1.8, pushing_slope=2e6, pushing_curvature=0.0,
    supply_current=4.5e-3, amplitude=0.34, amplitude_vtune=0.7, amplitude_slope=0.0, amplitude_curvature=0.0,
    duty=0.47, clock_transition=30e-12, ripple_delay=0.0)


def card_frequency(point):
    capacitance = (2.1e-12 + 0.27e-12 * (point.code & 1) + 0.54e-12 * (point.code >> 1)
                   + 0.78e-12 * model_fit.step(point.vtune, 0.62, 0.24) + 0.24e-12 * model_fit.step(point.vtune, 0.84, 0.24))
    return model_fit.frequency_of(capacitance) + 2e6 * (point.supply - 1.8)


def test_model_oscillates_at_its_equation(compiled, tmp_path):
    parameters = CARD
    points = [Point(0.7, 1.8, 1), Point(0.7, 1.98, 1), Point(0.2, 1.8, 2)]
    deck = model_bench.model_deck(parameters.card("vco"), "vco", points, tmp_path / "model_runs.txt", 20e-9)
    deck = deck.replace(".control\n", f".control\npre_osdi {compiled / 'model.osdi'}\n", 1)
    (tmp_path / "model.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "model.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert "@@ done 1" in done.stdout, done.stdout + done.stderr
    table = model_bench.read_wave(setting(tmp_path), "model_runs")

    for index, point in enumerate(points):
        expected = card_frequency(point)
        found = measure.frequency(table.scale, table.column(f"v(clk{index})"), 20, 1e-9, 20e-9, point.supply / 2)
        assert found == pytest.approx(expected, rel=2e-5)
    clk = table.column("v(clk0)")
    assert measure.duty_cycle(table.scale, clk, 1e-9, 20e-9, 0.9) == pytest.approx(0.47, abs=2e-3)
    assert table.column("v(nvco0#envelope)")[-1] == pytest.approx(0.34, rel=1e-6)


# RECORDS
def test_tuning_record_follows_the_equation(compiled, tmp_path):
    card = tmp_path / "vco_tt.spice"
    card.write_text(CARD.card("vco_tt"))
    output = tmp_path / "tuning_tt.csv"
    model_records.tuning(card, compiled / "model.osdi", tmp_path / "run", output)
    rows = list(csv.DictReader(output.open()))
    assert len(rows) == 4 * len(model_bench.SWEEP)
    for row in rows:
        point = Point(float(row["vtune_v"]), 1.8, int(row["code"]))
        assert float(row["f_ghz"]) * 1e9 == pytest.approx(card_frequency(point), rel=2e-5)
    # Kvco is the slope of the same curve, so it is positive and peaks between the two midpoints
    slopes = [(float(row["vtune_v"]), float(row["kvco_mhz_per_v"])) for row in rows if row["code"] == "1"]
    assert all(slope > 0 for _, slope in slopes)
    assert 0.6 <= max(slopes, key=lambda pair: pair[1])[0] <= 0.85


def test_record_of_a_missing_card_fails(tmp_path):
    with pytest.raises(model_records.RecordError, match="cannot be read"):
        model_records.read_card(tmp_path / "dibcolpittsvco_tt.spice")


def test_record_of_a_garbled_card_fails(tmp_path):
    card = tmp_path / "dibcolpittsvco_tt.spice"
    card.write_text(".model dibcolpittsvco_tt bsim4 fixed_capacitance=2e-12\n")
    with pytest.raises(model_records.RecordError, match="not a dibcolpittsvco model card"):
        model_records.read_card(card)
