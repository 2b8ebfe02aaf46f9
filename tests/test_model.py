import csv
import math
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from vco import measure, model_bench, model_fit, model_pll, model_records
from vco.leeson_bench import BenchError, Setting
from vco.model_bench import Point
from vco.model_fit import CardError, FitError, Tank
from vco.wrdata import DataError, read_raw

ROOT = Path(__file__).resolve().parents[1]

# Bands like those at typical: code 1 runs 2.16 to 2.57 GHz with its steepest slope near 0.65 V.
KNOWN = Tank(fixed=2.1e-12, band0=0.27e-12, band1=0.54e-12, a_capacitance=0.78e-12, a_midpoint=0.62,
             b_capacitance=0.24e-12, b_midpoint=0.84, width=0.24)
BENT = replace(KNOWN, curvature=0.13e12, centre=2.8e-12)
VTUNES = np.array(model_bench.VTUNES)


def at_lock(tank, vtune=0.7):
    return {code: float(tank.frequency(vtune, code)) for code in range(4)}


def setting(folder):
    return Setting(ROOT, folder, folder / "header.spice", folder / "cells.spice", "tt", 27.0, 1)


# TANK LAW
def test_tank_fit_finds_a_known_band():
    found = model_fit.fit_tank(VTUNES, KNOWN.frequency(VTUNES, 1), at_lock(KNOWN), 1)
    sweep = np.linspace(0.2, 1.2, 41)
    for code in range(4):
        assert np.max(np.abs(found.frequency(sweep, code) / KNOWN.frequency(sweep, code) - 1)) < 1e-5
    assert found.a_midpoint == pytest.approx(0.62, abs=1e-3)
    assert found.b_midpoint == pytest.approx(0.84, abs=1e-3)
    assert found.a_capacitance == pytest.approx(0.78e-12, rel=1e-3)
    assert (found.fixed, found.band0, found.band1) == pytest.approx((2.1e-12, 0.27e-12, 0.54e-12), rel=1e-3)
    assert abs(found.curvature) < 1e-3 * 1e12


def test_tank_fit_finds_a_bent_tank_from_another_code():
    # the curvature is taken about the corner's own capacitance, so the parameters differ while
    # every code's curve is the same
    found = model_fit.fit_tank(VTUNES, BENT.frequency(VTUNES, 2), at_lock(BENT), 2)
    sweep = np.linspace(0.2, 1.2, 41)
    for code in range(4):
        assert np.max(np.abs(found.frequency(sweep, code) / BENT.frequency(sweep, code) - 1)) < 1e-5
    assert found.centre == pytest.approx(float(model_fit.capacitance_of(BENT.frequency(0.7, 2))))
    # without the curvature, the codes' sum misses by about 0.9 pF^2 times 0.13/pF
    assert found.curvature > 0.1e12


def test_tank_frequency_is_the_resonance():
    # 1.6 nH with 2.4 pF alone, far above both midpoints
    only = Tank(2.4e-12, 0.0, 0.0, 0.0, 0.6, 0.0, 0.8, 0.2)
    assert only.frequency(1.0) == pytest.approx(1 / (2 * math.pi * math.sqrt(1.6e-9 * 2.4e-12)))
    assert replace(only, curvature=0.1e12, centre=2.0e-12).total(1.0) == pytest.approx(2.4e-12 + 0.1e12 * 0.16e-24)


def test_model_equation_is_the_tank_resonance_with_its_terms():
    values = CARD_VALUES | {"varactor_a_capacitance": 0.0, "varactor_b_capacitance": 0.0}
    capacitance = 2.1e-12 + 0.54e-12 + 0.13e12 * (2.1e-12 + 0.54e-12 - 2.8e-12) ** 2
    resonance = 1 / (2 * math.pi * math.sqrt(1.6e-9 * capacitance))
    found = model_fit.model_frequency(values, 0.7, 1.9, 2, 1.25)
    assert found == pytest.approx(resonance + 2e6 * 0.1 + 40e6 * 0.05, rel=1e-12)


def test_model_equation_moves_the_midpoints_with_vref():
    values = CARD_VALUES | {"varactor_b_reference_gain": 1.0, "reference_slope": 0.0}
    assert model_fit.model_frequency(values, 0.75, 1.8, 1, 1.25) == pytest.approx(
        model_fit.model_frequency(values, 0.7, 1.8, 1, 1.2), rel=1e-12)


