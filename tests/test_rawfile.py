import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import rawfile  # noqa: E402


def write(path, names, table, flags="real", points=None):
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {len(table) if points is None else points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.asarray(table, dtype="<f8").tobytes())


def test_reads_columns_by_name(tmp_path):
    table = np.array([[0.0, 1.0, -2.0], [1e-9, 1.5, -2.5], [2e-9, 2.0, -3.0]])
    write(tmp_path / "a.raw", ["time", "v(REF)", "v(div)"], table)
    data = rawfile.read(tmp_path / "a.raw")
    assert list(data) == ["time", "v(ref)", "v(div)"]
    assert np.array_equal(data["v(div)"], table[:, 2])
    assert np.array_equal(data["time"], table[:, 0])


@pytest.mark.parametrize("damage", ["short", "complex", "nan", "no-binary"])
def test_damaged_files_fail(tmp_path, damage):
    table = np.array([[0.0, 1.0], [1e-9, np.nan if damage == "nan" else 2.0]])
    path = tmp_path / "b.raw"
    write(path, ["time", "v(x)"], table, flags="complex" if damage == "complex" else "real", points=3 if damage == "short" else None)
    if damage == "no-binary":
        path.write_bytes(path.read_bytes().replace(b"Binary:", b"Values:"))
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)
