"""MASH 1-1 RTL against its bit-exact model, with known answers and the d_cosim set-up."""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import mash  # noqa: E402

RTL = ROOT / "rtl" / "bq_mash11.sv"
BENCH = ROOT / "tests" / "mash_tb.sv"
COSIM = ROOT / "behav" / "bq_mash11_cosim.sv"
DIVIDER = ROOT / "behav" / "bq_div_behav.sv"

M = mash.MODULUS
FRAC_14_08 = round(0.08 * M)
FRAC_14_4 = mash.FRAC_14_4
FRAC_14_72 = round(0.72 * M)
RESET_LINES = 4
TICK = 1 / 1.8e9


class OutputError(ValueError):
    """The simulation printed nothing, too little, or an unknown word."""


# Simulation and parsing

def icarus(tmp_path, top, sources, params, name):
    binary = tmp_path / f"{name}.vvp"
    options = [item for key, value in params.items() for item in ("-P", f"{top}.{key}={value}")]
    subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(binary), *options, *map(str, sources)],
                   check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return run.stdout


def parse_words(text, keyword, pattern):
    """Values after keyword, in order, up to the closing "done"; any malformed value fails."""
    lines = [line.split() for line in text.splitlines()]
    if ["done"] not in lines:
        raise OutputError("the simulation did not finish")
    values = []
    for words in lines[:lines.index(["done"])]:
        if not words or words[0] != keyword:
            continue
        if len(words) != 2 or not re.fullmatch(pattern, words[1]):
            raise OutputError(f"garbled line: {' '.join(words)}")
        values.append(words[1])
    return values


def parse_mash(text, cycles, passes):
    """Reset words and ratios of each pass from mash_tb, as integer arrays."""
    lines = [line.split() for line in text.splitlines() if line.split()[:1] in (["reset"], ["ratio"])]
    expected = (["reset"] * RESET_LINES + ["ratio"] * cycles) * passes
    if [words[0] for words in lines] != expected:
        raise OutputError(f"expected {len(expected)} reset and ratio lines in order, got {len(lines)}")
    resets = [int(value, 2) for value in parse_words(text, "reset", "[01]{5}")]
    ratios = [int(value, 2) for value in parse_words(text, "ratio", "[01]{5}")]
    return np.reshape(resets, (passes, RESET_LINES)), np.reshape(ratios, (passes, cycles))


def simulate_mash(tmp_path, cycles, frac=0, nint=14, dither=True, acc1=0, acc2=0, passes=1):
    params = dict(FRAC=frac, NINT=nint, DITHER=int(dither), ACC1=acc1, ACC2=acc2, CYCLES=cycles, PASSES=passes)
    text = icarus(tmp_path, "mash_tb", [BENCH, RTL], params, f"mash_{frac}_{int(dither)}_{acc1}_{acc2}")
    return parse_mash(text, cycles, passes)


def phase_residue(ratios, frac, nint, dither, acc1):
    """65536 times the cumulative ratio less the input delayed by the first stage, an exact integer."""
    ratios = np.asarray(ratios, dtype=np.int64)
    n = len(ratios)
    inputs = np.full(n, frac, dtype=np.int64)
    if dither:
        inputs += mash.lfsr_bits(n)
    delayed = acc1 + np.concatenate([[0], np.cumsum(inputs)[:-1]])
    return M * np.cumsum(ratios - nint) - delayed


# Parser

@pytest.mark.parametrize("text", [
    "",
    "done\n",
    "reset 01110\n" * 4 + "ratio 01110\n",
    "reset 01110\n" * 4 + "ratio 01110\n" * 2,
    "reset 01110\n" * 4 + "ratio 01110\nratio 0111x\ndone\n",
    "reset 01110\n" * 4 + "ratio 01110\nratio 1110\ndone\n",
    "reset 0111z\n" + "reset 01110\n" * 3 + "ratio 01110\n" * 2 + "done\n",
])
def test_parser_rejects_missing_or_garbled_output(text):
    with pytest.raises(OutputError):
        parse_mash(text, cycles=2, passes=1)


def test_parser_reads_good_output():
    text = "reset 01110\n" * 4 + "ratio 01101\nratio 10000\ndone\n"
    resets, ratios = parse_mash(text, cycles=2, passes=1)
    assert resets.tolist() == [[14] * 4]
    assert ratios.tolist() == [[13, 16]]


# RTL against the model

CASES = [
    (0, 14, False, 0, 0),
    (0, 14, True, 0, 0),
    (1, 14, False, 0, 0),
    (FRAC_14_08, 14, True, 0, 0),
    (FRAC_14_4, 14, False, 0, 0),
    (FRAC_14_4, 14, True, 0, 39424),
    (FRAC_14_72, 14, True, 12345, 54321),
    (32768, 14, False, 65535, 65535),
    (65535, 14, True, 0, 0),
    (FRAC_14_4, 9, True, 40000, 7),
]


