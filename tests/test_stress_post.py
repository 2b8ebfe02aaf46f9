import math

import numpy as np
import pytest

from vco import stress_post
from vco.stress_post import StressError

F0 = 2.4e9
TANK = 0.3


def levels(time, switch_swing=0.35, varactor_gate=1.4):
    """Every vector at a plausible settled level, with the tank and the off drains swinging."""
    carrier = np.sin(2 * math.pi * F0 * time)
    values = {name: np.full_like(time, 0.5) for name in stress_post.vectors()}
    values["v(vdd)"] = np.full_like(time, 1.8)
    values["v(vtune)"] = np.full_like(time, 0.7)
    values["v(band0)"] = np.zeros_like(time)
    values["v(band1)"] = np.zeros_like(time)
    values["v(xdut.xopen.tp)"] = TANK * carrier
    values["v(xdut.xopen.tn)"] = -TANK * carrier
    for name in ("vbpa", "vbna"):
        values[f"v(xdut.xopen.{name})"] = np.full_like(time, 1.2)
    for name in ("vbpb", "vbnb"):
        values[f"v(xdut.xopen.{name})"] = varactor_gate + TANK * carrier
    for name in ("x0p", "x0n", "x1p", "x1n"):
        values[f"v(xdut.xopen.xtank.{name})"] = 1.4 + switch_swing * carrier
    values["v(xdut.xopen.xout.vdda)"] = np.full_like(time, 1.7)
    return values


def write_case(path, time, values, drop=None, start=None):
    names = [name for name in stress_post.vectors() if name != drop]
    with open(path, "w") as file:
        file.write(" time " + " ".join(names) + "\n")
        for row, at in enumerate(time):
            if start is not None and at < start:
                continue
            file.write(f" {at:.9e} " + " ".join(f"{values[name][row]:.9e}" for name in names) + "\n")


def timebase(start=149e-9, stop=160e-9):
    return np.linspace(start, stop, int((stop - start) / 2e-12) + 1)


def write_folder(folder, band, **shape):
    time = timebase()
    for path in stress_post.case_files(folder, band).values():
        write_case(path, time, levels(time, **shape))


# KNOWN ANSWERS
def test_off_switch_drain_peak(tmp_path):
    time = timebase()
    path = tmp_path / "case.txt"
    write_case(path, time, levels(time, switch_swing=0.35))
    worst = stress_post.worst_by_group({"case": stress_post.read_case(path)})
    assert worst["switch"].volts == pytest.approx(1.75, abs=2e-3)
    assert worst["switch"].across in ("drain to gate", "drain to source", "drain to body")


def test_pair_takes_the_tank_difference_not_its_sum(tmp_path):
    time = timebase()
    path = tmp_path / "case.txt"
    values = levels(time)
    values["v(xdut.xopen.sp)"] = np.full_like(time, 0.0)
    values["v(xdut.xopen.sn)"] = np.full_like(time, 0.0)
    write_case(path, time, values)
    worst = stress_post.worst_by_group({"case": stress_post.read_case(path)})
    # tp - tn peaks at twice the amplitude, drain to gate
    assert worst["pair"].volts == pytest.approx(2 * TANK, abs=2e-3)
    assert worst["pair"].across == "drain to gate"


def test_negative_excursion_counts(tmp_path):
    time = timebase()
    path = tmp_path / "case.txt"
    values = levels(time)
    for name in ("vbpa", "vbna", "vbpb", "vbnb"):
        values[f"v(xdut.xopen.{name})"] = np.full_like(time, -0.2)
    values["v(vtune)"] = np.full_like(time, 1.2)
    write_case(path, time, values)
    worst = stress_post.worst_by_group({"case": stress_post.read_case(path)})
    assert worst["varactor"].volts == pytest.approx(1.4, abs=1e-6)
    assert worst["varactor"].across in ("drain to gate", "gate to source")


def test_ground_is_zero_for_body(tmp_path):
    time = timebase()
    path = tmp_path / "case.txt"
    values = levels(time)
    values["v(vtune)"] = np.full_like(time, 1.0)
    for name in ("vbpb", "vbnb"):
        values[f"v(xdut.xopen.{name})"] = np.full_like(time, 1.5)
    write_case(path, time, values)
    worst = stress_post.worst_by_group({"case": stress_post.read_case(path)})
    assert worst["varactor"].volts == pytest.approx(1.5, abs=1e-6)
    assert worst["varactor"].across == "gate to body"


# WORST OF TWO CASES, BOTH ORDERS
@pytest.mark.parametrize("order", [("band", "code0"), ("code0", "band")])
def test_worst_case_in_either_order(tmp_path, order):
    time = timebase()
    swings = {"band": 0.2, "code0": 0.45}
    cases = {}
    for label in order:
        path = tmp_path / f"{label}.txt"
        write_case(path, time, levels(time, switch_swing=swings[label]))
        cases[label] = stress_post.read_case(path)
    worst = stress_post.worst_by_group(cases)
    assert worst["switch"].volts == pytest.approx(1.85, abs=2e-3)
    assert worst["switch"].case == "code0"


def test_main_prints_every_group_and_the_largest(tmp_path, monkeypatch, capsys):
    write_folder(tmp_path, band=1, switch_swing=0.35, varactor_gate=1.5)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_BAND", "1")
    assert stress_post.main() == 0
    printed = dict(line.split(" = ", 1) for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {f"{group}_v" for group in stress_post.DEVICES} | {"vmax_v"}
    figure = {name: float(text.split()[0]) for name, text in printed.items()}
    assert figure["varactor_v"] == pytest.approx(1.8, abs=2e-3)
    assert figure["vmax_v"] == max(value for name, value in figure.items() if name != "vmax_v")


# MISSING OR GARBLED INPUT
def test_missing_vector_fails(tmp_path):
    time = timebase()
    path = tmp_path / "case.txt"
    write_case(path, time, levels(time), drop="v(xdut.xopen.xtank.x1p)")
    with pytest.raises(stress_post.DataError, match="x1p"):
        stress_post.read_case(path)


def test_missing_code0_file_fails(tmp_path, monkeypatch):
    write_folder(tmp_path, band=1)
    (tmp_path / "stress_code0_vt1.2.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_BAND", "1")
    assert stress_post.main() == 1


def test_garbled_file_fails(tmp_path, monkeypatch):
    write_folder(tmp_path, band=0)
    path = tmp_path / "stress_code0_vt0.2.txt"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 3)
    path.write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_BAND", "0")
    assert stress_post.main() == 1


def test_band_not_a_code_fails(tmp_path, monkeypatch):
    write_folder(tmp_path, band=0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_BAND", "0.5")
    assert stress_post.main() == 1


def test_short_window_fails(tmp_path):
    time = timebase()
    path = tmp_path / "case.txt"
    write_case(path, time, levels(time), start=155e-9)
    with pytest.raises(StressError, match="window"):
        stress_post.read_case(path)


def test_dead_tank_fails(tmp_path):
    time = timebase()
    path = tmp_path / "case.txt"
    values = levels(time)
    values["v(xdut.xopen.tp)"] = np.full_like(time, 0.01)
    values["v(xdut.xopen.tn)"] = np.zeros_like(time)
    write_case(path, time, values)
    with pytest.raises(StressError, match="crosses zero"):
        stress_post.read_case(path)


def test_core_inner_net_refused():
    with pytest.raises(StressError, match="ports only"):
        stress_post.vector("vco_core", "xmp_drain")
