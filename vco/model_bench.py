import argparse
import os
import re
import sys
from dataclasses import dataclass, replace

import numpy as np

from vco import measure, model_fit
from vco.ripple_post import RIPPLE_HZ
from vco.leeson_bench import (DUT, GATES, BenchError, deck_text, mean_over, read_wave, run_all, setting_from,
                              simulate, window)
from vco.wrdata import DataError

# TRANSISTOR RUNS
VTUNES = (0.2, 0.325, 0.45, 0.575, 0.7, 0.825, 0.95, 1.075, 1.2)
SUPPLIES = (1.62, 1.8, 1.98)
CODES = range(4)
REFERENCE = 1.2         # V on vref, as the other benches
REFERENCE_STEP = 0.05   # V added to vref at the lock point
# held out of the fit: midway between the band's points, and the other codes, which are fitted at
# the lock point alone, either side of it
HELD_OUT_VTUNES = tuple(round((low + high) / 2, 4) for low, high in zip(VTUNES, VTUNES[1:]))
OTHER_CODE_VTUNES = (0.45, 0.95)
STEP = 2e-12
# The first pass from the operating point gives only the gates' means, never a frequency.
OPERATING_POINT_STEP = 8e-12
SETTLE = 14e-9
STOP = 25e-9            # 20 whole cycles down to 2.0 GHz after SETTLE
# The output block's filtered rail settles over about 50 ns once the tank runs, so the clock's
# duty, edges and the supply current are read from 150 ns, in a run of their own. The lock point's
# frequency comes from its 2 ps run, so this one takes 4 ps.
CLOCK_START = 150e-9
CLOCK_STOP = 160e-9
CLOCK_STEP = 4e-12
# 20 mV at 50 MHz on both supplies, its clock and tank read over five ripple periods
RIPPLE = 0.02
RIPPLE_START = 30e-9
RIPPLE_STOP = 130e-9

# Four transistor runs at once. The bench is among the last that a sign-off run starts, as the other
# benches end, and a fault runs it alone at three corners.
RUNS = int(os.environ.get("VCO_RUNS", "4"))

# MODEL RUNS
MODEL_STEP = 1e-12
MODEL_STOP = 20e-9
MODEL_START = 1e-9
MODEL_CYCLES = 20
SWEEP = np.round(np.arange(0.2, 1.2001, 0.05), 3)
KVCO_STEP = 0.05
LOAD = 50e-15

# ngspice only warns on a card parameter that the compiled model lacks, and runs on the default
UNRECOGNIZED = re.compile(r"unrecognized parameter \((\w+)\)")

# printed unit of each parameter, by the end of its name; the rest are in volts
UNITS = {"capacitance": (1e12, "pf"), "inductance": (1e9, "nh"), "transition": (1e12, "ps"),
         "current": (1e3, "ma"), "pushing_slope": (1e-6, "mhz_per_v"), "pushing_curvature": (1e-6, "mhz_per_v2"),
         "reference_slope": (1e-6, "mhz_per_v"), "reference_gain": (1, "v_per_v"),
         "capacitance_curvature": (1e-12, "per_pf"),
         "amplitude_slope": (1, "v_per_v"), "amplitude_curvature": (1, "v_per_v2"), "duty": (100, "pct"),
         "ripple_delay": (1e12, "ps_per_v"), "resistance": (1, "ohm")}


@dataclass(frozen=True)
class Point:
    vtune: float
    supply: float
    code: int
    reference: float = REFERENCE

    @property
    def name(self):
        name = f"v{round(self.vtune * 1000):04d}_s{round(self.supply * 100):03d}_c{self.code}"
        if abs(self.reference - REFERENCE) > 1e-9:
            name += f"_r{round(self.reference * 100):03d}"
        return name


@dataclass(frozen=True)
class Run:
    frequency: float
    amplitude: float
    op: dict            # slow nodes at the operating point
    means: dict         # gate means over the window
    clock: dict | None = None


def corner_supply(environment):
    text = environment.get("SIGNOFF_VDD")
    if text is None:
        raise BenchError("SIGNOFF_VDD not set; run through 'signoff sim'")
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is {text!r}, not a number") from None


