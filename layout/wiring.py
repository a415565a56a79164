"""Loop resistance of the drawn output stage.

Reads the wiring summary that layout/output_stage.tcl writes beside the GDS:
    python3 layout/wiring.py [build/layout/output_stage_wiring.csv]
"""

import csv
import math
import sys
from collections import defaultdict

# Sheet resistance in ohm/sq and resistance per cut in ohm, typical values
# (SG13G2 process specification, section 2.13 "Resistances, Line Width Deltas, Temperature Coefficients"
# and section 2.14 "Contact & Via Resistances")
SHEET = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088,
         "TopMetal1": 0.018, "TopMetal2": 0.011}
CUT = {"Cont": 17.0, "Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2, "TopVia2": 1.1}

# Temperature coefficients of the sheet resistances in 1/K (same section 2.13), applied from room temperature.
# The specification gives none for the cuts, so they take the Metal2 to Metal5 value.
TC = {"Metal1": 3400e-6, "Metal2": 3500e-6, "Metal3": 3500e-6, "Metal4": 3500e-6, "Metal5": 3500e-6,
      "TopMetal1": 3700e-6, "TopMetal2": 3800e-6}
CUT_TC = 3500e-6
ROOM_C = 27.0
HOT_C = 85.0

# Current limits at 105 C, 11 years, in mA per um of width or mA per cut
# (SG13G2 process specification, section 2.15 "Maximum Current Densities"); 85 C is below their temperature
SHEET_LIMIT = {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0,
               "TopMetal1": 15.0, "TopMetal2": 16.0}
CUT_LIMIT = {"Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4, "TopVia2": 10.0}

# Contacts, Via1 and the Via2 on the 0.2 um source and drain strips are set by the finger count, not by the
# straps: they are judged at the mean of a half-wave (peak / pi), the rest at the peak.
FINGER_LAYERS = {"Cont", "Via1", "Via2"}

PEAK_MA = 100.0
LOOP_MAX = 1.0
SPREAD_MAX = 0.02
PATHS = ("vpa", "out_pmos", "out_nmos", "vss")


def spread_squares(x_lo, x_hi, x_exit, width):
    """Power-equivalent squares of a strap fed evenly over [x_lo, x_hi] and drained at x_exit."""
    length = x_hi - x_lo
    if length <= 0 or width <= 0:
        raise ValueError(f"bad strap: {x_lo} to {x_hi}, width {width}")
    total = 0.0
    # part of the feed on each side of the exit, and plain strap between the feed and the exit
    for a, b in ((x_lo, min(x_hi, x_exit)), (max(x_lo, x_exit), x_hi)):
        if b > a:
            share = (b - a) / length
            total += share ** 2 * (b - a) / 3.0
    if x_exit > x_hi:
        total += x_exit - x_hi
    if x_exit < x_lo:
        total += x_lo - x_exit
    return total / width


def spread_peak(x_lo, x_hi, x_exit):
    """Largest share of the strap's current that passes one point."""
    length = x_hi - x_lo
    if x_exit >= x_hi or x_exit <= x_lo:
        return 1.0
    return max(x_exit - x_lo, x_hi - x_exit) / length


def element(row, temp=ROOM_C):
    """Resistance in ohm at temp (C) and worst use of the current limit (1.0 = at the limit) of one element."""
    layer, kind = row["layer"], row["kind"]
    fraction = float(row["fraction"])
    current = PEAK_MA * fraction
    if kind == "cuts":
        count = int(row["a"])
        if count <= 0:
            raise ValueError(f"{row['element']}: no cuts")
        warm = 1 + CUT_TC * (temp - ROOM_C)
        return warm * CUT[layer] / count, current / count / CUT_LIMIT[layer]
    warm = 1 + TC[layer] * (temp - ROOM_C)
    if kind == "sheet":
        length, width = float(row["a"]), float(row["b"])
        if length < 0 or width <= 0:
            raise ValueError(f"{row['element']}: bad strap {length} x {width}")
        return warm * SHEET[layer] * length / width, current / width / SHEET_LIMIT[layer]
    if kind == "spread":
        x_lo, x_hi, x_exit, width = (float(row[k]) for k in "abcd")
        peak = current * spread_peak(x_lo, x_hi, x_exit)
        return warm * SHEET[layer] * spread_squares(x_lo, x_hi, x_exit, width), peak / width / SHEET_LIMIT[layer]
    raise ValueError(f"unknown element kind {kind!r}")


def read(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path}: no elements")
    return rows


def paths(rows, temp=ROOM_C):
    """Power-equivalent resistance of each (path, way, side), and the worst element use by layer."""
    resistance = defaultdict(float)
    use = defaultdict(float)
    for row in rows:
        ohm, load = element(row, temp)
        key = (row["path"], int(row["way"]), row["side"])
        resistance[key] += float(row["fraction"]) ** 2 * ohm
        use[row["layer"]] = max(use[row["layer"]], load)
    return resistance, use


def loops(resistance):
    """Per way: vpa, one output branch and vss, each averaged over the cases that carry the loop current."""
    ways = sorted({way for _, way, _ in resistance})
    table = {}
    for way in ways:
        def mean(path):
            values = [resistance[(path, way, side)] for side in "pn" if (path, way, side) in resistance]
            if len(values) != 2:
                raise ValueError(f"way {way}: {path} is missing on a side")
            return sum(values) / 2
        out = (mean("out_pmos") + mean("out_nmos")) / 2
        vpa, vss = mean("vpa"), mean("vss")
        # P output high: P side's PMOS and N side's NMOS conduct; P output low: the other two
        high = sum(resistance[key] for key in (("vpa", way, "p"), ("out_pmos", way, "p"),
                                               ("out_nmos", way, "n"), ("vss", way, "n")))
        low = sum(resistance[key] for key in (("vpa", way, "n"), ("out_pmos", way, "n"),
                                              ("out_nmos", way, "p"), ("vss", way, "p")))
        table[way] = {"vpa": vpa, "out": out, "vss": vss, "loop": vpa + 2 * out + vss, "high": high, "low": low}
    return table


def main(argv):
    source = argv[1] if len(argv) > 1 else "build/layout/output_stage_wiring.csv"
    print(f"wiring: reading {source}")
    rows = read(source)
    resistance, use = paths(rows)
    table = loops(resistance)
    hot = loops(paths(rows, HOT_C)[0])

    print(f"way   vpa_ohm  out_ohm  vss_ohm  loop_ohm  P high  P low   (at {ROOM_C:.0f} C; loop at {HOT_C:.0f} C)")
    for way, r in table.items():
        print(f"{way:3d}   {r['vpa']:.4f}   {r['out']:.4f}   {r['vss']:.4f}   {r['loop']:.4f}"
              f"    {r['high']:.4f}  {r['low']:.4f}   {hot[way]['loop']:.4f}")

    print(f"use of the current limits at {PEAK_MA:.0f} mA peak per path (finger level also at the half-wave mean):")
    for layer in sorted(use, key=use.get, reverse=True):
        mean = f"   {100 * use[layer] / math.pi:5.1f} % at the mean" if layer in FINGER_LAYERS else ""
        print(f"  {layer:10s} {100 * use[layer]:5.1f} % at the peak{mean}")

    loop = [r["loop"] for r in table.values()]
    spread = 0.0
    for case in ("loop", "high", "low"):
        values = [r[case] for r in table.values()]
        spread = max(spread, (max(values) - min(values)) / min(values))
    print(f"largest loop spread between ways {100 * spread:.2f} % (mean, P high and P low)")
    print(f"core parameters at {ROOM_C:.0f} C:")
    for part in ("out", "vpa", "vss"):
        print(".param " + " ".join(f"rwire_{part}{way}={r[part]:.3f}" for way, r in table.items()))

    failed = []
    if max(loop) > LOOP_MAX:
        failed.append(f"a loop is {max(loop):.3f} ohm, over {LOOP_MAX} ohm")
    if spread > SPREAD_MAX:
        failed.append(f"the ways' loops differ by {100 * spread:.2f} %")
    for layer, load in use.items():
        if load / (math.pi if layer in FINGER_LAYERS else 1.0) > 1.0:
            failed.append(f"{layer} is over its current limit")
    for message in failed:
        print(f"wiring: FAIL {message}")
    if not failed:
        print("wiring: loops within limits")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
