import argparse
import os
import sys
import time as clock
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from vco import measure, model_fit
from vco.leeson_bench import BenchError, run_ngspice
from vco.model_bench import LOAD, checked_card
from vco.wrdata import DataError, read_raw

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "model" / "dibcolpittsvco.va"
DEFAULT_NAME = "dibcolpittsvco_default"

DIVIDER = 120           # 2.4 GHz down to 20 MHz, as the PLL's feedback divider
STEP = 10e-12           # the tran line's step, from which ngspice sets its largest step by default
STOP = 20e-6
TOLERANCE = 1e-4        # cycles
ENDS = 100              # rising edges averaged at either end of the run
VTUNE = 0.7
CODE = 1


class PllError(Exception):
    pass


@dataclass(frozen=True)
class Count:
    cycles: int             # whole cycles between the first and the last rising crossing
    error: float            # cycles counted less f0 t, from the first edges to the last
    last: float             # s, the last rising crossing
    divided: int            # rising edges out of the divider


def card_of(path):
    """(card text, model name, every parameter's value) of a fitted card, or of the model's defaults."""
    try:
        defaults = model_fit.va_defaults(SOURCE)
        if path is None:
            return f".model {DEFAULT_NAME} dibcolpittsvco\n", DEFAULT_NAME, defaults
        name, card = model_fit.read_card(path)
        return Path(path).read_text(), name, model_fit.card_values(card, defaults)
    except model_fit.CardError as error:
        raise PllError(str(error)) from None


def deck(card, name, values, osdi, output, stop, code=CODE):
    supply, reference = values["fit_supply"], values["fit_reference"]
    return "\n".join([
        "* model-pll: the compiled model with the load straight on clk and a divider behind it",
        card,
        f"Vsupply vdd 0 {supply:.9g}",
        f"Vref vref 0 {reference:.9g}",
        f"Vtune vtune 0 {VTUNE:.9g}",
        f"Vband0 band0 0 {supply * (code & 1):.9g}",
        f"Vband1 band1 0 {supply * (code >> 1):.9g}",
        f"Nvco vdd 0 vref vtune vdd band0 band1 clk {name}",
        f"Cload clk 0 {LOAD:.6g}",
        "",
        "* FEEDBACK DIVIDER",
        "Aclk [clk] [clk_digital] bridge",
        f".model bridge adc_bridge(in_low={supply / 2:.9g} in_high={supply / 2:.9g})",
        "Adivider clk_digital divided divider",
        f".model divider d_fdiv(div_factor={DIVIDER} high_cycles={DIVIDER // 2})",
        "Aout [divided] [divided_analog] level",
        f".model level dac_bridge(out_low=0 out_high={supply:.9g})",
        "",
        "* ngspice's default options and largest step",
        ".control",
        f"pre_osdi {Path(osdi).resolve()}",
        "set num_threads=1",
        "set filetype=binary",
        f"tran {STEP:.6g} {stop:.6g}",
        f"write {output} v(clk) v(divided_analog)",
        'echo "@@ done 1"',
        ".endc",
        ".end",
        ""])


def cycle_count(time, clk, divided, level, frequency):
    """Cycles of clk against f0 t from the model's own equation, over the run.

    Each rising crossing is found on the cubic through its four nearest samples, and its count less
    f0 times its time is averaged over the first and over the last ENDS edges. The difference is the
    phase in cycles that the clock gained on its equation. Taking it between the two ends removes
    the edge's fixed delay behind the model's phase, and the averages remove the jitter of about
    1e-4 cycles that ngspice's default tolerances leave on each edge.
    """
    try:
        found = measure.fine_crossings(time, clk, level)
        divided_edges = measure.crossings(time, divided, level)
    except measure.MeasureError as error:
        raise PllError(str(error)) from None
    if len(found) < 2 * ENDS:
        raise PllError(f"clk crossed {level:.3g} V rising {len(found)} times, too few to count cycles over "
                       f"{ENDS} edges at each end")
    counted = np.arange(len(found)) - frequency * (found - found[0])
    error = float(np.mean(counted[-ENDS:]) - np.mean(counted[:ENDS]))
    return Count(len(found) - 1, error, float(found[-1]), len(divided_edges))


def run(card_path, osdi, folder, stop=STOP, code=CODE):
    """(count, f0, seconds) of one run; PllError if ngspice stops or the count or divider is off."""
    if not Path(osdi).is_file():
        raise PllError(f"{osdi} is not built")
    card, name, values = card_of(card_path)
    frequency = model_fit.model_frequency(values, VTUNE, values["fit_supply"], code, values["fit_reference"])
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / "pll.raw"
    output.unlink(missing_ok=True)
    # The start-up file sets only the compatibility mode that every deck of the project runs in.
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\n")
    started = clock.monotonic()
    try:
        text = deck(card, name, values, osdi, output, stop, code)
        checked_card(run_ngspice(folder, "pll", text, dict(os.environ, SPICE_USERINIT_DIR=str(folder))), "pll")
        table = read_raw(output)
        count = cycle_count(table.scale, table.column("v(clk)"), table.column("v(divided_analog)"),
                            values["fit_supply"] / 2, frequency)
    except (BenchError, DataError) as error:
        raise PllError(str(error)) from None
    seconds = clock.monotonic() - started
    if table.scale[-1] < stop * (1 - 1e-9):
        raise PllError(f"the run ended at {table.scale[-1] * 1e6:.4g} us, short of {stop * 1e6:.4g} us")
    if abs(count.divided - (count.cycles + 1) / DIVIDER) > 1:
        raise PllError(f"the divider gave {count.divided} edges for {count.cycles + 1} clock edges, "
                       f"where about {(count.cycles + 1) / DIVIDER:.1f} are expected")
    if not abs(count.error) <= TOLERANCE:
        raise PllError(f"clk ran {count.error:+.3g} cycles from f0 t over {count.cycles} cycles, "
                       f"beyond {TOLERANCE:g}")
    return count, frequency, seconds


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vco.model_pll",
                                     description="Run the compiled model with the load straight on clk and a "
                                                 "divider behind it, and count its cycles against its equation.")
    parser.add_argument("--card", help="model card written by the model bench; the model's defaults without it")
    parser.add_argument("--osdi", default="build/model/dibcolpittsvco.osdi")
    parser.add_argument("--out", default="build/model/pll", help="run folder")
    parser.add_argument("--stop", type=float, default=STOP, help="s")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        count, frequency, seconds = run(args.card, args.osdi, args.out, args.stop)
    except PllError as error:
        print(f"model_pll: {error}", file=sys.stderr)
        return 1
    print(f"card {args.card or 'of the model defaults'}, Vtune {VTUNE:g} V, code {CODE}, {LOAD * 1e15:g} fF on clk, "
          f"divider {DIVIDER}, {args.stop * 1e6:g} us")
    print(f"f0_ghz = {frequency / 1e9:.9g}")
    print(f"cycles = {count.cycles}")
    print(f"last_crossing_us = {count.last * 1e6:.6g}")
    print(f"divided_edges = {count.divided}")
    print(f"cycle_error = {count.error:.3g}")
    print(f"run_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
