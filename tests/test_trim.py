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
    path = tmp_path / "table.csv"
    path.write_text("# generated\ncode,relative\n" + "".join(f"{code},{value}\n" for code, value in TABLE.items()))
    assert trim.read_table(path) == TABLE
    path.write_text("code,relative\n0,garbled\n")
    with pytest.raises(trim.TrimError):
        trim.read_table(path)
    with pytest.raises(trim.TrimError):
        trim.read_table(tmp_path / "missing.csv")
