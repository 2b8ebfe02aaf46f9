import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from vco import leeson_bench as bench
from vco.leeson_bench import BenchError, Setting, Step, Window
from vco.wrdata import DataError, read_table

CASES = Path(__file__).parent / "cases" / "leeson"
LOG = (CASES / "small_vt07.log").read_text()
TAIL_LOG = (CASES / "tail_vt07.log").read_text()

# The case log's sensitivities: gates 100 to 400 MHz/V, tail 50 MHz/mA, vreg 20 MHz/V, all negative.
SHIFTS = {("vbpa", "vt07"): (-2e6, 0.02), ("vbna", "vt07"): (-4e6, 0.02), ("vbpb", "vt07"): (-6e6, 0.02),
          ("vbnb", "vt07"): (-8e6, 0.02), ("tail", "vt07"): (-2.5e6, 5e-5), ("vreg", "vt07"): (-2e6, 0.1)}
STEPS = {key: Step(key[0], key[1], moved) for key, (_, moved) in SHIFTS.items()}
BASE = Window(2.4e9, 0.3, 0.6, {"preg": 5e-3})


def setting(folder, extra_rb=0.0):
    return Setting(Path.cwd(), folder, folder / "header.spice", folder / "cells.spice", "tt", 27.0, 1, extra_rb)


def case_folder(tmp_path, log=LOG):
    shutil.copy(CASES / "small_vt07_opened.txt", tmp_path)
    return log


# NOISE PRINTOUTS
def test_contributions_leave_out_each_generator():
    tank = bench.contributions(bench.noise_block(LOG, "tank"))
    assert tank.total == pytest.approx(4e-9)
    assert set(tank.devices) == {"xdut.xindp.rs", "xdut.xindn.rs", "xdut.xcore.xmp.msky130_fd_pr__pfet_01v8_lvt",
                                 "xdut.xcore.xmn.msky130_fd_pr__pfet_01v8_lvt",
                                 "xdut.xcore.xmvpa.msky130_fd_pr__nfet_01v8",
                                 "xdut.xcore.xmvnb.msky130_fd_pr__nfet_01v8", "rtune"}
    # 4 + 2 + 1 + 1 nV^2, so the _thermal and .id copies would make it 16
    assert tank.part(bench.TANK_LOSS) == pytest.approx(2 * math.sqrt(2) * 1e-9)


# Names of the core's devices as an extraction leaves them: renumbered, flattened, any case of prefix.
EXTRACTED = {"xdut.xindp.rs": 2e-9, "xdut.xindn.rs": 1e-9,
             "xdut.xcore.x0.msky130_fd_pr__nfet_01v8": 3e-9, "xdut.xcore.x1_x7.msky130_fd_pr__nfet_01v8": 4e-9,
             "xdut.xcore.x2.msky130_fd_pr__pfet_01v8_lvt": 5e-9, "xdut.xtank.xms0p.msky130_fd_pr__nfet_01v8": 6e-9,
             "xdut.xtank.xrbpa.rbody": 7e-9, "xdut.xtank.xmi0n.msky130_fd_pr__nfet_01v8": 8e-9}


def test_tank_loss_by_kind_in_the_core():
    noise = bench.Noise(2.4e9, 1.0, EXTRACTED)
    # inductors, both varactors and the band switch, not the pair, R_b or the band inverter
    assert noise.part(bench.TANK_LOSS) == pytest.approx(math.sqrt(4 + 1 + 9 + 16 + 36) * 1e-9)
    noise.check_core()


@pytest.mark.parametrize("device, message", [
    ("xdut.xcore.x3.msky130_fd_pr__nfet_01v8_lvt", "neither varactor nor pair"),
    ("xdut.xcore.r0", "neither varactor nor pair"),
])
def test_strange_source_in_the_core_fails(device, message):
    with pytest.raises(BenchError, match=message):
        bench.Noise(2.4e9, 1.0, {**EXTRACTED, device: 1e-9}).check_core()


@pytest.mark.parametrize("kind, role", [("nfet_01v8", "varactor"), ("pfet_01v8_lvt", "pair device")])
def test_core_without_varactors_or_pair_fails(kind, role):
    devices = {name: value for name, value in EXTRACTED.items()
               if not (name.startswith("xdut.xcore.") and name.endswith(f"__{kind}"))}
    with pytest.raises(BenchError, match=f"no {role}"):
        bench.Noise(2.4e9, 1.0, devices).check_core()


