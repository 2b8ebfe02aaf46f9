import math
from dataclasses import dataclass

import numpy as np
from scipy.signal.windows import blackmanharris

from vco.wrdata import read_table

# Blackman-Harris sidelobes stay below -92 dB from 4.5 bins out, so five modulation periods in the
# window keep the carrier's leakage at the sidebands far below -70 dBc.
MIN_PERIODS = 5


class MeasureError(ValueError):
    pass


def read_waveform(path, vector=0):
    """(time, value) of one vector of a transient written by wrdata."""
    table = read_table(path, strict=False)
    return table.scale, table.column(vector)


def window_of(time, value, start=None, stop=None):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 3:
        raise MeasureError("time and value must be equal 1-D arrays of at least 3 points")
    if not (np.isfinite(time).all() and np.isfinite(value).all()):
        raise MeasureError("the waveform holds NaN or infinite values")
    if (np.diff(time) <= 0).any():
        raise MeasureError("time must increase")
    slack = 1e-9 * (time[-1] - time[0])
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    if start < time[0] - slack or stop > time[-1] + slack or stop <= start:
        raise MeasureError(f"window {start:.6g} to {stop:.6g} s is not within the waveform's "
                           f"{time[0]:.6g} to {time[-1]:.6g} s")
    keep = (time >= start - slack) & (time <= stop + slack)
    if keep.sum() < 3:
        raise MeasureError(f"fewer than 3 points between {start:.6g} and {stop:.6g} s")
    return time[keep], value[keep]


def mid_level(value):
    return (np.max(value) + np.min(value)) / 2


def crossings(time, value, level, edge="rising", start=None, stop=None):
    """Times where value passes level, by linear interpolation between samples."""
    time, value = window_of(time, value, start, stop)
    offset = value - level
    if edge == "rising":
        index = np.flatnonzero((offset[:-1] < 0) & (offset[1:] >= 0))
    elif edge == "falling":
        index = np.flatnonzero((offset[:-1] > 0) & (offset[1:] <= 0))
    else:
        raise MeasureError(f"edge must be 'rising' or 'falling', not {edge!r}")
    before, after = offset[index], offset[index + 1]
    return time[index] + (time[index + 1] - time[index]) * before / (before - after)


def fine_crossings(time, value, level, start=None, stop=None):
    """Rising crossings of level, each from the cubic through the two samples either side of it.

    A crossing next to either end of the window, with fewer neighbours, keeps its linear estimate.
    """
    time, value = window_of(time, value, start, stop)
    offset = value - level
    index = np.flatnonzero((offset[:-1] < 0) & (offset[1:] >= 0))
    before, after = offset[index], offset[index + 1]
    found = time[index] + (time[index + 1] - time[index]) * before / (before - after)
    inner = (index >= 1) & (index + 2 < len(time))
    if not inner.any():
        return found
    nodes = np.stack([time[index[inner] + k] for k in (-1, 0, 1, 2)], axis=1)
    values = np.stack([offset[index[inner] + k] for k in (-1, 0, 1, 2)], axis=1)
    low, high = nodes[:, 1], nodes[:, 2]
    guess = found[inner]
    # Newton's method on the Lagrange cubic, from the linear estimate and held to its interval
    for _ in range(6):
        cubic, slope = _lagrange(nodes, values, guess)
        with np.errstate(divide="ignore", invalid="ignore"):
            step = np.where(slope > 0, cubic / slope, 0.0)
        guess = np.clip(guess - step, low, high)
    found[inner] = guess
    return found


def _lagrange(nodes, values, x):
    """Value and slope at x of the polynomial through each row's nodes and values."""
    total = np.zeros_like(x)
    slope = np.zeros_like(x)
    count = nodes.shape[1]
    for j in range(count):
        others = [m for m in range(count) if m != j]
        scale = values[:, j] / np.prod([nodes[:, j] - nodes[:, m] for m in others], axis=0)
        total += scale * np.prod([x - nodes[:, m] for m in others], axis=0)
        slope += scale * sum(np.prod([x - nodes[:, q] for q in others if q != m], axis=0) for m in others)
    return total, slope


def _level(time, value, start, stop, level):
    if level is not None:
        return level
    return mid_level(window_of(time, value, start, stop)[1])


def frequency(time, value, periods, start=None, stop=None, level=None):
    """Frequency over the first whole periods between rising crossings after start."""
    if periods < 1:
        raise MeasureError("at least one period is needed")
    level = _level(time, value, start, stop, level)
    rising = crossings(time, value, level, "rising", start, stop)
    if len(rising) < periods + 1:
        raise MeasureError(f"{len(rising)} rising crossings of {level:.4g}, {periods + 1} needed")
    return periods / (rising[periods] - rising[0])