def points_of(code, supply):
    """The corner's band over vtune, every supply at the lock point, and every other code there."""
    points = [Point(vtune, supply, code) for vtune in VTUNES]
    points += [Point(model_fit.LOCK_VTUNE, level, code) for level in SUPPLIES if abs(level - supply) > 1e-6]
    points += [Point(model_fit.LOCK_VTUNE, supply, other) for other in CODES if other != code]
    return points


def held_out_points(code, supply):
    points = [Point(vtune, supply, code) for vtune in HELD_OUT_VTUNES]
    points += [Point(vtune, supply, other) for other in CODES if other != code for vtune in OTHER_CODE_VTUNES]
    return points


def reference_point(code, supply):
    return Point(model_fit.LOCK_VTUNE, supply, code, REFERENCE + REFERENCE_STEP)


def pushing_supplies(supply):
    return sorted([supply, *(level for level in SUPPLIES if abs(level - supply) > 1e-6)])


# TRANSISTORS

def transistor_deck(setting, point, corner_supply, name, conditions="", stop=STOP, ripple=0.0, step=STEP):
    supply = "{vdd}" if abs(point.supply - corner_supply) < 1e-6 else f"{point.supply:.6g}"
    return deck_text(setting, "model/tran.sp", {
        "NAME": name, "VTUNE": point.vtune, "CODE": point.code, "SUPPLY": supply, "IC": conditions,
        "REFERENCE": f"{point.reference:.6g}",
        "STEP": f"{step:.6g}", "STOP": f"{stop:.6g}", "RIPPLE": f"{ripple:.6g}"})


def settled_conditions(run):
    """.ic that moves each gate's charge by its mean's error in the first run, and holds the filters."""
    held = {f"v({DUT}.xtank.{node})": run.op[node] for node in ("vba", "vbb")}
    held |= {f"v({DUT}.{gate})": 2 * run.op[gate] - run.means[gate] for gate in GATES}
    return ".ic " + " ".join(f"{node}={value:.9g}" for node, value in held.items())


def read_run(setting, name):
    table = read_wave(setting, name)
    found = window(table, SETTLE, STOP, averaged=GATES)
    op = {node: float(table.column(node)[0]) for node in (*GATES, "vba", "vbb")}
    return Run(found.frequency, found.amplitude, op, found.means)


def read_clock(setting, name, supply):
    """The clock's duty, edges and the supply current of a run that reaches CLOCK_STOP."""
    table = read_wave(setting, name)
    time, clk = table.scale, table.column("clk")
    try:
        return {"duty": measure.duty_cycle(time, clk, CLOCK_START, CLOCK_STOP, supply / 2),
                **edge_of(time, clk, supply, CLOCK_START, CLOCK_STOP),
                "current": mean_over(time, table.column("current"), CLOCK_START, CLOCK_STOP)}
    except measure.MeasureError as error:
        raise BenchError(f"{name}: {error}") from None


def edge_of(time, clk, supply, start, stop):
    """10 to 90 and 50 to 90 percent rise times of the clock, the levels taken on the supply."""
    return {"transition": measure.rise_time(time, clk, 0.1 * supply, 0.9 * supply, start, stop),
            "upper_transition": measure.rise_time(time, clk, 0.5 * supply, 0.9 * supply, start, stop)}


