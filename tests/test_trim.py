# Tests of the production trim procedure

import math

import pytest

from model import trim

# A table with the step pattern of three binary segments around code 4
TABLE = {0: 0.991, 1: 0.9935, 2: 0.9958, 3: 0.998, 4: 1.0, 5: 1.0018, 6: 1.0035, 7: 1.005}


def test_equal_ways_keep_the_default():
    assert trim.choose_codes([0.5, 0.5, 0.5], TABLE) == [4, 4, 4]


def test_unequal_ways_move_toward_the_mean_in_either_order():
    readings = [0.500, 0.504, 0.498]
    codes = trim.choose_codes(readings, TABLE)
    # The mean is 0.50067: way 0 needs +0.13%, way 1 -0.66%, way 2 +0.53%
    assert codes == [5, 1, 7]
    reversed_codes = trim.choose_codes(readings[::-1], TABLE)
    assert reversed_codes == codes[::-1]


def test_chosen_codes_shrink_the_spread():
    readings = [0.500, 0.505, 0.497]
    codes = trim.choose_codes(readings, TABLE)
    predicted = [reading * TABLE[code] for reading, code in zip(readings, codes)]
    before = max(readings) / min(readings) - 1
    after = max(predicted) / min(predicted) - 1
    assert after < before / 2


def test_exact_nearest_code():
    # The mean is 1.0; way 0 at 0.99 needs +1.0%, nearest is code 7 (+0.5%) at the range's end
    assert trim.choose_codes([0.99, 1.005, 1.005], TABLE)[0] == 7
    # Way 1 at 1.002 needs -0.2%: code 3 (-0.2%) beats code 4 (0%)
    assert trim.choose_codes([1.0, 1.002, 0.998], TABLE)[1] == 3


def test_missing_or_bad_readings_fail():
    for readings in ([0.5, 0.5], [0.5, None, 0.5], [0.5, 0.0, 0.5], [0.5, math.nan, 0.5]):
        with pytest.raises(trim.TrimError):
            trim.choose_codes(readings, TABLE)


def test_bad_tables_fail():
    with pytest.raises(trim.TrimError):
        trim.choose_codes([0.5] * 3, {code: 1.0 for code in range(7)})
    with pytest.raises(trim.TrimError):
        trim.choose_codes([0.5] * 3, {**TABLE, 4: 1.01})
    with pytest.raises(trim.TrimError):
        trim.choose_codes([0.5] * 3, {**TABLE, 2: -1.0})


def test_table_file(tmp_path):
    print("reading a table file, a garbled one, one in the old two-column form and a missing one")
    path = tmp_path / "table.csv"
    path.write_text("# generated\ncode,relative,fundamental_v\n"
                    + "".join(f"{code},{value},{0.6 * value}\n" for code, value in TABLE.items()))
    assert trim.read_table(path) == (TABLE, pytest.approx(0.6))
    path.write_text("code,relative,fundamental_v\n0,garbled,0.6\n")
    with pytest.raises(trim.TrimError):
        trim.read_table(path)
    path.write_text("code,relative\n" + "".join(f"{code},{value}\n" for code, value in TABLE.items()))
    with pytest.raises(trim.TrimError):
        trim.read_table(path)
    with pytest.raises(trim.TrimError):
        trim.read_table(tmp_path / "missing.csv")


# The committed table's shape: -2.7% to +1.7% about code 4, largest step 1.06%
WIDE = {0: 0.97342, 1: 0.97713, 2: 0.987447, 3: 0.993709, 4: 1.0, 5: 1.005915, 6: 1.013364, 7: 1.017487}


class Part:
    """A part whose way k reads `fundamentals[k] * table[code]`, counting the readings it is asked for."""

    def __init__(self, fundamentals, table=WIDE, misread=None):
        self.fundamentals, self.table, self.misread = fundamentals, table, misread
        self.asked = []

    def first(self):
        return [value * self.table[trim.DEFAULT_CODE] for value in self.fundamentals]

    def read_again(self, codes, ways):
        self.asked.append(list(ways))
        readings = [self.fundamentals[way] * self.table[codes[way]] for way in ways]
        if self.misread is not None:
            readings = self.misread(readings)
        return readings