def duty_cycle(time, value, start=None, stop=None, level=None):
    """Mean high time over period, over the whole cycles between rising crossings in the window."""
    level = _level(time, value, start, stop, level)
    rising = crossings(time, value, level, "rising", start, stop)
    falling = crossings(time, value, level, "falling", start, stop)
    if len(rising) < 2:
        raise MeasureError("no whole cycle in the window")
    place = np.searchsorted(falling, rising)
    if (np.diff(place) != 1).any() or place[-2] >= len(falling):
        raise MeasureError("rising and falling crossings do not alternate")
    high = falling[place[:-1]] - rising[:-1]
    return float(np.mean(high / np.diff(rising)))


def rise_time(time, value, low, high, start=None, stop=None):
    """Mean time from low to high over the rising edges in the window, each edge's high crossing
    paired with the last low crossing before it."""
    if not high > low:
        raise MeasureError(f"the high level {high:.4g} is not above the low level {low:.4g}")
    lows = crossings(time, value, low, "rising", start, stop)
    highs = crossings(time, value, high, "rising", start, stop)
    times = []
    for top in highs:
        before = lows[lows < top]
        if len(before):
            times.append(top - before[-1])
    if not times:
        raise MeasureError("no whole rising edge in the window")
    return float(np.mean(times))


def _vertex(time, value, index):
    """Extreme of the parabola through a sample and its two neighbours."""
    if index == 0 or index == len(time) - 1:
        return value[index]
    before, after = time[index - 1] - time[index], time[index + 1] - time[index]
    rise_before, rise_after = value[index - 1] - value[index], value[index + 1] - value[index]
    det = before * after * (before - after)
    a = (rise_before * after - rise_after * before) / det
    b = (rise_after * before**2 - rise_before * after**2) / det
    if a == 0:
        return value[index]
    return value[index] - b**2 / (4 * a)


def cycle_peaks(time, value, start=None, stop=None, level=None):
    """(cycle centre times, highs, lows) of each whole cycle between rising crossings."""
    level = _level(time, value, start, stop, level)
    time, value = window_of(time, value, start, stop)
    rising = crossings(time, value, level, "rising")
    if len(rising) < 2:
        raise MeasureError("no whole cycle in the window")
    bounds = np.searchsorted(time, rising)
    centres, highs, lows = [], [], []
    for first, last, begin, end in zip(bounds[:-1], bounds[1:], rising[:-1], rising[1:]):
        if last - first < 3:
            raise MeasureError(f"fewer than 3 samples in the cycle at {begin:.6g} s")
        segment = value[first:last]
        highs.append(_vertex(time, value, first + int(np.argmax(segment))))
        lows.append(_vertex(time, value, first + int(np.argmin(segment))))
        centres.append((begin + end) / 2)
    return np.array(centres), np.array(highs), np.array(lows)


def swing_share(time, value, supply, start=None, stop=None, method="extremes"):
    """Swing over a supply: max minus min in the window, or mean high peak minus mean low peak."""
    if supply <= 0:
        raise MeasureError("supply must be positive")
    if method == "extremes":
        window = window_of(time, value, start, stop)[1]
        swing = np.max(window) - np.min(window)
    elif method == "peaks":
        _, highs, lows = cycle_peaks(time, value, start, stop)
        swing = np.mean(highs) - np.mean(lows)
    else:
        raise MeasureError(f"method must be 'extremes' or 'peaks', not {method!r}")
    return float(swing / supply)


def _tone(times, values, modulation):
    """Amplitude of the component at the modulation frequency, fitted with an offset and a drift."""
    phase = 2 * math.pi * modulation * times
    centred = times - times.mean()
    design = np.column_stack([np.ones_like(times), centred, np.cos(phase), np.sin(phase)])
    fit = np.linalg.lstsq(design, values, rcond=None)[0]
    return fit[0], math.hypot(fit[2], fit[3])


def _dbc(ratio):
    return 20 * math.log10(ratio) if ratio > 0 else -math.inf


def pm_phasor(time, value, modulation, start=None, stop=None, level=None, edge="rising"):
    """Phase modulation at the modulation frequency, in radians, as a phasor against cos(2 pi fm t).

    It comes from the crossing times' deviations from an ideal clock.
    """
    level = _level(time, value, start, stop, level)
    times = crossings(time, value, level, edge, start, stop)
    if len(times) < 8:
        raise MeasureError(f"{len(times)} crossings, at least 8 needed")
    index = np.arange(len(times), dtype=float)
    period = np.polyfit(index, times, 1)[0]
    if (np.abs(np.diff(times) / period - 1) > 0.25).any():
        raise MeasureError("a crossing is missing or extra, so the clock cannot be followed")
    if (times[-1] - times[0]) * modulation < 1:
        raise MeasureError("the window holds less than one modulation period")

    # Time deviation and period in one fit, so that the ramp does not leak into the tone. A late
    # crossing is a phase lag, so the phasor takes the deviation's sign reversed.
    phase = 2 * math.pi * modulation * times
    design = np.column_stack([np.ones_like(index), index, np.cos(phase), np.sin(phase)])
    fit = np.linalg.lstsq(design, times, rcond=None)[0]
    return -2 * math.pi * complex(fit[2], -fit[3]) / fit[1]


