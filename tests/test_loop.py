import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop_cosim  # noqa: E402
import loop_cycles  # noqa: E402
import loop_decks  # noqa: E402
import loop_fit  # noqa: E402
import loop_match  # noqa: E402
import loop_plan  # noqa: E402
import loop_report  # noqa: E402
import loop_spice  # noqa: E402
import loop_warmup  # noqa: E402
import spicerun  # noqa: E402
import loop_judge  # noqa: E402
import mash  # noqa: E402

VDD = 1.2
T_I = loop_judge.TREF / loop_plan.RATIO
PERIODS = [14, 14, 15, 13, 16, 13, 15, 15, 13, 16, 13, 15, 15, 13, 16, 13, 15, 15, 13, 16, 13]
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
    that lead the divider by LOCK, step by STEP after the lead cycles, and then follow trend(k) for judged cycle k."""
    words = list(PERIODS if words is None else words)
    time_axis = np.arange(0, 185e-9, 1e-12)
    start = 5e-9
    divider = start + 300e-12 + np.concatenate([[0], np.cumsum(PERIODS)]) * T_I
    iclock = np.sin(2 * np.pi * (time_axis - start) / T_I - 1e-6)
    # The MASH's own phase moves each divider edge; the reference is periodic
    mash_phase = np.concatenate([[0], np.cumsum(np.array(PERIODS) - loop_plan.RATIO)]) * T_I
    reference = []
    lead = loop_plan.TRANSISTOR_LEAD_CYCLES
    for k in range(len(divider)):
        error = LOCK + (STEP + trend(k - lead) if k >= lead else 0.0)
        reference.append(divider[k] - mash_phase[k] + error)
    # The logic prints the step where the reference would have come without it
    step_time = reference[lead] - STEP - 1e-12
    data = {"time": time_axis, "v(ref)": VDD * square(time_axis, reference, 4e-9),
            "v(div)": VDD * square(time_axis, divider, 2.2e-9),
            "v(xpll.ip)": 0.9 + 0.2 * iclock, "v(xpll.in)": 0.9 - 0.2 * iclock,
            "v(vtune)": 0.6 + 1e-3 * time_axis / 185e-9,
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
    return loop_cycles.judge_cycles(data, VDD, LOCK, step_time, loop_plan.TRANSISTOR_CYCLES)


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


def test_mmd_edges_beside_an_iclock_edge_count_by_their_span():
    iclock = 1e-9 + np.arange(400) * T_I
    # Each MMD edge 5 ps after its I-clock edge, give or take 7 ps, as at slow
    divider = iclock[np.concatenate([[0], np.cumsum(PERIODS)])] + 5e-12 + np.tile([-7e-12, 7e-12], 11)[:len(PERIODS) + 1]
    counts, whole = loop_cycles.mmd_periods(divider, iclock)
    assert list(counts) == PERIODS and whole.all()
    naive = [np.sum((iclock > start) & (iclock <= end)) for start, end in zip(divider[:-1], divider[1:])]
    assert naive != PERIODS


def test_an_mmd_period_off_the_iclock_grid_is_an_error():
    iclock = 1e-9 + np.arange(60) * T_I
    divider = iclock[[0, 14, 28, 42]] + np.array([0, 0, 0.4 * T_I, 0.4 * T_I])
    counts, whole = loop_cycles.mmd_periods(divider, iclock)
    assert list(counts) == [14, 14, 14] and list(whole) == [True, False, True]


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
    with pytest.raises(loop_plan.SimulationError):
        judge(data, step_time)


def test_a_reference_edge_lost_before_the_step_fails():
    data, step_time = record(lambda k: -8e-12 * k)
    rises = loop_spice.edges(data["time"], data["v(ref)"], VDD / 2)
    lost = (data["time"] > rises[1] - 1e-9) & (data["time"] < rises[1] + 5e-9)
    data["v(ref)"] = np.where(lost, 0.0, data["v(ref)"])
    with pytest.raises(loop_plan.SimulationError):
        judge(data, step_time)


def test_channel_vtune_and_a_band_that_misses():
    fit = loop_fit.Fit(3, [0] * 8, np.array([0.3, 0.45, 0.6, 0.75, 0.9]), 3.70e9 - 220e6 * np.array([0.0, 0.15, 0.3, 0.45, 0.6]))
    assert loop_fit.channel_vtune(fit) == pytest.approx(0.3 + (3.70e9 - loop_plan.TARGET) / 220e6, abs=1e-4)
    with pytest.raises(loop_plan.SimulationError):
        loop_fit.channel_vtune(loop_fit.Fit(3, [0] * 8, fit.vtune, fit.frequency + 300e6))


def test_oscillator_table_is_half_the_vco_and_extends_linearly():
    fit = loop_fit.Fit(3, [0] * 8, np.array([0.3, 0.45, 0.6, 0.75, 0.9]), 3.70e9 - 220e6 * np.array([0.0, 0.15, 0.3, 0.45, 0.6]))
    control, frequency = fit.oscillator()
    assert np.allclose(frequency, (3.70e9 - 220e6 * (control - 0.3)) / 2, rtol=1e-9)


def test_iclock_stamps():
    log = "x\niclk_stamp 0 1000.0\niclk_stamp 64 36555.5\niclk_stamp 128 72111.0\n"
    assert np.allclose(loop_cosim.iclock_stamps(log), [1e-9, 36.5555e-9, 72.111e-9])
    with pytest.raises(loop_plan.SimulationError):
        loop_cosim.iclock_stamps("iclk_stamp 0 1000.0\niclk_stamp 65 36555.5\n")
    with pytest.raises(loop_plan.SimulationError):
        loop_cosim.iclock_stamps("no stamps here")


def test_frequency_of_a_known_tank():
    time_axis = np.arange(0, 20e-9, 1e-12)
    data = {"time": time_axis, "v(vco_p)": 0.6 + 0.4 * np.sin(2 * np.pi * 3.6e9 * time_axis),
            "v(vco_n)": 0.6 - 0.4 * np.sin(2 * np.pi * 3.6e9 * time_axis)}
    assert loop_fit.frequency_of(data, 5e-9) == pytest.approx(3.6e9, rel=1e-6)
    with pytest.raises(loop_plan.SimulationError):
        loop_fit.frequency_of(data, 19.9e-9)


# Ratio setting and MASH preset

def test_ratio_setting_sets_the_channel():
    try:
        loop_plan.set_ratio("14.08")
        assert loop_plan.FRAC == 5243
        assert loop_plan.TARGET == pytest.approx(3.52e9, rel=1e-5)
        loop_plan.set_ratio("14.72")
        assert loop_plan.FRAC == 47186
        assert loop_plan.TARGET == pytest.approx(3.68e9, rel=1e-5)
    finally:
        loop_plan.set_ratio("14.4")
    assert loop_plan.FRAC == 26214
    assert loop_plan.mash_preset() == (loop_plan.ACC1_PRESET, loop_plan.ACC2_PRESET)


@pytest.mark.parametrize("text", ["14,4", "abc", "", None, "15.2", "13.9", "nan"])
def test_a_garbled_or_unreachable_ratio_fails(text):
    with pytest.raises(loop_plan.SimulationError):
        loop_plan.set_ratio(text)
    assert loop_plan.FRAC == 26214


def test_preset_at_another_ratio_crosses_into_16():
    try:
        loop_plan.set_ratio("14.72")
        acc1, acc2 = loop_plan.mash_preset()
    finally:
        loop_plan.set_ratio("14.4")
    cycles = loop_plan.TRANSISTOR_LEAD_CYCLES + loop_plan.TRANSISTOR_CYCLES
    periods = mash.mmd_periods(mash.mash_sequence(47186, 14, cycles, True, acc1, acc2))
    assert mash.crossings_into_16(periods) >= 2


def test_the_preset_at_14_4_enters_16_twice_in_the_counted_periods():
    cycles = loop_plan.TRANSISTOR_LEAD_CYCLES + loop_plan.TRANSISTOR_CYCLES
    periods = mash.mmd_periods(mash.mash_sequence(loop_plan.FRAC, 14, cycles, True, loop_plan.ACC1_PRESET, loop_plan.ACC2_PRESET))
    assert list(periods[:cycles]).count(16) >= 2


# MASH-corrected error

def mash_edges(offset, cycles=40, chirp=0.0):
    """Divider edges from the MASH words on an I clock whose period changes by chirp a period, and reference
    edges at offset from the ideal divider of the mean ratio on that same clock."""
    words = mash.mmd_periods(mash.mash_sequence(loop_plan.FRAC, 14, cycles + 1, True, loop_plan.ACC1_PRESET, loop_plan.ACC2_PRESET))
    count = np.arange(int(np.sum(words)) + 40)
    iclock = 10e-9 + np.cumsum(T_I * (1 + chirp * count))
    divider = iclock[np.concatenate([[0], np.cumsum(words)])]
    ideal = np.interp(np.arange(cycles) * loop_plan.RATIO, count, iclock)
    return ideal + offset, divider, words


def test_corrected_error_is_the_offset_on_a_changing_clock():
    reference, divider, words = mash_edges(800e-12, chirp=2e-6)
    corrected = loop_judge.mash_corrected(reference, divider, words, loop_plan.RATIO)
    assert np.allclose(corrected, 800e-12, atol=0.05e-12)
    # The raw errors swing with the MASH by hundreds of picoseconds
    assert np.ptp(reference - divider[:len(reference)]) > 300e-12


def test_corrected_error_with_a_wrong_ratio_drifts():
    reference, divider, words = mash_edges(800e-12)
    corrected = loop_judge.mash_corrected(reference, divider, words, loop_plan.RATIO + 0.01)
    assert corrected[-1] - corrected[0] == pytest.approx(-0.01 * 39 * T_I, rel=0.02)


def test_corrected_error_needs_its_edges_and_words():
    reference, divider, words = mash_edges(800e-12)
    with pytest.raises(loop_plan.SimulationError):
        loop_judge.mash_corrected(reference, divider, words[:10], loop_plan.RATIO)
    with pytest.raises(loop_plan.SimulationError):
        loop_judge.mash_corrected(reference + loop_judge.TREF * 0.6, divider[:5], words, loop_plan.RATIO)
    with pytest.raises(loop_plan.SimulationError):
        loop_judge.mash_corrected(np.r_[reference[:3], np.nan], divider, words, loop_plan.RATIO)


def test_divider_words_from_the_log():
    log = "div_word 1000 14\nxx\ndiv_word 9000 15\ndiv_word 17000 13\n"
    divider = np.array([1.13e-9, 9.13e-9, 17.13e-9])
    assert list(loop_cosim.divider_words(log, divider)) == [14, 15, 13]
    with pytest.raises(loop_plan.SimulationError):
        loop_cosim.divider_words(log, divider - 0.5e-9)
    with pytest.raises(loop_plan.SimulationError):
        loop_cosim.divider_words("no words", divider)


# Trend, scatter and the model comparison

def loop_response(step, cycles, gain=1.0, proportional=0.004, integral=0.0015):
    """Phase error of a type-2 loop after a step, one value a reference cycle."""
    error, frequency, values = step, 0.0, []
    for _ in range(cycles):
        values.append(error)
        frequency += gain * integral * error
        error -= frequency + gain * proportional * error
    return np.array(values)


def scatter(cycles, sigma, seed=7):
    return np.random.default_rng(seed).normal(0, sigma, cycles)


@pytest.mark.parametrize("cycles", [10, 64])
def test_trend_scatter_of_a_known_noise(cycles):
    smooth_only = loop_response(3e-9, cycles)
    _, flat = loop_judge.trend(smooth_only)
    assert flat < 0.05e-12
    _, residual = loop_judge.trend(smooth_only + scatter(cycles, 3e-12))
    assert residual == pytest.approx(3e-12, rel=0.35 if cycles == 10 else 0.2)


def test_trend_of_a_short_or_garbled_record_fails():
    with pytest.raises(loop_plan.SimulationError):
        loop_judge.trend(np.zeros(4))
    with pytest.raises(loop_plan.SimulationError):
        loop_judge.trend(np.r_[np.zeros(9), np.nan])


@pytest.mark.parametrize("cycles", [10, 64])
def test_a_matching_model_meets_the_row(cycles):
    transistor = loop_response(3e-9, cycles) + scatter(cycles, 3e-12)
    result = loop_judge.compare(transistor, loop_response(3e-9, cycles))
    assert result.deviation_pct < 20
    assert result.resolution > loop_match.RESOLUTION


# Over ten cycles half the pump corrects about half as much. Over 64 the loop at half gain has caught up a little.
@pytest.mark.parametrize("cycles, low, high", [(10, 38, 62), (64, 25, 40)])
def test_a_model_with_half_the_pump_misses_the_row(cycles, low, high):
    transistor = loop_response(3e-9, cycles) + scatter(cycles, 3e-12)
    result = loop_judge.compare(transistor, loop_response(3e-9, cycles, gain=0.5))
    assert low < result.deviation_pct < high


def test_a_model_with_no_loop_misses_the_row():
    transistor = loop_response(3e-9, 10) + scatter(10, 3e-12)
    result = loop_judge.compare(transistor, np.full(10, 3e-9))
    assert result.deviation_pct == pytest.approx(100, abs=8)
    assert loop_judge.compare(transistor, 2 * 3e-9 - loop_response(3e-9, 10)).deviation_pct > 150


def test_a_static_offset_of_the_model_is_not_a_deviation():
    transistor = loop_response(3e-9, 10)
    assert loop_judge.compare(transistor, transistor + 60e-12).deviation_pct < 0.5


def test_comparison_of_unequal_records_fails():
    with pytest.raises(loop_plan.SimulationError):
        loop_judge.compare(loop_response(3e-9, 10), loop_response(3e-9, 9))
    with pytest.raises(loop_plan.SimulationError):
        loop_judge.compare(np.full(10, 3e-9), np.full(10, 3e-9))


def test_the_larger_comparison_is_picked_in_both_orders():
    small, large = loop_judge.Comparison(5.0, 1e-10, 1e-12), loop_judge.Comparison(15.0, 1e-10, 1e-12)
    assert loop_judge.worst({"settling run": small, "ten transistor cycles": large})[0] == "ten transistor cycles"
    assert loop_judge.worst({"settling run": large, "ten transistor cycles": small})[0] == "settling run"


def test_report_gives_the_larger_of_both_runs(capsys):
    cycles = loop_response(3e-9, 10) + scatter(10, 2e-12)
    settle = loop_response(3e-9, 64) + scatter(64, 2e-12)
    model = {"ten transistor cycles": loop_response(3e-9, 10), "settling run": loop_response(3e-9, 64, gain=0.9)}
    assert loop_match.model_report({"model": model}, {}, {"settling run": settle, "ten transistor cycles": cycles}) == []
    printed = capsys.readouterr().out
    figures = dict(re.findall(r"(?m)^(\w+) = ([-\d.]+)$", printed))
    assert float(figures["model_err_pct"]) == max(float(figures["settle_model_err_pct"]),
                                                  float(figures["cycles_model_err_pct"]))
    assert float(figures["model_err_pct"]) == float(figures["settle_model_err_pct"])
    assert "model_err_pct_run: model against the settling run" in printed
    assert "cycles_model_err_pct_run: model against the ten transistor cycles" in printed


def test_report_gives_no_figure_for_a_correction_lost_in_its_scatter(capsys):
    cycles = loop_response(0.1e-9, 10) + scatter(10, 3e-12)
    settle = loop_response(3e-9, 64)
    model = {"ten transistor cycles": loop_response(0.1e-9, 10), "settling run": loop_response(3e-9, 64)}
    assert loop_match.model_report({"model": model}, {}, {"settling run": settle, "ten transistor cycles": cycles}) == []
    printed = capsys.readouterr().out
    assert not re.search(r"(?m)^model_err_pct =", printed)
    assert "model_err_pct not measured" in printed


def test_report_without_a_model_gives_no_figure(capsys):
    missing = loop_match.Unmeasured("the loop model is not there")
    assert loop_match.model_report({}, missing, {}) == []
    assert not re.search(r"(?m)^model_err_pct =", capsys.readouterr().out)
    assert loop_match.model_report({"model": RuntimeError("crashed")}, {}, {}) != []


# The same rows with the loop model's own runner, on the round-number parameter set of tests/model_synthetic.py

@pytest.fixture(scope="module")
def model_runs(tmp_path_factory):
    from model_synthetic import synthetic

    start = {"vtune": 0.6, "cp_out": 0.6, "xlpf.mid": 0.6}
    runs = {}
    for scale in (1.0, 0.5, 1e-3):
        folder = tmp_path_factory.mktemp(f"pump{scale:g}")
        runs[scale] = loop_match.model_step(synthetic(), folder, 3, start, loop_plan.ACC1_PRESET, loop_plan.ACC2_PRESET, 800e-12,
                                      loop_plan.SETTLE_COMPARED, pump_scale=scale)
    return runs


def test_model_runner_corrects_a_step(model_runs):
    corrected = model_runs[1.0]
    assert corrected[0] == pytest.approx(800e-12 + loop_plan.STEP, abs=30e-12)
    assert 150e-12 < corrected[0] - corrected[9] < 600e-12


@pytest.mark.parametrize("cycles", [loop_plan.TRANSISTOR_CYCLES, loop_plan.SETTLE_COMPARED])
def test_model_runner_against_itself_meets_the_row(model_runs, cycles):
    transistor = model_runs[1.0][:cycles] + scatter(cycles, 3e-12)
    assert loop_judge.compare(transistor, model_runs[1.0][:cycles]).deviation_pct < 20


@pytest.mark.parametrize("cycles", [loop_plan.TRANSISTOR_CYCLES, loop_plan.SETTLE_COMPARED])
@pytest.mark.parametrize("scale", [0.5, 1e-3])
def test_model_runner_with_half_the_pump_or_no_loop_misses_the_row(model_runs, cycles, scale):
    transistor = model_runs[1.0][:cycles] + scatter(cycles, 3e-12)
    assert loop_judge.compare(transistor, model_runs[scale][:cycles]).deviation_pct > 25


def warm_record():
    """The oscillator deck's last 10 ns: a tank at 3.6 GHz whose coil of 1.64 nH and 3.658 ohm carries its current."""
    time_axis = np.linspace(0, 10e-9, 2001)
    phase = 2 * np.pi * 3.6e9 * time_axis
    current = 0.01 * np.cos(phase)
    return {"time": time_axis, "v(xbias.pg)": np.full_like(time_axis, 0.7), "v(ib_vco)": np.full_like(time_axis, 0.5),
            "v(vco_p)": 0.6 + 0.4 * np.sin(phase), "v(vco_n)": 0.6 - 0.4 * np.sin(phase),
            "v(xcoil.mid)": 0.6 - 0.4 * np.sin(phase) + 3.658 * current, "i(l.xcoil.l1)": current,
            "v(xvco.ghi)": np.full_like(time_axis, 0.37), "v(xvco.xctg1.1)": np.full_like(time_axis, 0.9),
            "v(n.xvco.xmn1.nsg13_lv_nmos#gp)": np.zeros_like(time_axis), "v(xdiv2.ta)": 0.6 + 0.3 * np.sin(phase / 2),
            "v(ip)": 0.9 + 0.2 * np.sin(phase / 2), "v(vtune)": np.full_like(time_axis, 0.5),
            "i(vdd)": np.full_like(time_axis, -5e-3)}


