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
