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


def test_complex_data_and_names_with_spaces(tmp_path):
    frequency = np.array([1e3, 1e6])
    gain = np.array([1 + 2j, -0.5j])
    header = ["Title: test", "Date: none", "Plotname: AC Analysis", "Flags: complex", "No. Variables: 2",
              "No. Points: 2", "Variables:", "\t0\tfrequency\tfrequency grid=3", "\t1\tonoise_n.x1_body 1/f noise\tvoltage"]
    table = np.array([frequency.astype(complex), gain]).T
    (tmp_path / "c.raw").write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.astype("<c16").tobytes())
    data = rawfile.read(tmp_path / "c.raw")
    assert list(data) == ["frequency", "onoise_n.x1_body 1/f noise"]
    assert np.array_equal(data["onoise_n.x1_body 1/f noise"], gain)
    assert np.array_equal(data["frequency"].real, frequency)


def test_repeated_names_are_kept_in_order(tmp_path):
    table = np.array([[1e6, 0.0, 3.0], [2e6, 0.0, 4.0]])
    write(tmp_path / "d.raw", ["frequency", "onoise_m_flicker", "onoise_m_flicker"], table)
    listed = rawfile.columns(tmp_path / "d.raw")
    assert [name for name, _ in listed] == ["frequency", "onoise_m_flicker", "onoise_m_flicker"]
    assert listed[2][1].tolist() == [3.0, 4.0]
