import itertools
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from vco.measure import MeasureError, crossings
from vco.wrdata import DataError, read_table

START = 150e-9
STOP = 160e-9
MIN_CYCLES = 10
VTUNES = ("0.2", "1.2")
TERMINALS = ("drain", "gate", "source", "body")

# BLOCKS
# Instance path of each block in the bench and the top-level net on each of its ports. vss is the
# bench ground. vco_core has no path because its extracted netlist renames every inner net.
BLOCKS = {
    "vco_core": (None, {
        "tp": "xdut.xopen.tp", "tn": "xdut.xopen.tn", "sp": "xdut.xopen.sp", "sn": "xdut.xopen.sn",
        "vbpa": "xdut.xopen.vbpa", "vbna": "xdut.xopen.vbna", "vbpb": "xdut.xopen.vbpb",
        "vbnb": "xdut.xopen.vbnb", "vtune": "vtune", "vss": None}),
    "vco_tank": ("xdut.xopen.xtank", {
        "tp": "xdut.xopen.tp", "tn": "xdut.xopen.tn", "vbpa": "xdut.xopen.vbpa",
        "vbna": "xdut.xopen.vbna", "vbpb": "xdut.xopen.vbpb", "vbnb": "xdut.xopen.vbnb",
        "vref": "vref", "vreg": "xdut.vreg", "band0": "band0", "band1": "band1", "vdd": "vdd",
        "vss": None}),
    "vco_tail": ("xdut.xopen.xtail", {
        "vdd": "vdd", "vss": None, "vreg": "xdut.vreg", "en": "en",
        "sp": "xdut.xopen.sp", "sn": "xdut.xopen.sn"}),
    "vco_out": ("xdut.xopen.xout", {
        "vdd": "vdd", "vss": None, "tp": "xdut.xopen.tp", "tn": "xdut.xopen.tn", "en": "en",
        "clk": "clk"}),
}

# DEVICES
# Terminal nets (drain, gate, source, body) as in each block's netlist. The band inverters are left
# out, because they see the swing only through 100 kohm.
DEVICES = {
    "switch": {
        "XMs0p": ("vco_tank", "x0p", "band0g", "vss", "vss"),
        "XMs0n": ("vco_tank", "x0n", "band0g", "vss", "vss"),
        "XMs1p": ("vco_tank", "x1p", "band1g", "vss", "vss"),
        "XMs1n": ("vco_tank", "x1n", "band1g", "vss", "vss"),
    },
    "pair": {
        "XMp": ("vco_core", "tp", "tn", "sp", "sp"),
        "XMn": ("vco_core", "tn", "tp", "sn", "sn"),
    },
    "varactor": {
        "XMvpa": ("vco_core", "vtune", "vbpa", "vtune", "vss"),
        "XMvna": ("vco_core", "vtune", "vbna", "vtune", "vss"),
        "XMvpb": ("vco_core", "vtune", "vbpb", "vtune", "vss"),
        "XMvnb": ("vco_core", "vtune", "vbnb", "vtune", "vss"),
    },
    "follower": {
        "XMFP": ("vco_out", "vss", "tp", "fp", "fp"),
        "XMFN": ("vco_out", "vss", "tn", "fn", "fn"),
        "XMSP": ("vco_out", "fp", "vbg", "vdd", "vdd"),
        "XMSN": ("vco_out", "fn", "vbg", "vdd", "vdd"),
        "XCBF": ("vco_out", "vdd", "vbg", "vdd", "vdd"),
        "XMB": ("vco_out", "vbf", "vbf", "vdd", "vdd"),
    },
    # the pair's sources reach the steering switches and the cascodes
    "tail": {
        "XMsp": ("vco_tail", "op", "enl", "sp", "sp"),
        "XMsn": ("vco_tail", "on", "enl", "sn", "sn"),
        "XMdp": ("vco_tail", "op", "enb", "dum", "dum"),
        "XMdn": ("vco_tail", "on", "enb", "dum", "dum"),
        "XMcp": ("vco_tail", "op", "vcas", "cp", "vreg"),
        "XMcn": ("vco_tail", "on", "vcas", "cn", "vreg"),
    },
    # the amplifier's inputs follow fp and fn through the coupling caps
    "input": {
        "XMPP": ("vco_out", "bias", "ap", "sa", "vdda"),
        "XMPN": ("vco_out", "amp", "an", "sa", "vdda"),
        "XMNP": ("vco_out", "bias", "ap", "sb", "vss"),
        "XMNN": ("vco_out", "amp", "an", "sb", "vss"),
    },
}


