"""Tests of scripts/results_table.py on small written configurations and figures."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import results_table  # noqa: E402

LIMITS = """
kind = "models"
[[corner]]
name = "tt"
[[corner]]
name = "slow"

[[spec]]
name = "floor"
figure = "b.x"
min = 1
about = "a floor"

[[spec]]
name = "ceiling"
figure = "b.y"
max = 10
unit = "mA"
corners = ["tt"]

[[spec]]
name = "window"
figure = "b.z"
min = 2
max = 4

[[spec]]
name = "absent"
figure = "c.w"
max = 1
"""

PENDING = "# open\npll:spec:absent      its bench is not built yet\n"


def write(tmp_path, values):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "own.toml").write_text("")
    (tmp_path / "pending").write_text(PENDING)
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n" + values)
    return dict(limits=tmp_path / "limits.toml", config=tmp_path / "own.toml", pending=tmp_path / "pending")


def lines(text):
    return {line.split(" | ")[0].strip("| "): line for line in text.splitlines() if line.startswith("| ")}


@pytest.mark.parametrize("order", [0, 1])
def test_worst_corner_in_both_orders(tmp_path, order):
    pairs = ["floor,tt,3.0,,schematic\n", "floor,slow,1.5,,schematic\n"]
    if order:
        pairs.reverse()
    paths = write(tmp_path, "".join(pairs) + "ceiling,tt,7,mA,schematic\nwindow,tt,3.9,,schematic\n"
                  "window,slow,2.5,,schematic\n")
    rows = lines(results_table.render(tmp_path / "values.csv", "run A", **paths))
    assert "| 1.5 | slow |" in rows["floor"] and "1.5 to 3 |" in rows["floor"] and rows["floor"].endswith("| met |")
    # the window's worst is the figure nearest an edge: 3.9 is 0.1 from 4, 2.5 is 0.5 from 2
    assert "| 3.9 | tt |" in rows["window"]
    assert "schematic, run A" in rows["ceiling"]


def test_miss_and_missing_corner_and_absent_row(tmp_path):
    paths = write(tmp_path, "floor,tt,0.5,,schematic\nceiling,tt,12,mA,schematic\nwindow,tt,3,,schematic\n")
    rows = lines(results_table.render(tmp_path / "values.csv", "run B", **paths))
    assert rows["floor"].endswith("not met; no figure at slow |")
    assert rows["ceiling"].endswith("| not met |") and "| 12 | tt | mA |" in rows["ceiling"]
    assert rows["window"].endswith("not met; no figure at slow |")
    assert "not met: not measured (its bench is not built yet)" in rows["absent"]


def test_a_figure_off_by_a_factor_of_two_fails(tmp_path):
    paths = write(tmp_path, "ceiling,tt,20,mA,schematic\n")
    assert lines(results_table.render(tmp_path / "values.csv", "r", **paths))["ceiling"].endswith("| not met |")


@pytest.mark.parametrize("values", ["floor,tt,abc,,schematic\n", "floor,tt,1\n", "floor,tt,nan,,schematic\n"])
def test_garbled_figures_fail(tmp_path, values):
    paths = write(tmp_path, values)
    with pytest.raises(results_table.TableError):
        results_table.render(tmp_path / "values.csv", "r", **paths)


def test_missing_file_and_header_fail(tmp_path):
    paths = write(tmp_path, "")
    with pytest.raises(results_table.TableError):
        results_table.render(tmp_path / "none.csv", "r", **paths)
    (tmp_path / "values.csv").write_text("a,b\n")
    with pytest.raises(results_table.TableError):
        results_table.render(tmp_path / "values.csv", "r", **paths)


def test_readme_without_markers_fails(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("# x\n")
    with pytest.raises(results_table.TableError):
        results_table.into_readme(readme, "table", "r")
    readme.write_text(f"# x\n{results_table.BEGIN}\nold\n{results_table.END}\nrest\n")
    results_table.into_readme(readme, "new table", "r")
    text = readme.read_text()
    assert "new table" in text and "old" not in text and text.endswith("rest\n")
