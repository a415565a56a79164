# Tests of the two-tone bench

import math

import numpy as np
import pytest

from benches import twotone
from model import coding, transfer

STAGE = transfer.Stage([transfer.Way(1.5, 4.6, 4.6) for _ in range(coding.WAYS)], transfer.read_balun())


def constant(code, frames=32, flip=False):
    signs = np.array([(-1.0) ** frame if flip else 1.0 for frame in range(frames)])
    return twotone.slot_stream(STAGE, [code] * frames, signs)


def test_a_constant_full_scale_envelope_is_all_in_band():
    print("code 18 throughout")
    assert twotone.inband_share(constant(18), twotone.SLOT_S, twotone.BAND_HZ) == pytest.approx(1.0, abs=1e-12)


@pytest.mark.parametrize("code, share", [(1, 1 / 6), (2, 2 / 6), (7, 49 / 54), (12, 1.0)])
def test_an_uneven_pattern_keeps_the_share_of_its_mean(code, share):
    # Equal ways with equal resistances: each slot's output is one way's times the ways on, so the share is
    # the squared mean of the ways on over the mean of their squares (l = 7 drives 1 1 2 1 1 1 in its slots).
    print(f"code {code} throughout")
    assert twotone.inband_share(constant(code), twotone.SLOT_S, twotone.BAND_HZ) == pytest.approx(share, abs=1e-12)


def test_a_phase_flip_every_frame_leaves_nothing_in_band():
    assert twotone.inband_share(constant(18, flip=True), twotone.SLOT_S, twotone.BAND_HZ) == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("offset", [0.5, -0.5, 1.5, -1.5])
def test_a_tone_counts_inside_the_band_on_either_side_and_not_outside(offset):
    slots = 6 * 64
    times = np.arange(slots) * twotone.SLOT_S
    frequency = offset * twotone.BAND_HZ
    stream = np.exp(2j * math.pi * frequency * times)
    held = np.sinc(frequency * twotone.SLOT_S) ** 2
    expected = held if abs(offset) < 1 else 0.0
    assert twotone.inband_share(stream, twotone.SLOT_S, twotone.BAND_HZ) == pytest.approx(expected, abs=1e-9)


def test_an_ideal_two_tone_puts_its_tones_in_band():
    print("cos(pi spacing t) on every slot, unquantised")
    times = np.arange(6 * 64) * twotone.SLOT_S
    stream = np.cos(math.pi * twotone.SPACING_HZ * times)
    held = np.sinc(twotone.SPACING_HZ / 2 * twotone.SLOT_S) ** 2
    assert twotone.inband_share(stream, twotone.SLOT_S, twotone.BAND_HZ) == pytest.approx(held, abs=1e-9)


def test_encode_quantises_the_magnitude_clamps_and_flips_below_zero():
    codes, signs = twotone.encode([1.0, 0.5, -0.5, -1.0, 0.02, 2.0, -0.02])
    assert codes == [18, 9, 9, 18, 0, 18, 0]
    assert list(signs) == [1, 1, -1, -1, 1, 1, -1]


def test_the_record_is_whole_envelope_periods():
    assert twotone.envelope_frames(twotone.SPACING_HZ, 8) == 256
    with pytest.raises(twotone.TwoToneError):
        twotone.envelope_frames(twotone.SPACING_HZ * 1.1, 1)
    with pytest.raises(twotone.TwoToneError):
        twotone.envelope_frames(twotone.SPACING_HZ, 0)


@pytest.mark.parametrize("samples", [[], [0.5, math.nan]])
def test_a_missing_or_garbled_envelope_fails(samples):
    with pytest.raises(twotone.TwoToneError):
        twotone.encode(samples)


@pytest.mark.parametrize("stream", [[1.0], [1.0, math.inf, 1.0], [0.0, 0.0, 0.0]])
def test_a_short_garbled_or_empty_stream_fails(stream):
    with pytest.raises(twotone.TwoToneError):
        twotone.inband_share(stream, twotone.SLOT_S, twotone.BAND_HZ)


def test_the_bench_prints_its_figure(capsys):
    assert twotone.main([]) == 0
    output = capsys.readouterr().out
    assert "tone spacing 5.2083 MHz" in output
    share = float(output.split("inband_pct = ")[1])
    assert 80 < share < 100


def test_the_bench_fails_on_a_record_of_no_periods(capsys):
    assert twotone.main(["--periods", "0"]) == 1
    assert "inband_pct" not in capsys.readouterr().out