def test_card_with_a_name_the_model_lacks_fails():
    with pytest.raises(CardError, match="varactor_width_v"):
        model_fit.card_values({"varactor_width_v": 0.2}, {"varactor_width": 0.24})


def test_falling_tuning_fails():
    with pytest.raises(FitError, match="does not rise"):
        model_fit.fit_tank(VTUNES, KNOWN.frequency(VTUNES, 1)[::-1], at_lock(KNOWN), 1)


@pytest.mark.parametrize("vtunes, frequencies, message", [
    (VTUNES[:5], KNOWN.frequency(VTUNES[:5], 1), "7 points"),
    (VTUNES, np.append(KNOWN.frequency(VTUNES, 1)[:-1], np.nan), "finite"),
    (VTUNES, -KNOWN.frequency(VTUNES, 1), "not positive"),
])
def test_bad_tuning_points_fail(vtunes, frequencies, message):
    with pytest.raises(FitError, match=message):
        model_fit.fit_tank(vtunes, frequencies, at_lock(KNOWN), 1)


def test_bands_with_a_missing_code_fail():
    frequencies = at_lock(KNOWN)
    del frequencies[3]
    with pytest.raises(FitError, match="every code"):
        model_fit.fit_tank(VTUNES, KNOWN.frequency(VTUNES, 1), frequencies, 1)


def test_bands_in_the_wrong_order_fail():
    frequencies = at_lock(KNOWN)
    swapped = {code: frequencies[3 - code] for code in range(4)}
    with pytest.raises(FitError, match="higher code raises"):
        model_fit.fit_tank(VTUNES, KNOWN.frequency(VTUNES, 1), swapped, 1)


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


# REFERENCE
def reference_runs(residual):
    """Frequencies at vref 1.2 and 1.25 V for BENT with section a on vref, b on 7/6 of it, and a residual."""
    shifted = replace(BENT, a_midpoint=BENT.a_midpoint + 0.05, b_midpoint=BENT.b_midpoint + 0.05 * 7 / 6)
    return float(BENT.frequency(0.7, 1)), float(shifted.frequency(0.7, 1)) + residual * 0.05


def test_reference_gains_and_residual():
    for residual in (25e6, -60e6):
        found = model_fit.fit_reference(BENT, 1, 0.7, (1.2, 1.25), (1.2, 1.25), (1.4, 1.4 + 0.05 * 7 / 6),
                                        reference_runs(residual))
        assert found == pytest.approx((1.0, 7 / 6, residual), rel=1e-6)


def test_reference_midpoints_give_the_varactor_sensitivity():
    # with no residual, the model's slope is the varactors' alone, negative and near Kvco times the gains
    at_reference, at_shifted = reference_runs(0.0)
    slope = model_bench.reference_slope(at_reference, at_shifted)
    assert slope < 0
    kvco = (BENT.frequency(0.71, 1) - BENT.frequency(0.69, 1)) / 0.02
    assert -1.3 * kvco < slope < -0.9 * kvco


@pytest.mark.parametrize("references, frequencies, message", [
    ((1.2, 1.2), (2.40e9, 2.37e9), "too close"),
    ((1.2,), (2.40e9, 2.37e9), "2 points"),
    ((1.2, 1.25, 1.3), (2.40e9, 2.37e9), "exactly 2"),
    ((1.2, 1.25), (2.40e9, float("nan")), "finite"),
    ((1.2, 1.25), (2.40e9, -2.37e9), "not positive"),
])
def test_bad_reference_points_fail(references, frequencies, message):
    with pytest.raises(FitError, match=message):
        model_fit.fit_reference(BENT, 1, 0.7, references, (1.2, 1.25), (1.4, 1.458), frequencies)


# CLOCK OUTPUT
def test_output_fit_finds_a_known_driver():
    for transition, resistance in ((45e-12, 600.0), (20e-12, 300.0)):
        rise, upper = model_fit.loaded_edge(transition, resistance, 50e-15, 2.4e9, 0.49)
        found = model_fit.fit_output(rise, upper, 50e-15, 2.4e9, 0.49)
        assert found == pytest.approx((transition, resistance), rel=1e-3)


def test_resistance_alone_and_step_alone_edges():
    # a slow resistance gives ln 5 / ln 9 of the edge in its upper half, a fast one the source's half
    rise, upper = model_fit.loaded_edge(5e-12, 1000.0, 50e-15, 1e9, 0.5)
    assert rise == pytest.approx(math.log(9) * 50e-12, rel=0.02)
    assert upper / rise == pytest.approx(math.log(5) / math.log(9), abs=0.01)
    rise, upper = model_fit.loaded_edge(60e-12, 1.0, 50e-15, 1e9, 0.5)
    assert rise == pytest.approx(60e-12, rel=0.02) and upper / rise == pytest.approx(0.5, abs=0.01)


