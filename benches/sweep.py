# Code sweep: nine codes, each read once it has settled, in three transients side by side

import argparse
import os
import sys

from benches import measure, post, trim
from benches.measure import MeasureError
from model import coding

# Each transient resets, runs its first code from the start and steps the code a nanosecond ahead of every second
# frame's launch (26, 50 ns), as the model bench does. Each code is read from SETTLE_NS after its first frame at the
# outputs, over a frame's worth of slots, because the first slot after a way change reads about 3% under the next
# and the output network takes about 8 ns to settle after a level change. l = 18 drives every way in every slot,
# so one slot reads it.
SEGMENTS = ((0, 1, 2), (6, 9, 12), (14, 17, 18))
CODES = tuple(code for codes in SEGMENTS for code in codes)
FIRST_STEP_NS = 26.0
HOLD_NS = 2 * coding.SLOTS * coding.CYCLES_PER_SLOT * trim.PERIOD * 1e9
SETTLE_NS = 8.0
READ_SLOTS = {code: 1 if code == coding.LEVELS else coding.SLOTS for code in CODES}

# The last reading ends about 4.5 ns plus its slots after the last change at ss_cold, which the tail covers
TAIL_NS = 5.5
VECTORS = ("v(frame) " + " ".join(f"v(code{bit})" for bit in range(5)) + " v(lp) v(ln) "
           + " ".join(f"v(out{way}_p)" for way in range(coding.WAYS))
           + " i(vvdd) i(vvpa) v(rf_p) v(rf_n) i(vrf_p) i(vrf_n)")


def schedule(codes):
    """(time in ns, code) of a segment: its first code from the start, then a change every two frames."""
    return [(0.0, codes[0])] + [(FIRST_STEP_NS + HOLD_NS * index, code) for index, code in enumerate(codes[1:])]


def stop_ns(codes):
    slot_ns = coding.CYCLES_PER_SLOT * trim.PERIOD * 1e9
    return schedule(codes)[-1][0] + 1.0 + SETTLE_NS + READ_SLOTS[codes[-1]] * slot_ns + TAIL_NS


def segment_deck(codes, raw, root=trim.ROOT):
    steps = schedule(codes)
    lines = trim.deck_header(f"Triad code sweep, codes {' '.join(str(code) for code in codes)}", root)
    lines.append(f".include {root}/benches/pins_default.spice")
    for bit in range(5):
        lines.append(f"vcode{bit} code{bit} 0 {trim.pwl([(time, (code >> bit) & 1) for time, code in steps])}")
    return "\n".join(lines + trim.deck_footer(VECTORS, stop_ns(codes), raw)) + "\n"


def bench():
    os.chdir(os.environ["SIGNOFF_DIR"])
    trim.local_copies()
    vdd, vpa = post.supply("vdd"), post.supply("vpa")

    # Start the three segments, then read each as it ends
    runs = [(trim.start(segment_deck(codes, f"segment{index}.raw"), f"segment{index}"), f"segment{index}",
             f"segment{index}.raw") for index, codes in enumerate(SEGMENTS)]
    frames = []
    for codes, (time, waves) in zip(SEGMENTS, trim.finish_all(runs)):
        frames += post.settled_levels(time, waves, vdd, vpa, codes, SETTLE_NS * 1e-9, READ_SLOTS)

    frames.sort(key=lambda frame: frame[0])
    for frame in frames:
        post.print_frame(*frame)
    error, level = measure.level_error_lsb({frame[0]: abs(frame[1]) for frame in frames})
    print(f"worst level {level}")
    print(f"level_error_lsb = {error:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="the transistor code sweep at the default trim")
    parser.parse_args(argv)
    try:
        bench()
    except (MeasureError, KeyError, OSError) as error:
        print(f"sweep failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
