# ngspice raw files, read with spicelib

import numpy as np
from spicelib import RawRead

from benches.measure import MeasureError, check_time


def read_raw(path):
    """Read a transient from an ngspice raw file. Returns the time axis and a dict of vectors, by lower-case name."""
    try:
        raw = RawRead(str(path), dialect="ngspice", verbose=False)
        names = raw.get_trace_names()
        if not names or names[0].lower() != "time":
            raise MeasureError(f"{path}: the first vector is not time")
        if len(names) < 2:
            raise MeasureError(f"{path}: holds no vector besides time")
        if "complex" in raw.get_raw_property("Flags"):
            raise MeasureError(f"{path}: complex data is not a transient")
        time = np.asarray(raw.get_wave(names[0]), dtype=float)
        vectors = {name.lower(): np.asarray(raw.get_wave(name), dtype=float) for name in names[1:]}
    except MeasureError:
        raise
    except Exception as error:
        # spicelib raises a range of exception types on a missing, short or garbled file
        raise MeasureError(f"cannot read {path}: {error}") from error
    check_time(time)
    if any(len(values) != len(time) for values in vectors.values()):
        raise MeasureError(f"{path}: a vector is shorter than the time axis")
    return time, vectors
