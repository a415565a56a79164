# Trim benches: production trim in simulation and the trim-table measurement

import argparse
import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from benches import measure, post
from benches.measure import MeasureError
from benches.raw import read_raw
from model import coding, transfer
from model.trim import CODES, DEFAULT_CODE, TABLE, Rejected, TrimError, read_table, trim_part

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = 2.0e9
PERIOD = 1.0 / FREQUENCY

# Trim-table schedule, in two transients side by side: way 0 through every code, and ways 1 and 2 at both ends,
# with (test_way change, step to code 7, (code-0 reading, code-7 reading)) for ways 1 and 2.
# A way first driven after reset drives from about 6.5 ns, and the vpa decoupling and the output network need about
# 9 ns to settle, so the first code is read from 18 ns. After a way change the output network rings for about
# 10 ns, so way 2 is read 8.75 ns after its test_way change, which the outputs follow about 2.2 ns later; the three
# ways' code-0 readings then agree within 0.06% without mismatch (trim-table bench at tt, CI run of commit 45ef5da,
# with ways 1 and 2 both read after a change).
TABLE_START_NS = 18.0
TABLE_STEP_NS = 3.0
TABLE_SETTLE_NS = 0.9
TABLE_STOP_NS = 42.2
OTHER_WAYS = {1: (0.0, 21.0, (18.9, 22.0)), 2: (26.0, 37.0, (34.75, 38.0))}
OTHER_STOP_NS = 40.2
TABLE_CYCLES = 4

# Test-mode schedule of a trim pass: each way alone, read on the trim-table bench's settling times, the first
# way when that bench reads its first code and each later way as long after its test_way change as that bench
# reads ways 1 and 2. Reading sooner caught the ways in the ringing, and the procedure then trimmed the ringing.
FIRST_READ_NS = TABLE_START_NS + TABLE_SETTLE_NS
CHANGE_READ_NS = OTHER_WAYS[2][2][0] - OTHER_WAYS[2][0]
MEASURE_CYCLES = TABLE_CYCLES


def pass_schedule(ways=range(coding.WAYS)):
    """(test_way change, start of the reading) of each of `ways` in a trim pass, in their order, in ns."""
    reading_ns = MEASURE_CYCLES * PERIOD * 1e9
    schedule = [(0.0, FIRST_READ_NS)]
    for _ in list(ways)[1:]:
        change = schedule[-1][1] + reading_ns + 0.1
        schedule.append((change, change + CHANGE_READ_NS))
    return schedule


def pwl(changes):
    """A PWL source body from (time in ns, logic level) pairs, starting at time 0."""
    points = [f"0 {'{vdd}' if changes[0][1] else 0}"]
    level = changes[0][1]
    for time, value in changes[1:]:
        if value != level:
            points.append(f"{time:g}n {'{vdd}' if level else 0} {time + 0.05:g}n {'{vdd}' if value else 0}")
            level = value
    return f"pwl({' '.join(points)})"


def deck_header(title, root=ROOT):
    """Title, models, netlists, harness and reset of a whole-circuit deck written by a command bench."""
    return [
        title,
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        ".include triad.spice",
        f".include {root}/spice/core.spice",
        f".include {root}/spice/way.spice",
        f".include {root}/benches/balun.spice",
        f".include {root}/benches/package.spice",
        ".include harness.spice",
        "vrst rst_n_src 0 pwl(0 0 0.5n 0 0.55n {vdd})",
        "rrst rst_n_src rst_n 200",
    ]


def deck(trims, test_ways, stop, root=ROOT, raw="pass.raw"):
    """A test-mode transient.

    `trims` maps each way to its (time in ns, code) schedule and `test_ways` is the
    (time in ns, way) schedule of test_way.
    """
    lines = deck_header("Triad trim pass", root) + ["vtest_en test_en 0 {vdd}"]
    for bit in range(5):
        lines.append(f"vcode{bit} code{bit} 0 0")
    for bit in range(2):
        lines.append(f"vtest_way{bit} test_way{bit} 0 {pwl([(time, (way >> bit) & 1) for time, way in test_ways])}")
    for way in range(coding.WAYS):
        for bit in range(3):
            lines.append(f"vtrim{way}_{bit} trim{way}_{bit} 0 {pwl([(time, (code >> bit) & 1) for time, code in trims[way]])}")

    vectors = "v(lp) v(ln) v(vpa) v(vss) " + " ".join(f"v(out{way}_p) v(out{way}_n) l.xbalun.xt{way}.lpri#branch"
                                                      for way in range(coding.WAYS))
    return "\n".join(lines + deck_footer(vectors, stop, raw)) + "\n"


