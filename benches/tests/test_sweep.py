# Tests of the code sweep's segments

import pytest

from benches import sweep
from benches.measure import MeasureError


def frames_of(codes, scale=0.1):
    return [(code, scale * code, 0.0, 0.0, 0.0, 0.0) for code in codes]


def test_the_segments_sweep_each_code_once_and_lead_in_with_the_code_before():
    assert sorted(sweep.CODES) == [0, 1, 2, 6, 9, 12, 14, 17, 18]
    order = list(sweep.CODES)
    for lead, codes in sweep.SEGMENTS[1:]:
        assert lead == order[order.index(codes[0]) - 1]
    assert sweep.schedule(2, (6, 9, 12)) == [(0.0, 2), (16.0, 6), (28.0, 9), (40.0, 12)]


def test_merge_leaves_out_the_lead_in_frames():
    segments = [((lead, codes), frames_of(([lead] if lead is not None else []) + list(codes)))
                for lead, codes in sweep.SEGMENTS]
    merged = sweep.merge(segments)
    assert [frame[0] for frame in merged] == [0, 1, 2, 6, 9, 12, 14, 17, 18]
    assert merged[3][1] == pytest.approx(0.6)


def test_merge_fails_on_a_missing_or_repeated_code():
    lead, codes = sweep.SEGMENTS[1]
    with pytest.raises(MeasureError, match="read codes"):
        sweep.merge([((lead, codes), frames_of([2, 6, 12]))])
    with pytest.raises(MeasureError, match="read codes"):
        sweep.merge([((lead, codes), frames_of([2, 6, 9, 9, 12]))])
    with pytest.raises(MeasureError, match="swept twice"):
        sweep.merge([((None, (6,)), frames_of([6])), ((None, (6,)), frames_of([6]))])
