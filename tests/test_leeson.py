import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import special

from vco import leeson
from vco.wrdata import DataError, read_table

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def test_leeson_hand_worked():
    # F = 2, T = 300 K, Ps = 1 mW: 2 F k T / Ps = 1.65678e-17, or -167.807 dB
    # f0 = 2.4 GHz, QL = 10, fm = 1 MHz: f0 / (2 QL fm) = 120, and 1 + 120^2 = 14401, or +41.584 dB
    # PN = -167.807 + 41.584 = -126.223 dBc/Hz
    assert leeson.leeson_dbc(2, 1e-3, 10, 2.4e9, 1e6, temperature=26.85) == pytest.approx(-126.223, abs=2e-3)


def test_leeson_moves_the_right_way():
    base = leeson.leeson_dbc(2, 1e-3, 10, 2.4e9, 1e6)
    assert leeson.leeson_dbc(4, 1e-3, 10, 2.4e9, 1e6) == pytest.approx(base + 3.0103, abs=1e-3)
    assert leeson.leeson_dbc(2, 2e-3, 10, 2.4e9, 1e6) == pytest.approx(base - 3.0103, abs=1e-3)
    assert leeson.leeson_dbc(2, 1e-3, 20, 2.4e9, 1e6) == pytest.approx(base - 6.02, abs=0.01)


def test_fm_term_hand_worked():
    # K = 500 MHz/V and 10 nV/rtHz at fm = 1 MHz: K^2 S_n = 2.5e17 * 1e-16 = 25 Hz^2/Hz
    # 25 / (2 * 1e12) = 1.25e-11, or -109.031 dBc/Hz
    assert leeson.fm_term_dbc(500e6, (10e-9) ** 2, 1e6) == pytest.approx(-109.031, abs=1e-3)
    assert leeson.fm_term_dbc(-500e6, (10e-9) ** 2, 1e6) == pytest.approx(-109.031, abs=1e-3)
    assert leeson.fm_term_dbc(1e9, (10e-9) ** 2, 1e6) == pytest.approx(-109.031 + 6.0206, abs=1e-3)


def test_terms_add_in_power():
    # The budget's tt column: Leeson, R_b of both sides, VB filter, vreg and tail.
    assert leeson.power_sum_dbc([-116.5, -121, -127, -124, -124]) == pytest.approx(-113.95, abs=0.01)
    assert leeson.power_sum_dbc([-120, -120]) == pytest.approx(-116.99, abs=0.01)
    with pytest.raises(ValueError):
        leeson.power_sum_dbc([])


def test_fom_hand_worked():
    # -114 - 20 log10(2400) + 10 log10(5.1) = -114 - 67.604 + 7.076
    assert leeson.fom_dbc(-114, 2.4e9, 1e6, 5.1e-3) == pytest.approx(-174.529, abs=1e-3)


def test_noise_factor_is_a_power_ratio():
    assert leeson.noise_factor(2e-9, 1.41421356e-9) == pytest.approx(2.0, rel=1e-8)
    with pytest.raises(ValueError, match="below the tank"):
        leeson.noise_factor(1e-9, 2e-9)


def test_read_noise_example():
    spectrum = leeson.read_noise(CASES / "onoise_total.txt")
    assert spectrum.frequency[0] == 1e5 and len(spectrum.frequency) == 7
    assert spectrum.at(2.4e9) == pytest.approx(2e-9)
    assert spectrum.at(10**6.5) == pytest.approx(4e-8 * 10**-0.5, rel=1e-9)    # log-log, slope -1
    with pytest.raises(DataError, match="outside"):
        spectrum.at(20e9)


def test_read_noise_picks_a_vector_from_pairs():
    table = read_table(CASES / "noise_pairs.txt")
    assert len(table.columns) == 2
    assert leeson.read_noise(CASES / "noise_pairs.txt", 1).at(1e4) == pytest.approx(4.98639140e-09)
    assert leeson.read_noise(CASES / "noise_pairs.txt").at(1e4) == pytest.approx(3.32426093e-09)


@pytest.mark.parametrize("name, message", [
    ("onoise_missing.txt", "no such file"),
    ("onoise_empty.txt", "empty"),
    ("onoise_header_only.txt", "empty"),
    ("onoise_text.txt", "onoise_text.txt:3: non-numeric"),
    ("onoise_short_row.txt", "onoise_short_row.txt:3: 1 columns where 2"),
    ("onoise_decreasing.txt", "onoise_decreasing.txt:3: the scale does not increase"),
    ("onoise_nan.txt", "onoise_nan.txt:3: NaN or infinite"),
    ("onoise_inf.txt", "onoise_inf.txt:2: NaN or infinite"),
    ("onoise_negative.txt", "non-positive noise density"),
])
def test_bad_noise_file_fails(name, message):
    with pytest.raises(DataError, match=message):
        leeson.read_noise(CASES / name)


def run(*words):
    return subprocess.run([sys.executable, "-m", "vco", "leeson", *words], cwd=ROOT, capture_output=True, text=True)