def pm_sideband_dbc(time, value, modulation, start=None, stop=None, level=None, edge="rising"):
    """Phase-modulation sideband, 20 log10(beta/2), from crossing-time deviations from an ideal clock."""
    return _dbc(abs(pm_phasor(time, value, modulation, start, stop, level, edge)) / 2)


def am_sideband_dbc(time, value, modulation, start=None, stop=None, level=None):
    """Amplitude-modulation sideband, 20 log10(m/2), from the peak amplitude of each cycle."""
    centres, highs, lows = cycle_peaks(time, value, start, stop, level)
    if len(centres) < 8 or (centres[-1] - centres[0]) * modulation < 1:
        raise MeasureError("too few cycles or less than one modulation period in the window")
    mean, tone = _tone(centres, (highs - lows) / 2, modulation)
    return _dbc(tone / mean / 2)


@dataclass(frozen=True)
class Sidebands:
    carrier_hz: float
    upper_dbc: float
    lower_dbc: float

    @property
    def larger_dbc(self):
        return max(self.upper_dbc, self.lower_dbc)

    @property
    def side(self):
        return "upper" if self.upper_dbc >= self.lower_dbc else "lower"


def magnitude_spectrum(time, value, start, span, count):
    """(frequencies, magnitudes) of the waveform resampled on count uniform points over span from start,
    its mean removed and a Blackman-Harris window applied. Bin k is k / span."""
    grid = start + np.arange(count) * (span / count)
    samples = np.interp(grid, time, value)
    magnitudes = np.abs(np.fft.rfft((samples - samples.mean()) * blackmanharris(count, sym=False)))
    return np.arange(len(magnitudes)) / span, magnitudes


def sidebands(time, value, modulation, start=None, stop=None, carrier=None):
    """Sidebands at f0 +/- fm of a waveform's spectrum, in dBc.

    The window spans a whole number of modulation periods, so the sidebands sit exactly that
    number of bins from the carrier and scallop as it does. carrier, if given, is where to look
    for the carrier peak; otherwise the largest line above two modulation frequencies is taken.
    """
    return _carrier_spectrum(time, value, modulation, start, stop, carrier)[0]


def carrier_spectrum(time, value, modulation, start, stop, reach):
    """(sidebands, offsets from the carrier in Hz, levels in dBc) of the bins within reach of the carrier."""
    found, span, spectrum, peak = _carrier_spectrum(time, value, modulation, start, stop)
    offsets = (np.arange(len(spectrum)) - peak) / span
    near = np.abs(offsets) <= reach
    with np.errstate(divide="ignore"):
        levels = 20 * np.log10(spectrum[near] / spectrum[peak])
    return found, offsets[near], levels


def _carrier_spectrum(time, value, modulation, start=None, stop=None, carrier=None):
    """(sidebands, span, magnitudes, carrier bin) of the spectrum that sidebands() reads."""
    inside = window_of(time, value, start, stop)[0]
    time, value = window_of(time, value)
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    periods = math.floor((stop - start) * modulation * (1 + 1e-9))
    if periods < MIN_PERIODS:
        raise MeasureError(f"the window holds {periods} modulation periods, {MIN_PERIODS} needed")
    span = periods / modulation

    spectrum = magnitude_spectrum(time, value, start, span, max(len(inside), 4096))[1]

    # CARRIER AND SIDEBANDS
    if carrier is None:
        low, high = 2 * periods, len(spectrum) - periods
    else:
        centre = round(carrier * span)
        low, high = max(centre - periods // 2, periods), min(centre + periods // 2 + 1, len(spectrum) - periods)
    if high <= low:
        raise MeasureError("no room for the carrier and its sidebands below half the resampling rate")
    peak = low + int(np.argmax(spectrum[low:high]))
    if 8 * peak > len(inside):
        raise MeasureError("fewer than 8 samples a carrier period, so the carrier found may be an alias")
    upper = _dbc(spectrum[peak + periods] / spectrum[peak])
    lower = _dbc(spectrum[peak - periods] / spectrum[peak])
    return Sidebands(peak / span, upper, lower), span, spectrum, peak


def worst_of(values, *, larger_is_worse):
    """(worst value, its index) over several runs."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise MeasureError("no runs to take the worst of")
    if not np.isfinite(values).all():
        raise MeasureError("a run has no finite value")
    index = int(np.argmax(values) if larger_is_worse else np.argmin(values))
    return float(values[index]), index
