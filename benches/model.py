# Model bench: the model at the corner against the transistors at l = 6, 12 and 18

import argparse
import cmath
import math
import os
import re
import resource
import sys
import time as clock
from pathlib import Path

from benches import measure, post, trim
from benches.measure import MeasureError
from model import coding, transfer
from model.trim import DEFAULT_CODE

FREQUENCY = trim.FREQUENCY
PERIOD = trim.PERIOD
SLOT_S = coding.CYCLES_PER_SLOT * PERIOD
LEVELS = (6, 12, 18)

# Level schedule: each code is set 1 ns ahead of an encoder frame edge (3 ns + 12 ns k, as in the code sweep), every
# level is held for two frames, and each is read from SETTLE_NS after its first frame at the outputs.
# The envelope is not constant within a frame: the first slot after a way change reads about 3% under the second
# (l = 6 and 12), so those levels are read over a whole frame's worth of slots. In a run that held each level for two to
# three frames (tt), frame means read from 8 ns after a level's first frame were within 0.03% of those read later,
# and those read from its first frame 1 to 2% low.
# l = 15 comes first and is not compared: its slots hold two and three ways, and the model takes from them each
# way's factor with two and three ways driving (supply droop and delay), so the levels it predicts are not the ones
# it was given.
STATES_LEVEL = 15
SCHEDULE = ((0.0, STATES_LEVEL), (26.0, 6), (50.0, 12), (74.0, 18))
SETTLE_NS = 8.0

# l = 18 drives every way in every slot, so one slot reads it, and the run stops 1.5 ns after that slot at ss_cold
READ_SLOTS = {STATES_LEVEL: coding.SLOTS, 6: coding.SLOTS, 12: coding.SLOTS, 18: 1}
STOP_NS = 90.5
ALONE_NS = trim.pass_schedule()[-1][1] + trim.MEASURE_CYCLES * PERIOD * 1e9 + 0.2


def levels_deck(schedule=SCHEDULE, stop=STOP_NS, root=trim.ROOT):
    """Normal mode at the default trim, the code stepping through `schedule` of (time in ns, code)."""
    lines = trim.deck_header("Triad model levels", root) + [f".include {root}/benches/pins_default.spice"]
    for bit in range(5):
        lines.append(f"vcode{bit} code{bit} 0 {trim.pwl([(time, (code >> bit) & 1) for time, code in schedule])}")
    vectors = ("v(frame) " + " ".join(f"v(code{bit})" for bit in range(5)) + " v(lp) v(ln) v(vpa) v(vss) "
               + " ".join(f"v(out{way}_p) v(out{way}_n) l.xbalun.xt{way}.lpri#branch" for way in range(coding.WAYS)))
    return "\n".join(lines + trim.deck_footer(vectors, stop, "levels.raw")) + "\n"


def cells(netlist):
    """Subcircuits of the run's netlist, each with the note signoff puts above it."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {netlist}: {error}") from error
    names = re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)
    notes = dict(re.findall(r"^\*\s+(\S+),\s+(.*)$", text, re.M))
    return [f"{name} ({notes[name]})" if name in notes else name for name in names]


def level_readings(time, waves, vdd, vpa):
    """Load voltage phasor at each level, over READ_SLOTS slots from SETTLE_NS after its first frame."""
    windows = post.frame_windows(time, waves, vdd, vpa)
    output = waves["v(lp)"] - waves["v(ln)"]
    readings = {}
    for level in LEVELS:
        start, cycles = post.settled_window(time, waves, windows, level, SETTLE_NS * 1e-9, READ_SLOTS[level], vpa)
        readings[level] = trim.absolute(measure.fundamental(time, output, FREQUENCY, start, cycles), start)
        print(f"level {level}: read {start * 1e9:.2f} to {(start + cycles * PERIOD) * 1e9:.2f} ns, "
              f"{SETTLE_NS:.2f} ns after its first frame")
    return readings


def bridge(time, waves, way, start, cycles, ohms):
    """Source phasor of a way's bridge against time zero, and the mean supply at the core.

    The source is the bridge voltage (out_p less out_n) plus the primary current through the way's loop
    resistance `ohms`, so that it is the open-circuit square wave behind that resistance, as the model has it.
    """
    across = waves[f"v(out{way}_p)"] - waves[f"v(out{way}_n)"]
    voltage = trim.absolute(measure.fundamental(time, across, FREQUENCY, start, cycles), start)
    primary = waves[f"i(l.xbalun.xt{way}.lpri)"]
    current = trim.absolute(measure.fundamental(time, primary, FREQUENCY, start, cycles), start)
    supply = measure.average(time, waves["v(vpa)"] - waves["v(vss)"], start, start + cycles * PERIOD)
    return voltage + current * ohms, supply


def alone_states(time, waves, ohms):
    """Source phasor and core supply of each way alone, over the trim pass's readings."""
    return [bridge(time, waves, way, read * 1e-9, trim.MEASURE_CYCLES, ohms[way])
            for way, (_, read) in enumerate(trim.pass_schedule())]


