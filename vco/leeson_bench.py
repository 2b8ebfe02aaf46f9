import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from fnmatch import fnmatch
from pathlib import Path

import numpy as np

from vco import leeson, measure
from vco.units import attach_values, parse_value
from vco.wrdata import DataError, read_table

BANDS = range(4)
VTUNES = {"vt02": 0.2, "vt07": 0.7, "vt12": 1.2}
GATES = ("vbpa", "vbna", "vbpb", "vbnb")
OFFSET = 1e6

# TRANSIENTS
STEP = 2e-12
# One case, at the typical corner, is rerun at half the step to show that the step does not move
# the sensitivities. It cost a seventh of the bench at every corner.
TYPICAL = "tt"
SETTLE = 14e-9          # from the kick to the first window
WINDOW = 11e-9          # 20 cycles down to 1.95 GHz
CYCLES = 20
MIN_SHIFT = 1e6         # a sensitivity step moves f at least this far

# First steps, and the largest a rerun may take.
GATE_STEP = (0.04, 0.4)
TAIL_STEP = (0.05e-3, 0.6e-3)
VREG_STEP = (0.1, 0.3)

# SMALL SIGNAL
GM_FREQUENCY = 100e3    # the pair's transconductance, read at the core's boundary
AC_SPAN = (1.6e9, 3.4e9)
AC_POINTS = 361
OPENED_SPAN = 0.15      # opened tank swept this fraction either side of f0
OPENED_POINTS = 301

# TONE CHECK
TONE_HZ = 20e6
TONE_AMPLITUDE = 0.02
TONE_SOURCE = 1e3       # ohm, into vbpa
TONE_SETTLE = 40e-9
TONE_PERIODS = leeson.MIN_PERIODS
TUNE_HOLD = 1e-9        # F on vtune in the tone runs

# NOISE SOURCES
# The tank's own loss is the inductors' series resistors, the varactors and the band bank's
# switches and off-state resistors. The drawn core is renumbered by extraction, so its sources
# are told apart by device kind alone: nfet_01v8 is a varactor, pfet_01v8_lvt a pair device, and
# anything else there stops the bench. The inductors are named by their instance in the top,
# and the band bank inside vco_tank, which stays schematic.
DUT = "xdut"
CORE = f"{DUT}.xcore.*"
VARACTOR = f"{DUT}.xcore.*.msky130_fd_pr__nfet_01v8"
PAIR = f"{DUT}.xcore.*.msky130_fd_pr__pfet_01v8_lvt"
TANK_LOSS = (f"{DUT}.xindp.*", f"{DUT}.xindn.*", VARACTOR, f"{DUT}.xtank.xms*", f"{DUT}.xtank.xro*")
BIAS_RESISTOR = {gate: f"{DUT}.xtank.xrb{gate[2:]}.*" for gate in GATES}
VB_FILTER = (f"{DUT}.xtank.xrva.*", f"{DUT}.xtank.xrvb.*", f"{DUT}.xtank.xrd*", "rref")
EXTRA = "rextra"

BOLTZMANN = 1.380649e-23
# ngspice runs at once, each on one thread. Two under signoff, which shares the cores among its
# benches. A make target that runs one bench alone sets VCO_RUNS to the cores it has.
RUNS = int(os.environ.get("VCO_RUNS", "2"))
FAILURE = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|interrupted due to error|"
                     r"Timestep too small|no such command|is not a valid .* line|^Undefined parameter|"
                     r"Unable to open input file|Transient op|could not find a valid modelname|"
                     r"too many iterations without convergence|no such vector|Cannot alter|No compatibility mode", re.I | re.M)
TOKEN = re.compile(r"@[A-Z0-9_]+@")


class BenchError(Exception):
    pass


# SETTINGS

@dataclass(frozen=True)
class Setting:
    root: Path
    folder: Path
    header: Path
    netlist: Path
    corner: str
    temperature: float
    code: int
    extra_rb: float = 0.0


