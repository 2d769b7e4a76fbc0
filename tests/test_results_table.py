"""Tests of scripts/results_table.py on small configurations and spec tables written as signoff writes them."""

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
name = "twin_a"
figure = "b.y"
max = 10
unit = "mA"
about = "twin"

[[spec]]
name = "twin_b"
figure = "b.z"
max = 10
unit = "mA"
about = "twin"

[[spec]]
name = "jitter"
figure = "model.jitter_ps"
max = 1.5
unit = "ps"

[[spec]]
name = "absent"
figure = "c.w"
max = 1
"""

OWN = """
include = "limits/pll.limits.toml"

[[spec]]
name = "own_window"
figure = "b.v"
min = 2
max = 4
about = "a window | with a bar"
"""

PENDING = """# open
pll:spec:absent      its bench is not built yet
pll:spec:own_*       a glob covers it
"""

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def project(tmp_path):
    (tmp_path / "limits").mkdir()
    (tmp_path / "limits/pll.limits.toml").write_text(LIMITS)
    (tmp_path / "pll.toml").write_text(OWN)
    (tmp_path / "pending").write_text(PENDING)
    return dict(config=tmp_path / "pll.toml", pending=tmp_path / "pending", root=tmp_path)


def run_folder(tmp_path, name, lines, values):
    """A run folder with spec/table.md and spec/values.csv as signoff leaves them."""
    spec = tmp_path / name / "spec"
    spec.mkdir(parents=True)
    (spec / "table.md").write_text(HEADER + "".join("| " + " | ".join(line) + " |\n" for line in lines))
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + values)
    return tmp_path / name


FLOOR = ["a floor", "at least 1", "1.5", "", "slow", "1.5", "3", "met on the schematic"]
TWIN_A = ["twin", "at most 10", "7", "mA", "tt", "7", "7", "met on the schematic"]
TWIN_B = ["twin", "at most 10", "3", "mA", "tt", "3", "3", "met on the schematic"]
JITTER = ["jitter", "at most 1.5", "1.2", "ps", "tt", "1.2", "1.2", "met on the schematic"]
ABSENT = ["absent", "at most 1", "", "", "", "", "", "not measured"]
WINDOW = [r"a window \| with a bar", "at least 2, at most 4", "4.5", "", "tt", "4.5", "4.5", "missed on the schematic"]

VALUES = ("floor,tt,3.0,,schematic\nfloor,slow,1.5,,schematic\ntwin_a,tt,7,mA,schematic\ntwin_b,tt,3,mA,schematic\n"
          "jitter,tt,1.2,ps,schematic\nown_window,tt,4.5,,layout\n")


def rows_of(text):
    return {line.split(" | ")[0].strip("| "): line for line in text.splitlines() if line.startswith("| ")}


def whole_run(tmp_path, name="all", lines=None, values=VALUES):
    return run_folder(tmp_path, name, lines or [FLOOR, TWIN_A, TWIN_B, JITTER, ABSENT, WINDOW], values)


def test_signoff_figures_pass_through_with_name_source_run_and_reason(tmp_path):
    paths = project(tmp_path)
    text = results_table.render([(whole_run(tmp_path), "run A")], **paths)
    rows = rows_of(text)
    assert rows["floor"] == ("| floor | a floor | at least 1 | 1.5 | slow |  | 1.5 | 3 | schematic, run A "
                             "| met on the schematic |")
    assert "| 1.2 | tt | ps |" in rows["jitter"] and "| model, run A |" in rows["jitter"]
    assert rows["absent"].endswith("| not measured (pending: its bench is not built yet) |")
    # signoff's status stands even where the figure is out of its limit
    assert "| extracted layout, run A | missed on the schematic (pending: a glob covers it) |" in rows["own_window"]
    assert "a window / with a bar" in rows["own_window"]
    assert text.index("| absent |") < text.index("The project's own rows") < text.index("| own_window |")


@pytest.mark.parametrize("order", [0, 1])
def test_rows_with_one_about_text_are_told_apart_by_order(tmp_path, order):
    paths = project(tmp_path)
    first, second = (TWIN_A, TWIN_B) if order == 0 else (TWIN_B, TWIN_A)
    values = f"twin_a,tt,{first[2]},mA,schematic\ntwin_b,tt,{second[2]},mA,schematic\n"
    folder = run_folder(tmp_path, "twins", [first, second], values)
    rows = rows_of(results_table.render([(folder, "r")], **paths))
    assert f"| {first[2]} | tt | mA |" in rows["twin_a"] and f"| {second[2]} | tt | mA |" in rows["twin_b"]


def test_twins_swapped_against_their_values_fail(tmp_path):
    paths = project(tmp_path)
    folder = run_folder(tmp_path, "swapped", [TWIN_A, TWIN_B], "twin_a,tt,3,mA,schematic\ntwin_b,tt,7,mA,schematic\n")
    with pytest.raises(results_table.TableError):
        results_table.render([(folder, "r")], **paths)


def test_rows_missing_from_every_run_say_so(tmp_path):
    paths = project(tmp_path)
    folder = run_folder(tmp_path, "one", [FLOOR], "floor,tt,3.0,,schematic\nfloor,slow,1.5,,schematic\n")
    rows = rows_of(results_table.render([(folder, "sim of b")], **paths))
    assert rows["twin_a"] == "| twin_a | twin | at most 10 |  |  | mA |  |  |  | not run |"
    assert rows["absent"].endswith("| not run (pending: its bench is not built yet) |")


@pytest.mark.parametrize("order", [0, 1])
def test_a_measured_row_wins_over_an_unmeasured_one_in_both_orders(tmp_path, order):
    paths = project(tmp_path)
    measured = run_folder(tmp_path, "measured", [FLOOR], "floor,tt,3.0,,schematic\nfloor,slow,1.5,,schematic\n")
    empty = run_folder(tmp_path, "empty", [["a floor", "at least 1", "", "", "", "", "", "not measured"]], "")
    runs = [(measured, "run M"), (empty, "run E")]
    rows = rows_of(results_table.render(runs if order == 0 else runs[::-1], **paths))
    assert "| 1.5 | slow |" in rows["floor"] and "schematic, run M" in rows["floor"]


def test_a_row_measured_in_two_runs_fails(tmp_path):
    paths = project(tmp_path)
    one = run_folder(tmp_path, "one", [FLOOR], "floor,tt,3.0,,schematic\nfloor,slow,1.5,,schematic\n")
    two = run_folder(tmp_path, "two", [FLOOR], "floor,tt,3.0,,schematic\nfloor,slow,1.5,,schematic\n")
    with pytest.raises(results_table.TableError):
        results_table.render([(one, "a"), (two, "b")], **paths)


@pytest.mark.parametrize("worst, where", [("3", "slow"), ("0.75", "slow"), ("1.5", "tt")])
def test_a_worst_figure_that_is_not_among_the_values_fails(tmp_path, worst, where):
    # 0.75 is the true worst halved, and tt is the wrong corner for 1.5
    paths = project(tmp_path)
    line = FLOOR[:2] + [worst, "", where] + FLOOR[5:]
    folder = run_folder(tmp_path, "bad", [line], "floor,tt,3.0,,schematic\nfloor,slow,1.5,,schematic\n")
    with pytest.raises(results_table.TableError):
        results_table.render([(folder, "r")], **paths)


@pytest.mark.parametrize("lines, values", [
    ([FLOOR[:7]], "floor,slow,1.5,,schematic\n"),
    ([["no such row"] + FLOOR[1:]], "floor,slow,1.5,,schematic\n"),
    ([FLOOR], "floor,slow,abc,,schematic\n"),
    ([FLOOR], "floor,slow,nan,,schematic\n"),
    ([FLOOR], "floor,slow,1.5\n"),
    ([FLOOR], "floor,slow,1.5,,schematic\ntwin_a,tt,7,mA,schematic\n"),
    ([ABSENT], "absent,tt,0.5,,schematic\n"),
    ([FLOOR], ""),
])
def test_garbled_or_inconsistent_runs_fail(tmp_path, lines, values):
    paths = project(tmp_path)
    folder = run_folder(tmp_path, "garbled", lines, values)
    with pytest.raises(results_table.TableError):
        results_table.render([(folder, "r")], **paths)


def test_missing_files_and_headers_fail(tmp_path):
    paths = project(tmp_path)
    folder = whole_run(tmp_path)
    (folder / "spec/values.csv").unlink()
    with pytest.raises(results_table.TableError):
        results_table.render([(folder, "r")], **paths)
    folder = whole_run(tmp_path, "second")
    (folder / "spec/table.md").unlink()
    with pytest.raises(results_table.TableError):
        results_table.render([(folder, "r")], **paths)
    folder = whole_run(tmp_path, "third")
    (folder / "spec/table.md").write_text("| Row | Limit | Worst |\n|---|---|---|\n")
    with pytest.raises(results_table.TableError):
        results_table.render([(folder, "r")], **paths)
    with pytest.raises(results_table.TableError):
        results_table.render([], **paths)
    (tmp_path / "pending").unlink()
    with pytest.raises(results_table.TableError):
        results_table.render([(whole_run(tmp_path, "fourth"), "r")], **paths)


def test_command_line_fails_on_a_missing_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["results_table.py", "--run", str(tmp_path / "none"), "r"])
    assert results_table.main() == 1
    assert "no spec table" in capsys.readouterr().err


def test_readme_without_markers_fails(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("# x\n")
    with pytest.raises(results_table.TableError):
        results_table.into_readme(readme, "table", [("f", "r")])
    readme.write_text(f"# x\n{results_table.BEGIN}\nold\n{results_table.END}\nrest\n")
    results_table.into_readme(readme, "new table", [("f", "run at abc1234")])
    text = readme.read_text()
    assert "new table" in text and "old" not in text and "run at abc1234" in text and text.endswith("rest\n")


def test_brief_table_has_the_specification_rows_alone(tmp_path):
    paths = project(tmp_path)
    text = results_table.render([(whole_run(tmp_path), "run A")], brief=True, **paths)
    rows = rows_of(text)
    assert "own_window" not in rows
    assert rows["floor"] == "| floor | a floor | at least 1 | 1.5 | slow |  | 1.5 | 3 | schematic | met on the schematic |"
    assert rows["absent"].endswith("| not measured (pending) |")
    assert "its bench is not built yet" not in text
    assert text.startswith("Rows of the specification, from run A:")


def test_brief_table_without_specification_rows_fails(tmp_path):
    paths = project(tmp_path)
    (tmp_path / "pll.toml").write_text(OWN.replace('include = "limits/pll.limits.toml"', ""))
    own_only = run_folder(tmp_path, "own", [WINDOW], "own_window,tt,4.5,,layout\n")
    assert "own_window" in results_table.render([(own_only, "r")], **paths)
    with pytest.raises(results_table.TableError, match="no rows of the specification"):
        results_table.render([(own_only, "r")], brief=True, **paths)