def transistor_stage(setting, points, lock, supply):
    """Each point twice: from the operating point, then from the settled gate charge."""
    run_all(setting, [(f"{point.name}_op", transistor_deck(setting, point, supply, f"{point.name}_op",
                                                           step=OPERATING_POINT_STEP))
                      for point in points], RUNS)
    started = {point: read_run(setting, f"{point.name}_op") for point in points}

    # the lock point's two long runs start first
    settled = {point: settled_conditions(started[point]) for point in points}
    jobs = [(f"{lock.name}_clock", transistor_deck(setting, lock, supply, f"{lock.name}_clock", settled[lock],
                                                   CLOCK_STOP, step=CLOCK_STEP)),
            (f"{lock.name}_ripple", transistor_deck(setting, lock, supply, f"{lock.name}_ripple", settled[lock],
                                                    RIPPLE_STOP, RIPPLE))]
    jobs += [(point.name, transistor_deck(setting, point, supply, point.name, settled[point])) for point in points]
    run_all(setting, jobs, RUNS)
    runs = {point: read_run(setting, point.name) for point in points}
    runs[lock] = replace(runs[lock], clock=read_clock(setting, f"{lock.name}_clock", supply))
    error = max(abs(runs[point].means[gate] - started[point].op[gate]) for point in points for gate in GATES)
    table = read_wave(setting, f"{lock.name}_ripple")
    ripple = ripple_phasors(f"{lock.name}_ripple", table.scale, table.column("clk"),
                            table.column("tp") - table.column("tn"), supply)
    return runs, error, ripple


def ripple_phasors(name, time, clk, tank, supply):
    """Phase modulation, as phasors in radians, of the clock and of the tank under the supply ripple."""
    try:
        return {"clock": measure.pm_phasor(time, clk, RIPPLE_HZ, RIPPLE_START, RIPPLE_STOP, supply / 2),
                "tank": measure.pm_phasor(time, tank, RIPPLE_HZ, RIPPLE_START, RIPPLE_STOP, 0.0)}
    except measure.MeasureError as error:
        raise BenchError(f"{name}: {error}") from None


# FIT

def taken(runs, points):
    missing = [point.name for point in points if point not in runs]
    if missing:
        raise BenchError(f"the fit has no transistor run at {', '.join(missing)}")
    return [runs[point] for point in points]


def fit(runs, code, supply):
    """Every parameter but the ripple delay, which needs the compiled model's own runs.

    The points are named here, so a held-out run in runs never reaches the fit.
    """
    lock = model_fit.LOCK_VTUNE
    band = taken(runs, [Point(vtune, supply, code) for vtune in VTUNES])
    at_lock = dict(zip(CODES, (run.frequency for run in taken(runs, [Point(lock, supply, other) for other in CODES]))))
    tank = model_fit.fit_tank(VTUNES, [run.frequency for run in band], at_lock, code, lock)
    supplies = pushing_supplies(supply)
    pushed = taken(runs, [Point(lock, level, code) for level in supplies])
    slope, curvature = model_fit.fit_pushing(supplies, [run.frequency for run in pushed], supply)
    level, amplitude_slope, amplitude_curvature = model_fit.fit_amplitude(VTUNES, [run.amplitude for run in band], lock)
    locked, shifted = taken(runs, [Point(lock, supply, code), reference_point(code, supply)])
    a_gain, b_gain, reference_slope = model_fit.fit_reference(
        tank, code, lock, (REFERENCE, REFERENCE + REFERENCE_STEP), (locked.op["vba"], shifted.op["vba"]),
        (locked.op["vbb"], shifted.op["vbb"]), (locked.frequency, shifted.frequency))
    transition, resistance = model_fit.fit_output(locked.clock["transition"], locked.clock["upper_transition"], LOAD,
                                                  locked.frequency, locked.clock["duty"])
    return model_fit.Parameters(
        fixed_capacitance=tank.fixed, band0_capacitance=tank.band0, band1_capacitance=tank.band1,
        varactor_a_capacitance=tank.a_capacitance, varactor_a_midpoint=tank.a_midpoint,
        varactor_b_capacitance=tank.b_capacitance, varactor_b_midpoint=tank.b_midpoint, varactor_width=tank.width,
        capacitance_curvature=tank.curvature, centre_capacitance=tank.centre, fit_reference=REFERENCE,
        varactor_a_reference_gain=a_gain, varactor_b_reference_gain=b_gain, reference_slope=reference_slope,
        fit_supply=supply, pushing_slope=slope,
        pushing_curvature=curvature, supply_current=locked.clock["current"], amplitude=level, amplitude_vtune=lock,
        amplitude_slope=amplitude_slope, amplitude_curvature=amplitude_curvature, duty=locked.clock["duty"],
        clock_transition=transition, output_resistance=resistance, ripple_delay=0.0)


