"""scripts/layout_rules.py on the small layouts of tests/cases/layout_rules_cases.py, run by the Python that has
the klayout module, as the bench layout_rules of signoff/iq.toml runs it."""

import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KLAYOUT_PYTHON = os.environ.get("KLAYOUT_PYTHON") or os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python3"


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout_rules")
    subprocess.run([KLAYOUT_PYTHON, os.path.join(ROOT, "tests/cases/layout_rules_cases.py"), str(folder)], check=True)
    return folder


def measure(cases, name):
    """(figures printed as name = value, exit code, all output) for one case."""
    run = subprocess.run([KLAYOUT_PYTHON, os.path.join(ROOT, "scripts/layout_rules.py"), str(cases / f"{name}.gds")],
                         capture_output=True, text=True)
    figures = {}
    for line in run.stdout.splitlines():
        key, sep, value = line.partition(" = ")
        if sep:
            figures[key] = float(value)
    return figures, run.returncode, run.stdout + run.stderr


def within_bound(figure, far):
    """The printed reach is the farthest sample plus half a grid diagonal, so it lies at or above the true one."""
    return far - 0.001 <= figure <= far + 0.05 / math.sqrt(2) + 0.001


def test_wide_plates_too_close(cases):
    figures, code, _ = measure(cases, "plates_close")
    assert code == 0 and figures["wide_space_um"] == pytest.approx(0.5)


def test_wide_plates_apart(cases):
    assert measure(cases, "plates_apart")[0]["wide_space_um"] == pytest.approx(0.6)


def test_one_wide_line_is_enough(cases):
    assert measure(cases, "plate_and_line")[0]["wide_space_um"] == pytest.approx(0.5)


@pytest.mark.parametrize("name", ["plates_short_run", "lines_narrow"])
def test_no_wide_pair(cases, name):
    figures, code, output = measure(cases, name)
    assert code == 0 and "wide_space_um" not in figures and "Mn.f has nothing to measure" in output


def test_far_end_of_an_active(cases):
    # the far corner (0, 5) of the active against the tie's corner (30.45, 0.78); the pMOS in NWell is not counted
    figures, code, _ = measure(cases, "active_one_tie")
    assert code == 0 and within_bound(figures["tie_reach_um"], math.hypot(30.45, 5 - 0.78))


def test_tie_at_each_end(cases):
    # the middle of the active's top edge, (15, 5), is farthest, 15.45 um along and 4.22 um across from either tie
    assert within_bound(measure(cases, "active_two_ties")[0]["tie_reach_um"], math.hypot(15.45, 5 - 0.78))


def test_active_without_a_tie_fails(cases):
    figures, code, output = measure(cases, "active_no_tie")
    assert code != 0 and "no substrate tie" in output and "tie_reach_um" not in figures
