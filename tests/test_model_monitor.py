import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "bq_dcm_model.sv"

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")


def fitted(name):
    """A parameter of the monitor model as the bench fitted it."""
    return float(re.search(rf"parameter real {name} = (\S+),?", MODEL.read_text())[1].rstrip(","))


def flips(tmp_path, duty, offset=None):
    """Tap code where channel 0 first reads at or below the tap, with the swap off and on."""
    tmp_path.mkdir(parents=True, exist_ok=True)
    overrides = [] if offset is None else ["-P", "model_dcm_tb.FITTED_OFFSET=0", "-P", f"model_dcm_tb.OFFSET={offset}"]
    sources = [MODEL, ROOT / "tests" / "model_dcm_tb.sv"]
    subprocess.run(["iverilog", "-g2012", "-s", "model_dcm_tb", *overrides, "-o", str(tmp_path / "dcm.vvp")]
                   + list(map(str, sources)), check=True)
    done = subprocess.run(["vvp", "-n", str(tmp_path / "dcm.vvp"), f"+duty={duty}"],
                          cwd=tmp_path, capture_output=True, text=True, check=True)
    found = dict((int(swap), int(code)) for swap, code in re.findall(r"flip swap (\d) tap (\d+)", done.stdout))
    assert set(found) == {0, 1}, done.stdout
    return found


def test_swap_cancels_the_comparator_offset(tmp_path):
    # An offset of 1.5% moves the two flips 3% apart, one each way, and their middle is the monitor's threshold
    found = flips(tmp_path, 50.3, offset=1.5)
    assert found[0] - found[1] == 6
    middle = 45.0 + 0.5 * (found[0] + found[1]) / 2
    error = fitted("LADDER") - fitted("ASYMMETRY") - fitted("KICKBACK") - fitted("RESIDUAL")
    assert middle == pytest.approx(50.3 - error, abs=0.5)


def test_a_higher_duty_flips_higher_and_an_offset_of_the_other_sign_swaps_the_flips(tmp_path):
    low, high = flips(tmp_path / "low", 48.0, offset=1.5), flips(tmp_path / "high", 52.0, offset=1.5)
    assert high[0] - low[0] == 8 and high[1] - low[1] == 8
    other = flips(tmp_path / "other", 50.3, offset=-1.5)
    assert other[1] - other[0] == 6


def test_the_fitted_offset_leaves_both_flips_beside_the_duty(tmp_path):
    found = flips(tmp_path, 50.3)
    assert abs(found[0] - found[1]) <= 2 * abs(fitted("OFFSET_I")) / 0.5 + 1
    assert 45.0 + 0.5 * (found[0] + found[1]) / 2 == pytest.approx(50.3, abs=0.75)
