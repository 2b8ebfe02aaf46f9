import importlib.util
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases" / "merge"
SCRIPT = Path(__file__).parent.parent / "layout" / "merge_fingers.py"
spec = importlib.util.spec_from_file_location("merge_fingers", SCRIPT)
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("XM"):
            values = dict(word.split("=") for word in words[6:])
            found[tuple(words[1:6])] = {name: float(value) for name, value in values.items()}
    return found


def test_parallel_fingers_become_one_device():
    merged = devices(merge_fingers.merge((CASES / "fingers.spice").read_text()))
    pair = merged[("b", "a", "c", "c", "sky130_fd_pr__pfet_01v8_lvt")]
    assert pair["w"] == 20 and pair["nf"] == 2 and pair["l"] == 0.35


def test_exchanged_drain_and_source_keep_their_areas():
    merged = devices(merge_fingers.merge((CASES / "fingers.spice").read_text()))
    pair = merged[("b", "a", "c", "c", "sky130_fd_pr__pfet_01v8_lvt")]
    assert (pair["ad"], pair["as"]) == (3.0, 4.5)
    assert (pair["pd"], pair["ps"]) == (20.6, 26.0)


def test_other_nets_stay_apart():
    merged = devices(merge_fingers.merge((CASES / "fingers.spice").read_text()))
    assert merged[("d", "a", "c", "c", "sky130_fd_pr__pfet_01v8_lvt")]["nf"] == 1
    varactor = merged[("b", "d", "b", "vss", "sky130_fd_pr__nfet_01v8")]
    assert varactor["as"] == pytest.approx(312) and varactor["ps"] == pytest.approx(2142.4)
    assert len(merged) == 3


def test_capacitors_and_wiring_pass_unchanged():
    text = merge_fingers.merge((CASES / "fingers.spice").read_text())
    assert "X5 a b sky130_fd_pr__cap_mim_m3_1 l=40 w=40" in text
    assert "Cw0 a vss 1.5e-14" in text
    assert text.splitlines()[-1] == ".ends cell"


@pytest.mark.parametrize("name, says", [("garbled.spice", "not a number"), ("three_nets.spice", "four nets"),
                                         ("no_mos.spice", "no MOS")])
def test_bad_netlists_fail(name, says):
    with pytest.raises(merge_fingers.MergeError, match=says):
        merge_fingers.merge((CASES / name).read_text())


def test_missing_file_fails(tmp_path, capsys):
    assert merge_fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert "none.spice" in capsys.readouterr().err
