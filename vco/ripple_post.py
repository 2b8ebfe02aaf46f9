import math
import os
import sys
from pathlib import Path

from vco.measure import MeasureError, am_sideband_dbc, pm_sideband_dbc, read_waveform, sidebands
from vco.wrdata import DataError

RIPPLE_HZ = 50e6
START = 150e-9
PERIODS = 8


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("ripple_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    stop = START + PERIODS / RIPPLE_HZ
    try:
        time, clock = read_waveform(Path(folder) / "clk.txt")
        tank_time, tank = read_waveform(Path(folder) / "tank.txt")
        spur = sidebands(time, clock, RIPPLE_HZ, START, stop)
        pm = pm_sideband_dbc(time, clock, RIPPLE_HZ, START, stop)
        am = am_sideband_dbc(tank_time, tank, RIPPLE_HZ, START, stop)
        if not all(map(math.isfinite, (spur.larger_dbc, pm, am))):
            raise MeasureError("a sideband came out empty, so the waveforms carry no modulation at all")
    except (DataError, MeasureError) as error:
        print(f"ripple_post: {error}", file=sys.stderr)
        return 1

    print(f"spur_dbc = {spur.larger_dbc:.2f} dBc ({spur.side} sideband, carrier {spur.carrier_hz / 1e9:.4f} GHz)")
    print(f"pm_dbc = {pm:.2f} dBc")
    print(f"am_dbc = {am:.2f} dBc")
    return 0


if __name__ == "__main__":
    sys.exit(main())
