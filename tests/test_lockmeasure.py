import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import lockmeasure as lm  # noqa: E402

TREF = 8e-9
RATIO = 14.4
OFFSET = 800e-12
CYCLES = 300


def record(ppm=0.0, offset=OFFSET, drift=0.0, lag=False):
    """Edges of a loop at ratio 14.4: reference, divider led by the offset plus a MASH-like wander, and the I clock."""
    reference = 20e-9 + TREF * np.arange(CYCLES)
    t_i = TREF / RATIO * (1 + ppm * 1e-6)
    accumulator, phase = 0.0, []
    for _ in range(CYCLES):
        accumulator += 0.4
        carry = np.floor(accumulator)
        accumulator -= carry
        phase.append(accumulator - 0.4)
    wander = np.array(phase) * t_i
    ramp = drift * np.arange(CYCLES) / lm.WINDOW
    divider = reference - (1 if not lag else -1) * (offset + ramp) + wander
    iclock = reference[0] + t_i * np.arange(int(CYCLES * RATIO)) + 3e-12 * np.sin(np.arange(int(CYCLES * RATIO)) / 50)
    return reference, divider, iclock


def judge(reference, divider, iclock, ratio=RATIO):
    return lm.judge(reference, divider, iclock, TREF, ratio, OFFSET)


def test_locked_record_with_offset_and_wander():
    verdict = judge(*record())
    assert verdict.locked, verdict.reason
    assert verdict.error_means[1] == pytest.approx(OFFSET, abs=10e-12)
    assert abs(verdict.period_ppm) < 5


def test_every_64th_iclock_edge():
    reference, divider, iclock = record(ppm=150)
    assert lm.judge(reference, divider, iclock[::64], TREF, RATIO, OFFSET, iclock_step=64).period_ppm == pytest.approx(150, abs=5)
    assert not lm.judge(reference, divider, iclock[::64], TREF, RATIO, OFFSET).locked


def test_frequency_off_by_150_ppm():
    verdict = judge(*record(ppm=150))
    assert not verdict.locked
    assert verdict.period_ppm == pytest.approx(150, abs=5)


def test_drifting_offset():
    verdict = judge(*record(drift=30e-12))
    assert not verdict.locked
    assert verdict.drift == pytest.approx(30e-12, abs=5e-12)


def test_offset_far_from_the_bleed():
    assert not judge(*record(offset=OFFSET + 300e-12)).locked
    assert judge(*record(offset=OFFSET + 150e-12)).locked


def test_lagging_divider_is_the_wrong_sign():
    verdict = judge(*record(lag=True))
    assert not verdict.locked
    assert verdict.offset_error == pytest.approx(-2 * OFFSET, abs=20e-12)


def test_total_ratio_in_place_of_the_mmd_ratio():
    assert not judge(*record(), ratio=2 * RATIO).locked


def test_worst_window_in_both_orders():
    reference = 20e-9 + TREF * np.arange(CYCLES)
    iclock = reference[0] + TREF / RATIO * np.arange(int(CYCLES * RATIO))
    for first, second in ((850e-12, 860e-12), (860e-12, 850e-12)):
        errors = np.full(CYCLES, first)
        errors[-lm.WINDOW - 1:] = second
        verdict = judge(reference, reference - errors, iclock)
        assert verdict.offset_error == pytest.approx(60e-12, abs=1e-15)


def test_missing_divider_edges_read_unlocked():
    reference, divider, iclock = record()
    verdict = judge(reference, np.delete(divider, np.arange(CYCLES - 100, CYCLES, 7)), iclock)
    assert not verdict.locked
    assert "divider" in verdict.reason


def test_short_or_empty_records_fail():
    reference, divider, iclock = record()
    with pytest.raises(lm.RecordError):
        judge(reference[:100], divider, iclock)
    with pytest.raises(lm.RecordError):
        judge(reference, divider, np.array([]))
    with pytest.raises(lm.RecordError):
        judge(reference + np.r_[np.zeros(CYCLES - 5), 1e-9 * np.ones(5)], divider, iclock)


def test_crossings_of_a_known_signal():
    time = np.linspace(0, 10e-9, 10001)
    signal = 0.6 + 0.5 * np.sin(2 * np.pi * 1e9 * time)
    rising = lm.crossings(time, signal, 0.6)
    falling = lm.crossings(time, signal, 0.6, rising=False)
    assert np.allclose(rising, 1e-9 * np.arange(1, 10), atol=1e-14)
    assert np.allclose(falling, 0.5e-9 + 1e-9 * np.arange(0, 10), atol=1e-14)


def test_falling_edges_in_place_of_rising_ones_read_unlocked():
    reference, divider, iclock = record()
    time = np.sort(np.r_[divider, divider + 3.8e-9, divider - 1e-12, divider + 3.8e-9 - 1e-12])
    level = np.where(np.isin(time, divider) | np.isin(time, divider + 3.8e-9 - 1e-12), 1.2, 0.0)
    rising = lm.crossings(time, level, 0.6)
    falling = lm.crossings(time, level, 0.6, rising=False)
    assert judge(reference, rising, iclock).locked
    assert not judge(reference, falling, iclock).locked


@pytest.mark.parametrize("garble", ["nan", "backwards", "mismatch"])
def test_garbled_signal_fails(garble):
    time = np.linspace(0, 1e-9, 100)
    signal = np.sin(time * 1e10)
    if garble == "nan":
        signal[50] = np.nan
    elif garble == "backwards":
        time = time[::-1]
    else:
        signal = signal[:-1]
    with pytest.raises(lm.RecordError):
        lm.crossings(time, signal, 0.0)
