import math

import numpy as np
import pytest

from vco import measure
from vco.measure import MeasureError
from vco.wrdata import DataError

F0 = 2.4e9
FM = 50e6


def uneven_time(stop, step=2e-12, seed=1):
    """Time points with steps spread from half to one and a half times the nominal step."""
    steps = step * np.random.default_rng(seed).uniform(0.5, 1.5, int(stop / step * 1.05))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop - step / 4], stop)


def dbc(ratio):
    return 20 * math.log10(ratio)


# CROSSINGS
def test_crossings_at_a_level():
    time = uneven_time(5e-9)
    value = np.sin(2 * math.pi * 1e9 * time)
    rising = measure.crossings(time, value, 0.5, "rising")
    falling = measure.crossings(time, value, 0.5, "falling")
    # sin = 0.5 at 1/12 of a period going up and at 5/12 going down
    assert rising == pytest.approx(np.arange(5) * 1e-9 + 1e-9 / 12, abs=0.02e-12)
    assert falling == pytest.approx(np.arange(5) * 1e-9 + 5e-9 / 12, abs=0.02e-12)


def test_crossings_in_a_window():
    time = uneven_time(5e-9)
    value = np.sin(2 * math.pi * 1e9 * time)
    assert len(measure.crossings(time, value, 0.0, "rising", start=1.5e-9, stop=4.5e-9)) == 3
    with pytest.raises(MeasureError, match="edge"):
        measure.crossings(time, value, 0.0, "up")


def test_frequency_over_whole_periods():
    time = uneven_time(30e-9)
    value = 0.3 * np.sin(2 * math.pi * F0 * time + 1.0)
    assert measure.frequency(time, value, 20, start=10e-9) == pytest.approx(F0, rel=1e-6)
    with pytest.raises(MeasureError, match="rising crossings"):
        measure.frequency(time, value, 100, start=10e-9)


# DUTY CYCLE
def pulse_train(time, period, high, edge):
    """Trapezoid clock from 0 to 1: rises over edge from each k period, falls over edge after high."""
    corners, levels = [], []
    for start in np.arange(0, time[-1] + period, period):
        corners += [start, start + edge, start + high, start + high + edge]
        levels += [0, 1, 1, 0]
    return np.interp(time, corners, levels)


def test_duty_cycle_at_mid_swing():
    time = uneven_time(20e-9)
    value = pulse_train(time, 400e-12, 120e-12, 20e-12)
    assert measure.duty_cycle(time, value, start=2e-9, stop=18e-9) == pytest.approx(0.30, abs=1e-6)
    assert measure.duty_cycle(time, 1 - value, start=2e-9, stop=18e-9) == pytest.approx(0.70, abs=1e-6)


def test_duty_cycle_at_a_level():
    time = uneven_time(20e-9)
    value = pulse_train(time, 400e-12, 120e-12, 20e-12)
    # At 0.25 the rise is crossed 5 ps in and the fall 15 ps in, so the high time grows by 10 ps.
    assert measure.duty_cycle(time, value, 2e-9, 18e-9, level=0.25) == pytest.approx(0.325, abs=1e-6)
    assert measure.duty_cycle(time, value, 2e-9, 18e-9, level=0.75) == pytest.approx(0.275, abs=1e-6)


# SWING
def test_swing_share():
    time = uneven_time(10e-9)
    value = 0.9 + 0.7 * np.sin(2 * math.pi * F0 * time)
    assert measure.swing_share(time, value, 1.8) == pytest.approx(1.4 / 1.8, rel=1e-4)
    assert measure.swing_share(time, value, 1.8, 2e-9, 8e-9, method="peaks") == pytest.approx(1.4 / 1.8, rel=1e-5)