class StressError(ValueError):
    pass


@dataclass(frozen=True)
class Stress:
    volts: float
    device: str
    across: str     # "drain to source"
    case: str       # "code 0, vtune 1.2 V"


def vector(block, net):
    """ngspice vector of one net of a block, or None for the ground."""
    path, ports = BLOCKS[block]
    if net in ports:
        return None if ports[net] is None else f"v({ports[net]})"
    if path is None:
        raise StressError(f"{block} is probed at its ports only, and {net} is not one")
    return f"v({path}.{net})"


def vectors():
    """Every vector that the device list needs, in a fixed order."""
    names = {vector(device[0], net) for group in DEVICES.values() for device in group.values()
             for net in device[1:]}
    names.discard(None)
    return sorted(names)


def read_case(path, tank=("v(xdut.xopen.tp)", "v(xdut.xopen.tn)")):
    """Voltages of the settled window, by vector name, after checking that the tank runs there."""
    table = read_table(path, strict=False)
    slack = 1e-12
    if table.scale[0] > START + slack or table.scale[-1] < STOP - slack:
        raise StressError(f"{path}: covers {table.scale[0] * 1e9:.3f} to {table.scale[-1] * 1e9:.3f} ns, "
                          f"not the window {START * 1e9:.0f} to {STOP * 1e9:.0f} ns")
    keep = (table.scale >= START - slack) & (table.scale <= STOP + slack)
    time = table.scale[keep]
    values = {name: table.column(name)[keep] for name in vectors()}

    try:
        cycles = len(crossings(time, values[tank[0]] - values[tank[1]], 0.0, "rising"))
    except MeasureError as error:
        raise StressError(f"{path}: {error}") from None
    if cycles < MIN_CYCLES:
        raise StressError(f"{path}: the tank crosses zero rising {cycles} times in the window, "
                          f"{MIN_CYCLES} are needed")
    return values


def device_stress(values, block, nets):
    """Largest |v(a) - v(b)| over every pair of terminals, and the pair it is on."""
    length = len(next(iter(values.values())))
    waves = []
    for net in nets:
        name = vector(block, net)
        waves.append(np.zeros(length) if name is None else values[name])
    best = (-1.0, "")
    for (i, a), (j, b) in itertools.combinations(enumerate(waves), 2):
        if nets[i] == nets[j]:
            continue
        volts = float(np.max(np.abs(a - b)))
        if volts > best[0]:
            best = (volts, f"{TERMINALS[i]} to {TERMINALS[j]}")
    return best


def worst_by_group(cases):
    """cases maps a label to its values. The worst Stress of each group over every case."""
    if not cases:
        raise StressError("no case to judge")
    worst = {}
    for label, values in cases.items():
        for group, devices in DEVICES.items():
            for device, (block, *nets) in devices.items():
                volts, across = device_stress(values, block, nets)
                if group not in worst or volts > worst[group].volts:
                    worst[group] = Stress(volts, device, across, label)
    return worst


def case_files(folder, band):
    codes = [band] if band == 0 else [band, 0]
    return {f"code {code}, vtune {vtune} V": Path(folder) / f"stress_code{code}_vt{vtune}.txt"
            for code in codes for vtune in VTUNES}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    band = os.environ.get("SIGNOFF_BAND")
    if not folder or band is None:
        print("stress_post: SIGNOFF_DIR and SIGNOFF_BAND must be set", file=sys.stderr)
        return 1
    try:
        code = int(float(band))
        if code not in range(4) or float(band) != code:
            raise ValueError
    except ValueError:
        print(f"stress_post: SIGNOFF_BAND is {band!r}, not a code from 0 to 3", file=sys.stderr)
        return 1

    try:
        cases = {label: read_case(path) for label, path in case_files(folder, code).items()}
        worst = worst_by_group(cases)
    except (DataError, StressError) as error:
        print(f"stress_post: {error}", file=sys.stderr)
        return 1

    for group, stress in worst.items():
        print(f"{group}_v = {stress.volts:.4f} V ({stress.device} {stress.across}, {stress.case})")
    top = max(worst.values(), key=lambda stress: stress.volts)
    print(f"vmax_v = {top.volts:.4f} V ({top.device} {top.across}, {top.case})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
