import argparse
import csv
import os
import sys
from pathlib import Path

import numpy as np

from vco import measure, model_fit
from vco.leeson_bench import BenchError, run_ngspice
from vco.model_bench import (CODES, LOAD, MODEL_START, MODEL_STOP, RIPPLE, RIPPLE_HZ, SWEEP, Point, checked_card,
                             model_deck, model_frequencies)
from vco.wrdata import DataError, read_table

# 2 us of clock with 20 mV at 50 MHz on vdd, so the spectrum resolves 0.5 MHz and holds 100 ripple periods
RIPPLE_RECORD_START = 0.2e-6
RIPPLE_RECORD_STOP = 2.2e-6
SPECTRUM_SPAN = 200e6        # either side of the carrier, written to the record
SPECTRUM_FLOOR = -160.0      # dBc, written in place of an empty bin


class RecordError(Exception):
    pass


def read_card(path):
    """(card text, model name, fit supply) of a model card written by the model bench."""
    try:
        name, parameters = model_fit.read_card(path)
    except model_fit.CardError as error:
        raise RecordError(str(error)) from None
    if "fit_supply" not in parameters:
        raise RecordError(f"{path}: not a dibcolpittsvco model card, since it sets no fit_supply")
    return Path(path).read_text(), name, parameters["fit_supply"]


def run_deck(folder, name, text, osdi):
    """Run a model deck in its own folder, with a start-up file that loads the compiled model."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set ngbehavior=hsa\nset num_threads=1\nosdi '{Path(osdi).resolve()}'\n")
    try:
        checked_card(run_ngspice(folder, name, text, dict(os.environ, SPICE_USERINIT_DIR=str(folder))), name)
        return read_table(folder / f"{name}.txt", strict=False)
    except (BenchError, DataError) as error:
        raise RecordError(str(error)) from None


# TUNING

def tuning(card_path, osdi, folder, output):
    card, name, supply = read_card(card_path)
    points = [Point(float(vtune), supply, code) for code in CODES for vtune in SWEEP]
    table = run_deck(folder, "tuning", model_deck(card, name, points, folder / "tuning.txt", MODEL_STOP), osdi)
    try:
        frequencies = model_frequencies(table, points, MODEL_START, MODEL_STOP)
    except BenchError as error:
        raise RecordError(str(error)) from None
    rows = []
    for code in CODES:
        curve = np.array([frequencies[Point(float(vtune), supply, code)] for vtune in SWEEP])
        slopes = np.gradient(curve, SWEEP)
        rows += [(code, vtune, f / 1e9, k / 1e6) for vtune, f, k in zip(SWEEP, curve, slopes)]
        print(f"code {code}: {curve[0] / 1e9:.4f} to {curve[-1] / 1e9:.4f} GHz, "
              f"Kvco {slopes.min() / 1e6:.0f} to {slopes.max() / 1e6:.0f} MHz/V")
    with open(output, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "vtune_v", "f_ghz", "kvco_mhz_per_v"])
        writer.writerows((code, f"{vtune:.3f}", f"{f:.6f}", f"{k:.2f}") for code, vtune, f, k in rows)


# RIPPLE SPECTRUM

def ripple(card_path, osdi, folder, output, vtune, code):
    card, name, supply = read_card(card_path)
    point = Point(vtune, supply, code)
    table = run_deck(folder, "ripple", model_deck(card, name, [point], folder / "ripple.txt", RIPPLE_RECORD_STOP, RIPPLE),
                     osdi)
    try:
        found, offsets, levels = measure.carrier_spectrum(table.scale, table.column("v(clk0)"), RIPPLE_HZ,
                                                          RIPPLE_RECORD_START, RIPPLE_RECORD_STOP, SPECTRUM_SPAN)
    except measure.MeasureError as error:
        raise RecordError(str(error)) from None
    levels = np.maximum(levels, SPECTRUM_FLOOR)
    with open(output, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["offset_mhz", "level_dbc"])
        writer.writerows((f"{offset / 1e6:.4f}", f"{level:.2f}") for offset, level in zip(offsets, levels))
    print(f"carrier {found.carrier_hz / 1e9:.4f} GHz, spur {found.larger_dbc:.2f} dBc ({found.side} sideband), "
          f"{RIPPLE * 1e3:.0f} mV at {RIPPLE_HZ / 1e6:.0f} MHz on vdd, clk into {LOAD * 1e15:.0f} fF, from the model")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vco.model_records",
                                     description="Records too long for CI, from the compiled model and a fitted card.")
    parser.add_argument("record", choices=["tuning", "ripple"])
    parser.add_argument("card", help="model card written by the model bench")
    parser.add_argument("output", help="CSV file to write")
    parser.add_argument("--osdi", default="build/model/dibcolpittsvco.osdi")
    parser.add_argument("--vtune", type=float, default=0.7, help="ripple record: tuning voltage")
    parser.add_argument("--code", type=int, choices=list(CODES), default=1, help="ripple record: band code")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    output = Path(args.output)
    folder = (output.parent / f"{output.stem}_run").resolve()
    if not Path(args.osdi).is_file():
        print(f"model_records: {args.osdi} is not built; run make model", file=sys.stderr)
        return 1
    try:
        if args.record == "tuning":
            tuning(args.card, args.osdi, folder, output)
        else:
            ripple(args.card, args.osdi, folder, output, args.vtune, args.code)
    except RecordError as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
