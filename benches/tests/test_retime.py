# Tests of the retime flop's margins and table

from pathlib import Path

import numpy as np
import pytest

from benches import measure, post
from benches.measure import MeasureError

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases"
STEP = 1e-12
SUPPLY = 1.2


def square(time, rises, width=1e-9):
    """A wave at the supply for `width` after each of `rises`, with 20 ps edges."""
    values = np.zeros_like(time)
    for rise in rises:
        values = np.maximum(values, SUPPLY * np.clip(np.minimum(time - rise + 10e-12, rise + width + 10e-12 - time)
                                                     / 20e-12, 0.0, 1.0))
    return values


def test_margins_of_known_edges():
    # Clock rises at 1, 3 and 5 ns; data rises at 0.6 ns, falls at 2.3 ns and rises at 4.75 ns
    time = np.arange(0, 6e-9, STEP)
    clock = square(time, [1e-9, 3e-9, 5e-9])
    data = square(time, [0.6e-9, 4.75e-9], width=1.7e-9)
    setup, hold = measure.retime_margins(time, data, clock, SUPPLY / 2, 0.05e-9, 0.02e-9)
    print(f"setup {setup * 1e9:.4f} ns, hold {hold * 1e9:.4f} ns")
    assert setup == pytest.approx(0.20e-9, abs=2e-12)
    assert hold == pytest.approx(1.28e-9, abs=2e-12)


def test_margins_take_the_worst_edge_in_either_order():
    time = np.arange(0, 6e-9, STEP)
    clock = square(time, [1e-9, 3e-9, 5e-9])
    early_tight = square(time, [0.9e-9, 3.5e-9], width=1.0e-9)
    late_tight = square(time, [0.5e-9, 4.8e-9], width=2.6e-9)
    first = measure.retime_margins(time, early_tight, clock, SUPPLY / 2, 0.0, 0.0)
    second = measure.retime_margins(time, late_tight, clock, SUPPLY / 2, 0.0, 0.0)
    print(f"first {first}, second {second}")
    assert first[0] == pytest.approx(0.1e-9, abs=2e-12)
    assert first[1] == pytest.approx(0.5e-9, abs=2e-12)
    assert second[0] == pytest.approx(0.2e-9, abs=2e-12)
    assert second[1] == pytest.approx(0.1e-9, abs=2e-12)


def test_requirements_come_off_the_margins_with_their_sign():
    time = np.arange(0, 6e-9, STEP)
    clock = square(time, [1e-9, 3e-9, 5e-9])
    data = square(time, [1.5e-9], width=2.0e-9)
    bare = measure.retime_margins(time, data, clock, SUPPLY / 2, 0.0, 0.0)
    loaded = measure.retime_margins(time, data, clock, SUPPLY / 2, 0.1e-9, -0.1e-9)
    assert loaded[0] == pytest.approx(bare[0] - 0.1e-9, abs=1e-15)
    assert loaded[1] == pytest.approx(bare[1] + 0.1e-9, abs=1e-15)


def test_data_that_never_changes_fails():
    time = np.arange(0, 4e-9, STEP)
    with pytest.raises(MeasureError, match="never changes"):
        measure.retime_margins(time, np.zeros_like(time), square(time, [1e-9, 3e-9]), SUPPLY / 2, 0.0, 0.0)


def test_a_clock_that_never_rises_fails():
    time = np.arange(0, 4e-9, STEP)
    with pytest.raises(MeasureError, match="never rises"):
        measure.retime_margins(time, square(time, [1.5e-9]), np.zeros_like(time), SUPPLY / 2, 0.0, 0.0)


def test_clock_delays_from_the_last_reference_edge():
    time = np.arange(0, 6e-9, STEP)
    reference = square(time, [1e-9, 3e-9, 5e-9])
    delayed = square(time, [0.2e-9, 1.25e-9, 3.3e-9])
    delays = measure.clock_delays(time, reference, delayed, SUPPLY / 2)
    assert delays == pytest.approx([0.25e-9, 0.3e-9], abs=2e-12)


def test_requirement_of_each_corner():
    table = CASES / "retime_flop.csv"
    (setup, hold), note = post.retime_requirement("ss_hot", table)
    assert (setup, hold) == pytest.approx((0.080e-9, -0.050e-9))
    assert note is None
    (setup, hold), note = post.retime_requirement("ff_cold", table)
    assert (setup, hold) == pytest.approx((0.030e-9, -0.120e-9))


def test_a_corner_without_a_row_takes_the_largest_values():
    (setup, hold), note = post.retime_requirement("ss_cold_typ", CASES / "retime_flop.csv")
    assert (setup, hold) == pytest.approx((0.080e-9, -0.050e-9))
    assert "no row for corner ss_cold_typ" in note


def test_a_garbled_table_fails():
    with pytest.raises(MeasureError, match="garbled row for corner ss_hot"):
        post.retime_requirement("tt", CASES / "retime_flop_garbled.csv")


def test_a_table_with_swapped_columns_fails():
    with pytest.raises(MeasureError, match="unexpected header"):
        post.retime_requirement("tt", CASES / "retime_flop_header.csv")


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        post.retime_requirement("tt", tmp_path / "retime_flop.csv")
