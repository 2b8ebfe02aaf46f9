import math
import re
from dataclasses import dataclass, fields, replace
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares, lsq_linear
from scipy.signal import lfilter

from vco import measure
from vco.units import parse_value

INDUCTANCE = 1.6e-9     # the inductor model's value, so every fitted capacitance is seen through it
LOCK_VTUNE = 0.7

# Starts of the two midpoints and the shared width. Section a is biased from vref and section b
# from vreg, 0.2 V higher, so b's step lies above a's.
STARTS = [(a, gap, width) for a in (0.45, 0.6, 0.75) for gap in (0.1, 0.25) for width in (0.15, 0.3)]
MIDPOINT_SPAN = (-0.5, 2.0)
WIDTH_SPAN = (0.02, 1.0)
CURVATURE_SPAN = (-1.0, 1.0)    # 1/pF

EDGE_SAMPLES = 4000     # per period in the clock edge's own simulation
EDGE_PERIODS = 4        # the first two settle the load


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
    capacitance_curvature: float
    centre_capacitance: float
    fit_reference: float
    varactor_a_reference_gain: float
    varactor_b_reference_gain: float
    reference_slope: float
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
    output_resistance: float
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


def va_defaults(source):
    """{parameter: default} of every real parameter that a Verilog-A source declares."""
    try:
        text = Path(source).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CardError(f"{source}: cannot be read ({error})") from None
    defaults = {}
    for name, value in re.findall(r"^\s*parameter\s+real\s+(\w+)\s*=\s*([^\s;]+)", text, re.MULTILINE):
        try:
            defaults[name] = float(value)
        except ValueError:
            raise CardError(f"{source}: the default of {name} is {value!r}, not a number") from None
    if not defaults:
        raise CardError(f"{source}: declares no real parameter")
    return defaults


def card_values(card, defaults):
    """Every parameter's value for a card: its own, else the model's default.

    ngspice only warns on a parameter name that the model lacks and then runs on the default, so a
    card that names one is refused here.
    """
    unknown = sorted(set(card) - set(defaults))
    if unknown:
        raise CardError(f"the card sets {', '.join(unknown)}, which the model does not have")
    return defaults | card


def model_frequency(values, vtune, supply, code, reference):
    """f0 of the model's own equation, with every parameter given in values and the pins at full levels."""
    def logic(level):
        return 0.5 * (1 + math.tanh((level - supply / 2) / values["logic_width"]))

    shift = reference - values["fit_reference"]
    sections = sum(values[f"varactor_{section}_capacitance"]
                   * step(vtune, values[f"varactor_{section}_midpoint"]
                          + values[f"varactor_{section}_reference_gain"] * shift, values["varactor_width"])
                   for section in "ab")
    capacitance = bent(values["fixed_capacitance"] + logic(supply * (code & 1)) * values["band0_capacitance"]
                       + logic(supply * (code >> 1)) * values["band1_capacitance"] + sections,
                       values["capacitance_curvature"], values["centre_capacitance"])
    pushed = supply - values["fit_supply"]
    return float(frequency_of(capacitance, values["tank_inductance"]) + values["pushing_slope"] * pushed
                 + values["pushing_curvature"] * pushed**2 + values["reference_slope"] * shift)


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
class Tank:
    """The tank capacitance seen through the inductor model, against vtune and the band code."""
    fixed: float            # code 0 with the varactors at their least, before the curvature
    band0: float
    band1: float
    a_capacitance: float
    a_midpoint: float
    b_capacitance: float
    b_midpoint: float
    width: float
    curvature: float = 0.0  # 1/F
    centre: float = 0.0     # F, where the curvature adds nothing

    def linear(self, vtune, code=0):
        return (self.fixed + self.band0 * (code & 1) + self.band1 * (code >> 1)
                + self.a_capacitance * step(vtune, self.a_midpoint, self.width)
                + self.b_capacitance * step(vtune, self.b_midpoint, self.width))

    def total(self, vtune, code=0):
        return bent(self.linear(vtune, code), self.curvature, self.centre)

    def frequency(self, vtune, code=0):
        return frequency_of(self.total(vtune, code))


