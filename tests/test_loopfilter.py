import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import loopfilter as lfm  # noqa: E402

ICP, KVCO, RATIO = 100e-6, 200e6, 28.8


def test_first_values_miss_fifty_degrees():
    margin, unity = lfm.phase_margin(lfm.FIRST, ICP, KVCO, RATIO)
    assert margin == pytest.approx(49.9, abs=0.1)
    assert unity == pytest.approx(0.488e6, rel=0.01)


def test_plan_values_with_varactor_load():
    margin, _ = lfm.phase_margin(lfm.PLAN, ICP, KVCO, RATIO)
    assert margin == pytest.approx(61.0, abs=0.2)
    assert lfm.bandwidth(lfm.PLAN, ICP, KVCO, RATIO) == pytest.approx(0.89e6, rel=0.02)


def test_second_order_closed_form():
    # With R3 and C3 made negligible, the margin must equal the textbook second-order result
    # atan(w R2 Cs) - atan(w R2 Cs C1 / (C1 + C2)) at the unity-gain frequency.
    lf = lfm.Filter(r2=5.5e3, c2=300e-12, c1=15e-12, r3=1e-3, c3=1e-18)
    margin, unity = lfm.phase_margin(lf, ICP, KVCO, RATIO)
    w = 2 * math.pi * unity
    series = lf.c1 * lf.c2 / (lf.c1 + lf.c2)
    expected = math.degrees(math.atan(w * lf.r2 * lf.c2) - math.atan(w * lf.r2 * series))
    assert margin == pytest.approx(expected, abs=0.01)


def test_unity_gain_scales_with_pump_current():
    # Doubling the gain must move the crossover up, not down, and by less than a factor of 2 above the zero.
    _, base = lfm.phase_margin(lfm.PLAN, ICP, KVCO, RATIO)
    _, doubled = lfm.phase_margin(lfm.PLAN, 2 * ICP, KVCO, RATIO)
    assert 1.3 * base < doubled < 2.0 * base


def test_transimpedance_low_frequency_is_the_total_capacitance():
    f = 100.0
    z = lfm.transimpedance(f, lfm.PLAN)
    total = lfm.PLAN.c1 + lfm.PLAN.c2 + lfm.PLAN.c3 + lfm.PLAN.c_load
    assert abs(z) == pytest.approx(1 / (2 * math.pi * f * total), rel=1e-3)
    assert np.angle(z, deg=True) == pytest.approx(-90, abs=1)


@pytest.mark.parametrize("bad", [dict(r2=-5e3), dict(c2=float("nan")), dict(c1=0.0), dict(c_load=-1e-12)])
def test_garbled_filter_fails(bad):
    values = dict(r2=5.5e3, c2=300e-12, c1=15e-12, r3=2e3, c3=2e-12) | bad
    with pytest.raises(ValueError):
        lfm.phase_margin(lfm.Filter(**values), ICP, KVCO, RATIO)


def test_missing_gain_fails():
    with pytest.raises(ValueError):
        lfm.phase_margin(lfm.PLAN, None, KVCO, RATIO)
