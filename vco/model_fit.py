import math
import re
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares, nnls

from vco.units import parse_value

INDUCTANCE = 1.6e-9     # the inductor model's value, so every fitted capacitance is seen through it
LOCK_VTUNE = 0.7

# Starts of the two midpoints and the shared width. Section a is biased from vref and section b
# from vreg, 0.2 V higher, so b's step lies above a's.
STARTS = [(a, gap, width) for a in (0.45, 0.6, 0.75) for gap in (0.1, 0.25) for width in (0.15, 0.3)]
MIDPOINT_SPAN = (-0.5, 2.0)
WIDTH_SPAN = (0.02, 1.0)


class FitError(ValueError):
    pass


class CardError(ValueError):
    pass


@dataclass(frozen=True)
class Parameters:
    """The model card's values, in SI units, named as in model/dibcolpittsvco.va."""
    fixed_capacitance: float
    band0_capacitance: float
    band1_capacitance: float
    varactor_a_capacitance: float
    varactor_a_midpoint: float
    varactor_b_capacitance: float
    varactor_b_midpoint: float
    varactor_width: float
    fit_supply: float
    pushing_slope: float
    pushing_curvature: float
    supply_current: float
    amplitude: float
    amplitude_vtune: float
    amplitude_slope: float
    amplitude_curvature: float
    duty: float
    clock_transition: float
    ripple_delay: float
    tank_inductance: float = INDUCTANCE

    def card(self, name):
        values = " ".join(f"{field.name}={getattr(self, field.name):.9g}" for field in fields(self))
        return f".model {name} dibcolpittsvco {values}\n"


def read_card(path):
    """(model name, {parameter: value}) of a dibcolpittsvco model card, values in SI units."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CardError(f"{path}: cannot be read ({error})") from None
    found = re.search(r"^\s*\.model\s+(\S+)\s+dibcolpittsvco\s+(.*)$", re.sub(r"\n\+", " ", text),
                      re.MULTILINE | re.IGNORECASE)
    if not found:
        raise CardError(f"{path}: not a dibcolpittsvco model card")
    parameters = {}
    for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", found[2]):
        try:
            parameters[name] = parse_value(value)
        except ValueError:
            raise CardError(f"{path}: {name}={value} is not a number") from None
    if not parameters:
        raise CardError(f"{path}: the .model line sets no parameter")
    return found[1], parameters


# TANK

def capacitance_of(frequency, inductance=INDUCTANCE):
    frequency = np.asarray(frequency, dtype=float)
    return 1 / (inductance * (2 * math.pi * frequency) ** 2)


def frequency_of(capacitance, inductance=INDUCTANCE):
    return 1 / (2 * math.pi * np.sqrt(inductance * np.asarray(capacitance, dtype=float)))


def step(vtune, midpoint, width):
    """Share of a varactor section's capacitance step left at vtune, 1 well below its midpoint."""
    return (1 - np.tanh((np.asarray(vtune, dtype=float) - midpoint) / width)) / 2


@dataclass(frozen=True)
class Tuning:
    capacitance: float      # the band's own capacitance with the varactors at their least
    a_capacitance: float
    a_midpoint: float
    b_capacitance: float
    b_midpoint: float
    width: float

    def total(self, vtune):
        return (self.capacitance + self.a_capacitance * step(vtune, self.a_midpoint, self.width)
                + self.b_capacitance * step(vtune, self.b_midpoint, self.width))

    def frequency(self, vtune):
        return frequency_of(self.total(vtune))


def _checked(name, values, count):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < count:
        raise FitError(f"{name}: {count} points are needed, {values.size} given")
    if not np.isfinite(values).all():
        raise FitError(f"{name}: a point is not a finite number")
    return values


def _linear_part(vtunes, target, a_midpoint, gap, width):
    """Capacitances (fixed, a, b), none negative, that best fit the target at these midpoints and width."""
    columns = np.column_stack([np.ones_like(vtunes), step(vtunes, a_midpoint, width),
                               step(vtunes, a_midpoint + gap, width)])
    weighted = columns / target[:, None]
    solution, _ = nnls(weighted, np.ones_like(target))
    return solution


