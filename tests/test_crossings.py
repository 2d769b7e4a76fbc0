"""Tests of the crossings table in scripts/crossings.py on spec tables written as signoff writes them."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import crossings  # noqa: E402
import results_table  # noqa: E402

CONFIG = """
[[spec]]
name = "reset"
figure = "pfd.reset_ps"
min = 120
max = 400
unit = "ps"
about = "Reset pulse"

[[spec]]
name = "current_tt"
figure = "bias.ib_ua"
min = 9.5
max = 10.5
unit = "uA"
corners = ["tt"]

[[spec]]
name = "unused"
figure = "vco.f_ghz"
max = 1
"""

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
PLAN = [("cold", "ss, -40 C", []), ("hot", "ff, 125 C", [])]


def run(runs, crossing, bench, lines, values):
    spec = runs / crossing / bench / "spec"
    spec.mkdir(parents=True)
    (spec / "table.md").write_text(HEADER + "".join("| " + " | ".join(line) + " |\n" for line in lines))
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + values)


def setup(tmp_path):
    (tmp_path / "c.toml").write_text(CONFIG)
    return results_table.read_config(tmp_path / "c.toml", tmp_path), tmp_path / "runs"


def test_each_crossing_gets_its_own_figure_and_status(tmp_path):
    rows, runs = setup(tmp_path)
    run(runs, "cold", "pfd", [["Reset pulse", "at least 120, at most 400", "410", "ps", "slow temp=-40.0", "410", "410",
                               "missed on the schematic"]], "reset,slow temp=-40.0,410,ps,schematic\n")
    run(runs, "hot", "pfd", [["Reset pulse", "at least 120, at most 400", "205", "ps", "fast temp=125.0", "205", "205",
                              "met on the schematic"]], "reset,fast temp=125.0,205,ps,schematic\n")
    run(runs, "cold", "bias", [["current_tt", "at least 9.5, at most 10.5", "8.6", "uA", "slow temp=-40.0", "8.6", "8.6",
                                "missed on the schematic"]], "current_tt,slow temp=-40.0,8.6,uA,schematic\n")
    found, failed = crossings.collect(rows, PLAN, ["bias", "pfd"], runs)
    text = crossings.document(rows, found, PLAN, "abc1234")
    lines = {line.split(" | ")[0].strip("| "): line for line in text.splitlines() if line.startswith("| ")}
    assert lines["reset"].endswith("| all | 410 (missed on the schematic) | 205 (met on the schematic) |")
    assert lines["current_tt"].endswith("| tt | 8.6 (missed on the schematic) | not run |")
    assert "unused" not in lines and not failed
    assert text.startswith("<!-- written by make crossings") and "abc1234" in text


def test_a_run_that_measured_nothing_is_a_failure(tmp_path):
    rows, runs = setup(tmp_path)
    run(runs, "hot", "pfd", [["Reset pulse", "at least 120, at most 400", "", "ps", "", "", "", "not measured"]], "")
    found, failed = crossings.collect(rows, PLAN, ["pfd"], runs)
    assert failed == ["reset at hot"]
    assert "| not measured |" in crossings.document(rows, found, PLAN, "x")


def test_a_garbled_run_fails(tmp_path):
    rows, runs = setup(tmp_path)
    run(runs, "cold", "pfd", [["Reset pulse", "at least 120, at most 400", "205", "ps"]], "reset,cold,205,ps,schematic\n")
    with pytest.raises(results_table.TableError):
        crossings.collect(rows, PLAN, ["pfd"], runs)