@pytest.mark.parametrize("rise, upper", [(80e-12, 38e-12), (80e-12, 60e-12), (80e-12, float("nan")), (-80e-12, 50e-12)])
def test_edge_out_of_reach_fails(rise, upper):
    with pytest.raises(FitError):
        model_fit.fit_output(rise, upper, 50e-15, 2.4e9, 0.5)


# THE FIT READS ITS OWN POINTS
def synthetic_runs(code, supply, held_out_frequency):
    """Transistor runs of a known model at every point that the bench runs, held-out points set apart."""
    values = CARD_VALUES | {"reference_slope": 25e6}
    runs = {}
    for point in [*model_bench.points_of(code, supply), model_bench.reference_point(code, supply)]:
        shift = point.reference - 1.2
        op = {"vbpa": 1.2, "vbna": 1.2, "vbpb": 1.4, "vbnb": 1.4, "vba": 1.2 + shift, "vbb": 1.4 + shift * 7 / 6}
        clock = {"duty": 0.49, "current": 4.4e-3, "transition": 75e-12, "upper_transition": 45e-12}
        amplitude = 0.33 + 0.05 * (point.vtune - 0.7)
        runs[point] = model_bench.Run(model_fit.model_frequency(values, point.vtune, point.supply, point.code,
                                                                point.reference), amplitude, op, op, clock)
    for point in model_bench.held_out_points(code, supply):
        runs[point] = model_bench.Run(held_out_frequency, 0.3, {}, {})
    return runs


def test_fit_recovers_a_known_model_and_ignores_held_out_runs():
    found = model_bench.fit(synthetic_runs(1, 1.8, 2.0e9), 1, 1.8)
    assert found == model_bench.fit(synthetic_runs(1, 1.8, 2.9e9), 1, 1.8)
    assert found.band0_capacitance == pytest.approx(0.27e-12, rel=1e-3)
    assert found.band1_capacitance == pytest.approx(0.54e-12, rel=1e-3)
    assert found.varactor_a_reference_gain == pytest.approx(1.0, rel=1e-6)
    assert found.varactor_b_reference_gain == pytest.approx(7 / 6, rel=1e-6)
    assert found.reference_slope == pytest.approx(25e6, rel=1e-3)
    assert found.pushing_slope == pytest.approx(2e6, rel=1e-3)


def test_fit_without_the_reference_run_fails():
    runs = synthetic_runs(1, 1.8, 2.4e9)
    del runs[model_bench.reference_point(1, 1.8)]
    with pytest.raises(BenchError, match="no transistor run at v0700_s180_c1_r125"):
        model_bench.fit(runs, 1, 1.8)


# FIGURES
def test_held_out_error_in_both_orders():
    measured = {Point(0.2625, 1.8, 1): 2.20e9, Point(0.45, 1.8, 3): 2.10e9}
    modelled = {Point(0.2625, 1.8, 1): 2.2022e9, Point(0.45, 1.8, 3): 2.1042e9}
    assert model_bench.held_out_error(modelled, measured) == pytest.approx((0.2, Point(0.45, 1.8, 3)))
    modelled = {Point(0.2625, 1.8, 1): 2.2066e9, Point(0.45, 1.8, 3): 2.1021e9}
    assert model_bench.held_out_error(modelled, measured) == pytest.approx((0.3, Point(0.2625, 1.8, 1)))


def test_held_out_point_the_model_missed_fails():
    with pytest.raises(BenchError, match="v0450_s180_c3"):
        model_bench.held_out_error({Point(0.2625, 1.8, 1): 2.2e9},
                                   {Point(0.2625, 1.8, 1): 2.2e9, Point(0.45, 1.8, 3): 2.1e9})
    with pytest.raises(BenchError, match="no held-out"):
        model_bench.held_out_error({}, {})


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


def test_held_out_points_are_apart_from_the_fitted_ones():
    fitted = model_bench.points_of(2, 1.8)
    held = model_bench.held_out_points(2, 1.8)
    assert len(held) == 8 + 6 and not set(held) & set(fitted)
    assert Point(0.3875, 1.8, 2) in held and Point(0.95, 1.8, 0) in held and Point(0.45, 1.8, 3) in held
    names = [point.name for point in [*fitted, *held, model_bench.reference_point(2, 1.8)]]
    assert len(set(names)) == len(names)
    assert model_bench.reference_point(2, 1.8).name == "v0700_s180_c2_r125"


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


