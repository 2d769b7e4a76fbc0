"""bq_gain's slope at the coming lock point, against the same arithmetic in scripts/margin_sweep.py."""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import margin_sweep  # noqa: E402

LENGTH = 4096


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gain")
    sources = [ROOT / "tests" / "model_gain_tb.sv", ROOT / "rtl" / "bq_gain.sv", ROOT / "rtl" / "bq_meter.sv"]
    subprocess.run(["iverilog", "-g2012", "-s", "model_gain_tb", "-o", str(folder / "gain.vvp")]
                   + [str(path) for path in sources], check=True, capture_output=True, text=True)
    return folder / "gain.vvp"


def trim(bench, mid, low, high):
    done = subprocess.run(["vvp", "-n", str(bench), f"+mid={mid}", f"+low={low}", f"+high={high}"],
                          capture_output=True, text=True)
    found = re.search(r"icp (\d+) fail ([01]) spread (-?\d+) bend (-?\d+) offset (-?\d+) slope (-?\d+)", done.stdout)
    assert found, done.stdout + done.stderr
    return [int(value) for value in found.groups()]


def parabola(slope, bend, offset):
    """Whole counts at the lower, mid and upper taps of a curve whose mid count is offset from lock."""
    mid = LENGTH + offset
    return mid, round(mid + slope / 2 + bend / 2), round(mid - slope / 2 + bend / 2)


@pytest.mark.parametrize("slope, bend, offset", [(76, 0, 0), (71, -5, 15), (71, -5, -15), (60, 6, 20), (90, -8, -30)])
def test_rtl_matches_the_script(bench, slope, bend, offset):
    mid, low, high = parabola(slope, bend, offset)
    code, failed, *_, found = trim(bench, mid, low, high)
    expected, expected_slope = margin_sweep.trim_code(low, mid, high, 14 + 26214 / 65536)
    assert not failed
    assert (code, found) == (expected, expected_slope)


def test_curvature_moves_the_slope_toward_the_lock_point(bench):
    # The slow corner's curve: the lock point 0.42 tap above mid, where the slope is 5.6% over the taps' mean
    *_, spread, bend, offset, slope = trim(bench, 4111, 4144, 4073)
    assert (spread, bend, offset) == (71, -5, 15)
    assert slope / spread == pytest.approx(1.056, abs=0.01)


def test_slope_at_the_true_lock_point_of_a_parabola():
    for bend, offset in [(-5, 15), (6, -25), (-10, 30)]:
        mid, spread = LENGTH + offset, 70.0
        counts = [mid + spread / 2 + bend / 2, mid, mid - spread / 2 + bend / 2]
        _, slope = margin_sweep.trim_code(counts[0], counts[1], counts[2], 14.4)
        # c(x) = mid - spread x / 2 + bend x^2 / 2 meets LENGTH at x, where its slope is spread - 2 bend x
        x = min(np.roots([bend / 2, -spread / 2, offset]), key=abs).real
        assert slope == pytest.approx(spread - 2 * bend * x, rel=0.03)


def test_the_lock_point_is_held_within_a_tap(bench):
    code, failed, spread, bend, offset, slope = trim(bench, 4300, 4340, 4260)
    assert offset == spread // 2 and bend == 0 and slope == spread and not failed


def test_a_flat_or_rising_curve_fails(bench):
    assert trim(bench, 4096, 4096, 4096)[1] == 1
    assert trim(bench, 4096, 4060, 4130)[1] == 1
