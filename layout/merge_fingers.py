#!/usr/bin/env python3
import re
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from vco.units import parse_value  # noqa: E402

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+")
SUMMED = ("w", "ad", "as", "pd", "ps")


class MergeError(ValueError):
    pass


def parameters(words, line_number):
    values = {}
    for word in words:
        name, equals, text = word.partition("=")
        if not equals:
            raise MergeError(f"line {line_number}: {word!r} is not name=value")
        try:
            values[name.lower()] = parse_value(text)
        except ValueError as error:
            raise MergeError(f"line {line_number}: {error}") from None
    return values


def oriented(drain, source, body, values):
    """(drain, source, values) with the body's net as the source where it is one, else in name order.

    Magic names a finger's two diffusions in no fixed order, so fingers of one device can come out
    with drain and source exchanged, and their areas with them.
    """
    if source == body:
        flip = False
    elif drain == body:
        flip = True
    else:
        flip = drain > source
    if not flip:
        return drain, source, values
    swapped = dict(values)
    swapped["ad"], swapped["as"] = values.get("as", 0.0), values.get("ad", 0.0)
    swapped["pd"], swapped["ps"] = values.get("ps", 0.0), values.get("pd", 0.0)
    return source, drain, swapped


def merge(text):
    """Magic's flat netlist with every group of parallel MOS fingers as one device of nf fingers.

    Fingers merge where model, L and all four nets agree. Widths, junction areas and perimeters
    add, so the device is the schematic's w, nf form with the same diffusion, and every other line
    passes unchanged.
    """
    groups = defaultdict(list)
    order, out = [], []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        model = next((word for word in words if MOS.fullmatch(word)), None) if words and words[0][0] in "Xx" else None
        if model is None:
            out.append(line)
            continue
        index = words.index(model)
        if index != 5:
            raise MergeError(f"line {number}: a MOS finger needs four nets before its model, not {index - 1}")
        drain, gate, source, body = words[1:5]
        values = parameters(words[6:], number)
        if "w" not in values or "l" not in values:
            raise MergeError(f"line {number}: a MOS finger without w or l")
        if values.get("nf", 1) != 1:
            raise MergeError(f"line {number}: already has nf = {values['nf']:g}")
        drain, source, values = oriented(drain, source, body, values)
        key = (model, drain, gate, source, body, round(values["l"], 6))
        if key not in groups:
            order.append((key, len(out)))
            out.append(None)
        groups[key].append(values)
    if not groups:
        raise MergeError("no MOS fingers in the netlist")
    for count, (key, slot) in enumerate(order):
        model, drain, gate, source, body, length = key
        fingers = groups[key]
        sums = {name: sum(finger.get(name, 0.0) for finger in fingers) for name in SUMMED}
        out[slot] = (f"XM{count} {drain} {gate} {source} {body} {model} w={sums['w']:.6g} l={length:.6g} "
                     f"nf={len(fingers)} ad={sums['ad']:.6g} as={sums['as']:.6g} pd={sums['pd']:.6g} ps={sums['ps']:.6g}")
    return "* parallel fingers merged by layout/merge_fingers.py\n" + "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 2:
        print("usage: merge_fingers.py EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    source, target = map(Path, argv)
    try:
        merged = merge(source.read_text())
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {source}: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(merged)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
