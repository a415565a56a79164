# ngspice binary raw files

import numpy as np

from model.measure import MeasureError, check_time


def read_raw(path):
    """Read a real, binary ngspice raw file. Returns the time axis and a dict of vectors."""
    try:
        with open(path, "rb") as handle:
            content = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path} is not a binary raw file")
    header = content[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit():
                raise MeasureError(f"{path}: unparsed variable line '{line}'")
            names.append(parts[1].lower())
            continue
        key, _, value = line.partition(":")
        if key == "Variables":
            in_variables = True
        else:
            fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"{path}: header lacks the variable or point count") from error
    if "complex" in fields.get("Flags", ""):
        raise MeasureError(f"{path}: complex data is not a transient")
    if len(names) != count or count < 2:
        raise MeasureError(f"{path}: {len(names)} variables listed, {count} declared")
    data = np.frombuffer(content[marker + len(b"Binary:\n"):], dtype="<f8")
    if data.size != count * points:
        raise MeasureError(f"{path}: {data.size} values where {count * points} were declared")
    data = data.reshape(points, count)
    if names[0] != "time":
        raise MeasureError(f"{path}: the first vector is {names[0]}, not time")
    time = data[:, 0].copy()
    check_time(time)
    return time, {name: data[:, index].copy() for index, name in enumerate(names) if index}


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