# MODEL

def checked_card(log, name):
    """Stop on a card parameter that the compiled model did not take, which ngspice only warns on."""
    names = sorted(set(UNRECOGNIZED.findall(log)))
    if names:
        raise BenchError(f"{name}: the compiled model has no parameter {', '.join(names)}; rebuild it from "
                         "model/dibcolpittsvco.va")
    return log


def simulate_model(setting, name, text):
    return checked_card(simulate(setting, name, text), name)


def model_deck(card, name, points, output, stop, ripple=0.0):
    """The compiled model at each point, every instance on its own sources, clocks written to output."""
    lines = [f"* model: the compiled model at {len(points)} settings", card, ""]
    for index, point in enumerate(points):
        supply = f"{point.supply:.6g}"
        lines += [f"* {point.name}",
                  f"Vsupply{index} vdd{index} 0 dc {supply} sin({supply} {ripple:.6g} {RIPPLE_HZ:.6g} 0 0 0)",
                  f"Vtune{index} vtune{index} 0 {point.vtune:.6g}",
                  f"Vref{index} vref{index} 0 {point.reference:.6g}",
                  f"Vband0_{index} band0_{index} 0 {point.supply * (point.code & 1):.6g}",
                  f"Vband1_{index} band1_{index} 0 {point.supply * (point.code >> 1):.6g}",
                  f"Nvco{index} vdd{index} 0 vref{index} vtune{index} vdd{index} band0_{index} band1_{index} "
                  f"clk{index} {name}",
                  f"Cload{index} clk{index} 0 {LOAD:.6g}", ""]
    vectors = " ".join([*(f"v(clk{index})" for index in range(len(points))), "v(nvco0#envelope)",
                        "v(nvco0#tank_i)"])
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"save {vectors}",
              f"tran {MODEL_STEP:.6g} {stop:.6g} 0 {MODEL_STEP:.6g}", f"wrdata {output} {vectors}",
              'echo "@@ done 1"', ".endc", ".end", ""]
    return "\n".join(lines)


def model_frequencies(table, points, start, stop):
    frequencies = {}
    for index, point in enumerate(points):
        try:
            frequencies[point] = measure.frequency(table.scale, table.column(f"v(clk{index})"), MODEL_CYCLES,
                                                   start, stop, point.supply / 2)
        except (measure.MeasureError, DataError) as error:
            raise BenchError(f"model at {point.name}: {error}") from None
    return frequencies


def model_ripple(setting, parameters, name, lock, run_name):
    """Phase-modulation phasors of the compiled model's clock and tank under the supply ripple."""
    output = setting.folder / f"{run_name}.txt"
    simulate_model(setting, run_name, model_deck(parameters.card(name), name, [lock], output, RIPPLE_STOP, RIPPLE))
    table = read_wave(setting, run_name)
    return ripple_phasors(run_name, table.scale, table.column("v(clk0)"), table.column("v(nvco0#tank_i)"),
                          lock.supply)


