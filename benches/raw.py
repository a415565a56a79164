# ngspice raw files, read with spicelib

import numpy as np
from spicelib import RawRead

from benches.measure import MeasureError, check_time


# spicelib's memory grows much faster than the number of traces read at once: the stress bench's 400 traces took
# 19 GB and 42 s in one read, and 0.55 GB and 2 s in groups of 40.
TRACES_PER_READ = 40


def read_raw(path):
    """Read a transient from an ngspice raw file. Returns the time axis and a dict of vectors, by lower-case name."""
    try:
        header = RawRead(str(path), traces_to_read=[], dialect="ngspice", verbose=False)
        names = header.get_trace_names()
        if not names or names[0].lower() != "time":
            raise MeasureError(f"{path}: the first vector is not time")
        if len(names) < 2:
            raise MeasureError(f"{path}: holds no vector besides time")
        if "complex" in header.get_raw_property("Flags"):
            raise MeasureError(f"{path}: complex data is not a transient")
        vectors = {}
        for first in range(1, len(names), TRACES_PER_READ):
            group = names[first:first + TRACES_PER_READ]
            raw = RawRead(str(path), traces_to_read=group, dialect="ngspice", verbose=False)
            if first == 1:
                time = np.asarray(raw.get_wave(names[0]), dtype=float)
            vectors.update({name.lower(): np.asarray(raw.get_wave(name), dtype=float) for name in group})
    except MeasureError:
        raise
    except Exception as error:
        # spicelib raises a range of exception types on a missing, short or garbled file
        raise MeasureError(f"cannot read {path}: {error}") from error
    check_time(time)
    if any(len(values) != len(time) for values in vectors.values()):
        raise MeasureError(f"{path}: a vector is shorter than the time axis")
    return time, vectors
