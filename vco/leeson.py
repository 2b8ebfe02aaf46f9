import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.signal.windows import blackmanharris

from vco import design, measure
from vco.units import attach_values, parse_value, positive
from vco.wrdata import DataError, read_table

BOLTZMANN = 1.380649e-23
LABEL = "(estimate from .noise)"

# Blackman-Harris sidelobes stay below -92 dB from 4.5 bins out, so a window of five
# modulation periods keeps the carrier's leakage at its sidebands far below any FM sideband
# that a test tone makes.
MIN_PERIODS = 5


def leeson_dbc(noise_factor, signal_power, loaded_q, carrier, offset, temperature=design.TEMPERATURE):
    """Leeson's simplified form, 10 log10((2 F k T / Ps)(1 + (f0 / (2 QL fm))^2)), temperature in C."""
    kelvin = temperature + 273.15
    ratio = carrier / (2 * loaded_q * offset)
    return 10 * math.log10(2 * noise_factor * BOLTZMANN * kelvin / signal_power * (1 + ratio**2))


def fm_term_dbc(sensitivity, density, offset):
    """Phase noise that a low-frequency source adds through the tuning, 10 log10(K^2 S_n / (2 fm^2)).

    density is the single-sided power density (V^2/Hz or A^2/Hz), so square what .noise prints.
    A frequency deviation density K^2 S_n is a phase density K^2 S_n / fm^2, and for narrow-band FM
    each sideband carries half of it.
    """
    return 10 * math.log10(sensitivity**2 * density / (2 * offset**2))


def power_sum_dbc(terms):
    terms = list(terms)
    if not terms:
        raise ValueError("no phase-noise terms to add")
    return 10 * math.log10(sum(10 ** (term / 10) for term in terms))


def fom_dbc(phase_noise, carrier, offset, dissipation):
    return phase_noise - 20 * math.log10(carrier / offset) + 10 * math.log10(dissipation / 1e-3)


def noise_factor(total, tank):
    """F from two output noise densities per root hertz, the total and the tank loss's own part."""
    if tank <= 0 or total <= 0:
        raise ValueError("noise densities must be positive")
    factor = (total / tank) ** 2
    if factor < 1 - 1e-9:
        raise ValueError(f"total noise {total:.4g} is below the tank's own {tank:.4g}, so the two runs disagree")
    return factor


# SPECTRA

def _resampled(time, value, start, span):
    """value on a uniform grid over [start, start + span), as many points as the waveform has there."""
    stop = start + span
    inside, _ = measure.window_of(time, value, start, stop)
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    count = max(int(np.count_nonzero(inside < stop)), 4096)
    grid = start + np.arange(count) * (span / count)
    return np.interp(grid, time, value)


def _windowed(samples):
    return (samples - samples.mean()) * blackmanharris(len(samples), sym=False)


@dataclass(frozen=True)
class FmLines:
    carrier_hz: float
    beta: float          # FM index from the sidebands' odd part
    am_index: float      # AM index from their even part

    @property
    def fm_dbc(self):
        """Either FM sideband, 20 log10(beta/2)."""
        return 20 * math.log10(self.beta / 2) if self.beta > 0 else -math.inf


def fm_lines(time, value, modulation, start, periods=MIN_PERIODS):
    """FM and AM indices of a carrier from its line and the lines one modulation frequency either side.

    The window holds a whole number of modulation periods, so each sideband sits exactly that
    number of bins from the carrier and shares its scalloping and window phase. With u and l the
    upper and lower lines over the carrier's, FM gives u = -conj(l) and AM gives u = conj(l), so
    |u - conj(l)| is the FM index whatever AM comes with it.
    """
    if periods < MIN_PERIODS:
        raise ValueError(f"the window holds {periods} modulation periods, {MIN_PERIODS} needed")
    span = periods / modulation
    samples = _resampled(time, value, start, span)
    spectrum = np.fft.rfft(_windowed(samples))

    low, high = 2 * periods, len(spectrum) - periods
    if high <= low:
        raise ValueError("no room for the carrier and its sidebands below half the sampling rate")
    peak = low + int(np.argmax(np.abs(spectrum[low:high])))
    if 8 * peak > len(samples):
        raise ValueError("fewer than 8 samples a carrier period, so the carrier found may be an alias")
    carrier = spectrum[peak]
    if not abs(carrier) > 0:
        raise ValueError("the waveform has no carrier")
    upper = spectrum[peak + periods] / carrier
    lower = np.conj(spectrum[peak - periods] / carrier)
    return FmLines(peak / span, float(abs(upper - lower)), float(abs(upper + lower)))