@pytest.mark.parametrize("frac, nint, dither, acc1, acc2", CASES)
def test_rtl_matches_model(tmp_path, frac, nint, dither, acc1, acc2):
    cycles = 3000
    resets, ratios = simulate_mash(tmp_path, cycles, frac, nint, dither, acc1, acc2)
    model = mash.mash_sequence(frac, nint, cycles, dither, acc1, acc2)
    mismatch = np.flatnonzero(ratios[0] != model)
    assert mismatch.size == 0, f"first mismatch at cycle {mismatch[0] + 1}"
    assert np.all(resets == mash.RATIO_RESET)


def test_reset_holds_nint_and_restarts_the_sequence(tmp_path):
    resets, ratios = simulate_mash(tmp_path, 500, FRAC_14_72, dither=True, acc1=100, acc2=200, passes=2)
    assert np.all(resets == 14)
    assert np.array_equal(ratios[0], ratios[1])


def test_zero_fraction_gives_nint_forever(tmp_path):
    _, ratios = simulate_mash(tmp_path, 3000, frac=0, dither=False)
    assert np.all(ratios == 14)
    assert np.all(mash.mash_sequence(0, 14, M, dither=False) == 14)


@pytest.mark.parametrize("frac, dither", [(FRAC_14_4, False), (FRAC_14_4, True), (FRAC_14_08, True),
                                          (FRAC_14_72, True)])
def test_mean_over_full_period(tmp_path, frac, dither):
    _, ratios = simulate_mash(tmp_path, M, frac, dither=dither)
    # Boundary terms leave at most 2/M, and the dither adds 0.5/M.
    assert abs(ratios.mean() - (14 + frac / M)) < 3 / M


def test_range_is_13_to_16(tmp_path):
    _, ratios = simulate_mash(tmp_path, 4000, FRAC_14_72, dither=True)
    assert set(np.unique(ratios)) == {13, 14, 15, 16}
    for frac in (FRAC_14_08, FRAC_14_4, FRAC_14_72, 65535):
        sequence = mash.mash_sequence(frac, 14, M, dither=True)
        assert sequence.min() >= 13 and sequence.max() <= 16


@pytest.mark.parametrize("frac, dither, acc1, acc2", [(FRAC_14_4, False, 0, 0), (FRAC_14_4, True, 0, 39424),
                                                      (FRAC_14_72, True, 12345, 54321), (FRAC_14_08, False, 0, 0)])
def test_phase_error_within_one_period(tmp_path, frac, dither, acc1, acc2):
    # The residue is minus the first difference of the second accumulator, so it stays within M - 1
    # and, over a few thousand cycles, uses at least three quarters of that either way.
    _, ratios = simulate_mash(tmp_path, 4000, frac, dither=dither, acc1=acc1, acc2=acc2)
    residue = phase_residue(ratios[0], frac, 14, dither, acc1)
    assert np.abs(residue).max() <= M - 1
    assert residue.max() > 0.75 * M and residue.min() < -0.75 * M

    # The phase sequence is the same residue, offset by the start state and the dither's wander.
    cycles = np.arange(1, len(residue) + 1)
    ones = np.concatenate([[0], np.cumsum(mash.lfsr_bits(len(residue)))[:-1]]) if dither else 0
    offset = (acc1 - frac + ones - 0.5 * cycles * dither) / M
    phase = mash.mash_phase(ratios[0], frac, 14, dither)
    assert np.abs(phase - offset).max() <= (M - 1) / M + 1e-9


def test_lfsr_is_maximal_length():
    period = (1 << mash.LFSR_LENGTH) - 1
    bits = mash.lfsr_bits(period + mash.LFSR_LENGTH)
    seed = bits[:mash.LFSR_LENGTH]
    assert np.array_equal(bits[period:], seed)
    for factor in (47, 178481):
        assert not np.array_equal(bits[factor:factor + mash.LFSR_LENGTH], seed)
    assert int(bits[:period].sum()) == 1 << (mash.LFSR_LENGTH - 1)


# Preset states

@pytest.mark.parametrize("dither", [True, False])
def test_presets_cross_into_16_twice_in_ten_periods(tmp_path, dither):
    presets = mash.find_presets(FRAC_14_4, 14, cycles=10, crossings=2, dither=dither)
    assert presets
    acc1, acc2, count = presets[0]
    assert count >= 2

    _, ratios = simulate_mash(tmp_path, 10, FRAC_14_4, dither=dither, acc1=acc1, acc2=acc2)
    periods = mash.mmd_periods(ratios[0])
    assert mash.crossings_into_16(periods) >= 2
    assert {15, 16} <= set(periods.tolist())