def test_tank_state_takes_the_oscillators_own_nodes_at_the_last_instant():
    data = warm_record()
    voltages, coil = loop_warmup.tank_state(data, 9e-9)
    assert set(voltages) == {"xpll.vco_p", "xpll.vco_n", "xpll.xvco.ghi", "xpll.xdiv2.ta", "xpll.ip"}
    assert voltages["xpll.vco_p"] == pytest.approx(data["v(vco_p)"][-1])
    assert voltages["xpll.xdiv2.ta"] == pytest.approx(data["v(xdiv2.ta)"][-1])
    assert coil["current"] == pytest.approx(data["i(l.xcoil.l1)"][-1])
    assert coil["resistance"] == pytest.approx(3.658, rel=1e-9)


def test_a_warm_up_without_its_coil_current_fails():
    data = warm_record()
    del data["i(l.xcoil.l1)"]
    with pytest.raises(loop_plan.SimulationError):
        loop_warmup.tank_state(data, 9e-9)


def test_the_coil_source_leaves_the_coil_its_current_in_the_operating_point():
    # In the operating point the inductance is a short, so the inner node sits at vco_p, and the series resistance
    # carries (vco_p - vco_n) / r; the source at the inner node takes the rest of it
    state = {"xpll.vco_p": 0.79, "xpll.vco_n": 0.02}
    coil = {"current": -9.3e-3, "resistance": 3.658}
    line = loop_warmup.coil_source(state, coil)
    found = re.fullmatch(r"icoil xpll\.xcoil\.mid 0 dc (\S+) pwl\(0 (\S+) 1f 0\)", line)
    assert found and found[1] == found[2]
    through_resistance = (state["xpll.vco_p"] - state["xpll.vco_n"]) / coil["resistance"]
    assert through_resistance + float(found[1]) == pytest.approx(coil["current"], abs=1e-6)