def deck_footer(vectors, stop, raw):
    """Save `vectors`, run the transient to `stop` ns and write them to the binary raw file `raw`."""
    return [
        f".save {vectors}",
        f".tran 10p {stop:g}n",
        ".control",
        "run",
        "set filetype=binary",
        f"write {raw} {vectors}",
        ".endc",
        ".end",
    ]


def pass_deck(codes, ways=range(coding.WAYS), raw="pass.raw"):
    """One trim pass: test_way steps through `ways` on the pass schedule."""
    schedule = pass_schedule(ways)
    test_ways = [(change, way) for way, (change, _) in zip(ways, schedule)]
    trims = {way: [(0.0, code)] for way, code in enumerate(codes)}
    return deck(trims, test_ways, schedule[-1][1] + MEASURE_CYCLES * PERIOD * 1e9 + 0.2, raw=raw)


def local_copies(root=ROOT):
    """Copy the decks that name files by project path into the run folder with absolute paths."""
    triad = (root / "spice" / "triad.spice").read_text().replace("$ROOT", str(root))
    Path("triad.spice").write_text(triad)
    harness = (root / "benches" / "harness.spice").read_text()
    for name in ("balun", "package"):
        harness = harness.replace(f".include benches/{name}.spice", "")
    Path("harness.spice").write_text(harness)


def way_phasors(time, waves, ways=range(coding.WAYS)):
    """Fundamental of the load voltage with each of `ways` alone, over whole cycles after it settles.

    Each is a phasor in volts, with its phase taken against time zero, in the order of `ways`.
    """
    output = waves["v(lp)"] - waves["v(ln)"]
    phasors = []
    for way, (change, start) in zip(ways, pass_schedule(ways)):
        edges = [edge for edge in measure.rising_edges(time, waves[f"v(out{way}_p)"], float(os.environ["SIGNOFF_VPA"]) / 2)
                 if change * 1e-9 < edge < start * 1e-9]
        if not edges:
            raise MeasureError(f"way {way} does not drive between its test_way change and its reading")
        phasors.append(absolute(measure.fundamental(time, output, FREQUENCY, start * 1e-9, MEASURE_CYCLES), start * 1e-9))
    return phasors


def absolute(phasor, start):
    """A fundamental read from `start` seconds on, turned to its phase against time zero."""
    return phasor * cmath.exp(-2j * math.pi * FREQUENCY * start)


def start(text, name):
    """Start ngspice on a deck in the background, so that several runs can go side by side."""
    Path(f"{name}.spice").write_text(text)
    print(f"simulating {name}", flush=True)
    with open(f"{name}.log", "w") as log:
        return subprocess.Popen(["ngspice", "-b", f"{name}.spice"], stdout=log, stderr=subprocess.STDOUT)


def finish(process, name, raw):
    if process.wait() != 0 or not Path(raw).exists():
        raise MeasureError(f"ngspice failed on {name}, see {name}.log")
    return read_raw(raw)


def stop(processes):
    """Stop the runs that are still going, after one of a set run side by side has failed."""
    for process in processes:
        if process.poll() is None:
            process.kill()
            process.wait()


def finish_all(runs):
    """Time axis and vectors of each of `runs`, (process, name, raw) started side by side, in their order."""
    try:
        return [finish(process, name, raw) for process, name, raw in runs]
    finally:
        stop([process for process, _, _ in runs])


def simulate(text, name):
    """Run one deck that writes NAME.raw, and read it."""
    Path(f"{name}.raw").unlink(missing_ok=True)
    return finish(start(text, name), name, f"{name}.raw")


# Loop resistances for the model: the output stage alone with the core's wiring, each way active in turn at its
# trim code while the other two are parked. A parked way's load carries vpa in series, alternating in sign, so
# that it carries about the current of an active way. The load is about what a primary presents at the carrier,
# so the devices carry about their RF current.
LOOP_LOAD_OHM = 30.0
LOOP_STATES = 2 * coding.WAYS