def test_clock_run_gives_a_known_duty_edge_and_current(tmp_path):
    period = 1 / 2.4e9
    time = np.arange(0, 161e-9, 1e-12)
    phase = (time % period) / period
    clk = 1.8 * np.clip(np.minimum(phase / 0.05, (0.45 - phase) / 0.05), 0, 1)
    rows = "\n".join(f" {x:.9e} {y:.6e} {2e-3:.6e}" for x, y in zip(time, clk))
    (tmp_path / "v0700_s180_c1_clock.txt").write_text(" time clk current\n" + rows + "\n")
    clock = model_bench.read_clock(setting(tmp_path), "v0700_s180_c1_clock", 1.8)
    assert clock["duty"] == pytest.approx(0.40, abs=5e-4)
    assert clock["transition"] == pytest.approx(0.8 * 0.05 * period, rel=0.02)
    assert clock["current"] == pytest.approx(2e-3)


def test_missing_clock_run_fails(tmp_path):
    with pytest.raises(BenchError, match="no such file"):
        model_bench.read_clock(setting(tmp_path), "v0700_s180_c1_clock", 1.8)


def test_clock_run_short_of_its_window_fails(tmp_path):
    time = np.arange(0, 100e-9, 4e-12)
    clk = 1.8 * (np.sin(2 * np.pi * 2.4e9 * time) > 0)
    rows = "\n".join(f" {x:.6e} {y:.6e} {1e-3:.6e}" for x, y in zip(time, clk))
    (tmp_path / "v0700_s180_c1_clock.txt").write_text(" time clk current\n" + rows + "\n")
    with pytest.raises(BenchError, match="v0700_s180_c1_clock"):
        model_bench.read_clock(setting(tmp_path), "v0700_s180_c1_clock", 1.8)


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
    assert printed["reference_slope_mhz_per_v"] == pytest.approx(40.0)
    assert printed["varactor_b_reference_gain_v_per_v"] == pytest.approx(7 / 6)
    assert printed["output_resistance_ohm"] == pytest.approx(600.0)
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
    varactor_b_midpoint=0.84, varactor_width=0.24, capacitance_curvature=0.13e12, centre_capacitance=2.8e-12,
    fit_reference=1.2, varactor_a_reference_gain=1.0,
    varactor_b_reference_gain=7 / 6, reference_slope=40e6, fit_supply=1.8, pushing_slope=2e6, pushing_curvature=0.0,
    supply_current=4.5e-3, amplitude=0.34, amplitude_vtune=0.7, amplitude_slope=0.0, amplitude_curvature=0.0,
    duty=0.47, clock_transition=40e-12, output_resistance=600.0, ripple_delay=0.0)
CARD_VALUES = model_fit.card_values(vars(CARD), model_fit.va_defaults(ROOT / "model" / "dibcolpittsvco.va"))


def card_frequency(point):
    return model_fit.model_frequency(CARD_VALUES, point.vtune, point.supply, point.code, point.reference)


def test_model_oscillates_at_its_equation(compiled, tmp_path):
    parameters = CARD
    points = [Point(0.7, 1.8, 1), Point(0.7, 1.98, 1), Point(0.2, 1.8, 2), Point(0.7, 1.8, 1, 1.25)]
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
    # the edge behind the output resistance is the one that the fit predicts
    edge = model_bench.edge_of(table.scale, clk, 1.8, 1e-9, 20e-9)
    expected = model_fit.loaded_edge(40e-12, 600.0, 50e-15, card_frequency(points[0]), 0.47)
    assert (edge["transition"], edge["upper_transition"]) == pytest.approx(expected, abs=0.3e-12)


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


# LONG RUN INTO A DIVIDER
def clock_wave(frequency, stop, phase=0.3):
    """A clock with smooth edges sampled at uneven steps, as a transient writes it."""
    time = np.cumsum(np.random.default_rng(7).uniform(4e-12, 12e-12, int(stop / 8e-12)))
    time = time[time < stop]
    return time, 0.9 + 0.9 * np.tanh(3 * np.sin(2 * math.pi * frequency * time + phase))


