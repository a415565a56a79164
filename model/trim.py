# Production trim of the way amplitudes

import csv
import math
from pathlib import Path

from model import coding

TABLE = Path(__file__).resolve().parent / "trim_table.csv"
DEFAULT_CODE = 4
CODES = range(8)

# Acceptance: every reading within WINDOW of the expected way-alone fundamental, and the ways within SPREAD_LIMIT
# of each other after trim, both as predicted from the table and as read again
WINDOW = 0.10
SPREAD_LIMIT = 0.02


class TrimError(ValueError):
    """The procedure cannot run: a reading or the table is missing or garbled."""


class Rejected(Exception):
    """The part fails its trim: a way is dead, shorted or out of the table's reach."""


def read_table(path=TABLE):
    """Relative fundamental of a way at each trim code (1.0 at the default code), and the way-alone fundamental
    at the default code in volts, which the acceptance window is centred on."""
    try:
        with open(path) as handle:
            rows = [row for row in csv.reader(line for line in handle if not line.startswith("#"))]
    except OSError as error:
        raise TrimError(f"cannot read the trim table {path}: {error}") from error
    if not rows or rows[0] != ["code", "relative", "fundamental_v"]:
        raise TrimError(f"{path}: the trim table needs the header 'code,relative,fundamental_v'")
    try:
        table = {int(code): float(value) for code, value, _ in rows[1:]}
        fundamentals = {int(code): float(volts) for code, _, volts in rows[1:]}
    except ValueError as error:
        raise TrimError(f"{path}: unparsed row ({error})") from error
    check_table(table)
    expected = fundamentals[DEFAULT_CODE]
    if not (math.isfinite(expected) and expected > 0):
        raise TrimError(f"{path}: the way-alone fundamental at code {DEFAULT_CODE} is not positive")
    return table, expected


def check_table(table):
    if sorted(table) != list(CODES):
        raise TrimError("the trim table must hold codes 0 to 7")
    if not all(math.isfinite(value) and value > 0 for value in table.values()):
        raise TrimError("the trim table holds a value that is not positive")
    if abs(table[DEFAULT_CODE] - 1.0) > 1e-9:
        raise TrimError("the trim table is not relative to the default code")


def check_readings(readings):
    readings = list(readings)
    if len(readings) != coding.WAYS:
        raise TrimError(f"{len(readings)} readings for {coding.WAYS} ways")
    if not all(reading is not None and math.isfinite(reading) and reading > 0 for reading in readings):
        raise TrimError("a way reading is missing or not positive")
    return readings


def choose_codes(readings, table):
    """Code of each way whose predicted fundamental lies nearest the mean of the readings.

    `readings` are the ways' fundamentals at the default code, each measured with the
    way alone at full duty. Ties go to the code nearest the default.
    """
    check_table(table)
    readings = check_readings(readings)
    target = sum(readings) / len(readings)
    return [min(CODES, key=lambda code: (abs(reading * table[code] - target), abs(code - DEFAULT_CODE)))
            for reading in readings]


def spread(values):
    """Largest over smallest, less one."""
    return max(values) / min(values) - 1


def check_window(readings, expected):
    for way, reading in enumerate(readings):
        if abs(reading / expected - 1) > WINDOW:
            raise Rejected(f"way {way} reads {reading:.4g} V, outside {100 * WINDOW:.0f}% of the expected "
                           f"{expected:.4g} V")


def trim_part(readings, table, expected, read_again):
    """Trim codes of a part and its readings after trim, or Rejected.

    `readings` are the ways' fundamentals at the default code. `read_again(codes, ways)` sets the codes and
    returns fresh readings of `ways`, the ways whose code moved; the others keep their first reading.
    """
    readings = check_readings(readings)
    check_window(readings, expected)
    codes = choose_codes(readings, table)
    predicted = [reading * table[code] for reading, code in zip(readings, codes)]
    if spread(predicted) > SPREAD_LIMIT:
        raise Rejected(f"codes {codes} leave a predicted spread of {100 * spread(predicted):.2f}%, "
                       f"over {100 * SPREAD_LIMIT:.0f}%")

    moved = [way for way, code in enumerate(codes) if code != DEFAULT_CODE]
    after = list(readings)
    if moved:
        fresh = list(read_again(codes, moved))
        if len(fresh) != len(moved):
            raise TrimError(f"{len(fresh)} readings again for the {len(moved)} moved ways")
        for way, reading in zip(moved, fresh):
            after[way] = reading
        after = check_readings(after)
        check_window(after, expected)
    if spread(after) > SPREAD_LIMIT:
        raise Rejected(f"the ways read {100 * spread(after):.2f}% apart after trim, over {100 * SPREAD_LIMIT:.0f}%")
    return codes, after