def core_lines(path=ROOT / "spice" / "core.spice"):
    """The output stage's instance and the wiring resistors of each way's loop, as the core has them."""
    lines = [line for line in post.core_text(path).splitlines()
             if re.match(r"(\.param\s+rwire_|rwire_\S+\s|xout\s.*\soutput_stage\s*$)", line, re.I)]
    if sum(1 for line in lines if line.lower().startswith("xout")) != 1:
        raise MeasureError(f"{path} holds no single output_stage instance xout")
    wired = {line.split()[0].lower() for line in lines if line.lower().startswith("rwire_")}
    for way in range(coding.WAYS):
        if not {f"rwire_out{way}_p", f"rwire_out{way}_n", f"rwire_vpa{way}", f"rwire_vss{way}"} <= wired:
            raise MeasureError(f"{path} lacks a wiring resistor of way {way}")
    return lines


def select(states, value):
    """A B-source expression that is `value` in the listed sel states and 0 elsewhere."""
    if value == "0" or not states:
        return "0"
    return " + ".join(f"(abs(v(sel) - {state}) < 0.5 ? {value} : 0)" for state in states)


def loop_deck(codes):
    """DC states of the output stage: way k active at sel = 2k (P output high) and 2k + 1 (N output high)."""
    lines = [
        "Triad loop resistances",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        *core_lines(),
        "vvdd vdd 0 {vdd}",
        "vvpa vpa 0 {vpa}",
        "vvss vss 0 0",
        "vsel sel 0 0",
    ]
    for way, code in enumerate(codes):
        active = [2 * way, 2 * way + 1]
        parked = [state for state in range(LOOP_STATES) if state not in active]
        lines += [
            f"bd{way}p d{way}p 0 v = {select(active[:1], '{vdd}')}",
            f"bd{way}n d{way}n 0 v = {select(active[1:], '{vdd}')}",
            f"bk{way}p k{way}p 0 v = {select(parked, '{vdd}')}",
            f"bk{way}n k{way}n 0 v = {select(parked, '{vdd}')}",
        ]
        # A parked way enables every segment of its P output and none of its N output (the gate's segment enables)
        for bit in range(3):
            level = "{vdd}" if (code >> bit) & 1 else "0"
            lines.append(f"be{way}p{bit} e{way}p{bit} 0 v = {select(active, level)} + {select(parked, '{vdd}')}")
            lines.append(f"be{way}n{bit} e{way}n{bit} 0 v = {select(active, level)}")
        even = [state for state in parked if state % 2 == 0]
        odd = [state for state in parked if state % 2]
        lines += [
            f"rl{way} out{way}_p m{way} {LOOP_LOAD_OHM:g}",
            f"bdrive{way} m{way} out{way}_n v = {select(even, '{vpa}')} + {select(odd, '-{vpa}')}",
        ]
    vectors = " ".join(f"v(out{way}_p) v(out{way}_n) v(m{way})" for way in range(coding.WAYS))
    lines += [
        ".control",
        f"dc vsel 0 {LOOP_STATES - 1} 1",
        f"wrdata loops.txt {vectors}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def loop_ohms(path, vpa):
    """Active and parked loop resistance of each way from the DC states of the loop deck."""
    names = [f"v({node})" for way in range(coding.WAYS) for node in (f"out{way}_p", f"out{way}_n", f"m{way}")]
    states, volts = measure.read_wrdata(path, names)
    if len(states) != LOOP_STATES or not all(abs(state - index) < 1e-6 for index, state in enumerate(states)):
        raise MeasureError(f"{path} does not hold the {LOOP_STATES} states of the loop deck")
    active, parked = [], []
    for way in range(coding.WAYS):
        across = volts[f"v(out{way}_p)"] - volts[f"v(out{way}_n)"]
        current = (volts[f"v(out{way}_p)"] - volts[f"v(m{way})"]) / LOOP_LOAD_OHM
        ohms = {"active": [], "parked": []}
        # Magnitudes only: the way-alone phasors carry each way's polarity, so a way wired the other way round
        # still gets its resistances here and shows in the model as a way in opposite phase.
        for state in range(LOOP_STATES):
            if state // 2 == way:
                # driving: the bridge's open-circuit voltage is vpa
                ohms["active"].append((vpa - abs(across[state])) / abs(current[state]))
            else:
                # parked: the load pushes the current in against the outputs
                ohms["parked"].append(abs(across[state]) / abs(current[state]))
        for kind, values in ohms.items():
            if not all(math.isfinite(value) and value > 0 for value in values):
                raise MeasureError(f"way {way} {kind} resistance is not positive: {values}")
        active.append(sum(ohms["active"]) / len(ohms["active"]))
        parked.append(sum(ohms["parked"]) / len(ohms["parked"]))
    return active, parked


def loop_resistances(codes):
    """Active resistance of each way at its trim code and its parked resistance, from a DC run of the output stage."""
    Path("loops.spice").write_text(loop_deck(codes))
    Path("loops.txt").unlink(missing_ok=True)
    print("simulating loops", flush=True)
    result = subprocess.run(["ngspice", "-b", "loops.spice"], capture_output=True, text=True)
    Path("loops.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not Path("loops.txt").exists():
        raise MeasureError("ngspice failed on loops, see loops.log")
    return loop_ohms("loops.txt", float(os.environ["SIGNOFF_VPA"]))


def level_error(phasors, codes):
    """Peak level error over every code of the model built from the way readings at `codes`, and its level."""
    active, parked = loop_resistances(codes)
    for way, code in enumerate(codes):
        print(f"way {way}: active {active[way]:.4f} ohm at trim code {code}, parked {parked[way]:.4f} ohm")
    try:
        stage = transfer.from_readings(phasors, active, parked, transfer.read_balun())
        amplitudes = {code: abs(value) for code, value in stage.levels().items()}
        return transfer.level_error_lsb(amplitudes)
    except transfer.ModelError as error:
        raise MeasureError(f"model: {error}") from error


def bench(args):
    os.chdir(os.environ["SIGNOFF_DIR"])
    local_copies()
    table, expected = read_table(args.table)

    before_phasors = way_phasors(*simulate(pass_deck([DEFAULT_CODE] * coding.WAYS, raw="before.raw"), "before"))
    before = [abs(phasor) for phasor in before_phasors]
    print("before trim: " + ", ".join(f"way {way} {value * 1e3:.2f} mV" for way, value in enumerate(before)))
    print(f"spread_before_pct = {measure.spread_percent(before):.4f}")

    # Read again only the ways whose code moved. The segments of a way parked all through a pass do not follow its
    # code (the gate enables every segment of its P output and none of its N output), so a way that kept its code
    # reads nearly as before: with all three read again, sample 2 at tt gave a spread after trim of 0.309%, and with
    # only its moved way 0 read again, 0.296% (trim bench, CI run of commit f281363 and signoff sim at tt).
    after_phasors = list(before_phasors)

    def read_again(codes, moved):
        print(f"reading again way {', '.join(str(way) for way in moved)}, whose code moved")
        phasors = way_phasors(*simulate(pass_deck(codes, moved, raw="after.raw"), "after"), moved)
        for way, phasor in zip(moved, phasors):
            after_phasors[way] = phasor
        return [abs(phasor) for phasor in phasors]

    try:
        codes, after = trim_part(before, table, expected, read_again)
    except Rejected as reason:
        raise MeasureError(f"the part is rejected: {reason}") from None
    if codes == [DEFAULT_CODE] * coding.WAYS:
        print("every way stays at the default code, so the after-trim reading is the before-trim one")
    print("after trim: " + ", ".join(f"way {way} {value * 1e3:.2f} mV" for way, value in enumerate(after)))
    print(f"trim codes: {' '.join(str(code) for code in codes)}")
    print(f"spread_after_pct = {measure.spread_percent(after):.4f}")

    error, level = level_error(after_phasors, codes)
    print(f"worst level after trim {level}")
    print(f"level_error_lsb = {error:.4f}")


# Design range of the segments, and the spread allowed about an even step
MIN_RANGE_PCT = 0.7
STEP_RATIO = (0.3, 3.0)
WAY_RANGE_TOLERANCE = 0.3
TABLE_TOLERANCE = 1e-3


def table_decks():
    """Way 0 stepped through every code, and ways 1 and 2 at codes 0 and 7."""
    way0 = {0: [(0.0, 0)] + [(TABLE_START_NS + TABLE_STEP_NS * code, code) for code in CODES if code]}
    others = {way: [(0.0, 0), (step, 7)] for way, (_, step, _) in OTHER_WAYS.items()}
    return (deck({**way0, **{way: [(0.0, DEFAULT_CODE)] for way in OTHER_WAYS}}, [(0.0, 0)], TABLE_STOP_NS, raw="table.raw"),
            deck({0: [(0.0, DEFAULT_CODE)], **others},
                 [(change, way) for way, (change, _, _) in OTHER_WAYS.items()], OTHER_STOP_NS, raw="others.raw"))


def reading(time, output, start_ns):
    return abs(measure.fundamental(time, output, FREQUENCY, start_ns * 1e-9, TABLE_CYCLES))


def step_errors(relative, ranges, committed):
    """Checks of the measured trim steps; returns the failures as text."""
    failures = []
    steps = [relative[code + 1] - relative[code] for code in range(7)]
    mean_step = (relative[7] - relative[0]) / 7
    range_pct = 100 * (relative[7] / relative[0] - 1)
    if range_pct < MIN_RANGE_PCT:
        failures.append(f"way 0 range {range_pct:.3f}% is under {MIN_RANGE_PCT}%")
    for code, step in enumerate(steps):
        if mean_step <= 0 or not STEP_RATIO[0] * mean_step <= step <= STEP_RATIO[1] * mean_step:
            failures.append(f"way 0 step {code} to {code + 1} is {100 * step:+.3f}%, mean {100 * mean_step:+.3f}%")
    for way, value in ranges.items():
        if not (1 - WAY_RANGE_TOLERANCE) * range_pct <= value <= (1 + WAY_RANGE_TOLERANCE) * range_pct:
            failures.append(f"way {way} range {value:.3f}% against {range_pct:.3f}% on way 0")
    if committed is not None:
        for code in CODES:
            if abs(relative[code] - committed[code]) > TABLE_TOLERANCE:
                failures.append(f"code {code} reads {relative[code]:.5f}, the committed table {committed[code]:.5f}")
    return failures


def table(args):
    os.chdir(os.environ["SIGNOFF_DIR"])
    local_copies()
    way0_deck, others_deck = table_decks()
    (time, waves), (other_time, other_waves) = finish_all(
        [(start(way0_deck, "table"), "table", "table.raw"), (start(others_deck, "others"), "others", "others.raw")])
    output = waves["v(lp)"] - waves["v(ln)"]
    way0 = {code: reading(time, output, TABLE_START_NS + TABLE_STEP_NS * code + TABLE_SETTLE_NS) for code in CODES}
    relative = {code: way0[code] / way0[DEFAULT_CODE] for code in CODES}
    other_output = other_waves["v(lp)"] - other_waves["v(ln)"]
    ranges = {}
    for way, (_, _, (low, high)) in OTHER_WAYS.items():
        ranges[way] = 100 * (reading(other_time, other_output, high) / reading(other_time, other_output, low) - 1)
    for code in CODES:
        print(f"way 0 code {code}: {way0[code] * 1e3:.3f} mV, relative {relative[code]:.5f}")
    for way, value in ranges.items():
        print(f"way {way} range: {value:.3f}%")

    with open("trim_table.csv", "w") as handle:
        handle.write("# Generated by make trim-table from the transistor trim-table bench at tt (benches/trim.py); "
                     "do not edit.\n")
        handle.write("code,relative,fundamental_v\n")
        for code in CODES:
            handle.write(f"{code},{relative[code]:.6f},{way0[code]:.6f}\n")

    # A missing committed table fails here, after the new one is written for make trim-table to take
    committed, _ = read_table(args.table)
    failures = step_errors(relative, ranges, committed)
    for failure in failures:
        print(f"trim step error: {failure}")
    print(f"range_pct = {100 * (relative[7] / relative[0] - 1):.4f}")
    print(f"step_errors = {len(failures)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="production trim of the way amplitudes")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("bench", help="trim one part in simulation, as a sign-off command bench")
    command.add_argument("--table", default=TABLE)
    command = commands.add_parser("table", help="measure the trim steps and write the trim table")
    command.add_argument("--table", default=TABLE)
    args = parser.parse_args(argv)
    try:
        {"bench": bench, "table": table}[args.command](args)
    except (MeasureError, TrimError, KeyError, OSError) as error:
        print(f"trim failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
