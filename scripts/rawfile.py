"""Reader for ngspice's binary raw files (real transient data)."""

import numpy as np


class RawFileError(ValueError):
    pass


def read(path):
    """{vector name in lower case: numpy array} of the first plot in the file."""
    blob = open(path, "rb").read()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise RawFileError(f"{path}: no binary section")
    header = blob[:marker].decode("latin-1").split("\n")
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1].lower())
            continue
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            in_variables = True
    if "complex" in fields.get("flags", ""):
        raise RawFileError(f"{path}: complex data is not read here")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise RawFileError(f"{path}: header lacks its variable or point count") from None
    if len(names) != count or count == 0:
        raise RawFileError(f"{path}: {count} variables announced, {len(names)} listed")
    body = blob[marker + len("Binary:\n"):]
    if len(body) != 8 * count * points:
        raise RawFileError(f"{path}: {len(body)} bytes of data for {points} points of {count} variables")
    data = np.frombuffer(body, dtype="<f8")
    table = data.reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise RawFileError(f"{path}: data holds NaN or infinity")
    return {name: table[:, index].copy() for index, name in enumerate(names)}