def test_a_continued_run_holds_its_start_and_takes_the_coil_source():
    corner = spicerun.Corner("tt", VDD, 27, Path("header.spice"), Path("cells.spice"), Path("."))
    deck = loop_decks.pll_deck(corner, 3, "cycles.vvp", {"vtune": 0.6, "xpll.vco_p": 0.9}, 100e-9, "cycles", "v(ref)",
                         "icoil xpll.xcoil.mid 0 dc -0.2 pwl(0 -0.2 1f 0)")
    assert re.search(r"(?m)^tran 5p 1\.000000e-07 0 5p$", deck)
    assert ".ic v(vtune)=0.6 v(xpll.vco_p)=0.9" in deck
    assert re.search(r"(?m)^icoil xpll\.xcoil\.mid 0 ", deck)


def test_the_vco_is_printed_over_the_lead_and_the_first_compared_cycles():
    cycles = judge(*record(lambda k: -8e-12 * k))
    lead = loop_plan.TRANSISTOR_LEAD_CYCLES
    assert cycles["lead_cycles"] == lead
    assert len(cycles["cycle_frequency"]) == lead + loop_plan.SHOWN_CYCLES
    assert cycles["cycle_frequency"] == pytest.approx(2 / T_I, rel=1e-4)
    assert cycles["start_frequency"] == pytest.approx(2 / T_I, rel=1e-4)
    fit = loop_fit.Fit(3, [], np.array([0.3, 0.45, 0.6, 0.75, 0.9]), 2 / T_I + 1e6 * np.arange(5))
    lines = loop_report.vco_drift(cycles, fit)
    assert lines[0].startswith("cycles_vco_ghz: ") and lines[0].count("|") == 1
    assert len(lines[0].split(": ")[1].split("|")[0].split()) == lead
    drift = float(re.search(r"cycles_vco_drift_mhz = (\S+)", lines[-1])[1])
    # vtune rises by some 40 uV over the shown cycles, and the fit's 6.7 MHz/V takes it as no drift
    assert abs(drift) < 0.01


