# Tests of the trim bench: schedule, step checks and way readings

import math

import numpy as np
import pytest

from benches import trim


def test_pass_schedule_reads_each_way_settled_and_apart():
    schedule = trim.pass_schedule()
    assert len(schedule) == 3
    assert schedule[0] == (0.0, trim.FIRST_READ_NS)
    reading_ns = trim.MEASURE_CYCLES * trim.PERIOD * 1e9
    for (_, read), (change, next_read) in zip(schedule, schedule[1:]):
        # the next way starts only after this way's reading has ended, and is read once it has settled
        assert change > read + reading_ns
        assert next_read - change == trim.CHANGE_READ_NS


def test_a_second_pass_of_moved_ways_reads_them_on_the_same_schedule(monkeypatch):
    assert trim.pass_schedule([2]) == [(0.0, trim.FIRST_READ_NS)]
    assert trim.pass_schedule([0, 2]) == trim.pass_schedule()[:2]
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    deck = trim.pass_deck([4, 4, 5], [2])
    # test_way is 2 (bit 1 high, bit 0 low) for the whole pass
    assert "vtest_way0 test_way0 0 pwl(0 0)" in deck
    assert "vtest_way1 test_way1 0 pwl(0 {vdd})" in deck
    stop = trim.FIRST_READ_NS + trim.MEASURE_CYCLES * trim.PERIOD * 1e9 + 0.2
    assert f".tran 10p {stop:g}n" in deck


# Trim table of three binary segments, with the step of code 4 at the default
WEIGHTS = (0.0037, 0.0075, 0.015)


def segment_table(weights=WEIGHTS):
    raw = {code: 1 + sum(weight for bit, weight in enumerate(weights) if (code >> bit) & 1) for code in trim.CODES}
    return {code: value / raw[trim.DEFAULT_CODE] for code, value in raw.items()}


def range_pct(table):
    return 100 * (table[7] / table[0] - 1)


def test_step_errors_pass_a_sound_table():
    table = segment_table()
    print(f"binary segments, range {range_pct(table):.2f}%")
    assert trim.step_errors(table, {1: range_pct(table), 2: range_pct(table)}, table) == []


@pytest.mark.parametrize("weights, fault", [
    ((0.0075, 0.0037, 0.015), "bits 0 and 1 swapped"),
    ((0.0037, 0.015, 0.015), "bit 1 doubled"),
    ((0.0037, 0.0075, 0.030), "bit 2 doubled"),
    ((0.015, 0.0075, 0.0037), "bits 0 and 2 swapped"),
])
def test_step_errors_catch_a_miswired_segment(weights, fault):
    table = segment_table(weights)
    print(f"{fault}: steps {[round(100 * (table[code + 1] - table[code]), 3) for code in range(7)]}%")
    failures = trim.step_errors(table, {1: range_pct(table), 2: range_pct(table)}, table)
    assert any("way 0 step" in failure for failure in failures)


@pytest.mark.parametrize("way, factor", [(1, 1.4), (2, 1.4), (1, 0.6), (2, 0.6)])
def test_step_errors_catch_a_way_whose_range_is_40_percent_off(way, factor):
    table = segment_table()
    ranges = {1: range_pct(table), 2: range_pct(table)}
    ranges[way] *= factor
    failures = trim.step_errors(table, ranges, table)
    assert len(failures) == 1 and failures[0].startswith(f"way {way} range")


@pytest.mark.parametrize("code, offset", [(0, 0.002), (7, -0.002), (3, 0.002)])
def test_step_errors_catch_a_table_that_no_longer_matches(code, offset):
    table = segment_table()
    committed = dict(table)
    committed[code] += offset
    failures = trim.step_errors(table, {1: range_pct(table), 2: range_pct(table)}, committed)
    assert len(failures) == 1 and failures[0].startswith(f"code {code} reads")


def ringing_pass(amplitudes, ring=0.05, decay_s=2e-9, ring_hz=107e6, step=2e-12):
    """A trim pass in which each way alone drives a carrier of its amplitude, and every test_way change rings the
    amplitude by `ring`, decaying with `decay_s`, as the supply network does."""
    schedule = trim.pass_schedule()
    stop = (schedule[-1][1] + trim.MEASURE_CYCLES * trim.PERIOD * 1e9 + 0.2) * 1e-9
    time = np.arange(0, stop, step)
    carrier = np.cos(2 * math.pi * trim.FREQUENCY * time)
    output = np.zeros_like(time)
    waves = {}
    for way, (change, _) in enumerate(schedule):
        begin = change * 1e-9 + 1e-9
        end = schedule[way + 1][0] * 1e-9 if way + 1 < len(schedule) else stop
        inside = (time >= begin) & (time < end)
        since = np.where(inside, time - begin, 0)
        envelope = 1 + ring * np.exp(-since / decay_s) * np.cos(2 * math.pi * ring_hz * since)
        output += np.where(inside, amplitudes[way] * envelope * carrier, 0)
        waves[f"v(out{way}_p)"] = np.where(inside & (carrier > 0), 1.2, 0.0)
    waves["v(lp)"], waves["v(ln)"] = output / 2, -output / 2
    return time, waves


def test_way_readings_wait_for_the_ringing_to_settle(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VPA", "1.2")
    amplitudes = [0.600, 0.606, 0.597]
    print(f"ways of {amplitudes} V, each ringing 5% at its start and decaying over 2 ns")
    time, waves = ringing_pass(amplitudes)
    readings = [abs(phasor) for phasor in trim.way_phasors(time, waves)]
    assert readings == pytest.approx(amplitudes, rel=5e-4)
    # read 3 ns after each change, as the procedure once did, the same pass is off by about 0.4%
    early = [abs(trim.measure.fundamental(time, waves["v(lp)"] - waves["v(ln)"], trim.FREQUENCY,
                                          (change + 3.0) * 1e-9, trim.MEASURE_CYCLES))
             for change, _ in trim.pass_schedule()]
    assert max(abs(value / amplitude - 1) for value, amplitude in zip(early, amplitudes)) > 2e-3


def test_way_readings_fail_when_a_way_never_drives(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VPA", "1.2")
    time, waves = ringing_pass([0.6, 0.6, 0.6])
    waves["v(out1_p)"] = np.zeros_like(time)
    with pytest.raises(trim.MeasureError, match="way 1 does not drive"):
        trim.way_phasors(time, waves)