def test_swing_share_peaks_average_the_cycles():
    time = uneven_time(20e-9)
    amplitude = 0.5 + 0.1 * (time > 10e-9)
    value = amplitude * np.sin(2 * math.pi * F0 * time)
    whole = 2 * 0.6 / 1.8
    assert measure.swing_share(time, value, 1.8, 5e-9, 15e-9) == pytest.approx(whole, rel=1e-4)
    assert measure.swing_share(time, value, 1.8, 5e-9, 15e-9, method="peaks") == pytest.approx(1.1 / 1.8, rel=0.01)
    with pytest.raises(MeasureError):
        measure.swing_share(time, value, 0)


# MODULATION SIDEBANDS
def test_pm_sideband_from_crossings():
    time = uneven_time(260e-9)
    for beta in (0.01, 0.002):
        value = np.sin(2 * math.pi * F0 * time + beta * np.sin(2 * math.pi * FM * time + 0.3))
        found = measure.pm_sideband_dbc(time, value, FM, start=100e-9, stop=260e-9)
        assert found == pytest.approx(dbc(beta / 2), abs=0.1)


def test_pm_sideband_ignores_amplitude_modulation():
    time = uneven_time(260e-9)
    value = (1 + 0.05 * np.cos(2 * math.pi * FM * time)) * np.sin(2 * math.pi * F0 * time)
    assert measure.pm_sideband_dbc(time, value, FM, start=100e-9, stop=260e-9, level=0.0) < -90


def test_am_sideband_from_peaks():
    time = uneven_time(260e-9)
    for depth in (0.02, 0.002):
        value = 0.3 * (1 + depth * np.cos(2 * math.pi * FM * time)) * np.sin(2 * math.pi * F0 * time)
        found = measure.am_sideband_dbc(time, value, FM, start=100e-9, stop=260e-9)
        assert found == pytest.approx(dbc(depth / 2), abs=0.1)


def test_am_sideband_ignores_phase_modulation():
    time = uneven_time(260e-9)
    value = 0.3 * np.sin(2 * math.pi * F0 * time + 0.05 * np.sin(2 * math.pi * FM * time))
    assert measure.am_sideband_dbc(time, value, FM, start=100e-9, stop=260e-9) < -70


# SPECTRUM
def two_sidebands(time, upper, lower, carrier=F0):
    return (np.cos(2 * math.pi * carrier * time) + upper * np.cos(2 * math.pi * (carrier + FM) * time)
            + lower * np.cos(2 * math.pi * (carrier - FM) * time))


@pytest.mark.parametrize("upper, lower, side", [(0.01, 0.003, "upper"), (0.003, 0.01, "lower")])
def test_larger_sideband_in_both_orders(upper, lower, side):
    time = uneven_time(260e-9)
    found = measure.sidebands(time, two_sidebands(time, upper, lower), FM, 100e-9, 260e-9)
    assert found.side == side
    assert found.larger_dbc == pytest.approx(-40.0, abs=0.05)
    assert found.upper_dbc == pytest.approx(dbc(upper), abs=0.05)
    assert found.lower_dbc == pytest.approx(dbc(lower), abs=0.05)
    assert found.carrier_hz == pytest.approx(F0, abs=FM / 8)


def test_window_leakage_is_below_70_dbc():
    # A carrier halfway between two bins and nothing at the sidebands.
    time = uneven_time(260e-9)
    carrier = F0 + FM / 16
    found = measure.sidebands(time, two_sidebands(time, 0, 0, carrier), FM, 100e-9, 260e-9)
    assert found.larger_dbc < -70


def test_sidebands_of_a_phase_modulated_clock():
    time = uneven_time(260e-9)
    phase = 2 * math.pi * F0 * time + 0.01 * np.sin(2 * math.pi * FM * time)
    clock = 0.9 + 0.9 * np.tanh(4 * np.sin(phase)) / math.tanh(4)
    found = measure.sidebands(time, clock, FM, 100e-9, 260e-9)
    assert found.upper_dbc == pytest.approx(dbc(0.005), abs=0.1)
    assert found.lower_dbc == pytest.approx(dbc(0.005), abs=0.1)


