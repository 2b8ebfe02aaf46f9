import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from vco import ripple_post

ROOT = Path(__file__).resolve().parents[1]
F0 = 2.4e9
FM = 50e6


def write_wrdata(path, time, value, name):
    # As ngspice writes by default: nine significant digits, scale before each vector.
    np.savetxt(path, np.column_stack([time, value]), fmt=" %.8e ", header=f" time            {name}", comments="")


def make_runs(folder, beta, depth, stop=312e-9):
    steps = 2e-12 * np.random.default_rng(7).uniform(0.5, 1.5, int(stop / 2e-12 * 1.05))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = np.append(time[time < stop - 0.5e-12], stop)
    phase = 2 * math.pi * F0 * time + beta * np.sin(2 * math.pi * FM * time + 1.0)
    clock = 0.9 + 0.9 * np.tanh(4 * np.sin(phase)) / math.tanh(4)
    tank = 0.6 * (1 + depth * np.cos(2 * math.pi * FM * time + 0.4)) * np.sin(2 * math.pi * F0 * time)
    write_wrdata(folder / "clk.txt", time, clock, "v(clk)")
    write_wrdata(folder / "tank.txt", time, tank, "v(tp)-v(tn)")


@pytest.fixture(scope="module")
def good_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("good")
    make_runs(folder, beta=0.02, depth=0.01)
    return folder


def copy_runs(source, folder):
    for name in ("clk.txt", "tank.txt"):
        shutil.copy(source / name, folder / name)


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "vco.ripple_post"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def run_here(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = ripple_post.main()
    printed = capsys.readouterr()
    return subprocess.CompletedProcess([], code, printed.out, printed.err)


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1].split()[0]) for line in text.splitlines()}


def test_known_sidebands(good_runs):
    done = run(good_runs)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["spur_dbc"] == pytest.approx(20 * math.log10(0.01), abs=0.1)
    assert found["pm_dbc"] == pytest.approx(20 * math.log10(0.01), abs=0.1)
    assert found["am_dbc"] == pytest.approx(20 * math.log10(0.005), abs=0.1)


def test_missing_tank_file_fails(good_runs, tmp_path, monkeypatch, capsys):
    copy_runs(good_runs, tmp_path)
    (tmp_path / "tank.txt").unlink()
    done = run_here(tmp_path, monkeypatch, capsys)
    assert done.returncode != 0
    assert "tank.txt: no such file" in done.stderr and done.stdout == ""


def test_garbled_clock_file_fails(good_runs, tmp_path, monkeypatch, capsys):
    copy_runs(good_runs, tmp_path)
    lines = (tmp_path / "clk.txt").read_text().splitlines()
    lines[5000] = lines[5000].split()[0]
    (tmp_path / "clk.txt").write_text("\n".join(lines))
    done = run_here(tmp_path, monkeypatch, capsys)
    assert done.returncode != 0
    assert "clk.txt:5001: 1 columns" in done.stderr and done.stdout == ""


def test_short_run_fails(tmp_path, monkeypatch, capsys):
    make_runs(tmp_path, beta=0.02, depth=0.01, stop=300e-9)
    done = run_here(tmp_path, monkeypatch, capsys)
    assert done.returncode != 0 and "not within" in done.stderr


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert ripple_post.main() != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err
