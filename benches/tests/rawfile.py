# Binary raw files in ngspice's layout, for the tests

import numpy as np


def write_raw(path, time, vectors):
    """Write a real binary raw file as ngspice does (used by tests)."""
    names = ["time"] + list(vectors)
    lines = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(time)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    data = np.column_stack([time] + [vectors[name] for name in vectors]).astype("<f8")
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\nBinary:\n").encode("ascii"))
        handle.write(data.tobytes())