def state_factors(time, waves, vdd, vpa, alone, ohms, level=STATES_LEVEL):
    """Each way's source factor by the number of ways driving, from the slots of `level` once it has settled.

    The factor is the core supply in those slots over the supply with the way alone, turned by the way's source
    phase in those slots against its phase alone. Slots with a single way driving take no factor.
    """
    windows = post.frame_windows(time, waves, vdd, vpa)
    start, _ = post.settled_window(time, waves, windows, level, SETTLE_NS * 1e-9, READ_SLOTS[level], vpa)
    # Read the last three cycles of each slot, clear of the slot's edges and of the first cycle after a way change
    start += PERIOD
    first_slot = int(round(SETTLE_NS * 1e-9 / SLOT_S))
    found = [{} for _ in range(coding.WAYS)]
    for index in range(READ_SLOTS[level]):
        slot = (first_slot + index) % coding.SLOTS
        active = [way for way in range(coding.WAYS) if coding.way_on(level, way, slot)]
        if len(active) < 2:
            continue
        for way in active:
            source, supply = bridge(time, waves, way, start + index * SLOT_S, coding.CYCLES_PER_SLOT - 1, ohms[way])
            found[way].setdefault(len(active), []).append((source, supply))
    factors = []
    for way, ((alone_source, alone_supply), states) in enumerate(zip(alone, found)):
        if not states:
            raise MeasureError(f"way {way} drives in no slot with other ways at l = {level}")
        factors.append({})
        for count, entries in sorted(states.items()):
            supply = sum(entry[1] for entry in entries) / len(entries)
            turn = sum(entry[0] / abs(entry[0]) for entry in entries)
            factors[way][count] = supply / alone_supply * turn / abs(turn) / (alone_source / abs(alone_source))
            print(f"way {way} with {count} ways driving: supply {supply:.4f} V against {alone_supply:.4f} V alone, "
                  f"source {math.degrees(cmath.phase(factors[way][count])):+.2f} deg against alone")
    return factors


def db(value):
    return 20 * math.log10(abs(value))


def bench():
    os.chdir(os.environ["SIGNOFF_DIR"])
    began = clock.time()
    print("cells: " + ", ".join(cells(os.environ["SIGNOFF_NETLIST"])))
    trim.local_copies()
    vdd, vpa = post.supply("vdd"), post.supply("vpa")
    codes = [DEFAULT_CODE] * coding.WAYS

    # Start both transients, then run the DC states while they go
    Path("alone.raw").unlink(missing_ok=True)
    Path("levels.raw").unlink(missing_ok=True)
    runs = [(trim.start(trim.pass_deck(codes, raw="alone.raw"), "alone"), "alone", "alone.raw"),
            (trim.start(levels_deck(), "levels"), "levels", "levels.raw")]
    try:
        active, parked = trim.loop_resistances(codes)
    except MeasureError:
        trim.stop([process for process, _, _ in runs])
        raise
    alone_run, levels_run = trim.finish_all(runs)
    alone = trim.way_phasors(*alone_run)
    measured = level_readings(*levels_run, vdd, vpa)
    states = state_factors(*levels_run, vdd, vpa, alone_states(*alone_run, active), active)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"simulated {ALONE_NS:.1f} ns alone and "
          f"{STOP_NS:.1f} ns of levels in {clock.time() - began:.0f} s, "
          f"{usage.ru_utime + usage.ru_stime:.0f} CPU-s in ngspice")

    # Build the model from the way-alone readings and the DC states
    try:
        stage = transfer.from_readings(alone, active, parked, transfer.read_balun(), states)
        for way, reading in enumerate(alone):
            print(f"way {way} alone: {abs(reading) * 1e3:.2f} mV at {math.degrees(cmath.phase(reading)):+.2f} deg")
        for line in transfer.describe(stage):
            print(line)
        predicted = {level: stage.fundamental(level) for level in LEVELS}

        # Record the model's whole transfer at this corner, for the datasheet
        transfer_levels = stage.levels()
        for level, value in transfer_levels.items():
            print(f"model transfer {level}: {abs(value) * 1e3:.2f} mV at {math.degrees(cmath.phase(value)):+.2f} deg")
        error_lsb, worst = transfer.level_error_lsb({level: abs(value) for level, value in transfer_levels.items()})
        print(f"model level error at the default trim: {error_lsb:.4f} LSB at level {worst}")
    except transfer.ModelError as error:
        raise MeasureError(f"model: {error}") from error

    errors, turns = [], []
    for level in LEVELS:
        model_value, circuit = predicted[level], measured[level]
        error = db(model_value) - db(circuit)
        turn = math.degrees(cmath.phase(model_value / circuit))
        errors.append(abs(error))
        turns.append(abs(turn))
        print(f"level {level}: model {abs(model_value) * 1e3:.2f} mV at {math.degrees(cmath.phase(model_value)):+.2f} deg, "
              f"transistors {abs(circuit) * 1e3:.2f} mV at {math.degrees(cmath.phase(circuit)):+.2f} deg, "
              f"{error:+.3f} dB, {turn:+.2f} deg")
    print(f"error_db = {max(errors):.4f}")
    print(f"phase_error_deg = {max(turns):.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="the model against the transistors at l = 6, 12 and 18")
    parser.parse_args(argv)
    try:
        bench()
    except (MeasureError, KeyError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