def test_bias_resistor_is_each_gates_own():
    for gate, own in (("vbpa", 3e-9), ("vbna", 4e-9), ("vbpb", 5e-9), ("vbnb", 6e-9)):
        noise = bench.contributions(bench.noise_block(LOG, gate))
        assert noise.part([bench.BIAS_RESISTOR[gate]]) == pytest.approx(own)
    assert bench.contributions(bench.noise_block(LOG, "vbpa")).total == pytest.approx(5.001e-9, rel=1e-4)


def test_missing_block_fails():
    with pytest.raises(BenchError, match="no noise results for vbpx"):
        bench.noise_block(LOG, "vbpx")


def test_garbled_value_fails():
    garbled = LOG.replace("onoise_r.xdut.xindp.rs = 2.0000000000e-09", "onoise_r.xdut.xindp.rs = 2.00000#0e-09")
    with pytest.raises(BenchError, match="not a number"):
        bench.noise_block(garbled, "tank")


def test_nan_fails():
    garbled = LOG.replace("onoise_r.xdut.xindp.rs = 2.0000000000e-09", "onoise_r.xdut.xindp.rs = nan")
    with pytest.raises(BenchError, match="nan"):
        bench.contributions(bench.noise_block(garbled, "tank"))


def test_missing_total_fails():
    block = bench.noise_block(LOG, "tank")
    del block["onoise_spectrum"]
    with pytest.raises(BenchError, match="no onoise_spectrum"):
        bench.contributions(block)


def test_devices_must_add_up_to_the_total():
    block = bench.noise_block(LOG, "tank")
    block["onoise_r.xdut.xindn.rs"] = 3e-9
    with pytest.raises(BenchError, match="add up"):
        bench.contributions(block)


def test_no_summary_fails():
    block = {"frequency": 1e6, "onoise_spectrum": 1e-9, "inoise_spectrum": 1e-9}
    with pytest.raises(BenchError, match="pts_per_summary"):
        bench.contributions(block)


def test_pattern_that_matches_nothing_fails():
    with pytest.raises(BenchError, match="no noise source"):
        bench.contributions(bench.noise_block(LOG, "tank")).part(["xdut.xtank.xrbpa.*"])


def test_tagged_values():
    assert bench.tagged("@@ zgate 4e4\n@@ begin tank\nx = 1\n@@ end tank\n@@ done 1\n") == {"zgate": 4e4, "done": 1}
    with pytest.raises(BenchError, match="not a number"):
        bench.tagged("@@ zgate 4e4x\n")


# ARITHMETIC
def test_opened_tank_of_a_parallel_rlc():
    table = read_table(CASES / "small_vt07_opened.txt")
    resonance, q = bench.opened_tank(table.scale, table.column(0) + 1j * table.column(1))
    assert resonance == pytest.approx(2.4e9, rel=1e-5)
    assert q == pytest.approx(8.0, rel=2e-3)


def test_cancelling_conductance_sign():
    assert bench.cancelling_conductance(2.7e-3 + 1e-3j, -2.1e-3 + 1e-3j) == pytest.approx(4.8e-3)
    with pytest.raises(BenchError, match="no negative conductance"):
        bench.cancelling_conductance(-2.1e-3 + 0j, 2.7e-3 + 0j)


def test_signal_power():
    # 0.6 V peak across 400 ohm: 0.36 / 800
    assert bench.signal_power(0.6, 1 / 400) == pytest.approx(4.5e-4)


def test_correlated_sources_add_as_amplitudes():
    assert bench.correlated_deviation([-1e8, -2e8], [1e-10, 1e-10]) == pytest.approx(0.03)


def test_thermal_density_of_the_extra_resistor():
    # 4 k 300.15 / 1 Mohm * (40 kohm)^2
    assert bench.rb_thermal_density(1e6, 4e4, 27.0) == pytest.approx(2.65217e-17, rel=1e-5)


def test_worst_of_three_in_both_orders():
    results = {"vt02": {"pn": -112.0}, "vt07": {"pn": -109.5}, "vt12": {"pn": -115.0}}
    assert bench.worst(results)[0] == "vt07"
    assert bench.worst(dict(reversed(list(results.items()))))[0] == "vt07"
    results["vt12"]["pn"] = -100.0
    assert bench.worst(results)[0] == "vt12"


