import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_bench  # noqa: E402
import model_params  # noqa: E402
import pfd_histogram  # noqa: E402
from model_synthetic import KVCO, synthetic  # noqa: E402

F_OUT = 1.8e9


def phase_record(tone_rad=0.0, tone_hz=25e6, cycles=8192):
    times = np.arange(cycles) / model_bench.F_REF + 1e-6
    iclock = F_OUT * times + tone_rad / (2 * np.pi) * np.sin(2 * np.pi * tone_hz * times) + 1e-5 * np.sin(times * 7e5)
    return times, iclock


@pytest.mark.parametrize("tone_rad, expected", [(2e-3, -60.0), (4e-3, -54.0)])
def test_spur_of_a_known_tone(tone_rad, expected):
    level, offset = model_bench.spur_dbc(*phase_record(tone_rad))
    assert level == pytest.approx(expected, abs=0.3)
    assert offset == pytest.approx(25e6, abs=20e3)


def test_spur_refuses_uneven_sampling_and_garbled_records(tmp_path):
    times, iclock = phase_record(2e-3)
    times[100] += 50e-12
    with pytest.raises(model_bench.BenchError):
        model_bench.spur_dbc(times, iclock)
    path = tmp_path / "hold.txt"
    path.write_text("8000.0 800.0 0.7 14.4\n16000.0 800.0 0.7\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_phase(path)
    path.write_text("8000.0 800.0 0.7 14.4\n" * 10)
    with pytest.raises(model_bench.BenchError):
        model_bench.read_phase(path)


def test_gain_error_and_loop_points():
    params = synthetic()
    calibration = {"band": 3, "icp": 8, "vtune": 0.6}
    points, (gain_error, product_error) = model_bench.loop_figures(params, calibration)
    product = model_params.pump_current(params, 8) * 1e6 * abs(KVCO) / 1e6
    assert product_error == pytest.approx(100 * (product / model_bench.gain_target() - 1))
    # R2 on the plan's value leaves the two equal; 10% less R2 takes 10% off the loop gain
    assert gain_error == pytest.approx(product_error)
    params["lpf"]["r2"] = 0.9 * 5.5e3
    _, (lower, _) = model_bench.loop_figures(params, calibration)
    assert 100 + lower == pytest.approx(0.9 * (100 + product_error))
    names = [point[0] for point in points]
    assert names == ["lock", "drift_-40c", "drift_+125c", "mid-0.25v", "mid+0.25v"]
    vtunes = dict((point[0], point[1]) for point in points)
    # The tank slows as it warms, so the hot lock point sits lower in vtune by the drift over |Kvco|
    assert vtunes["drift_+125c"] == pytest.approx(0.6 - 0.2e6 * 98 / 220e6, abs=1e-4)
    assert vtunes["drift_-40c"] == pytest.approx(0.6 + 0.2e6 * 67 / 220e6, abs=1e-4)
    assert vtunes["mid-0.25v"] == pytest.approx(0.35)


def test_drifted_points_take_the_pump_and_filter_of_their_temperature():
    params = synthetic()
    calibration = {"band": 3, "icp": 8, "vtune": 0.6}
    held = dict((point[0], point[3]) for point in model_bench.loop_figures(params, calibration)[0])
    params["drift"]["pump_scale"] = [0.8, 1.3]
    moved = dict((point[0], point[3]) for point in model_bench.loop_figures(params, calibration)[0])
    assert moved["drift_+125c"] > 1.2 * held["drift_+125c"]
    assert moved["drift_-40c"] < 0.9 * held["drift_-40c"]
    assert moved["lock"] == held["lock"] and moved["mid-0.25v"] == held["mid-0.25v"]
    # R2 10% low at 125 C takes loop gain off that point alone
    params["drift"]["pump_scale"] = [1.0, 1.0]
    params["drift"]["lpf"] = [params["lpf"], {**params["lpf"], "r2": 0.9 * params["lpf"]["r2"]}]
    lower = dict((point[0], point[3]) for point in model_bench.loop_figures(params, calibration)[0])
    assert lower["drift_+125c"] < 0.95 * held["drift_+125c"]
    assert lower["drift_-40c"] == pytest.approx(held["drift_-40c"])
    del params["drift"]
    with pytest.raises(model_bench.BenchError):
        model_bench.loop_figures(params, calibration)


def test_loop_at_doubles_bandwidth_roughly_with_double_gain():
    params = synthetic()
    low = model_bench.loop_at(params, 8, KVCO, 0.6, scale=1.0)
    high = model_bench.loop_at(params, 8, KVCO, 0.6, scale=2.0)
    assert 1.5 < high[0] / low[0] < 2.5
    # Kvco enters by magnitude, so its sign does not matter
    assert model_bench.loop_at(params, 8, -KVCO, 0.6) == pytest.approx(low)


def test_pfd_summary_counts_cycles_of_the_wrong_sign(tmp_path):
    errors = np.r_[np.full(98, 800e-12), -50e-12, 0.0]
    result = pfd_histogram.summary(errors)
    assert result["sign_changes"] == 2
    assert result["min"] == pytest.approx(-50e-12)
    assert result["counts"].sum() == 100
    path = tmp_path / "record.txt"
    path.write_text("8000.0 800.0 0.7 14.4\n16000.0 -20.0 0.7 28.8\n")
    assert pfd_histogram.read_errors(path) == pytest.approx([800e-12, -20e-12])
    path.write_text("8000.0 800.0 0.7\n")
    with pytest.raises(ValueError):
        pfd_histogram.read_errors(path)


class FlatNoise:
    def __init__(self, level):
        self.level = level

    def density(self, offset):
        return np.full_like(np.asarray(offset, dtype=float), self.level)


def test_jitter_at_a_moved_point_follows_the_loop_alone():
    params = synthetic()
    vco = SimpleNamespace(noise=SimpleNamespace(frequency=3.6e9, density=lambda offset: 1e-11 * (1e6 / offset) ** 2))
    pump = FlatNoise(1e-24)
    corner = SimpleNamespace(temp=27.0)
    lock = model_bench.jitter(params, 8, KVCO, 0.6, vco, pump, corner)
    hot = model_bench.jitter(params, 8, 0.8 * KVCO, 0.6, vco, pump, corner)
    cold = model_bench.jitter(params, 8, 1.2 * KVCO, 0.6, vco, pump, corner)
    # A wider loop lets more of the MASH through and takes more of the VCO's noise out
    assert hot.jitter["mash"] < lock.jitter["mash"] < cold.jitter["mash"]
    assert hot.jitter["vco"] > lock.jitter["vco"] > cold.jitter["vco"]
    assert lock.total == pytest.approx(np.sqrt(sum(value ** 2 for value in lock.jitter.values())))