def test_bench_time_is_reported_from_the_runs(capsys, monkeypatch):
    monkeypatch.setattr(loop_spice, "TALLY", {"seconds": 1800.0, "timed_seconds": 1200.0, "rows": 100000})
    loop_report.report_time(loop_report.time.monotonic() - 600)
    figures = dict(re.findall(r"(?m)^(\w+) = ([-\d.]+)$", capsys.readouterr().out))
    assert float(figures["bench_minutes"]) == pytest.approx(10, abs=0.05)
    assert float(figures["bench_core_minutes"]) == pytest.approx(30)
    assert float(figures["bench_ms_per_point"]) == pytest.approx(12)


def test_ratio_table_sorts_the_runs_and_fails_on_a_foreign_log(tmp_path):
    low = tmp_path / "low.log"
    high = tmp_path / "high.log"
    low.write_text("ratio = 14.08000\nchannel_ghz = 3.52000\nlock_verdict: locked\nlocked = 1\ncount_errors = 0\n")
    high.write_text("ratio = 14.72001\nlocked = 0\nloop bench failed: the reference never stepped\n")
    rows = loop_report.ratio_table([str(high), str(low)]).split("\n")[2:]
    assert rows[0].startswith("| 14.08 | 3.52000 |") and rows[0].endswith("| locked |")
    assert rows[1].startswith("| 14.72 |") and "none" in rows[1] and rows[1].endswith("the reference never stepped |")
    foreign = tmp_path / "other.log"
    foreign.write_text("core_ma = 2.1\n")
    with pytest.raises(loop_plan.SimulationError):
        loop_report.ratio_table([str(low), str(foreign)])