def test_command_labels_every_figure():
    done = run("--total", CASES / "onoise_total.txt", "--tank", CASES / "onoise_tank.txt", "--f0", "2.4g",
               "--ql", "10", "--ps", "1m", "--temp", "26.85", "--pdiss", "5.1m",
               "--term", "tail", "500meg", CASES / "onoise_tank.txt")
    assert done.returncode == 0, done.stderr
    lines = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert all(value.endswith("(estimate from .noise)") for value in lines.values())
    assert float(lines["noise_factor"].split()[0]) == pytest.approx(2.0, rel=1e-4)
    assert float(lines["leeson_dbc"].split()[0]) == pytest.approx(-126.22, abs=0.01)
    # 1.41421356 nV/rtHz at 1 MHz through 500 MHz/V: 10 log10(2.5e17 * 2e-18 / 2e12) = -126.02
    assert float(lines["tail_dbc"].split()[0]) == pytest.approx(-126.02, abs=0.01)
    total = leeson.power_sum_dbc([-126.223, -126.021])
    assert float(lines["pn_1m_dbc"].split()[0]) == pytest.approx(total, abs=0.01)
    assert float(lines["fom_dbc"].split()[0]) == pytest.approx(leeson.fom_dbc(total, 2.4e9, 1e6, 5.1e-3), abs=0.01)


@pytest.mark.parametrize("total", ["onoise_text.txt", "onoise_missing.txt"])
def test_command_fails_on_a_bad_noise_file(total):
    done = run("--total", CASES / total, "--tank", CASES / "onoise_tank.txt", "--f0", "2.4g", "--ql", "10",
               "--ps", "1m")
    assert done.returncode != 0
    assert total in done.stderr
    assert done.stdout == ""


def test_offset_tag():
    assert leeson.offset_tag(1e6) == "1m"
    assert leeson.offset_tag(100e3) == "100k"
    assert leeson.offset_tag(2.5e6) == "2p5m"


# FM SIDEBANDS
def fm_wave(beta, am_index=0.0, carrier=2.4137e9, modulation=20e6, stop=300e-9, step=2e-12, phase=0.7):
    time = np.arange(0, stop, step)
    tone = 2 * math.pi * modulation * time + phase
    envelope = 0.6 * (1 + am_index * np.cos(tone + 0.4))
    return time, envelope * np.sin(2 * math.pi * carrier * time + beta * np.sin(tone))


def bessel_sideband_dbc(beta):
    return 20 * math.log10(special.jv(1, beta) / special.jv(0, beta))


def test_fm_sideband_of_a_known_index():
    time, value = fm_wave(0.1)
    lines = leeson.fm_lines(time, value, 20e6, 40e-9)
    # J1/J0 at 0.1 is 20 log10(0.05019), within 0.03 dB of beta/2
    assert lines.fm_dbc == pytest.approx(bessel_sideband_dbc(0.1), abs=0.2)
    assert lines.fm_dbc == pytest.approx(-26.02, abs=0.2)
    assert lines.carrier_hz == pytest.approx(2.4137e9, abs=4e6)
    assert lines.am_index < 1e-3


def test_twice_the_index_is_6_db_up():
    small = leeson.fm_lines(*fm_wave(0.05), 20e6, 40e-9).fm_dbc
    large = leeson.fm_lines(*fm_wave(0.1), 20e6, 40e-9).fm_dbc
    assert large - small == pytest.approx(6.02, abs=0.1)


def test_am_is_left_out_of_the_fm_sideband():
    lines = leeson.fm_lines(*fm_wave(0.05, am_index=0.05), 20e6, 40e-9)
    assert lines.fm_dbc == pytest.approx(bessel_sideband_dbc(0.05), abs=0.2)
    assert lines.am_index == pytest.approx(0.05, rel=0.05)


def test_tone_amplitude_beside_a_carrier():
    time = np.arange(0, 300e-9, 2e-12)
    value = 1.2 + 0.015 * np.sin(2 * math.pi * 20e6 * time + 0.3) + 0.2 * np.sin(2 * math.pi * 2.41e9 * time)
    assert leeson.tone_amplitude(time, value, 20e6, 40e-9) == pytest.approx(0.015, rel=1e-3)
    assert leeson.tone_amplitude(time, 2 * value, 20e6, 40e-9) == pytest.approx(0.03, rel=1e-3)


@pytest.mark.parametrize("start, periods, message", [
    (100e-9, 5, "not within"),
    (40e-9, 4, "5 needed"),
])
def test_short_window_fails(start, periods, message):
    time, value = fm_wave(0.1)
    with pytest.raises(ValueError, match=message):
        leeson.fm_lines(time, value, 20e6, start, periods)


def test_garbled_waveform_fails():
    time, value = fm_wave(0.1)
    with pytest.raises(ValueError, match="increase"):
        leeson.tone_amplitude(time[::-1], value, 20e6, 40e-9)
    value[5000] = math.nan
    with pytest.raises(ValueError, match="NaN"):
        leeson.fm_lines(time, value, 20e6, 40e-9)
    with pytest.raises(ValueError, match="no carrier"):
        leeson.fm_lines(time, np.zeros_like(time), 20e6, 40e-9)
