import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import loop  # noqa: E402

VDD = 1.2
T_I = loop.TREF / loop.RATIO
PERIODS = [14, 14, 15, 13, 16, 13, 15, 15, 13, 16, 13, 15, 15, 13, 16, 13, 15]
LOCK = 0.8e-9
STEP = 1.0e-9


def square(time_axis, rises, high, edge=20e-12):
    """Unit pulses of the given high time starting at each rise, with linear edges."""
    level = np.zeros_like(time_axis)
    for rise in rises:
        level = np.maximum(level, np.clip(np.minimum(time_axis - rise, rise + high + edge - time_axis) / edge, 0, 1))
    return level


def record(trend, words=None, supply_ma=5.0):
    """A transistor-run record: divider edges from PERIODS, the I clock, the words on n4..n0, and reference edges
    that lead the divider by LOCK, step by STEP after five cycles, and then follow trend(k) for judged cycle k."""
    words = list(PERIODS if words is None else words)
    time_axis = np.arange(0, 150e-9, 1e-12)
    start = 5e-9
    divider = start + 300e-12 + np.concatenate([[0], np.cumsum(PERIODS)]) * T_I
    iclock = np.sin(2 * np.pi * (time_axis - start) / T_I - 1e-6)
    # The MASH's own phase moves each divider edge; the reference is periodic
    mash_phase = np.concatenate([[0], np.cumsum(np.array(PERIODS) - loop.RATIO)]) * T_I
    reference = []
    for k in range(len(divider)):
        error = LOCK + (STEP + trend(k - 5) if k >= 5 else 0.0)
        reference.append(divider[k] - mash_phase[k] + error)
    step_time = (reference[4] + reference[5]) / 2
    data = {"time": time_axis, "v(ref)": VDD * square(time_axis, reference, 4e-9),
            "v(div)": VDD * square(time_axis, divider, 2.2e-9),
            "v(xpll.ip)": 0.9 + 0.2 * iclock, "v(xpll.in)": 0.9 - 0.2 * iclock,
            "i(vdd)": np.full_like(time_axis, -supply_ma * 1e-3)}
    # Word k, which sets the period from edge k to k+1, is on the lines from 1 ns after edge k-1 until 1 ns after
    # edge k
    changes = np.r_[0.0, divider + 1e-9]
    for bit in range(5):
        bits = [(word >> bit) & 1 for word in words + [words[-1]]]
        index = np.clip(np.searchsorted(changes, time_axis, side="right") - 1, 0, len(bits) - 1)
        data[f"v(n{bit})"] = VDD * np.array(bits, dtype=float)[index]
    return data, step_time


def judge(data, step_time):
    return loop.judge_cycles(data, VDD, LOCK, step_time, loop.TRANSISTOR_CYCLES)


def test_counts_and_a_shrinking_error():
    result = judge(*record(lambda k: -8e-12 * k))
    assert result["count_errors"] == 0
    assert list(result["counts"][:len(PERIODS) - 1]) == PERIODS[:-1]
    assert result["sign_ok"] == 1
    assert result["corrected"][0] == pytest.approx(STEP, abs=3e-12)
    assert result["corrected"][-1] == pytest.approx(STEP - 72e-12, abs=3e-12)


def test_a_miscounted_period_is_caught():
    words = list(PERIODS)
    words[4] = 15
    assert judge(*record(lambda k: -8e-12 * k, words=words))["count_errors"] == 1


def test_a_growing_error_has_the_wrong_sign():
    assert judge(*record(lambda k: +8e-12 * k))["sign_ok"] == 0


def test_mash_phase_is_taken_out():
    # Without the MASH correction the raw errors swing by hundreds of picoseconds; a flat true error must not read
    # as a correction
    assert judge(*record(lambda k: 0.0))["sign_ok"] == 0


def test_supply_power():
    assert judge(*record(lambda k: -8e-12 * k, supply_ma=7.5))["power_mw"] == pytest.approx(7.5 * VDD, rel=1e-6)


def test_missing_reference_edges_fail():
    data, step_time = record(lambda k: -8e-12 * k)
    data["v(ref)"] = np.where(data["time"] > 60e-9, 0.0, data["v(ref)"])
    with pytest.raises(loop.SimulationError):
        judge(data, step_time)


def test_channel_vtune_and_a_band_that_misses():
    fit = loop.Fit(3, [0] * 8, np.array([0.3, 0.45, 0.6, 0.75, 0.9]), 3.70e9 - 220e6 * np.array([0.0, 0.15, 0.3, 0.45, 0.6]))
    assert loop.channel_vtune(fit) == pytest.approx(0.3 + (3.70e9 - loop.TARGET) / 220e6, abs=1e-4)
    with pytest.raises(loop.SimulationError):
        loop.channel_vtune(loop.Fit(3, [0] * 8, fit.vtune, fit.frequency + 300e6))


def test_oscillator_table_is_half_the_vco_and_extends_linearly():
    fit = loop.Fit(3, [0] * 8, np.array([0.3, 0.45, 0.6, 0.75, 0.9]), 3.70e9 - 220e6 * np.array([0.0, 0.15, 0.3, 0.45, 0.6]))
    control, frequency = fit.oscillator()
    assert np.allclose(frequency, (3.70e9 - 220e6 * (control - 0.3)) / 2, rtol=1e-9)


def test_iclock_stamps():
    log = "x\niclk_stamp 0 1000.0\niclk_stamp 64 36555.5\niclk_stamp 128 72111.0\n"
    assert np.allclose(loop.iclock_stamps(log), [1e-9, 36.5555e-9, 72.111e-9])
    with pytest.raises(loop.SimulationError):
        loop.iclock_stamps("iclk_stamp 0 1000.0\niclk_stamp 65 36555.5\n")
    with pytest.raises(loop.SimulationError):
        loop.iclock_stamps("no stamps here")


def test_frequency_of_a_known_tank():
    time_axis = np.arange(0, 20e-9, 1e-12)
    data = {"time": time_axis, "v(vco_p)": 0.6 + 0.4 * np.sin(2 * np.pi * 3.6e9 * time_axis),
            "v(vco_n)": 0.6 - 0.4 * np.sin(2 * np.pi * 3.6e9 * time_axis)}
    assert loop.frequency_of(data, 5e-9) == pytest.approx(3.6e9, rel=1e-6)
    with pytest.raises(loop.SimulationError):
        loop.frequency_of(data, 19.9e-9)