def test_figures_of_one_vtune(tmp_path):
    log = case_folder(tmp_path)
    out, pn, check = bench.figures_of(setting(tmp_path), "vt07", BASE, 5e-3, log, TAIL_LOG, STEPS, SHIFTS)
    # F = 16 / 8, Ps = 0.36 / 800, QL = 8: 10 log10(2 F k 300.15 / Ps (1 + 150^2))
    assert out["noise_factor_vt07"] == pytest.approx(2.0)
    assert out["ps_vt07_uw"] == pytest.approx(450.0, rel=1e-4)
    assert out["leeson_vt07_dbc"] == pytest.approx(-120.815, abs=0.02)
    # K^2 n^2 / (2 fm^2), each gate with its own K and its own R_b
    assert out["rb_vbpa_vt07_dbc"] == pytest.approx(-133.468, abs=1e-3)
    assert out["rb_vbna_vt07_dbc"] == pytest.approx(-124.949, abs=1e-3)
    assert out["rb_vbpb_vt07_dbc"] == pytest.approx(-119.488, abs=1e-3)
    assert out["rb_vbnb_vt07_dbc"] == pytest.approx(-115.406, abs=1e-3)
    # deviations 0.03, 0.14 and 0.01 Hz/rtHz from the two filters and the reference's resistor
    assert out["vb_vt07_dbc"] == pytest.approx(-139.872, abs=1e-3)
    assert out["tail_vt07_dbc"] == pytest.approx(-109.031, abs=1e-3)
    assert out["vreg_vt07_dbc"] == pytest.approx(-123.010, abs=1e-3)
    assert pn == out["pn_vt07_dbc"] == pytest.approx(-107.397, abs=0.01)
    assert out["k_vbpb_vt07_mhz_per_v"] == pytest.approx(-300.0)
    assert out["k_tail_vt07_mhz_per_ma"] == pytest.approx(-50.0)
    assert out["tail_p_vt07_pa"] == pytest.approx(120.0)
    assert out["tail_n_vt07_pa"] == pytest.approx(120.0)
    assert check is None


def test_extra_resistor_check(tmp_path):
    log = case_folder(tmp_path)
    extra = "onoise_rextra = 1.6286e-09\nonoise_rextra_thermal = 1.6286e-09\n"
    log = log.replace("@@ begin vbpa\n", "@@ begin vbpa\n" + extra)
    log = log.replace("onoise_spectrum = 5.0010098980e-09", f"onoise_spectrum = {math.sqrt(5.001e-9**2 + 1.6286e-9**2):.10e}", 1)
    out, _, check = bench.figures_of(setting(tmp_path, 1e6), "vt07", BASE, 5e-3, log, TAIL_LOG, STEPS, SHIFTS)
    # sqrt(2.65217e-17) = 5.1499 nV predicted against 1.6286 nV measured: 10 dB apart
    assert check == pytest.approx(20 * math.log10(5.1499 / 1.6286), abs=0.01)
    # 100 MHz/V times 1.6286 nV: 20 log10(0.16286) - 10 log10(2e12)
    assert out["extra_rb_vt07_dbc"] == pytest.approx(-138.774, abs=1e-3)


def test_garbled_opened_tank_fails(tmp_path):
    log = case_folder(tmp_path)
    path = tmp_path / "small_vt07_opened.txt"
    path.write_text(path.read_text().replace("e+02 \n", "e+02 x\n", 1))
    with pytest.raises(DataError):
        bench.figures_of(setting(tmp_path), "vt07", BASE, 5e-3, log, TAIL_LOG, STEPS, SHIFTS)


def test_missing_opened_tank_fails(tmp_path):
    with pytest.raises(DataError, match="no such file"):
        bench.figures_of(setting(tmp_path), "vt07", BASE, 5e-3, LOG, TAIL_LOG, STEPS, SHIFTS)


# WAVEFORMS
def write_wave(path, frequency, amplitude, stop=30e-9, step=2e-12, gate=1.2):
    time = np.arange(0, stop, step)
    tp = amplitude * np.sin(2 * math.pi * frequency * time)
    rows = np.column_stack([time, tp, -tp, gate + 0.1 * tp])
    header = " time tp tn vbpa\n"
    path.write_text(header + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in rows) + "\n")
    return read_table(path, strict=False)


def test_window_of_a_sine(tmp_path):
    table = write_wave(tmp_path / "w.txt", 2.41e9, 0.33)
    result = bench.window(table, 16e-9, 26e-9, averaged=("vbpa",))
    assert result.frequency == pytest.approx(2.41e9, rel=1e-7)
    assert result.amplitude == pytest.approx(0.33, rel=1e-4)
    assert result.differential == pytest.approx(0.66, rel=1e-4)
    assert result.means["vbpa"] == pytest.approx(1.2, abs=1e-6)