def test_fine_crossings_beat_the_linear_ones():
    time, clk = clock_wave(2.4e9, 50e-9)
    exact = lambda found: found * 2.4e9 + 0.3 / (2 * math.pi)
    for found, limit in ((measure.crossings(time, clk, 0.9), 1e-3), (measure.fine_crossings(time, clk, 0.9), 1e-4)):
        cycles = exact(found)
        assert np.max(np.abs(cycles - np.round(cycles))) < limit


def test_cycle_count_against_f0_t_in_both_directions():
    time, clk = clock_wave(2.4e9, 400e-9)
    divided = np.where(np.mod(time * 20e6, 1) < 0.5, 1.8, 0.0)
    found = model_pll.cycle_count(time, clk, divided, 0.9, 2.4e9)
    assert found.cycles == 959 and abs(found.error) < 1e-5 and found.divided == 7
    # the two groups of 100 edges are 860 cycles apart, so f0 high by 1 ppm loses 860e-6 cycles
    for offset in (1e-6, -1e-6):
        error = model_pll.cycle_count(time, clk, divided, 0.9, 2.4e9 * (1 + offset)).error
        assert error == pytest.approx(-offset * 860, abs=1e-5)


def test_cycle_count_of_a_dead_clock_fails():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(model_pll.PllError, match="too few"):
        model_pll.cycle_count(time, np.full_like(time, 1.8), np.zeros_like(time), 0.9, 2.4e9)


def raw_file(path, names, rows, points=None):
    header = (f"Title: test\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: {len(names)}\n"
              f"No. Points: {len(rows) if points is None else points}\nVariables:\n"
              + "".join(f"\t{index}\t{name}\tvoltage\n" for index, name in enumerate(names)) + "Binary:\n")
    path.write_bytes(header.encode() + np.asarray(rows, dtype="<f8").tobytes())


def test_raw_file_reads_back(tmp_path):
    raw_file(tmp_path / "a.raw", ["time", "v(clk)"], [[0, 0.1], [1e-12, 0.2], [2e-12, 0.3]])
    table = read_raw(tmp_path / "a.raw")
    assert table.names == ("v(clk)",) and list(table.column("v(clk)")) == [0.1, 0.2, 0.3]


@pytest.mark.parametrize("names, rows, points, message", [
    (["time", "v(clk)"], [[0, 0.1], [1e-12, 0.2]], 3, "stopped early"),
    (["time", "v(clk)"], [[0, 0.1], [0, 0.2]], None, "does not increase"),
    (["time", "v(clk)"], [[0, 0.1], [1e-12, np.nan]], None, "NaN"),
])
def test_bad_raw_file_fails(tmp_path, names, rows, points, message):
    raw_file(tmp_path / "a.raw", names, rows, points)
    with pytest.raises(DataError, match=message):
        read_raw(tmp_path / "a.raw")


def test_missing_or_text_raw_file_fails(tmp_path):
    with pytest.raises(DataError, match="no such file"):
        read_raw(tmp_path / "a.raw")
    (tmp_path / "a.raw").write_text("Title: test\nValues:\n 0 0.0 0.1\n")
    with pytest.raises(DataError, match="not a binary raw file"):
        read_raw(tmp_path / "a.raw")


def test_pll_card_with_a_misspelled_name_fails(tmp_path):
    card = tmp_path / "vco.spice"
    card.write_text(".model vco dibcolpittsvco fixed_capacitance=2.1e-12 output_resistence=600\n")
    with pytest.raises(model_pll.PllError, match="output_resistence"):
        model_pll.card_of(card)


def test_model_runs_into_a_divider_with_the_load_on_clk(compiled, tmp_path):
    card = tmp_path / "vco_tt.spice"
    card.write_text(CARD.card("vco_tt"))
    count, frequency, _ = model_pll.run(card, compiled / "model.osdi", tmp_path / "pll", stop=2e-6)
    assert frequency == pytest.approx(card_frequency(Point(0.7, 1.8, 1)), rel=1e-12)
    assert count.cycles == pytest.approx(frequency * 2e-6, abs=3)
    assert abs(count.error) <= model_pll.TOLERANCE


def test_card_name_the_compiled_model_lacks_stops_the_run():
    log = ("Warning: Model issue on line 2 :\n  .model vco dibcolpittsvco fixed_capacitance=2.1e-12 ...\n"
           "unrecognized parameter (capacitance_curvature) - ignored\n@@ done 1\n")
    with pytest.raises(BenchError, match="no parameter capacitance_curvature"):
        model_bench.checked_card(log, "model_runs")
    assert model_bench.checked_card("@@ done 1\n", "model_runs") == "@@ done 1\n"