def fit_tuning(vtunes, frequencies):
    """Two-section varactor law for one band, fitted to frequency against vtune.

    The capacitances enter linearly, so they are solved for exactly at each trial of the midpoints
    and width, and the search runs over those three alone from several starts.
    """
    vtunes = _checked("vtune", vtunes, 7)
    frequencies = _checked("frequency", frequencies, 7)
    if len(vtunes) != len(frequencies):
        raise FitError(f"{len(vtunes)} tuning voltages against {len(frequencies)} frequencies")
    if (frequencies <= 0).any():
        raise FitError("a frequency is not positive")
    order = np.argsort(vtunes)
    if (np.diff(frequencies[order]) <= 0).any():
        raise FitError("frequency does not rise with vtune at every point, which no varactor law here gives")
    target = capacitance_of(frequencies)

    def residual(trial):
        a_midpoint, gap, width = trial
        fixed, a, b = _linear_part(vtunes, target, a_midpoint, gap, width)
        model = fixed + a * step(vtunes, a_midpoint, width) + b * step(vtunes, a_midpoint + gap, width)
        return frequency_of(model) / frequencies - 1

    bounds = ([MIDPOINT_SPAN[0], 0.0, WIDTH_SPAN[0]], [MIDPOINT_SPAN[1], MIDPOINT_SPAN[1] - MIDPOINT_SPAN[0], WIDTH_SPAN[1]])
    best = None
    for start in STARTS:
        found = least_squares(residual, start, bounds=bounds, x_scale=[0.1, 0.1, 0.05])
        if best is None or found.cost < best.cost:
            best = found
    a_midpoint, gap, width = best.x
    fixed, a, b = _linear_part(vtunes, target, a_midpoint, gap, width)
    if fixed <= 0:
        raise FitError("the fitted fixed capacitance is not positive")
    return Tuning(float(fixed), float(a), float(a_midpoint), float(b), float(a_midpoint + gap), float(width))


# BANDS

def fit_bands(frequencies_by_code, code, tuning, vtune=LOCK_VTUNE):
    """(fixed, band0, band1) capacitances from every code's frequency at one vtune.

    Each code adds its band capacitors in parallel with the rest of the tank, so the tank's
    capacitance is fixed + band0 b0 + band1 b1 with the varactors' share taken from the tuning law.
    """
    codes = sorted(frequencies_by_code)
    if codes != [0, 1, 2, 3]:
        raise FitError(f"every code 0 to 3 is needed, not {codes}")
    frequencies = _checked("band frequency", [frequencies_by_code[c] for c in codes], 4)
    if (frequencies <= 0).any():
        raise FitError("a band frequency is not positive")
    varactors = float(tuning.total(vtune) - tuning.capacitance)
    target = capacitance_of(frequencies) - varactors
    bits = np.array([[1, c & 1, c >> 1] for c in codes], dtype=float)
    solution, _, _, _ = np.linalg.lstsq(bits / target[:, None], np.ones(4), rcond=None)
    fixed, band0, band1 = (float(value) for value in solution)
    if fixed <= 0:
        raise FitError("the fitted code-0 capacitance is not positive")
    if band0 < 0 or band1 < 0:
        raise FitError(f"a higher code raises the frequency (band0 {band0:.3g} F, band1 {band1:.3g} F)")
    # the corner's own band keeps the tuning law's capacitance exactly
    fixed = tuning.capacitance - band0 * (code & 1) - band1 * (code >> 1)
    return fixed, band0, band1


# SUPPLY AND AMPLITUDE

def fit_pushing(supplies, frequencies, fit_supply):
    """(slope, curvature) of frequency against vdd about fit_supply, through every supply point."""
    supplies = _checked("supply", supplies, 2)
    frequencies = _checked("supply frequency", frequencies, 2)
    if len(supplies) != len(frequencies):
        raise FitError(f"{len(supplies)} supplies against {len(frequencies)} frequencies")
    if len(set(np.round(supplies, 6))) != len(supplies):
        raise FitError("a supply point is repeated")
    degree = min(2, len(supplies) - 1)
    coefficients = np.polyfit(supplies - fit_supply, frequencies, degree)
    if degree == 1:
        return float(coefficients[0]), 0.0
    return float(coefficients[1]), float(coefficients[0])


def fit_amplitude(vtunes, amplitudes, centre=LOCK_VTUNE):
    """(amplitude, slope, curvature) of the tank's peak about centre, least squares."""
    vtunes = _checked("vtune", vtunes, 3)
    amplitudes = _checked("amplitude", amplitudes, 3)
    if (amplitudes <= 0).any():
        raise FitError("an amplitude is not positive, so a run did not oscillate")
    curvature, slope, level = np.polyfit(vtunes - centre, amplitudes, 2)
    return float(level), float(slope), float(curvature)


def fit_ripple_delay(base, probe, probe_delay, target):
    """Clock delay per volt of vdd that gives the clock a phase modulation of magnitude target.

    base and probe are the model's own phase-modulation phasors with no delay term and with
    probe_delay. The modulation is linear in the delay, so the magnitude is a quadratic in it, and
    the smaller root is taken. The clock's level follows vdd, so its crossings move with the ripple
    even with no delay term, and the delay may have to add to that or take it away.
    """
    if not (probe_delay != 0 and target >= 0 and all(map(np.isfinite, (base, probe, target)))):
        raise FitError("the ripple delay cannot be fitted from these phasors")
    slope = (probe - base) / probe_delay
    if slope == 0:
        raise FitError("the model's delay term does not move the clock")
    a = abs(slope) ** 2
    b = 2 * (base * slope.conjugate()).real
    c = abs(base) ** 2 - target**2
    discriminant = b**2 - 4 * a * c
    if discriminant < 0:
        raise FitError(f"no delay gives the clock a modulation as small as {target:.3g} rad")
    roots = [(-b + sign * math.sqrt(discriminant)) / (2 * a) for sign in (1, -1)]
    return float(min(roots, key=abs))
