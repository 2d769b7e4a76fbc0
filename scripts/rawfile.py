"""Reader for ngspice's binary raw files (real data of .tran and .noise, complex data of .ac)."""

import numpy as np


class RawFileError(ValueError):
    pass


def _variable(line):
    # ngspice separates the fields by tabs, and some noise generators have spaces in their names
    parts = line.split("\t") if "\t" in line else line.split()
    parts = [part for part in parts if part != ""]
    if len(parts) >= 3 and parts[0].strip().isdigit():
        return parts[1].strip().lower()
    return None


def columns(path):
    """[(vector name in lower case, numpy array)] of the first plot in the file, in file order.

    Names may repeat (the PSP noise generators list flicker twice), so nothing is merged here."""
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
            name = _variable(line)
            if name is not None:
                names.append(name)
            continue
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            in_variables = True
    complex_data = "complex" in fields.get("flags", "")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise RawFileError(f"{path}: header lacks its variable or point count") from None
    if len(names) != count or count == 0:
        raise RawFileError(f"{path}: {count} variables announced, {len(names)} listed")
    body = blob[marker + len("Binary:\n"):]
    width = 16 if complex_data else 8
    if len(body) != width * count * points:
        raise RawFileError(f"{path}: {len(body)} bytes of data for {points} points of {count} variables")
    data = np.frombuffer(body, dtype="<c16" if complex_data else "<f8")
    table = data.reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise RawFileError(f"{path}: data holds NaN or infinity")
    return [(name, table[:, index].copy()) for index, name in enumerate(names)]


def read(path):
    """{vector name in lower case: numpy array} of the first plot in the file. Complex files give complex
    arrays (the scale too, whose imaginary part is zero)."""
    return dict(columns(path))
