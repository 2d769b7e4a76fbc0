import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import loopfilter  # noqa: E402
import noise_budget as nb  # noqa: E402

LOOP = nb.Loop(icp=100e-6, kvco=-220e6, ratio=28.8, lpf=loopfilter.PLAN)
F1, F2 = nb.BAND


class Density:
    def __init__(self, function, frequency=3.6e9):
        self.function = function
        self.frequency = frequency

    def density(self, offset):
        return self.function(np.asarray(offset, dtype=float))


QUIET = Density(lambda f: np.zeros_like(f))
SHORT = dict(mash_cycles=1 << 16, points=2000)


def test_flat_phase_noise_over_the_band():
    level = 1e-13
    result = nb.budget(LOOP, Density(lambda f: np.full_like(f, level), LOOP.ratio * nb.F_REF), QUIET, 1e-30,
                       reference_dbc=-400, open_loop=lambda f: np.zeros_like(f, dtype=complex), **SHORT)
    expected = math.sqrt(2 * level * (F2 - F1)) / (2 * math.pi * LOOP.ratio * nb.F_REF)
    assert result.jitter["vco"] == pytest.approx(expected, rel=1e-9)
    assert result.jitter["mash"] == 0 and result.jitter["pump"] == 0


def first_order(corner):
    return lambda f: corner / (1j * f)


def test_first_order_loop_closed_form():
    corner, level = 0.8e6, 1e-1
    vco = Density(lambda f: level / f ** 2, LOOP.ratio * nb.F_REF)
    result = nb.budget(LOOP, vco, QUIET, 1e-30, reference_dbc=-150, open_loop=first_order(corner), **SHORT)
    angle = math.atan(F2 / corner) - math.atan(F1 / corner)
    carrier = 2 * math.pi * LOOP.ratio * nb.F_REF
    # VCO high-passed: 2 A / (f^2 + fc^2); reference low-passed: N^2 fc^2 / (f^2 + fc^2) on the floor
    assert result.jitter["vco"] == pytest.approx(math.sqrt(2 * level / corner * angle) / carrier, rel=1e-4)
    reference = 2e-15 * LOOP.ratio ** 2 * corner * angle
    assert result.jitter["reference"] == pytest.approx(math.sqrt(reference) / carrier, rel=1e-4)


def test_vco_moves_to_the_loop_carrier():
    vco = Density(lambda f: 1e-1 / f ** 2, 1.8e9)
    near = nb.budget(LOOP, vco, QUIET, 300, open_loop=first_order(1e6), **SHORT)
    vco.frequency = LOOP.ratio * nb.F_REF
    same = nb.budget(LOOP, vco, QUIET, 300, open_loop=first_order(1e6), **SHORT)
    # the same L(f) at half the carrier is 6 dB better once moved up
    assert near.jitter["vco"] == pytest.approx(2 * same.jitter["vco"], rel=1e-9)


def test_ratio_scales_the_reference_but_not_its_jitter():
    double = nb.Loop(icp=LOOP.icp, kvco=LOOP.kvco, ratio=2 * LOOP.ratio, lpf=LOOP.lpf)
    base = nb.budget(LOOP, QUIET_VCO, QUIET, 300, open_loop=first_order(1e6), **SHORT)
    twice = nb.budget(double, QUIET_VCO, QUIET, 300, open_loop=first_order(1e6), **SHORT)
    assert twice.jitter["reference"] == pytest.approx(base.jitter["reference"], rel=1e-9)
    assert np.allclose(twice.dbc_iq("reference") - base.dbc_iq("reference"), 20 * math.log10(2))


QUIET_VCO = Density(lambda f: np.full_like(f, 1e-30))


def test_mmd_on_the_i_clock_is_six_db_above_one_on_the_vco():
    frequency = np.geomspace(1e6, 30e6, 5)
    on_i = nb.mash_phase_density(LOOP.ratio, frequency, cycles=1 << 17, step_periods=2)
    on_vco = nb.mash_phase_density(LOOP.ratio / 2, frequency, cycles=1 << 17, step_periods=1)
    # same MMD words, the period of its input clock doubled
    assert np.allclose(on_i, 4 * on_vco, rtol=1e-9)


def test_mash_density_against_first_order_shaped_quantization():
    # MASH 1-1 puts (1 - 1/z)^2 on a uniform error of 1/12 LSB^2, so the divider's phase carries (1 - 1/z) of it
    frequency = np.linspace(1e6, 50e6, 400)
    period = 2 / (LOOP.ratio * nb.F_REF)
    theory = (2 * np.pi * nb.F_REF * period) ** 2 * (2 / 12 / nb.F_REF) * (2 * np.sin(np.pi * frequency / nb.F_REF)) ** 2
    found = nb.mash_phase_density(LOOP.ratio, frequency, cycles=1 << 20)
    # the estimate scatters by a dB or so from bin to bin, its power over the band much less
    assert np.trapezoid(found, frequency) / np.trapezoid(theory, frequency) == pytest.approx(1, abs=0.05)
    parts = [np.sum(a) / np.sum(b) for a, b in zip(np.split(found, 8), np.split(theory, 8))]
    assert np.all(np.abs(10 * np.log10(parts)) < 1.0)


