# Tests of the trim bench's level error after trim

import pytest

from benches import trim
from benches.measure import MeasureError
from model import coding, transfer


def fixed_loops(monkeypatch, active, parked):
    monkeypatch.setattr(trim, "loop_resistances", lambda codes: (active, parked))


def hand_errors(readings):
    """Level errors with equal resistances: each level is the sum of each way's reading times its slot share."""
    amplitudes = {code: sum(reading * count for reading, count in zip(readings, coding.slot_counts(code)))
                  / coding.SLOTS for code in range(coding.LEVELS + 1)}
    step = amplitudes[coding.LEVELS] / coding.LEVELS
    return {code: (amplitude - step * code) / step for code, amplitude in amplitudes.items()}


# The weak way first is alone at l = 1 and sets every third level from there; last, it shares l = 2 with way 0.
@pytest.mark.parametrize("readings, error, residue", [([0.57, 0.61, 0.60], 0.03933, 1), ([0.60, 0.61, 0.57], 0.02809, 2)])
def test_unequal_ways_in_either_order(monkeypatch, readings, error, residue):
    print(f"ways reading {readings} V, active and parked resistance equal")
    fixed_loops(monkeypatch, [4.6] * 3, [4.6] * 3)
    found, level = trim.level_error(readings, [4, 4, 4])
    by_hand = hand_errors(readings)
    assert found == pytest.approx(max(abs(value) for value in by_hand.values()), abs=1e-9)
    assert found == pytest.approx(error, abs=1e-5)
    assert abs(by_hand[level]) == pytest.approx(found, abs=1e-9)
    assert level % 3 == residue


def test_equal_ways_trim_to_the_resistances_own_bow(monkeypatch):
    fixed_loops(monkeypatch, [4.6] * 3, [2.6] * 3)
    error, _ = trim.level_error([0.6] * 3, [4, 4, 4])
    stage = transfer.Stage([transfer.Way(1.5, 4.6, 2.6)] * 3, transfer.read_balun())
    assert error == pytest.approx(transfer.level_error_lsb({code: abs(value) for code, value in stage.levels().items()})[0])


@pytest.mark.parametrize("readings, active", [([0.6, None, 0.6], [4.6] * 3), ([0.6] * 3, [4.6, 0.0, 4.6])])
def test_a_missing_reading_or_resistance_fails(monkeypatch, readings, active):
    fixed_loops(monkeypatch, active, [2.6] * 3)
    with pytest.raises(MeasureError, match="model"):
        trim.level_error(readings, [4, 4, 4])
