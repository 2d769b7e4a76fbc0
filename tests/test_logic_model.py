"""The model's stepping: the filter's cached evaluation and the VCO's combined frequency and slope in Icarus."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")


def test_filter_and_vco_steps_match_their_formulas(tmp_path):
    sources = [ROOT / "model" / name for name in ("bq_model_pkg.sv", "bq_lpf_model.sv", "bq_vco_model.sv")]
    sources.append(ROOT / "tests" / "logic" / "model_step_tb.sv")
    binary = tmp_path / "model_step.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "model_step_tb", "-o", str(binary), *map(str, sources)],
                   check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(binary), f"+params={ROOT / 'tests' / 'cases' / 'model_tt.txt'}"],
                          cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert "done" in lines
    checks = [line for line in lines if line.startswith("check ")]
    assert len(checks) == 4 * 15 + 15
    failed = [line for line in checks if " FAIL " in line]
    assert not failed, "\n".join(failed)
    assert re.search(r"^result model_step failures 0$", done.stdout, re.M)