def bent(linear, curvature, centre):
    return linear + curvature * (np.asarray(linear, dtype=float) - centre) ** 2


def unbent(total, curvature, centre):
    """The linear capacitance under a total, or None where the curvature reaches no such value."""
    total = np.asarray(total, dtype=float)
    if curvature == 0:
        return total
    discriminant = 1 + 4 * curvature * (total - centre)
    if (discriminant <= 0).any():
        return None
    return centre + 2 * (total - centre) / (1 + np.sqrt(discriminant))


def _checked(name, values, count):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < count:
        raise FitError(f"{name}: {count} points are needed, {values.size} given")
    if not np.isfinite(values).all():
        raise FitError(f"{name}: a point is not a finite number")
    return values


def fit_tank(vtunes, frequencies, at_lock, code, vtune=LOCK_VTUNE):
    """Tank law from one band over vtune and every code's frequency at one vtune.

    Each code adds its band capacitors to the varactors' two sections, and the sum is bent by a
    curvature about the corner's own capacitance there, which takes up what the parts fail to add:
    the codes' capacitances at one vtune do not sum as their bits do, and a band's varactors tune
    it the more the larger its capacitance. The capacitances enter linearly once the curvature
    is undone, so they are solved for at each trial of the midpoints, width and curvature, and
    the search runs over those four alone from several starts.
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
    codes = sorted(at_lock)
    if codes != [0, 1, 2, 3] or code not in codes:
        raise FitError(f"every code 0 to 3 is needed, not {codes}")
    locked = _checked("band frequency", [at_lock[c] for c in codes], 4)
    if (locked <= 0).any():
        raise FitError("a band frequency is not positive")

    others = [c for c in codes if c != code]
    points = np.concatenate([vtunes, np.full(len(others), vtune)])
    point_codes = np.array([code] * len(vtunes) + others)
    measured = np.concatenate([frequencies, [at_lock[c] for c in others]])
    target = capacitance_of(measured)
    centre = float(capacitance_of(at_lock[code]))

    def solve(trial):
        a_midpoint, gap, width, curvature = trial
        curvature *= 1e12
        linear = unbent(target, curvature, centre)
        if linear is None:
            return None
        columns = np.column_stack([np.ones_like(points), step(points, a_midpoint, width),
                                   step(points, a_midpoint + gap, width), point_codes & 1, point_codes >> 1])
        solution = lsq_linear(columns / linear[:, None], np.ones_like(linear),
                              bounds=([0, 0, 0, -np.inf, -np.inf], np.inf)).x
        return Tank(*map(float, (solution[0], solution[3], solution[4], solution[1], a_midpoint, solution[2],
                                 a_midpoint + gap, width, curvature, centre)))

    def residual(trial):
        tank = solve(trial)
        if tank is None:
            return np.ones_like(measured)
        return tank.frequency(points, point_codes) / measured - 1

    bounds = ([MIDPOINT_SPAN[0], 0.0, WIDTH_SPAN[0], CURVATURE_SPAN[0]],
              [MIDPOINT_SPAN[1], MIDPOINT_SPAN[1] - MIDPOINT_SPAN[0], WIDTH_SPAN[1], CURVATURE_SPAN[1]])
    best = None
    for start in STARTS:
        found = least_squares(residual, [*start, 0.0], bounds=bounds, x_scale=[0.1, 0.1, 0.05, 0.05])
        if best is None or found.cost < best.cost:
            best = found
    tank = solve(best.x)
    if tank.fixed <= 0:
        raise FitError("the fitted code-0 capacitance is not positive")
    if tank.band0 < 0 or tank.band1 < 0:
        raise FitError(f"a higher code raises the frequency (band0 {tank.band0:.3g} F, band1 {tank.band1:.3g} F)")
    return tank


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


# REFERENCE

def fit_reference(tank, code, vtune, references, a_biases, b_biases, frequencies):
    """(a gain, b gain, residual slope in Hz/V) of the frequency against vref at one vtune.

    Each section's midpoint moves with its own bias node, whose gain is read from the transistors'
    operating points at the two references. What the shifted midpoints leave of the transistors'
    frequency step, such as the tail current's share, is the residual slope.
    """
    pairs = {"reference": references, "section a bias": a_biases, "section b bias": b_biases,
             "reference frequency": frequencies}
    references, a_biases, b_biases, frequencies = (_checked(name, pair, 2) for name, pair in pairs.items())
    if any(len(pair) != 2 for pair in (references, a_biases, b_biases, frequencies)):
        raise FitError("each of the reference, the two biases and the frequency needs exactly 2 points")
    step = references[1] - references[0]
    if abs(step) < 1e-3:
        raise FitError(f"the two references are {abs(step) * 1e3:.3g} mV apart, too close to give a slope")
    if (frequencies <= 0).any():
        raise FitError("a reference frequency is not positive")
    a_gain = (a_biases[1] - a_biases[0]) / step
    b_gain = (b_biases[1] - b_biases[0]) / step
    shifted = replace(tank, a_midpoint=tank.a_midpoint + a_gain * step, b_midpoint=tank.b_midpoint + b_gain * step)
    midpoints = float(shifted.frequency(vtune, code) - tank.frequency(vtune, code))
    return float(a_gain), float(b_gain), float((frequencies[1] - frequencies[0] - midpoints) / step)


# CLOCK OUTPUT

def loaded_edge(transition, resistance, load, frequency, duty):
    """(10 to 90, 50 to 90 percent) rise times of the model's clock behind its resistance into load.

    The source is the model's own smooth step in cos(phase), at a steady frequency and a full rail,
    and the load is charged exactly for a source that is linear between samples.
    """
    period = 1 / frequency
    step = period / EDGE_SAMPLES
    time = np.arange(EDGE_PERIODS * EDGE_SAMPLES + 1) * step
    spread = transition * math.sin(math.pi * duty) * 2 * math.pi * frequency / 2.2
    source = 0.5 * (1 + np.tanh((np.cos(2 * math.pi * frequency * time) - math.cos(math.pi * duty)) / spread))
    constant = resistance * load
    decay = math.exp(-step / constant)
    lead = 1 - constant * (1 - decay) / step
    clock, _ = lfilter([lead, 1 - decay - lead], [1, -decay], source, zi=[source[0] * decay])
    start = (EDGE_PERIODS - 2) * period
    return (measure.rise_time(time, clock, 0.1, 0.9, start, time[-1]),
            measure.rise_time(time, clock, 0.5, 0.9, start, time[-1]))


def fit_output(rise, upper_rise, load, frequency, duty):
    """(source transition, output resistance) that give the clock the transistors' edge into load.

    rise is the 10 to 90 percent time and upper_rise the 50 to 90 percent time. A resistance alone
    puts ln 5 / ln 9 (0.73) of the edge's time in its upper half, and the source's symmetric step
    alone one half, so the two times set both parameters.
    """
    values = _checked("clock edge", [rise, upper_rise, load, frequency, duty], 5)
    if (values <= 0).any() or not duty < 1:
        raise FitError("the clock's edge times, load, frequency and duty must be positive, the duty below 1")
    if not 0.5 * rise < upper_rise < math.log(5) / math.log(9) * rise:
        raise FitError(f"a clock edge whose upper half takes {upper_rise / rise:.3f} of its 10 to 90 percent time "
                       "is outside what a smooth step behind a resistance can give")

    def residual(trial):
        transition, constant = np.exp(trial)
        try:
            found = loaded_edge(transition, constant / load, load, frequency, duty)
        except measure.MeasureError:
            return np.full(2, 10.0)
        return np.log(np.array(found) / [rise, upper_rise])

    start = np.log([0.6 * rise, 0.3 * upper_rise])
    found = least_squares(residual, start, x_scale=0.5, xtol=1e-12, ftol=1e-12)
    if np.max(np.abs(found.fun)) > 1e-4:
        raise FitError(f"no source edge and resistance give the clock's edge ({rise * 1e12:.4g} ps 10 to 90, "
                       f"{upper_rise * 1e12:.4g} ps 50 to 90)")
    transition, constant = np.exp(found.x)
    return float(transition), float(constant / load)
