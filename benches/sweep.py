# Code sweep: nine codes, one frame each, in three transients side by side

import argparse
import os
import sys

from benches import measure, post, trim
from benches.measure import MeasureError
from model import coding

# Each transient resets, runs its first code from the start and steps the code a nanosecond ahead of each later
# frame's launch. The second and third start with a lead-in frame of the code that precedes their first swept
# code in the whole sweep, so that every swept frame follows the same code as in one long run. The lead-in frame
# also carries the start-up, which the output network has settled from by its end.
SEGMENTS = (
    (None, (0, 1, 2)),
    (2, (6, 9, 12)),
    (12, (14, 17, 18)),
)
CODES = tuple(code for _, codes in SEGMENTS for code in codes)
FIRST_STEP_NS = 16.0
FRAME_NS = coding.SLOTS * coding.CYCLES_PER_SLOT * trim.PERIOD * 1e9
TAIL_NS = 15.5
VECTORS = ("v(frame) " + " ".join(f"v(code{bit})" for bit in range(5)) + " v(lp) v(ln) "
           + " ".join(f"v(out{way}_p)" for way in range(coding.WAYS))
           + " i(vvdd) i(vvpa) v(rf_p) v(rf_n) i(vrf_p) i(vrf_n)")


def schedule(lead, codes):
    """(time in ns, code) of a segment: its first code from the start, then one change a frame."""
    order = ([lead] if lead is not None else []) + list(codes)
    return [(0.0, order[0])] + [(FIRST_STEP_NS + FRAME_NS * index, code) for index, code in enumerate(order[1:])]


def segment_deck(lead, codes, raw, root=trim.ROOT):
    steps = schedule(lead, codes)
    lines = trim.deck_header(f"Triad code sweep, codes {' '.join(str(code) for code in codes)}", root)
    lines.append(f".include {root}/benches/pins_default.spice")
    for bit in range(5):
        lines.append(f"vcode{bit} code{bit} 0 {trim.pwl([(time, (code >> bit) & 1) for time, code in steps])}")
    return "\n".join(lines + trim.deck_footer(VECTORS, steps[-1][0] + TAIL_NS, raw)) + "\n"


def merge(segments):
    """Frames of the swept codes from each segment's frames, leaving out the lead-in frames.

    `segments` pairs each segment's (lead, codes) with the frames that its run read.
    Each swept code must be read exactly once, in its own segment.
    """
    swept = {}
    for (lead, codes), frames in segments:
        read = [frame for frame in frames if frame[0] in codes]
        if sorted(frame[0] for frame in read) != sorted(codes):
            raise MeasureError(f"the segment of codes {list(codes)} read codes {[frame[0] for frame in frames]}")
        for frame in read:
            if frame[0] in swept:
                raise MeasureError(f"code {frame[0]} is swept twice")
            swept[frame[0]] = frame
    return [swept[code] for code in sorted(swept)]


def bench():
    os.chdir(os.environ["SIGNOFF_DIR"])
    trim.local_copies()
    vdd, vpa = post.supply("vdd"), post.supply("vpa")

    # Start the three segments, then read each as it ends
    runs = [(trim.start(segment_deck(lead, codes, f"segment{index}.raw"), f"segment{index}"), f"segment{index}",
             f"segment{index}.raw") for index, (lead, codes) in enumerate(SEGMENTS)]
    segments = [(segment, post.sweep_frames(time, waves, vdd, vpa))
                for segment, (time, waves) in zip(SEGMENTS, trim.finish_all(runs))]

    frames = merge(segments)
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
