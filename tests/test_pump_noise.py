import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import pump_noise  # noqa: E402


def test_average_over_the_reference_period():
    states = {"both": np.array([4.0]), "source": np.array([9.0]), "off": np.array([1.0])}
    # 0.35 ns of both pairs, 0.8 ns of the source pair, 6.85 ns of the bleed alone
    found = pump_noise.average(states, 0.35e-9)
    assert found[0] == pytest.approx((4.0 * 0.35 + 9.0 * 0.8 + 1.0 * 6.85) / 8.0)
    # a longer reset moves weight from the bleed alone to both pairs
    assert pump_noise.average(states, 0.7e-9)[0] > found[0]


@pytest.mark.parametrize("reset, pulse", [(0.0, 0.8e-9), (7.5e-9, 0.8e-9), (0.3e-9, -1e-9)])
def test_pulses_that_do_not_fit_fail(reset, pulse):
    states = {key: np.ones(1) for key in pump_noise.STATES}
    with pytest.raises(ValueError):
        pump_noise.average(states, reset, pulse)


def test_density_interpolates_log_log():
    frequency = np.array([1e3, 1e5, 1e7])
    pump = pump_noise.PumpNoise(frequency, np.array([1e-20, 1e-22, 1e-22]), {}, 1e-4)
    assert pump.density(1e4) == pytest.approx(1e-21, rel=1e-9)
    assert pump.density(1e8) == pytest.approx(1e-22)
    assert pump.density(np.array([1e3, 1e6])).tolist() == pytest.approx([1e-20, 1e-22])