def test_neighbour_toward_mid():
    vtune = np.array([0.3, 0.435, 0.57, 0.705, 0.84])
    # slope -240 MHz/V, meeting 3.6 GHz at 0.695 V: above mid (0.57 V) by more than 0.1 V, so the next code down in
    # frequency
    high = loop_fit.Fit(4, [0] * 8, vtune, loop_plan.TARGET + 240e6 * (0.695 - vtune))
    assert loop_fit.neighbour_toward_mid(high, 0.57) == 5
    low = loop_fit.Fit(4, [0] * 8, vtune, loop_plan.TARGET + 240e6 * (0.45 - vtune))
    assert loop_fit.neighbour_toward_mid(low, 0.57) == 3
    near = loop_fit.Fit(4, [0] * 8, vtune, loop_plan.TARGET + 240e6 * (0.5 - vtune))
    assert loop_fit.neighbour_toward_mid(near, 0.57) is None
    edge = loop_fit.Fit(7, [0] * 8, vtune, loop_plan.TARGET + 240e6 * (0.695 - vtune))
    assert loop_fit.neighbour_toward_mid(edge, 0.57) is None


def test_the_second_pair_runs_only_where_power_is_read():
    for name, level in (("tt", VDD), ("slow", 0)):
        corner = spicerun.Corner(name, VDD, 27, Path("header.spice"), Path("cells.spice"), Path("."))
        deck = loop_decks.pll_deck(corner, 3, "cycles.vvp", {"vtune": 0.6}, 100e-9, "cycles", "v(ref)")
        assert re.search(rf"(?m)^vpair2 pair2 0 {level}$", deck)
