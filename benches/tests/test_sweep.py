# Tests of the code sweep's schedule and its settled readings

import numpy as np
import pytest

from benches import post, sweep
from benches.measure import MeasureError
from benches.tests.test_post import SUPPLY, sweep_run


def test_the_segments_sweep_each_code_once_in_rising_order():
    assert list(sweep.CODES) == [0, 1, 2, 6, 9, 12, 14, 17, 18]
    assert sweep.schedule((6, 9, 12)) == [(0.0, 6), (26.0, 9), (50.0, 12)]
    # l = 18 is read over one slot, so its segment ends a frame's worth of slots sooner
    assert sweep.stop_ns((0, 1, 2)) == pytest.approx(76.5)
    assert sweep.stop_ns((14, 17, 18)) == pytest.approx(66.5)


def test_each_code_is_read_from_its_second_frame_with_its_powers(capsys):
    print("codes 0, 9 and 18 held two frames each, the second frame of each 2% above the first")
    time, vectors = sweep_run(lambda code: 0.1 * code, codes=(0, 0, 9, 9, 18, 18))
    second = np.zeros_like(time, dtype=bool)
    frame = 12e-9
    for index in (1, 3, 5):
        start = 5e-9 + 1.75e-9 - post.PERIOD / 4 + index * frame
        second |= (time >= start) & (time < start + frame)
    for side in ("v(lp)", "v(ln)"):
        vectors[side] = np.where(second, 1.02, 1.0) * vectors[side]
    levels = post.settled_levels(time, vectors, SUPPLY, SUPPLY, (0, 9, 18), 8e-9, {0: 6, 9: 6, 18: 1})
    assert [level[0] for level in levels] == [0, 9, 18]
    # from slot 4 of the first frame: two slots at the first amplitude and four at the second
    assert abs(levels[1][1]) == pytest.approx(0.9 * (1 + 0.02 * 4 / 6), rel=1e-4)
    assert abs(levels[2][1]) == pytest.approx(1.8, rel=1e-4)
    assert "level 9: read" in capsys.readouterr().out


def test_a_code_held_one_frame_fails():
    time, vectors = sweep_run(lambda code: 0.1 * code, codes=(0, 0, 9, 18, 18))
    with pytest.raises(MeasureError, match="l = 9 does not last"):
        post.settled_levels(time, vectors, SUPPLY, SUPPLY, (0, 9, 18), 8e-9, {0: 6, 9: 6, 18: 1})
