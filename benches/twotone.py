# Two-tone bench: the encoder's code stream on the model

import argparse
import math
import sys

import numpy as np

from model import coding, transfer

FRAME_S = coding.SLOTS * coding.CYCLES_PER_SLOT / transfer.FREQUENCY
SLOT_S = FRAME_S / coding.SLOTS

# Tones 5.21 MHz apart (the frame rate over 16), so the envelope is sampled 16 times between its zeros and
# repeats every 32 frames. The band is one spacing each side of the carrier, which holds both tones with half a
# spacing to spare and leaves the third-order products outside. The record is whole envelope periods, so the
# spectrum needs no window and a longer record reads the same.
SPACING_HZ = 1 / (16 * FRAME_S)
BAND_HZ = SPACING_HZ
PERIODS = 8

# Ideal equal ways: with the active resistance equal to the parked one, its value only scales the output.
SOURCE_V = 4 * 1.2 / math.pi
LOOP_OHM = 4.6


class TwoToneError(ValueError):
    pass


def envelope_frames(spacing, periods):
    """Frames in a record of whole periods of the two-tone's complex envelope, cos(pi spacing t)."""
    frames = periods * 2 / (spacing * FRAME_S)
    if periods < 1 or abs(frames - round(frames)) > 1e-6:
        raise TwoToneError(f"{periods} envelope periods at {spacing / 1e6:.4f} MHz are not whole frames")
    return int(round(frames))


def encode(samples, levels=coding.LEVELS):
    """Code and carrier sign of each frame: the magnitude quantised to a code, the phase flipped below zero."""
    samples = np.asarray(samples, dtype=float)
    if samples.size == 0 or not np.all(np.isfinite(samples)):
        raise TwoToneError("the envelope is empty or not finite")
    codes = [coding.clamp(int(round(levels * abs(sample)))) for sample in samples]
    signs = np.where(samples < 0, -1.0, 1.0)
    return codes, signs


def slot_stream(stage, codes, signs):
    """Load voltage of every slot of the record, one frame a code."""
    table = {code: np.array(stage.slots(code)) for code in set(codes)}
    return np.concatenate([sign * table[code] for code, sign in zip(codes, signs)])


def spectrum(stream, slot_s):
    """Lines of a periodic record of held slot phasors: offset from the carrier in Hz, and power over the total.

    The record repeats, so its spectrum is a line at every multiple of 1/record. Each slot
    holds its phasor for slot_s, which weighs line k by sinc(k / N)^2 against the samples' DFT.
    The offsets are in FFT order.
    """
    stream = np.asarray(stream, dtype=complex)
    if stream.size < 2 or not np.all(np.isfinite(stream)):
        raise TwoToneError("the slot stream is short or not finite")
    total = np.mean(np.abs(stream) ** 2)
    if not total > 0:
        raise TwoToneError("the record holds no power")
    count = stream.size
    lines = np.fft.fft(stream) / count
    frequencies = np.fft.fftfreq(count, d=slot_s)
    power = np.abs(lines) ** 2 * np.sinc(frequencies * slot_s) ** 2
    return frequencies, power / total


def inband_share(stream, slot_s, band):
    """Power within `band` of the carrier over the total power, of a periodic record of held slot phasors."""
    frequencies, share = spectrum(stream, slot_s)
    return float(np.sum(share[np.abs(frequencies) <= band * (1 + 1e-9)]))


def main(argv=None):
    parser = argparse.ArgumentParser(description="a PWM-encoded two-tone on the model, ideal equal ways")
    parser.add_argument("--periods", type=int, default=PERIODS, help="envelope periods in the record")
    args = parser.parse_args(argv)
    try:
        balun = transfer.read_balun()
        stage = transfer.Stage([transfer.Way(SOURCE_V, LOOP_OHM, LOOP_OHM) for _ in range(coding.WAYS)], balun)
        frames = envelope_frames(SPACING_HZ, args.periods)
        samples = np.cos(math.pi * SPACING_HZ * FRAME_S * np.arange(frames))
        codes, signs = encode(samples)
        stream = slot_stream(stage, codes, signs)
        print(f"tone spacing {SPACING_HZ / 1e6:.4f} MHz, band {BAND_HZ / 1e6:.4f} MHz each side of the carrier, "
              f"record {frames} frames ({frames * FRAME_S * 1e6:.3f} us, {args.periods} envelope periods)")
        print(f"codes used: {' '.join(str(code) for code in sorted(set(codes)))}")
        share = inband_share(stream, SLOT_S, BAND_HZ)
    except (transfer.ModelError, TwoToneError) as error:
        print(f"two-tone bench failed: {error}", file=sys.stderr)
        return 1
    print(f"inband_pct = {100 * share:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