def setting_from(environment, extra_rb=0.0):
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP")
    missing = [name for name in names if not environment.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run through 'signoff sim'")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(environment[name]).is_file():
            raise BenchError(f"{name} names {environment[name]}, which is not a file")
    corner = environment["SIGNOFF_CORNER"]
    band = environment.get("SIGNOFF_BAND")
    if band is None:
        raise BenchError(f"SIGNOFF_BAND not set; corner {corner!r} must carry the band code as params.band")
    if not re.fullmatch(r"\s*\d+\s*", band) or int(band) not in BANDS:
        raise BenchError(f"SIGNOFF_BAND is {band!r}, not a band code 0 to {BANDS[-1]}")
    try:
        temperature = float(environment["SIGNOFF_TEMP"])
    except ValueError:
        raise BenchError(f"SIGNOFF_TEMP is {environment['SIGNOFF_TEMP']!r}, not a number") from None
    folder = Path(environment["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    return Setting(Path.cwd(), folder, Path(environment["SIGNOFF_HEADER"]).resolve(),
                   Path(environment["SIGNOFF_NETLIST"]).resolve(), corner, temperature, int(band), extra_rb)


# DECKS

def fill(template, values):
    text = template
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = sorted(set(TOKEN.findall(text)))
    if left:
        raise BenchError(f"deck template leaves {', '.join(left)} unfilled")
    return text


def deck_text(setting, template, values):
    """A template under bench/, with the corner's files and the run folder filled in."""
    text = (setting.root / "bench" / template).read_text()
    return fill(text, {"HEADER": setting.header, "NETLIST": setting.netlist, "ROOT": setting.root,
                       "DIR": setting.folder, **values})


def deck(setting, template, name, vtune, values, gate_bias=None):
    extra = ""
    if setting.extra_rb and gate_bias is not None:
        extra = (f"* EXTRA BIAS RESISTOR\nRextra {DUT}.vbpa extra_src {setting.extra_rb:.6g}\n"
                 f"Vextra extra_src 0 {gate_bias:.9g}\n")
    return deck_text(setting, f"leeson/{template}", {"NAME": name, "VTUNE": vtune, "CODE": setting.code,
                                                     "EXTRA": extra, "TONE": "", **values})


def simulate(setting, name, text):
    return run_ngspice(setting.folder, name, text)


def run_ngspice(folder, name, text, environment=None):
    """Run a deck in its folder and return its log, or stop on any error in it or an early end."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    environment = dict(environment or os.environ, OPENBLAS_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, env=environment,
                              capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"ngspice could not start: {error}") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    found = FAILURE.search(log)
    if done.returncode != 0 or found or "@@ done 1" not in log:
        why = found[0].strip() if found else f"exit code {done.returncode}, or it stopped early"
        raise BenchError(f"ngspice failed on {name}: {why}; see {folder / name}.log")
    return log


def run_all(setting, jobs, runs=RUNS):
    """Simulate (name, text) pairs, runs at a time, and return their logs by name."""
    with ThreadPoolExecutor(max_workers=runs) as pool:
        futures = {name: pool.submit(simulate, setting, name, text) for name, text in jobs}
        return {name: future.result() for name, future in futures.items()}


# LOG PARSING

def tagged(log):
    """Scalars that a deck echoes as '@@ name value'."""
    values = {}
    for match in re.finditer(r"(?m)^@@ (?!begin |end )(\w+) (\S+)\s*$", log):
        try:
            values[match[1]] = float(match[2])
        except ValueError:
            raise BenchError(f"'{match[1]}' reads {match[2]!r}, not a number") from None
    return values


def noise_block(log, name):
    """{vector: value} printed between '@@ begin NAME' and '@@ end NAME'."""
    found = re.search(rf"(?ms)^@@ begin {name}\s*$(.*?)^@@ end {name}\s*$", log)
    if not found:
        raise BenchError(f"no noise results for {name}")
    values = {}
    for match in re.finditer(r"(?m)^\s*(\S+)\s*=\s*(\S+)\s*$", found[1]):
        try:
            values[match[1].lower()] = float(match[2])
        except ValueError:
            raise BenchError(f"noise for {name}: {match[1]} reads {match[2]!r}, not a number") from None
    return values


@dataclass(frozen=True)
class Noise:
    frequency: float
    total: float          # per root hertz
    devices: dict         # device path: its own contribution, per root hertz

    def part(self, patterns):
        """Contribution of the devices that match any pattern, added in power."""
        matched = [value for device, value in self.devices.items() if any(fnmatch(device, p) for p in patterns)]
        if not matched:
            raise BenchError(f"no noise source matches {', '.join(patterns)}")
        return math.sqrt(sum(value**2 for value in matched))

    def check_core(self):
        """Stop on a core whose sources are not all varactors and pair devices, or lack either."""
        inside = [device for device in self.devices if fnmatch(device, CORE)]
        strange = [device for device in inside if not (fnmatch(device, VARACTOR) or fnmatch(device, PAIR))]
        if strange:
            raise BenchError(f"noise sources in the core that are neither varactor nor pair: {', '.join(strange)}")
        for pattern, role in ((VARACTOR, "varactor"), (PAIR, "pair device")):
            if not any(fnmatch(device, pattern) for device in inside):
                raise BenchError(f"no {role} among the core's noise sources")


def contributions(values, name="noise"):
    """Split a .noise printout into the total and each device's contribution.

    ngspice prints each device's own total (onoise_r.xtank.xrva.rbody, onoise.m.xcore.xmp.msky...)
    and then each of its generators under a longer name (..._thermal, ....id), so a name that
    extends another is a generator and is left out.
    """
    for key in ("frequency", "onoise_spectrum"):
        if key not in values:
            raise BenchError(f"{name}: no {key} in the noise printout")
    total = values["onoise_spectrum"]
    frequency = values["frequency"]
    if not (math.isfinite(total) and total > 0 and frequency > 0):
        raise BenchError(f"{name}: output noise {total!r} at {frequency!r} Hz is not a positive density")
    names = [key for key in values if re.match(r"onoise[._]", key) and key not in ("onoise_spectrum", "onoise_total")]
    devices = {}
    for key in names:
        if any(key != other and key.startswith(other) and key[len(other)] in "._" for other in names):
            continue
        value = values[key]
        if not math.isfinite(value) or value < 0:
            raise BenchError(f"{name}: {key} is {value!r}")
        path = key[len("onoise") + 1:]
        devices[re.sub(r"^[a-z]\.", "", path)] = value
    if not devices:
        raise BenchError(f"{name}: no per-device contributions; was pts_per_summary given?")
    summed = math.sqrt(sum(value**2 for value in devices.values()))
    if abs(summed / total - 1) > 0.02:
        raise BenchError(f"{name}: the devices add up to {summed:.4g}, not the total {total:.4g}")
    return Noise(frequency, total, devices)


# WAVEFORMS

@dataclass(frozen=True)
class Window:
    frequency: float
    amplitude: float          # single-ended peak of tp and tn, averaged
    differential: float       # peak of v(tp, tn)
    means: dict               # vector: mean over the whole cycles


def mean_over(time, value, start, stop):
    keep = (time >= start) & (time <= stop)
    t, v = time[keep], value[keep]
    if len(t) < 3:
        raise BenchError(f"fewer than 3 points between {start:.4g} and {stop:.4g} s")
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (t[-1] - t[0]))


def window(table, start, stop, averaged=()):
    """Frequency, amplitude and means over the first 20 cycles of tp - tn after start."""
    time = table.scale
    tp, tn = table.column("tp"), table.column("tn")
    differential = tp - tn
    try:
        rising = measure.crossings(time, differential, 0.0, "rising", start, stop)
        if len(rising) < CYCLES + 1:
            raise BenchError(f"{table.path.name}: {len(rising)} rising crossings between "
                             f"{start * 1e9:.1f} and {stop * 1e9:.1f} ns, {CYCLES + 1} needed")
        first, last = rising[0], rising[CYCLES]
        peaks = [measure.cycle_peaks(time, wave, first, last, level=0.0) for wave in (tp, tn, differential)]
    except measure.MeasureError as error:
        raise BenchError(f"{table.path.name}: {error}") from None
    swings = [float(np.mean(highs - lows) / 2) for _, highs, lows in peaks]
    means = {name: mean_over(time, table.column(name), first, last) for name in averaged}
    return Window(CYCLES / (last - first), (swings[0] + swings[1]) / 2, swings[2], means)


def read_wave(setting, name):
    try:
        return read_table(setting.folder / f"{name}.txt", strict=False)
    except DataError as error:
        raise BenchError(str(error)) from None


# SMALL-SIGNAL ARITHMETIC

def admittance_at(table, frequency):
    low, high = table.scale[0], table.scale[-1]
    if not low <= frequency <= high:
        raise BenchError(f"{table.path.name}: {frequency:.4g} Hz is outside the swept {low:.4g} to {high:.4g} Hz")
    real = np.interp(frequency, table.scale, table.column(0))
    imaginary = np.interp(frequency, table.scale, table.column(1))
    return complex(real, imaginary)


def cancelling_conductance(passive, total):
    """The core's small-signal negative conductance at the tank, from Y with and without the pair's gm."""
    negative = passive.real - total.real
    if not negative > 0:
        raise BenchError(f"the pair shows no negative conductance ({negative * 1e3:.3g} mS) at the carrier")
    if not passive.real > 0:
        raise BenchError(f"the tank without the pair's gm has a conductance of {passive.real * 1e3:.3g} mS")
    return negative


def opened_tank(frequency, impedance):
    """(resonance, loaded Q) of the opened tank: where the phase of Z crosses zero, Q = (f/2)|dphase/df|."""
    frequency = np.asarray(frequency, dtype=float)
    phase = np.unwrap(np.angle(np.asarray(impedance)))
    crossing = np.flatnonzero((phase[:-1] > 0) & (phase[1:] <= 0))
    if len(crossing) != 1:
        raise BenchError(f"the opened tank's phase crosses zero {len(crossing)} times in the sweep, not once")
    i = int(crossing[0])
    resonance = frequency[i] + (frequency[i + 1] - frequency[i]) * phase[i] / (phase[i] - phase[i + 1])
    slope = np.gradient(phase, frequency)
    q = resonance / 2 * abs(float(np.interp(resonance, frequency, slope)))
    return float(resonance), q


def signal_power(differential_amplitude, conductance):
    """Average power in the tank's parallel loss, from the peak of v(tp, tn) and the differential conductance."""
    return differential_amplitude**2 * conductance / 2


def correlated_deviation(sensitivities, densities):
    """Frequency deviation, Hz per root hertz, of one source that reaches several gates in phase.

    The gates move together, so their deviations add as amplitudes, not as powers.
    """
    return sum(abs(k) * n for k, n in zip(sensitivities, densities, strict=True))


def sensitivity(shift, step, name):
    if step == 0:
        raise BenchError(f"{name}: the step did not move its node")
    return shift / step


def worst(results):
    """(tag, result) with the highest phase noise."""
    tags = list(results)
    _, index = measure.worst_of([results[tag]["pn"] for tag in tags], larger_is_worse=True)
    return tags[index], results[tags[index]]


def rb_thermal_density(resistance, impedance, temperature):
    """Noise at a node, V^2/Hz, from a resistor's 4kT/R current into the node's impedance."""
    return 4 * BOLTZMANN * (temperature + 273.15) / resistance * impedance**2


# STAGES

def op_stage(setting, vtunes):
    jobs = []
    for tag, vtune in vtunes.items():
        values = {"POINTS": AC_POINTS, "FLOW": f"{AC_SPAN[0]:.6g}", "FHIGH": f"{AC_SPAN[1]:.6g}",
                  "GMFREQ": f"{GM_FREQUENCY:.6g}"}
        jobs.append((f"op_{tag}", deck(setting, "op.sp", f"op_{tag}", vtune, values)))
    logs = run_all(setting, jobs)
    points = {}
    for tag in vtunes:
        values = tagged(logs[f"op_{tag}"])
        missing = [key for key in ("gmp", "gmn", "vreg", "vba", "vbb", "sp", "sn", *GATES) if key not in values]
        if missing:
            raise BenchError(f"op_{tag}: no {', '.join(missing)} in its log")
        for side in ("gmp", "gmn"):
            if not values[side] > 0:
                raise BenchError(f"op_{tag}: the pair's transconductance {side} reads {values[side]:.4g} S")
        points[tag] = values
    return points


@dataclass(frozen=True)
class Step:
    kind: str        # base, vreg0, a gate's name, tail or vreg; tonebase, tonestep or tone for the tone check
    tag: str
    size: float

    @property
    def name(self):
        return f"{self.kind}_{self.tag}"


def base_stop():
    return SETTLE + WINDOW


def tone_stop():
    return TONE_SETTLE + TONE_PERIODS / TONE_HZ


def transient_deck(setting, points, tag, kind, size=0.0, time_step=STEP, name=None):
    point = points[tag]
    values = {"STEP": f"{time_step:.6g}", "STOP": f"{base_stop():.6g}", "ITAIL": 0, "IC": ""}
    if kind in ("vreg", "vreg0"):
        held = {f"v({DUT}.xtank.vbb)": point["vbb"], f"v({DUT}.vbpb)": point["vbpb"], f"v({DUT}.vbnb)": point["vbnb"]}
        values["VREG"] = f"{point['vreg'] + size:.9g}"
        values["IC"] = ".ic " + " ".join(f"{node}={value:.9g}" for node, value in held.items())
        del values["ITAIL"]
        return deck(setting, "vreg.sp", name, VTUNES[tag], values, point["vbpa"])
    if kind == "tail":
        values["ITAIL"] = f"{size:.6g}"
    elif kind in GATES:
        values["IC"] = gate_conditions(point, kind, size)
    elif kind == "tonebase":
        values["TONE"] = tone_lines(point["vbpa"], 0.0)
    elif kind == "tonestep":
        values["IC"] = gate_conditions(point, "vbpa", size)
        values["TONE"] = tone_lines(point["vbpa"] + size, 0.0)
    elif kind == "tone":
        values["STOP"] = f"{tone_stop():.6g}"
        values["TONE"] = tone_lines(point["vbpa"], TONE_AMPLITUDE)
    elif kind != "base":
        raise BenchError(f"unknown transient {kind!r}")
    return deck(setting, "tran.sp", name, VTUNES[tag], values, point["vbpa"])


def gate_conditions(point, gate, size):
    """.ic lines that step one gate and hold the rest of its bias network where the operating point left it.

    Without the others, the stepped gate would pull its filter node, and with it the other side's
    gate, through the 2 Mohm resistors while the operating point is found.
    """
    held = {f"v({DUT}.xtank.vba)": point["vba"], f"v({DUT}.xtank.vbb)": point["vbb"],
            **{f"v({DUT}.{g})": point[g] for g in GATES}}
    held[f"v({DUT}.{gate})"] = point[gate] + size
    return ".ic " + " ".join(f"{node}={value:.9g}" for node, value in held.items())


def tone_lines(level, amplitude):
    """The tone source on vbpa, at a DC level and a peak amplitude, and the hold on vtune."""
    return (f"* TONE ON VBPA\n"
            f"Vtone tone_src 0 dc {level:.9g} sin({level:.9g} {amplitude:.6g} {TONE_HZ:.6g})\n"
            f"Rtone tone_src {DUT}.vbpa {TONE_SOURCE:.6g}\n"
            f"* At the tone frequency the varactor's own capacitance into the 1 kohm tuning source\n"
            f"* would move vtune, which it does not at 1 MHz, so vtune is held in every tone run.\n"
            f"Chold vtune 0 {TUNE_HOLD:.6g}\n")


def first_size(kind):
    fixed = {"tail": TAIL_STEP, "vreg": VREG_STEP}
    if kind in fixed:
        return fixed[kind]
    if kind in (*GATES, "tonestep"):
        return GATE_STEP
    return (0.0, 0.0)


def shift_of(setting, step, bases, name=None):
    """(frequency shift, change of the stepped quantity) of one sensitivity run against its base."""
    table = read_wave(setting, name or step.name)
    if step.kind == "vreg":
        base = window(read_wave(setting, f"vreg0_{step.tag}"), SETTLE, base_stop(), averaged=("reg",))
        moved = window(table, SETTLE, base_stop(), averaged=("reg",))
        return moved.frequency - base.frequency, moved.means["reg"] - base.means["reg"]
    base = bases[step.tag]
    if step.kind == "tail":
        moved = window(table, SETTLE, base_stop())
        return moved.frequency - base.frequency, step.size
    vector = "vbpa" if step.kind == "tonestep" else step.kind
    moved = window(table, SETTLE, base_stop(), averaged=(vector,))
    return moved.frequency - base.frequency, moved.means[vector] - base.means[vector]


def sensitivity_runs(setting, points, steps, bases, extra=()):
    """Run the steps and any extra (name, text) jobs, and return each step's (shift, change).

    A step that moved f less than MIN_SHIFT is rerun once with a larger size.
    """
    base_kinds = ("base", "vreg0", "tonebase")
    jobs = [(step.name, transient_deck(setting, points, step.tag, step.kind, step.size, name=step.name))
            for step in steps.values()]
    run_all(setting, [*extra, *jobs])
    averaged = {"base": (*GATES, "preg"), "tonebase": ("vbpa",)}
    for step in steps.values():
        if step.kind in averaged:
            bases[step.tag] = window(read_wave(setting, step.name), SETTLE, base_stop(), averaged=averaged[step.kind])

    # RERUNS WITH LARGER STEPS
    shifts = {key: shift_of(setting, step, bases) for key, step in steps.items() if step.kind not in base_kinds}
    again = []
    for key, (shift, _) in shifts.items():
        step = steps[key]
        largest = first_size(step.kind)[1]
        if abs(shift) < MIN_SHIFT and step.size < largest:
            scale = 2.5 * MIN_SHIFT / abs(shift) if shift else math.inf
            steps[key] = Step(step.kind, step.tag, min(largest, step.size * scale))
            again.append(steps[key])
    if again:
        run_all(setting, [(step.name, transient_deck(setting, points, step.tag, step.kind, step.size, name=step.name))
                          for step in again])
        for step in again:
            shifts[(step.kind, step.tag)] = shift_of(setting, step, bases)
    for key, (shift, _) in shifts.items():
        if abs(shift) < MIN_SHIFT:
            print(f"leeson_bench: note: the {steps[key].name} step of {steps[key].size:.3g} moved f by only "
                  f"{shift / 1e6:.3g} MHz", file=sys.stderr)
    return shifts


def transient_stage(setting, points):
    kinds = ("base", "vreg0", *GATES, "tail", "vreg")
    steps = {(kind, tag): Step(kind, tag, first_size(kind)[0]) for tag in points for kind in kinds}
    bases = {}
    shifts = sensitivity_runs(setting, points, steps, bases)
    return bases, steps, shifts


def small_stage(setting, points, bases):
    jobs, openings = [], {}
    for tag in points:
        carrier = bases[tag].frequency
        passive = admittance_at(read_table(setting.folder / f"op_{tag}_passive.txt"), carrier)
        total = admittance_at(read_table(setting.folder / f"op_{tag}_total.txt"), carrier)
        negative = cancelling_conductance(passive, total)
        openings[tag] = negative
        values = {"RCANCEL": f"{1 / negative:.9g}", "F0": f"{carrier:.9g}", "OFFSET": f"{OFFSET:.6g}",
                  "POINTS": OPENED_POINTS, "FLOW": f"{carrier * (1 - OPENED_SPAN):.9g}",
                  "FHIGH": f"{carrier * (1 + OPENED_SPAN):.9g}"}
        jobs.append((f"small_{tag}", deck(setting, "small.sp", f"small_{tag}", VTUNES[tag], values, points[tag]["vbpa"])))
        values = {"SP": f"{points[tag]['sp']:.9g}", "SN": f"{points[tag]['sn']:.9g}",
                  "VREG": f"{points[tag]['vreg']:.9g}", "OFFSET": f"{OFFSET:.6g}"}
        jobs.append((f"tail_{tag}", deck(setting, "tail.sp", f"tail_{tag}", VTUNES[tag], values)))
    return openings, run_all(setting, jobs)


def halfstep(setting, points, bases, steps, shifts, kind="vbpa", tag="vt07"):
    """How far one sensitivity's frequency shift, and its base frequency, move at half the time step."""
    step = steps[(kind, tag)]
    names = {"base": f"base_{tag}_halfstep", kind: f"{step.name}_halfstep"}
    run_all(setting, [(names[run], transient_deck(setting, points, tag, run, size, STEP / 2, names[run]))
                      for run, size in (("base", 0.0), (kind, step.size))])
    base = window(read_wave(setting, names["base"]), SETTLE, base_stop(), averaged=(kind,))
    shift, _ = shift_of(setting, step, {tag: base}, names[kind])
    return shift - shifts[(kind, tag)][0], base.frequency - bases[tag].frequency


def tone_check(setting, points, tag):
    """Figures of the tone check: the FM sideband of a tone on vbpa, measured and predicted."""
    steps = {("tonebase", tag): Step("tonebase", tag, 0.0),
             ("tonestep", tag): Step("tonestep", tag, first_size("tonestep")[0])}
    tone = Step("tone", tag, TONE_AMPLITUDE)
    bases = {}
    extra = [(tone.name, transient_deck(setting, points, tag, "tone", name=tone.name))]
    shift, moved = sensitivity_runs(setting, points, steps, bases, extra)[("tonestep", tag)]
    slope = sensitivity(shift, moved, steps[("tonestep", tag)].name)

    table = read_wave(setting, tone.name)
    try:
        lines = leeson.fm_lines(table.scale, table.column("tp") - table.column("tn"), TONE_HZ, TONE_SETTLE,
                                TONE_PERIODS)
        gate = leeson.tone_amplitude(table.scale, table.column("vbpa"), TONE_HZ, TONE_SETTLE, TONE_PERIODS)
        tune = leeson.tone_amplitude(table.scale, table.column("tune"), TONE_HZ, TONE_SETTLE, TONE_PERIODS)
    except ValueError as error:
        raise BenchError(f"{tone.name}: {error}") from None
    if not gate > 0:
        raise BenchError(f"{tone.name}: no tone reached vbpa")

    # The tone's power A^2/2 stands in for a density in 1 Hz, so the prediction is the bench's own FM term.
    predicted = leeson.fm_term_dbc(slope, gate**2 / 2, TONE_HZ)
    measured = lines.fm_dbc
    return {"f0_tone_ghz": lines.carrier_hz / 1e9, "k_vbpa_tone_mhz_per_v": slope / 1e6,
            "tone_gate_mv": gate * 1e3, "tone_vtune_pct": 100 * tune / gate, "tone_am_index": lines.am_index,
            "tone_measured_dbc": measured, "tone_predicted_dbc": predicted,
            "tone_error_db": abs(measured - predicted)}


# FIGURES

def figures_of(setting, tag, base, negative, log, tail_log, steps, shifts):
    """Every figure of one Vtune, as {name: value}, and its phase noise."""
    out, terms = {}, {}
    carrier = base.frequency
    out[f"f0_{tag}_ghz"] = carrier / 1e9
    out[f"a_{tag}_v"] = base.amplitude
    out[f"pdiss_{tag}_mw"] = base.means["preg"] * 1e3

    # OPENED TANK
    opened = read_table(setting.folder / f"small_{tag}_opened.txt")
    impedance = opened.column(0) + 1j * opened.column(1)
    resonance, q = opened_tank(opened.scale, impedance)
    conductance = (1 / complex(np.interp(carrier, opened.scale, impedance.real),
                               np.interp(carrier, opened.scale, impedance.imag))).real
    if not conductance > 0:
        raise BenchError(f"small_{tag}: the opened tank still shows {conductance * 1e3:.3g} mS at the carrier")
    power = signal_power(base.differential, conductance)
    tank = contributions(noise_block(log, "tank"), f"small_{tag} tank")
    tank.check_core()
    factor = leeson.noise_factor(tank.total, tank.part(TANK_LOSS))
    terms["leeson"] = leeson.leeson_dbc(factor, power, q, carrier, OFFSET, setting.temperature)
    out[f"gneg_{tag}_ms"] = negative * 1e3
    out[f"rp_{tag}_ohm"] = 1 / conductance
    out[f"fres_{tag}_ghz"] = resonance / 1e9
    out[f"ql_{tag}"] = q
    out[f"ps_{tag}_uw"] = power * 1e6
    out[f"noise_factor_{tag}"] = factor

    # SENSITIVITIES
    slope = {}
    for kind in (*GATES, "tail", "vreg"):
        shift, moved = shifts[(kind, tag)]
        slope[kind] = sensitivity(shift, moved, steps[(kind, tag)].name)
        unit = "mhz_per_ma" if kind == "tail" else "mhz_per_v"
        out[f"k_{kind}_{tag}_{unit}"] = slope[kind] / (1e9 if kind == "tail" else 1e6)

    # FM TERMS
    gates = {gate: contributions(noise_block(log, gate), f"small_{tag} {gate}") for gate in GATES}
    for gate in GATES:
        terms[f"rb_{gate}"] = leeson.fm_term_dbc(slope[gate], gates[gate].part([BIAS_RESISTOR[gate]]) ** 2, OFFSET)
    deviations = [correlated_deviation([slope[g] for g in GATES], [gates[g].part([source]) for g in GATES])
                  for source in VB_FILTER]
    terms["vb"] = leeson.fm_term_dbc(1.0, sum(d**2 for d in deviations), OFFSET)
    tail = contributions(noise_block(tail_log, "tail"), f"tail_{tag} tail")
    terms["tail"] = leeson.fm_term_dbc(slope["tail"], tail.total**2, OFFSET)
    vreg = contributions(noise_block(log, "vreg"), f"small_{tag} vreg")
    terms["vreg"] = leeson.fm_term_dbc(slope["vreg"], vreg.total**2, OFFSET)
    for side in ("p", "n"):
        out[f"tail_{side}_{tag}_pa"] = contributions(noise_block(tail_log, f"tail{side}"), f"tail_{tag}").total * 1e12
    out[f"vreg_noise_{tag}_nv"] = vreg.total * 1e9

    # EXTRA RESISTOR CHECK
    check = None
    if setting.extra_rb:
        impedance = tagged(log).get("zgate")
        if impedance is None:
            raise BenchError(f"small_{tag}: no gate impedance in its log")
        measured = leeson.fm_term_dbc(slope["vbpa"], gates["vbpa"].part([EXTRA]) ** 2, OFFSET)
        predicted = leeson.fm_term_dbc(slope["vbpa"], rb_thermal_density(setting.extra_rb, impedance, setting.temperature), OFFSET)
        terms["extra_rb"] = measured
        out[f"extra_rb_predicted_{tag}_dbc"] = predicted
        check = predicted - measured

    for name, term in terms.items():
        out[f"{name}_{tag}_dbc"] = term
    pn = leeson.power_sum_dbc(terms.values())
    out[f"pn_{tag}_dbc"] = pn
    return out, pn, check


def run(setting, tags=None, tone=False):
    vtunes = {tag: VTUNES[tag] for tag in (tags or VTUNES)}
    points = op_stage(setting, vtunes)
    figures, results, checks = {"band_code": setting.code}, {}, {}
    if tone:
        (tag,) = vtunes
        return figures | tone_check(setting, points, tag), checks

    bases, steps, shifts = transient_stage(setting, points)
    negatives, logs = small_stage(setting, points, bases)
    for tag in vtunes:
        figures[f"gm_p_{tag}_ms"] = points[tag]["gmp"] * 1e3
        figures[f"gm_n_{tag}_ms"] = points[tag]["gmn"] * 1e3
        out, pn, check = figures_of(setting, tag, bases[tag], negatives[tag], logs[f"small_{tag}"],
                                    logs[f"tail_{tag}"], steps, shifts)
        figures |= out
        results[tag] = {"pn": pn, "f0": bases[tag].frequency, "pdiss": bases[tag].means["preg"]}
        if check is not None:
            checks[tag] = check
            figures[f"extra_rb_error_{tag}_db"] = abs(check)
    if len(results) == len(VTUNES):
        if setting.corner == TYPICAL:
            moved = halfstep(setting, points, bases, steps, shifts)
            figures["halfstep_df_mhz"], figures["halfstep_f_mhz"] = (value / 1e6 for value in moved)
        tag, result = worst(results)
        figures["pn_1m_dbc"] = result["pn"]
        figures["fom_dbc"] = leeson.fom_dbc(result["pn"], result["f0"], OFFSET, result["pdiss"])
        figures["worst_vtune_v"] = VTUNES[tag]
        figures["k_vreg_worst_mhz_per_v"] = max(abs(figures[f"k_vreg_{tag}_mhz_per_v"]) for tag in VTUNES)
    return figures, checks


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vco.leeson_bench",
                                     description="Phase noise at 1 MHz of the VCO at one corner, run by signoff.")
    parser.add_argument("--extra-rb", metavar="OHMS", type=parse_value, default=0.0,
                        help="add this resistor from vbpa to a source at its bias, and check that its term is seen")
    parser.add_argument("--vtune", choices=list(VTUNES), action="append",
                        help="run only these Vtune settings (no pn_1m_dbc then)")
    parser.add_argument("--tone", action="store_true",
                        help="in place of the phase noise, check a tone's FM sideband on vbpa against its prediction")
    args = parser.parse_args(attach_values(sys.argv[1:] if argv is None else argv))
    if args.extra_rb < 0:
        parser.error("--extra-rb must be positive")
    if args.tone and (args.extra_rb or len(args.vtune or ()) != 1):
        parser.error("--tone takes exactly one --vtune and no --extra-rb")

    print("phase-noise figures are estimates from .noise", file=sys.stderr)
    try:
        setting = setting_from(os.environ, args.extra_rb)
        figures, checks = run(setting, args.vtune, args.tone)
    except (BenchError, DataError, measure.MeasureError, ValueError) as error:
        print(f"leeson_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for tag, difference in checks.items():
        if abs(difference) > 1:
            print(f"leeson_bench: the extra resistor's term at {tag} is {difference:+.2f} dB off its prediction",
                  file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