def test_equal_parts_pass_without_a_second_reading():
    part = Part([0.6, 0.6, 0.6])
    codes, after = trim.trim_part(part.first(), WIDE, 0.6, part.read_again)
    assert codes == [4, 4, 4] and after == part.first() and part.asked == []


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_unequal_ways_are_trimmed_in_either_order_and_only_moved_ways_read_again(order):
    fundamentals = [[0.600, 0.606, 0.597][index] for index in order]
    print(f"ways read {fundamentals}")
    part = Part(fundamentals)
    codes, after = trim.trim_part(part.first(), WIDE, 0.6, part.read_again)
    moved = [way for way, code in enumerate(codes) if code != 4]
    assert part.asked == [moved] and moved
    assert max(after) / min(after) - 1 < 0.005
    # the strong way goes down the table and the weak way up it, wherever they sit
    strong, weak = fundamentals.index(0.606), fundamentals.index(0.597)
    assert codes[strong] < 4 < codes[weak]


def test_a_part_beyond_the_table_is_rejected_not_accepted():
    # Codes 2, 2 and 7 would leave 2.16%, so the part must be rejected
    print("readings 1.00, 1.00 and 0.95")
    assert trim.choose_codes([1.0, 1.0, 0.95], WIDE) == [2, 2, 7]
    part = Part([1.0, 1.0, 0.95])
    with pytest.raises(trim.Rejected, match="2.16%"):
        trim.trim_part(part.first(), WIDE, 1.0, part.read_again)
    assert part.asked == []


@pytest.mark.parametrize("dead", [0, 2])
def test_a_dead_way_is_rejected(dead):
    readings = [0.6, 0.6, 0.6]
    readings[dead] = 1e-4
    with pytest.raises(trim.Rejected, match=f"way {dead} reads"):
        trim.trim_part(readings, WIDE, 0.6, Part([0.6] * 3).read_again)


def test_a_way_far_from_the_expected_fundamental_is_rejected():
    # Three equal ways, but all 15% high: a shorted feed, a wrong supply or a wrong table
    with pytest.raises(trim.Rejected):
        trim.trim_part([0.69, 0.69, 0.69], WIDE, 0.6, Part([0.69] * 3).read_again)
    codes, _ = trim.trim_part([0.65, 0.65, 0.65], WIDE, 0.6, Part([0.65] * 3).read_again)
    assert codes == [4, 4, 4]


def test_a_misread_on_a_moved_way_is_rejected_or_fails():
    fundamentals = [0.600, 0.606, 0.597]
    print("the second reading of the moved ways comes back 3% low, then dead, then short")
    low = Part(fundamentals, misread=lambda readings: [value * 0.97 for value in readings])
    with pytest.raises(trim.Rejected, match="apart after trim"):
        trim.trim_part(low.first(), WIDE, 0.6, low.read_again)
    dead = Part(fundamentals, misread=lambda readings: [1e-4] * len(readings))
    with pytest.raises(trim.Rejected, match="outside"):
        trim.trim_part(dead.first(), WIDE, 0.6, dead.read_again)
    short = Part(fundamentals, misread=lambda readings: readings[:-1])
    with pytest.raises(trim.TrimError):
        trim.trim_part(short.first(), WIDE, 0.6, short.read_again)
    missing = Part(fundamentals, misread=lambda readings: [None] * len(readings))
    with pytest.raises(trim.TrimError):
        trim.trim_part(missing.first(), WIDE, 0.6, missing.read_again)


def test_a_missing_first_reading_fails():
    for readings in ([0.6, 0.6], [0.6, None, 0.6], [0.6, math.nan, 0.6], [0.6, 0.0, 0.6]):
        with pytest.raises(trim.TrimError):
            trim.trim_part(readings, WIDE, 0.6, Part([0.6] * 3).read_again)
