#!/usr/bin/env python3
# Merge the extracted fingers of the output stage

"""Write the extracted output stage with its parallel fingers merged.

Magic extracts every finger as a device of its own, which makes the stage about
twelve times slower to simulate than its schematic. Fingers whose drain and
source (either way round, with their junctions turned to match), gate, bulk, model, length and width agree are in
parallel, because a capacitance-only extraction joins them with no resistance,
so each such group becomes one device with the summed width, junction areas and
perimeters and ng set to the finger count. The kit's model then scales its
mismatch with the total width. Capacitors are kept as extracted.

Usage: merge_fingers.py EXTRACTED.spice > MERGED.spice
"""

import re
import sys
from collections import OrderedDict

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("as", "ad", "ps", "pd")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class MergeError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnum]?)", text.lower())
    if not match:
        raise MergeError(f"unparsed value {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def device(parts):
    """Nets, model and parameters of one extracted MOS line."""
    if len(parts) < 6 or parts[5] not in MOS_MODELS:
        raise MergeError(f"not a kit MOS line: {' '.join(parts)}")
    params = {}
    for item in parts[6:]:
        name, _, value = item.partition("=")
        if not value:
            raise MergeError(f"unparsed parameter {item}")
        params[name.lower()] = value
    for name in ("w", "l"):
        if name not in params:
            raise MergeError(f"{parts[0]} has no {name}")
    if params.get("ng", "1") != "1" or params.get("m", "1") != "1":
        raise MergeError(f"{parts[0]} is already a multi-finger device")
    return parts[1:5], parts[5], params


def merge(lines):
    """Merged netlist lines of one flat subcircuit."""
    text = re.sub(r"\n\+", " ", "\n".join(lines))
    header, groups, others = [], OrderedDict(), []
    inside = False
    for line in text.splitlines():
        parts = line.split()
        if not parts or line.startswith("*"):
            (others if inside else header).append(line)
        elif parts[0].lower() == ".subckt":
            if inside:
                raise MergeError("nested subcircuit")
            inside = True
            header.append(line)
        elif parts[0].lower() == ".ends":
            inside = False
            others.append(line)
        elif inside and parts[0][0].lower() == "x":
            (drain, gate, source, bulk), model, params = device(parts)
            ends = tuple(sorted((drain, source)))
            key = (model, ends, gate, bulk, number(params["l"]), number(params["w"]))
            group = groups.setdefault(key, {"fingers": 0, **{name: 0.0 for name in SUMMED}, "rest": params})
            group["fingers"] += 1
            # Count each junction on the net that the merged device puts first
            turned = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"} if (drain, source) != ends else {}
            for name in SUMMED:
                group[turned.get(name, name)] += number(params.get(name, "0"))
        elif inside and parts[0][0].lower() == "c":
            others.append(line)
        else:
            raise MergeError(f"unexpected line: {line}")
    if not groups:
        raise MergeError("no MOS devices found")

    merged = []
    for index, ((model, (drain, source), gate, bulk, length, width), group) in enumerate(groups.items()):
        fingers = group["fingers"]
        extra = " ".join(f"{name}={value}" for name, value in group["rest"].items()
                         if name not in SUMMED + ("w", "l", "ng", "m"))
        areas = " ".join(f"{name}={group[name]:.6g}" for name in SUMMED)
        merged.append(f"XM{index} {drain} {gate} {source} {bulk} {model} w={width * fingers:.6g} l={length:.6g} "
                      f"ng={fingers} {areas} {extra}".rstrip())
    body_end = others.index(next(line for line in others if line.lower().startswith(".ends")))
    return header + merged + others[:body_end] + others[body_end:]


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        lines = open(argv[1]).read().splitlines()
        result = merge(lines)
    except (OSError, MergeError, StopIteration) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    devices = sum(1 for line in result if line.startswith("XM"))
    print(f"* output stage extracted by Magic, {devices} devices after merging parallel fingers (layout/merge_fingers.py)")
    print("\n".join(result))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