# Divider and MASH together

def preset_14_4():
    acc1, acc2, _ = mash.find_presets(FRAC_14_4, 14, cycles=10, crossings=2, dither=True)[0]
    return acc1, acc2


@pytest.mark.parametrize("frac, dither", [(FRAC_14_4, True), (FRAC_14_72, False)])
def test_divider_counts_the_mash_words_with_one_cycle_latency(tmp_path, frac, dither):
    acc1, acc2 = preset_14_4()
    count = 300
    params = dict(FRAC=frac, DITHER=int(dither), ACC1=acc1, ACC2=acc2, PERIODS=count)
    text = icarus(tmp_path, "mash_div_tb", [BENCH, COSIM, DIVIDER, RTL], params, "pair")
    periods = np.array([int(value) for value in parse_words(text, "period", "[0-9]+")])
    assert len(periods) == count
    model = mash.mmd_periods(mash.mash_sequence(frac, 14, count, dither, acc1, acc2))
    assert np.array_equal(periods, model)


# ngspice d_cosim

DECK = """MASH 1-1 and behavioural divider under d_cosim
.param vdd=1.2 tick=555.556p

* I clock and reset
vick ick 0 pulse(0 {vdd} 100p 50p 50p {tick/2-50p} {tick})
vrst rstn 0 pwl(0 0 3n 0 3.05n {vdd})

* Bridges and the logic
.model adc_mid adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p
.model dac_edge dac_bridge out_low=0 out_high=1.2 t_rise=50p t_fall=50p
.model pair_sim d_cosim simulation="ivlng" sim_args=["./pair.vvp"] delay=1p

aick [ick] [ick_d] adc_mid
aword [n4 n3 n2 n1 n0] [n4_d n3_d n2_d n1_d n0_d] adc_mid
aclk [div] [clk_d] adc_mid
arst [rstn] [rstn_d] adc_mid
alogic [ick_d n4_d n3_d n2_d n1_d n0_d clk_d rstn_d] [div_d r4_d r3_d r2_d r1_d r0_d] pair_sim
adiv [div_d] [div] dac_edge
aratio [r4_d r3_d r2_d r1_d r0_d] [n4 n3 n2 n1 n0] dac_edge
cdiv div 0 5f
cn4 n4 0 2f
cn3 n3 0 2f
cn2 n2 0 2f
cn1 n1 0 2f
cn0 n0 0 2f

.control
set num_threads=1
tran 20p 300n 0 20p
wrdata cosim.txt v(div) v(n4) v(n3) v(n2) v(n1) v(n0)
.endc
.end
"""


def rising(time, signal, level=0.6):
    index = np.flatnonzero((signal[:-1] < level) & (signal[1:] >= level))
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def test_cosim_deck_follows_the_mash(tmp_path):
    acc1, acc2 = preset_14_4()
    params = dict(FRAC=FRAC_14_4, ACC1=acc1, ACC2=acc2)
    subprocess.run(["iverilog", "-g2012", "-s", "bq_mash11_div_cosim", "-o", str(tmp_path / "pair.vvp"),
                    *[item for key, value in params.items() for item in ("-P", f"bq_mash11_div_cosim.{key}={value}")],
                    str(COSIM), str(DIVIDER), str(RTL)], check=True)
    (tmp_path / "cosim.sp").write_text(DECK)
    run = subprocess.run(["ngspice", "-b", "cosim.sp"], cwd=tmp_path, capture_output=True, text=True)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    assert "error" not in log.lower(), log

    data = np.loadtxt(tmp_path / "cosim.txt")
    time, div = data[:, 0], data[:, 1]
    word = sum((data[:, 3 + 2 * bit] > 0.6).astype(int) << (4 - bit) for bit in range(5))
    edges = rising(time, div)
    counts = np.diff(edges) / TICK
    periods = np.rint(counts).astype(int)
    assert len(periods) >= 30
    assert np.abs(counts - periods).max() < 0.05

    model = mash.mmd_periods(mash.mash_sequence(FRAC_14_4, 14, len(periods), True, acc1, acc2))
    assert np.array_equal(periods, model)

    # The word moves about 1 ns after each divider edge, well before the next.
    changes = time[1:][np.diff(word) != 0]
    delays = np.array([changes[changes > edge][0] - edge for edge in edges[:-1] if np.any(changes > edge)])
    delays = delays[delays < 3e-9]
    assert len(delays) >= 20
    assert np.all((delays > 0.95e-9) & (delays < 1.2e-9))
