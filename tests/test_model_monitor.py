import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tests"))
import model_params  # noqa: E402
from model_synthetic import modified, synthetic  # noqa: E402

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")


def flips(tmp_path, duty, **changes):
    """Tap code where channel 0 first reads at or below the tap, with the swap off and on."""
    params = modified(synthetic(), **changes)
    tmp_path.mkdir(parents=True, exist_ok=True)
    model_params.write_params(params, tmp_path / "params.txt")
    sources = [ROOT / "model" / "bq_model_pkg.sv", ROOT / "model" / "bq_dcm_model.sv", ROOT / "tests" / "model_dcm_tb.sv"]
    subprocess.run(["iverilog", "-g2012", "-s", "model_dcm_tb", "-o", str(tmp_path / "dcm.vvp")] + list(map(str, sources)),
                   check=True)
    done = subprocess.run(["vvp", "-n", str(tmp_path / "dcm.vvp"), "+params=params.txt", f"+duty={duty}"],
                          cwd=tmp_path, capture_output=True, text=True, check=True)
    found = dict((int(swap), int(code)) for swap, code in re.findall(r"flip swap (\d) tap (\d+)", done.stdout))
    assert set(found) == {0, 1}, done.stdout
    return found


def test_swap_cancels_the_comparator_offset(tmp_path):
    # Ladder, asymmetry and residual add 0.15% to the output side; the raw offset of 1.5% moves the two flips
    # 3% apart, one each way
    found = flips(tmp_path, 50.3)
    assert found[0] - found[1] == 6
    middle = 45.0 + 0.5 * (found[0] + found[1]) / 2
    assert middle == pytest.approx(50.3 + 0.15, abs=0.5)


def test_a_higher_duty_flips_higher_and_an_offset_of_the_other_sign_swaps_the_flips(tmp_path):
    low, high = flips(tmp_path / "low", 48.0), flips(tmp_path / "high", 52.0)
    assert high[0] - low[0] == 8 and high[1] - low[1] == 8
    other = flips(tmp_path / "other", 50.3, **{"monitor.offset_raw": -1.5})
    assert other[1] - other[0] == 6