def model_stage(setting, parameters, runs, code, supply, target):
    """Fit the ripple delay to the transistors' clock, then run the compiled model at every transistor
    point, over the band, at every code's ends, and with ripple."""
    lock = Point(model_fit.LOCK_VTUNE, supply, code)
    name = f"dibcolpittsvco_{setting.corner}"

    # RIPPLE DELAY, from the model with no delay term and with a first guess
    base = model_ripple(setting, parameters, name, lock, "model_ripple_base")["clock"]
    guess = abs(target) / (2 * np.pi * runs[lock].frequency * RIPPLE)
    probe = model_ripple(setting, replace(parameters, ripple_delay=guess), name, lock, "model_ripple_probe")["clock"]
    parameters = replace(parameters, ripple_delay=model_fit.fit_ripple_delay(base, probe, guess, abs(target)))

    wanted = [lock, *runs]
    wanted += [Point(float(vtune), supply, code) for vtune in SWEEP]
    wanted += [Point(vtune, supply, other) for other in CODES for vtune in (VTUNES[0], VTUNES[-1])]
    wanted += [Point(model_fit.LOCK_VTUNE, level, code) for level in SUPPLIES]
    points = list(dict.fromkeys(wanted))
    card = parameters.card(name)
    (setting.folder / f"{name}.spice").write_text(card)
    simulate_model(setting, "model_runs", model_deck(card, name, points, setting.folder / "model_runs.txt", MODEL_STOP))
    ripple = model_ripple(setting, parameters, name, lock, "model_ripple")

    table = read_wave(setting, "model_runs")
    frequencies = model_frequencies(table, points, MODEL_START, MODEL_STOP)
    time, clk = table.scale, table.column("v(clk0)")
    try:
        clock = {"duty": measure.duty_cycle(time, clk, MODEL_START, MODEL_STOP, supply / 2),
                 **edge_of(time, clk, supply, MODEL_START, MODEL_STOP)}
    except measure.MeasureError as error:
        raise BenchError(f"model at {lock.name}: {error}") from None
    amplitude = float(table.column("v(nvco0#envelope)")[-1])
    return parameters, frequencies, clock, amplitude, ripple


# FIGURES

def sideband_dbc(phasor):
    return 20 * np.log10(abs(phasor) / 2)


def percent_error(model, transistors):
    return 100 * abs(model / transistors - 1)


def band_overlap(ends):
    """Smallest overlap, Hz, of adjacent codes' ranges: the lower band's top less the higher band's bottom.

    ends maps each code to (frequency at the lowest vtune, at the highest). Code 0 is the highest band.
    """
    overlaps = [ends[code + 1][1] - ends[code][0] for code in sorted(ends)[:-1]]
    return measure.worst_of(overlaps, larger_is_worse=False)


def held_out_error(modelled, measured):
    """Largest percent error of the model against the transistors over the held-out points, and where."""
    if not measured:
        raise BenchError("no held-out transistor run")
    missing = [point.name for point in measured if point not in modelled]
    if missing:
        raise BenchError(f"the model did not run at the held-out points {', '.join(missing)}")
    points = list(measured)
    worst, index = measure.worst_of([percent_error(modelled[point], measured[point]) for point in points],
                                    larger_is_worse=True)
    return worst, points[index]


def reference_slope(at_reference, at_shifted):
    """df/dvref, Hz/V, from the frequency at the lock point and with vref raised by REFERENCE_STEP."""
    return (at_shifted - at_reference) / REFERENCE_STEP


def band_steps(at_lock):
    """Smallest step down, percent, from each code to the next at one vtune, and the code it starts from."""
    codes = sorted(at_lock)
    steps = [100 * (1 - at_lock[code + 1] / at_lock[code]) for code in codes[:-1]]
    return measure.worst_of(steps, larger_is_worse=False)


