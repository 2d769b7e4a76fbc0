"""Bit-exact model of the MASH 1-1 modulator bq_mash11, its phase sequence and preset states."""

import argparse
import sys

import numpy as np

WIDTH = 16
MODULUS = 1 << WIDTH
LFSR_LENGTH = 23
LFSR_TAP = 18
LFSR_SEED = 0x1D2B5F
RATIO_RESET = 14
RATIO_MASK = 31
FRAC_14_4 = round(0.4 * MODULUS)


def lfsr_bits(n, seed=LFSR_SEED):
    """Dither bits for clock edges 1..n, bit 22 of the LFSR state before each edge."""
    if not 0 < seed < 1 << LFSR_LENGTH:
        raise ValueError(f"LFSR seed must be a nonzero {LFSR_LENGTH}-bit word, got {seed}")
    bits = np.zeros(max(n, LFSR_LENGTH), dtype=np.int64)
    bits[:LFSR_LENGTH] = [(seed >> (LFSR_LENGTH - 1 - k)) & 1 for k in range(LFSR_LENGTH)]

    # The taps x^23 + x^18 + 1 give b[m] = b[m-23] ^ b[m-18], so we fill 18 bits a step.
    for start in range(LFSR_LENGTH, n, LFSR_TAP):
        stop = min(start + LFSR_TAP, n)
        bits[start:stop] = bits[start - LFSR_LENGTH:stop - LFSR_LENGTH] ^ bits[start - LFSR_TAP:stop - LFSR_TAP]
    return bits[:n]


def _delayed(values, first):
    head = np.broadcast_to(first, values.shape[:-1] + (1,))
    return np.concatenate([head, values[..., :-1]], axis=-1)


def _carries(totals):
    wraps = totals // MODULUS
    return wraps - _delayed(wraps, 0)


def _check_word(name, value, limit):
    value = np.asarray(value)
    if value.dtype.kind not in "iu" or np.any(value < 0) or np.any(value >= limit):
        raise ValueError(f"{name} must be an integer in 0..{limit - 1}")
    return value.astype(np.int64)


def mash_sequence(frac, nint, n, dither=True, acc1=0, acc2=0, seed=LFSR_SEED):
    """Ratios as bq_mash11 registers them on clock edges 1..n after reset release.

    The reset word RATIO_RESET precedes them. acc1 and acc2 are the preset accumulator states
    (ACC1_RESET, ACC2_RESET) and may be arrays, which gives one sequence for each along the last axis.
    """
    frac = int(_check_word("frac", frac, MODULUS))
    nint = int(_check_word("nint", nint, RATIO_MASK + 1))
    if int(n) < 1:
        raise ValueError("n must be at least one cycle")
    n = int(n)
    acc1 = _check_word("acc1", acc1, MODULUS)[..., None]
    acc2 = _check_word("acc2", acc2, MODULUS)[..., None]

    # First accumulator
    inputs = np.full(n, frac, dtype=np.int64)
    if dither:
        inputs += lfsr_bits(n, seed)
    total1 = acc1 + np.cumsum(inputs)
    carry1 = _carries(total1)
    residue1 = total1 % MODULUS

    # Second accumulator, fed with the registered residue
    total2 = acc2 + np.cumsum(_delayed(residue1, acc1), axis=-1)
    carry2 = _carries(total2)

    offset = _delayed(carry1, 0) + carry2 - _delayed(carry2, 0)
    return (nint + offset) & RATIO_MASK


def mean_ratio(frac, nint, dither=True):
    """Long-run mean of the ratio, half an LSB higher with the dither on."""
    return nint + (frac + (0.5 if dither else 0.0)) / MODULUS


def mash_phase(ratios, frac, nint, dither=True):
    """Cumulative sum of ratio less its mean, in periods of the divider's input clock."""
    ratios = np.asarray(ratios, dtype=float)
    return np.cumsum(ratios - mean_ratio(frac, nint, dither), axis=-1)


def mmd_periods(ratios):
    """Counts of the MMD periods from the MASH's first edge after reset release.

    The MMD registers the word on its edge k and counts it from k to k+1, so the word the MASH
    computes on edge k sets the period from k+1 to k+2, and the reset word sets the first one.
    """
    ratios = np.asarray(ratios)
    return _delayed(ratios, RATIO_RESET)


def crossings_into_16(periods):
    """Periods of 16 that follow a shorter one, where the MMD's fourth cell restarts with n4.

    Below a fraction of one half, 15 and 16 never sit side by side in MASH 1-1, because that takes two
    first-stage carries in a row, so every crossing into 16 comes from 13, 14 or 15.
    """
    periods = np.asarray(periods)
    return ((periods[..., :-1] < 16) & (periods[..., 1:] == 16)).sum(axis=-1)


def find_presets(frac=FRAC_14_4, nint=14, cycles=10, crossings=2, dither=True, seed=LFSR_SEED, step=256):
    """Preset accumulator states whose first MMD periods after reset release cross into 16 often.

    Searches acc1 and acc2 on a grid of the given step and returns (acc1, acc2, crossings) for every
    state with at least the wanted crossings in the first cycles periods. The most crossings come
    first, then states whose periods hold 15 as well as 16, then the lowest states.
    """
    grid = np.arange(0, MODULUS, step, dtype=np.int64)
    acc1, acc2 = (axis.ravel() for axis in np.meshgrid(grid, grid, indexing="ij"))
    periods = mmd_periods(mash_sequence(frac, nint, cycles, dither, acc1, acc2, seed))
    counts = crossings_into_16(periods)
    fifteens = (periods == 15).sum(axis=-1)
    keep = np.flatnonzero(counts >= crossings)
    order = keep[np.lexsort((acc2[keep], acc1[keep], -np.minimum(fifteens[keep], 1), -counts[keep]))]
    return [(int(acc1[i]), int(acc2[i]), int(counts[i])) for i in order]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("command", choices=["sequence", "presets"])
    parser.add_argument("--frac", type=int, default=FRAC_14_4)
    parser.add_argument("--nint", type=int, default=14)
    parser.add_argument("--cycles", type=int, default=10)
    parser.add_argument("--no-dither", action="store_true")
    parser.add_argument("--acc1", type=int, default=0)
    parser.add_argument("--acc2", type=int, default=0)
    parser.add_argument("--seed", type=lambda text: int(text, 0), default=LFSR_SEED)
    parser.add_argument("--crossings", type=int, default=2)
    parser.add_argument("--count", type=int, default=10)
    args = parser.parse_args(argv)
    dither = not args.no_dither

    if args.command == "sequence":
        ratios = mash_sequence(args.frac, args.nint, args.cycles, dither, args.acc1, args.acc2, args.seed)
        print("ratios =", " ".join(str(value) for value in ratios))
        print("mmd_periods =", " ".join(str(value) for value in mmd_periods(ratios)))
        print("crossings_into_16 =", int(crossings_into_16(mmd_periods(ratios))))
        return 0

    presets = find_presets(args.frac, args.nint, args.cycles, args.crossings, dither, args.seed)
    print(f"presets = {len(presets)}")
    for acc1, acc2, count in presets[:args.count]:
        periods = mmd_periods(mash_sequence(args.frac, args.nint, args.cycles, dither, acc1, acc2, args.seed))
        print(f"acc1 = {acc1} acc2 = {acc2} crossings = {count} periods = {' '.join(map(str, periods))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