def test_sidebands_need_enough_modulation_periods():
    time = uneven_time(260e-9)
    with pytest.raises(MeasureError, match="modulation periods"):
        measure.sidebands(time, two_sidebands(time, 0.01, 0), FM, 100e-9, 160e-9)
    with pytest.raises(MeasureError, match="not within"):
        measure.sidebands(time, two_sidebands(time, 0.01, 0), FM, 100e-9, 300e-9)


def test_sidebands_refuse_a_coarse_waveform():
    time = np.linspace(0, 260e-9, 3000)
    with pytest.raises(MeasureError, match="alias"):
        measure.sidebands(time, two_sidebands(time, 0.01, 0), FM, 100e-9, 260e-9)


# WORST OF RUNS
@pytest.mark.parametrize("values, index", [([-110.0, -108.5, -112.0], 1), ([-108.5, -112.0, -110.0], 0),
                                           ([-112.0, -110.0, -108.5], 2)])
def test_worst_of_in_every_order(values, index):
    assert measure.worst_of(values, larger_is_worse=True) == (-108.5, index)
    assert measure.worst_of(values, larger_is_worse=False)[0] == -112.0


def test_worst_of_refuses_missing_runs():
    with pytest.raises(MeasureError):
        measure.worst_of([], larger_is_worse=True)
    with pytest.raises(MeasureError):
        measure.worst_of([-110.0, float("nan")], larger_is_worse=True)


# WAVEFORM FILES
def test_read_waveform_both_layouts(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    paired = tmp_path / "paired.txt"
    np.savetxt(paired, np.column_stack([time, time * 2, time, time * 3]), fmt="%.8e",
               header="time v(a) time v(b)", comments="")
    single = tmp_path / "single.txt"
    np.savetxt(single, np.column_stack([time, time * 2, time * 3]), fmt="%.8e")
    for path in (paired, single):
        scale, value = measure.read_waveform(path, 1)
        assert scale == pytest.approx(time) and value == pytest.approx(time * 3)
    assert measure.read_waveform(paired, "v(a)")[1] == pytest.approx(time * 2)


def test_read_waveform_merges_repeated_time_points(tmp_path):
    path = tmp_path / "repeat.txt"
    path.write_text("0 0\n1e-12 1\n1e-12 2\n2e-12 3\n")
    time, value = measure.read_waveform(path)
    assert list(time) == [0, 1e-12, 2e-12] and list(value) == [0, 2, 3]


@pytest.mark.parametrize("text, message", [("0 0\n2e-12 1\n1e-12 2\n", "does not increase"),
                                           ("0 0\n1e-12 x\n", "non-numeric"),
                                           ("0 0\n1e-12\n", "columns"),
                                           ("", "empty")])
def test_garbled_waveform_fails(tmp_path, text, message):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(DataError, match=message):
        measure.read_waveform(path)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(DataError, match="no such file"):
        measure.read_waveform(tmp_path / "clk.txt")


def test_garbled_arrays_fail():
    time = uneven_time(5e-9)
    value = np.sin(2 * math.pi * 1e9 * time)
    value[100] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        measure.frequency(time, value, 2)
    with pytest.raises(MeasureError, match="equal"):
        measure.duty_cycle(time[:-1], value)


def test_carrier_spectrum_reads_the_sidebands_at_their_offsets():
    time = np.linspace(0, 400e-9, 800001)
    beta = 0.02
    value = np.sin(2 * np.pi * 2.4e9 * time + beta * np.cos(2 * np.pi * 50e6 * time))
    found, offsets, levels = measure.carrier_spectrum(time, value, 50e6, 100e-9, 400e-9, 200e6)
    assert found.carrier_hz == pytest.approx(2.4e9)
    assert offsets.min() == pytest.approx(-200e6) and offsets.max() == pytest.approx(200e6)
    assert levels[np.argmin(np.abs(offsets))] == pytest.approx(0.0)
    for side, level in ((50e6, found.upper_dbc), (-50e6, found.lower_dbc)):
        assert levels[np.argmin(np.abs(offsets - side))] == pytest.approx(level)
        assert level == pytest.approx(20 * np.log10(beta / 2), abs=0.1)