def figures_of(parameters, runs, modelled, clock, amplitude, code, supply, settle_error, ripples):
    lock = Point(model_fit.LOCK_VTUNE, supply, code)
    shifted = reference_point(code, supply)
    fitted = points_of(code, supply)
    errors = [percent_error(modelled[point], runs[point].frequency) for point in fitted]
    worst_error, worst_index = measure.worst_of(errors, larger_is_worse=True)
    held_error, held_point = held_out_error(modelled, {point: runs[point].frequency
                                                       for point in held_out_points(code, supply)})
    sweep = np.array([modelled[Point(float(vtune), supply, code)] for vtune in SWEEP])
    slopes = np.diff(sweep) / KVCO_STEP
    below, above = (modelled[Point(round(model_fit.LOCK_VTUNE + side * KVCO_STEP, 3), supply, code)] for side in (-1, 1))
    pushed = [modelled[Point(model_fit.LOCK_VTUNE, level, code)] for level in SUPPLIES]
    ends = {other: (modelled[Point(VTUNES[0], supply, other)], modelled[Point(VTUNES[-1], supply, other)])
            for other in CODES}
    overlap, overlap_code = band_overlap(ends)
    step, step_code = band_steps({other: modelled[Point(model_fit.LOCK_VTUNE, supply, other)] for other in CODES})

    figures = {"band_code": code,
               "f_err_pct": percent_error(modelled[lock], runs[lock].frequency),
               "f_err_worst_pct": worst_error,
               "f_err_worst_vtune_v": fitted[worst_index].vtune,
               "f_err_worst_supply_v": fitted[worst_index].supply,
               "f_err_worst_code": fitted[worst_index].code,
               "f_err_heldout_pct": held_error,
               "f_err_heldout_code": held_point.code,
               "f_err_heldout_vtune_v": held_point.vtune,
               "f0_ghz": modelled[lock] / 1e9,
               "transistor_f0_ghz": runs[lock].frequency / 1e9,
               "kvco_mhz_per_v": (above - below) / (2 * KVCO_STEP) / 1e6,
               "kvco_peak_mhz_per_v": float(np.max(slopes)) / 1e6,
               "kvco_peak_at_v": float(SWEEP[int(np.argmax(slopes))] + KVCO_STEP / 2),
               "pushing_mhz": (max(pushed) - min(pushed)) / 1e6,
               "tank_amplitude_v": amplitude,
               "transistor_tank_amplitude_v": runs[lock].amplitude,
               "dfdvref_mhz_per_v": reference_slope(runs[lock].frequency, runs[shifted].frequency) / 1e6,
               "model_dfdvref_mhz_per_v": reference_slope(modelled[lock], modelled[shifted]) / 1e6,
               "clock_duty_pct": 100 * clock["duty"],
               "transistor_clock_duty_pct": 100 * runs[lock].clock["duty"],
               "clock_rise_ps": 1e12 * clock["transition"],
               "transistor_clock_rise_ps": 1e12 * runs[lock].clock["transition"],
               "clock_upper_rise_ps": 1e12 * clock["upper_transition"],
               "transistor_clock_upper_rise_ps": 1e12 * runs[lock].clock["upper_transition"],
               "band_overlap_mhz": overlap / 1e6,
               "band_overlap_code": overlap_code,
               "band_step_min_pct": step,
               "band_step_min_code": step_code,
               "ripple_pm_dbc": sideband_dbc(ripples["model"]["clock"]),
               "transistor_ripple_pm_dbc": sideband_dbc(ripples["transistors"]["clock"]),
               "transistor_ripple_tank_pm_dbc": sideband_dbc(ripples["transistors"]["tank"]),
               "gate_error_mv": 1e3 * settle_error}
    for other in CODES:
        figures[f"f_lo_code{other}_ghz"] = ends[other][0] / 1e9
        figures[f"f_hi_code{other}_ghz"] = ends[other][1] / 1e9

    printed = parameter_figures(parameters)
    clash = sorted(set(printed) & set(figures))
    if clash:
        raise BenchError(f"parameters would overwrite the figures {', '.join(clash)}")
    return figures | printed


def parameter_figures(parameters):
    """Each parameter under its name and the unit that reads best."""
    printed = {}
    for name, value in vars(parameters).items():
        factor, unit = next(((factor, unit) for ending, (factor, unit) in UNITS.items() if name.endswith(ending)),
                            (1, "v"))
        printed[f"{name}_{unit}"] = value * factor
    return printed


def run(setting, supply):
    code = setting.code
    points = [*points_of(code, supply), *held_out_points(code, supply), reference_point(code, supply)]
    lock = Point(model_fit.LOCK_VTUNE, supply, code)
    runs, settle_error, ripple = transistor_stage(setting, points, lock, supply)
    parameters, modelled, clock, amplitude, modelled_ripple = model_stage(setting, fit(runs, code, supply), runs,
                                                                          code, supply, ripple["clock"])
    return figures_of(parameters, runs, modelled, clock, amplitude, code, supply, settle_error,
                      {"model": modelled_ripple, "transistors": ripple})


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vco.model_bench",
                                     description="Fit the Verilog-A model to the transistors at one corner and "
                                                 "compare it with them, run by signoff.")
    parser.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        setting = setting_from(os.environ)
        figures = run(setting, corner_supply(os.environ))
    except (BenchError, DataError, measure.MeasureError, model_fit.FitError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
