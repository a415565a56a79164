# Tests of the trim bench's schedule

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
