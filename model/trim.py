# Production trim of the way amplitudes

import csv
import math
from pathlib import Path

from model import coding

TABLE = Path(__file__).resolve().parent / "trim_table.csv"
DEFAULT_CODE = 4
CODES = range(8)


class TrimError(ValueError):
    pass


def read_table(path=TABLE):
    """Relative fundamental of a way at each trim code, 1.0 at the default code."""
    try:
        with open(path) as handle:
            rows = [row for row in csv.reader(line for line in handle if not line.startswith("#"))]
    except OSError as error:
        raise TrimError(f"cannot read the trim table {path}: {error}") from error
    if not rows or rows[0] != ["code", "relative"]:
        raise TrimError(f"{path}: the trim table needs the header 'code,relative'")
    try:
        table = {int(code): float(value) for code, value in rows[1:]}
    except ValueError as error:
        raise TrimError(f"{path}: unparsed row ({error})") from error
    check_table(table)
    return table


def check_table(table):
    if sorted(table) != list(CODES):
        raise TrimError("the trim table must hold codes 0 to 7")
    if not all(math.isfinite(value) and value > 0 for value in table.values()):
        raise TrimError("the trim table holds a value that is not positive")
    if abs(table[DEFAULT_CODE] - 1.0) > 1e-9:
        raise TrimError("the trim table is not relative to the default code")


def choose_codes(readings, table):
    """Code of each way whose predicted fundamental lies nearest the mean of the readings.

    `readings` are the ways' fundamentals at the default code, each measured with the
    way alone at full duty. Ties go to the code nearest the default.
    """
    check_table(table)
    readings = list(readings)
    if len(readings) != coding.WAYS:
        raise TrimError(f"{len(readings)} readings for {coding.WAYS} ways")
    if not all(reading is not None and math.isfinite(reading) and reading > 0 for reading in readings):
        raise TrimError("a way reading is missing or not positive")
    target = sum(readings) / len(readings)
    return [min(CODES, key=lambda code: (abs(reading * table[code] - target), abs(code - DEFAULT_CODE)))
            for reading in readings]