def test_sequence_density_of_white_noise():
    generator = np.random.default_rng(5)
    values = generator.normal(0, 1, 1 << 17)
    found = nb.sequence_density(values, 1e6, np.array([1e4, 1e5, 3e5]), segment=1 << 12)
    # variance 1 spread over 0 to fs/2 one-sided
    assert np.allclose(found, 2 / 1e6, rtol=0.15)


def nodal(lpf, frequency, which):
    """Brute-force vtune for a 1 V noise source in series with R2 or R3, by nodal analysis."""
    s = 2j * np.pi * frequency
    y1, y2, y3 = s * lpf.c1, s * lpf.c2, s * (lpf.c3 + lpf.c_load)
    g2, g3 = 1 / lpf.r2, 1 / lpf.r3
    # nodes: in, between R2 and C2, out
    matrix = np.array([[y1 + g2 + g3, -g2, -g3], [-g2, g2 + y2, 0], [-g3, 0, g3 + y3]], dtype=complex)
    drive = np.zeros(3, dtype=complex)
    if which == "r2":
        drive[:2] = [-g2, g2]
    else:
        drive[[0, 2]] = [-g3, g3]
    return np.linalg.solve(matrix, drive)[2]


@pytest.mark.parametrize("frequency", [1e4, 1e5, 1e6, 3e7])
def test_filter_resistor_gains_match_nodal_analysis(frequency):
    from_r2, from_r3 = nb.filter_resistor_gains(loopfilter.PLAN, frequency)
    assert abs(from_r2) == pytest.approx(abs(nodal(loopfilter.PLAN, frequency, "r2")), rel=1e-9)
    assert abs(from_r3) == pytest.approx(abs(nodal(loopfilter.PLAN, frequency, "r3")), rel=1e-9)


def test_plan_loop_gives_plausible_shares():
    vco = Density(lambda f: 10 ** (-11.0) * (1e6 / f) ** 2, 3.6e9)
    pump = Density(lambda f: np.full_like(f, (5e-12) ** 2))
    result = nb.budget(LOOP, vco, pump, 398, **SHORT)
    assert set(result.jitter) == set(nb.SOURCES)
    assert result.total == pytest.approx(math.sqrt(sum(v ** 2 for v in result.jitter.values())))
    assert 0.3e-12 < result.jitter["mash"] < 3e-12
    # a 10 dB worse VCO raises its line by sqrt(10)
    worse = nb.budget(LOOP, Density(lambda f: 10 * vco.density(f), 3.6e9), pump, 398, **SHORT)
    assert worse.jitter["vco"] == pytest.approx(math.sqrt(10) * result.jitter["vco"], rel=1e-9)
    assert worse.jitter["mash"] == pytest.approx(result.jitter["mash"], rel=1e-9)


def test_budget_round_trip(tmp_path):
    result = nb.budget(LOOP, QUIET_VCO, QUIET, 300, **SHORT)
    result.save(tmp_path / "budget.json")
    again = nb.Budget.load(tmp_path / "budget.json")
    assert again.jitter == result.jitter
    assert np.allclose(again.densities["mash"], result.densities["mash"])
    record = json.loads((tmp_path / "budget.json").read_text())
    assert "estimate" in record["note"]
    del record["jitter_s"]
    (tmp_path / "bad.json").write_text(json.dumps(record))
    with pytest.raises(ValueError):
        nb.Budget.load(tmp_path / "bad.json")


@pytest.mark.parametrize("loop", [
    nb.Loop(icp=100e-6, kvco=220e6, ratio=28.8, lpf=loopfilter.PLAN),
    nb.Loop(icp=0.0, kvco=-220e6, ratio=28.8, lpf=loopfilter.PLAN),
    nb.Loop(icp=100e-6, kvco=-220e6, ratio=28.8, lpf=loopfilter.Filter(-1, 1e-12, 1e-12, 1, 1e-12)),
])
def test_wrong_loops_fail(loop):
    with pytest.raises(ValueError):
        nb.budget(loop, QUIET_VCO, QUIET, 300, **SHORT)


def test_spoilt_spectrum_fails():
    with pytest.raises(ValueError):
        nb.budget(LOOP, Density(lambda f: np.full_like(f, np.nan)), QUIET, 300, **SHORT)