def tone_amplitude(time, value, frequency, start, periods=MIN_PERIODS):
    """Peak amplitude of the component at frequency, over a window of whole periods of it."""
    if periods < MIN_PERIODS:
        raise ValueError(f"the window holds {periods} periods, {MIN_PERIODS} needed")
    samples = _resampled(time, value, start, periods / frequency)
    weights = blackmanharris(len(samples), sym=False)
    line = np.fft.rfft(_windowed(samples))[periods]
    return float(2 * abs(line) / weights.sum())


@dataclass(frozen=True)
class NoiseSpectrum:
    path: Path
    frequency: np.ndarray
    density: np.ndarray    # per root hertz, as .noise writes onoise_spectrum

    def at(self, frequency):
        low, high = self.frequency[0], self.frequency[-1]
        if not low * (1 - 1e-9) <= frequency <= high * (1 + 1e-9):
            raise DataError(f"{self.path}: {frequency:.4g} Hz is outside the swept {low:.4g} to {high:.4g} Hz")
        if len(self.frequency) == 1:
            return float(self.density[0])
        return float(np.exp(np.interp(math.log(frequency), np.log(self.frequency), np.log(self.density))))


def read_noise(path, vector=0):
    """Read the file that 'wrdata FILE onoise_spectrum' writes after a .noise analysis."""
    table = read_table(path, strict=True)
    density = table.column(vector)
    if table.scale[0] <= 0:
        raise DataError(f"{path}: frequencies must be positive")
    if (density <= 0).any():
        raise DataError(f"{path}: non-positive noise density")
    return NoiseSpectrum(Path(path), table.scale, density)


def offset_tag(offset):
    for scale, suffix in ((1e6, "m"), (1e3, "k"), (1.0, "")):
        if offset >= scale:
            return f"{offset / scale:g}{suffix}".replace(".", "p")
    return f"{offset:g}".replace(".", "p")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vco leeson",
                                     description="Phase noise and FOM from ngspice .noise results.")
    parser.add_argument("--total", required=True, help="wrdata file, total output noise at the tank")
    parser.add_argument("--tank", required=True, help="wrdata file, output noise of the tank loss alone")
    parser.add_argument("--f0", type=positive("f0"), required=True, help="carrier, Hz")
    parser.add_argument("--ql", type=positive("QL"), required=True, help="loaded Q")
    power = parser.add_mutually_exclusive_group(required=True)
    power.add_argument("--ps", type=positive("Ps"), help="average signal power in the tank, W")
    power.add_argument("--amplitude", type=positive("amplitude"), help="peak tank amplitude, V, for Ps = A^2 / (2 Rp)")
    parser.add_argument("--rp", type=positive("Rp"), default=design.RP, help="parallel tank loss, ohm")
    parser.add_argument("--fm", type=positive("fm"), default=1e6, help="offset, Hz")
    parser.add_argument("--noise-at", type=positive("noise-at frequency"), help="frequency at which F is read, Hz (default f0)")
    parser.add_argument("--pdiss", type=positive("Pdiss"), help="power for the FOM, W")
    parser.add_argument("--temp", type=float, default=design.TEMPERATURE, help="C")
    parser.add_argument("--term", nargs=3, action="append", default=[], metavar=("NAME", "K", "FILE"),
                        help="FM term: name, sensitivity in Hz/V or Hz/A, wrdata file of its noise")
    args = parser.parse_args(attach_values(sys.argv[1:] if argv is None else argv))

    try:
        at = args.noise_at or args.f0
        factor = noise_factor(read_noise(args.total).at(at), read_noise(args.tank).at(at))
        signal = args.ps or args.amplitude**2 / (2 * args.rp)
        terms = {"leeson": leeson_dbc(factor, signal, args.ql, args.f0, args.fm, args.temp)}
        for name, sensitivity, path in args.term:
            if not name.isidentifier() or name in terms:
                raise ValueError(f"term name {name!r} is not a new identifier")
            density = read_noise(path).at(args.fm) ** 2
            terms[name] = fm_term_dbc(parse_value(sensitivity), density, args.fm)
    except (ValueError, OSError) as error:
        print(f"vco leeson: {error}", file=sys.stderr)
        return 1
    total = power_sum_dbc(terms.values())

    print(f"noise_factor = {factor:.4g} {LABEL}")
    for name, term in terms.items():
        print(f"{name}_dbc = {term:.2f} dBc/Hz {LABEL}")
    print(f"pn_{offset_tag(args.fm)}_dbc = {total:.2f} dBc/Hz {LABEL}")
    if args.pdiss:
        print(f"fom_dbc = {fom_dbc(total, args.f0, args.fm, args.pdiss):.2f} dBc/Hz {LABEL}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