def test_window_too_short_fails(tmp_path):
    table = write_wave(tmp_path / "w.txt", 2.41e9, 0.33, stop=20e-9)
    with pytest.raises(BenchError, match="not within"):
        bench.window(table, 16e-9, 26e-9)


def test_window_of_a_dead_tank_fails(tmp_path):
    table = write_wave(tmp_path / "w.txt", 2.41e9, 0.0)
    with pytest.raises(BenchError, match="crossings"):
        bench.window(table, 16e-9, 26e-9)


# DECKS AND RUNS
def test_gate_step_holds_the_rest_of_the_bias():
    point = {"vba": 1.2, "vbb": 1.4, "vbpa": 1.2, "vbna": 1.2, "vbpb": 1.4, "vbnb": 1.4}
    line = bench.gate_conditions(point, "vbna", 0.02)
    assert line.startswith(".ic ")
    assert "v(xdut.vbna)=1.22" in line and "v(xdut.vbpa)=1.2 " in line and "v(xdut.xtank.vba)=1.2 " in line


def test_tone_source_sits_at_the_gate_bias():
    lines = bench.tone_lines(1.2, 0.02)
    assert "Vtone tone_src 0 dc 1.2 sin(1.2 0.02 2e+07)" in lines
    assert "Rtone tone_src xdut.vbpa 1000" in lines
    assert "Chold vtune 0 1e-09" in lines


def test_tone_step_moves_the_source_with_the_gate():
    point = {"vba": 1.2, "vbb": 1.4, "vbpa": 1.2, "vbna": 1.2, "vbpb": 1.4, "vbnb": 1.4, "vreg": 1.4}
    setting_ = setting(Path("/tmp"))
    text = bench.transient_deck(setting_, {"vt07": point}, "vt07", "tonestep", 0.04, name="tonestep_vt07")
    assert "v(xdut.vbpa)=1.24 " in text and "dc 1.24 sin(1.24 0 " in text
    text = bench.transient_deck(setting_, {"vt07": point}, "vt07", "tone", name="tone_vt07")
    assert "dc 1.2 sin(1.2 0.02 " in text and f"tran 2e-12 {bench.tone_stop():.6g} " in text


def test_unfilled_token_fails():
    with pytest.raises(BenchError, match="@F0@"):
        bench.fill("noise v(tp, tn) iac lin 1 @F0@ @F0@ 1\n@m.xcore.xmp[gm]", {})


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()

    def install(text, code=0):
        script = folder / "ngspice"
        script.write_text(f"#!/bin/sh\ncat <<'END'\n{text}\nEND\nexit {code}\n")
        script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin")
    return install


def test_simulate_passes_a_clean_log(tmp_path, fake_ngspice):
    fake_ngspice("@@ vreg 1.4\n@@ done 1")
    log = bench.simulate(setting(tmp_path), "op_vt07", "* deck\n")
    assert bench.tagged(log)["vreg"] == 1.4


@pytest.mark.parametrize("text, code", [
    ("Error: unknown subckt: xcore\n@@ done 1", 0),
    ("doAnalyses: Too many iterations without convergence\n@@ done 1", 0),
    ("Note: Transient op started\n@@ done 1", 0),
    ("@@ vreg 1.4", 0),
    ("@@ done 1", 1),
])
def test_simulate_fails(tmp_path, fake_ngspice, text, code):
    fake_ngspice(text, code)
    with pytest.raises(BenchError, match="ngspice failed on op_vt07"):
        bench.simulate(setting(tmp_path), "op_vt07", "* deck\n")


def test_missing_environment_prints_no_figure(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert bench.main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_HEADER" in captured.err


def environment_of(tmp_path, **more):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("*\n")
    return {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
            "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_CORNER": "ff_hot", "SIGNOFF_TEMP": "100",
            **more}


def test_band_comes_from_the_corner(tmp_path):
    assert bench.setting_from(environment_of(tmp_path, SIGNOFF_BAND="0")).code == 0
    assert bench.setting_from(environment_of(tmp_path, SIGNOFF_BAND="2")).code == 2


def test_missing_band_fails(tmp_path):
    with pytest.raises(BenchError, match="SIGNOFF_BAND not set"):
        bench.setting_from(environment_of(tmp_path))


@pytest.mark.parametrize("band", ["1.0", "one", "", "-1", "4"])
def test_bad_band_fails(tmp_path, band):
    with pytest.raises(BenchError, match="not a band code"):
        bench.setting_from(environment_of(tmp_path, SIGNOFF_BAND=band))
