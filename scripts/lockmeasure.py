"""Lock of the loop, judged from the edges of the reference, the divider and the I clock.

Lock means that over the last two windows of 64 reference cycles the mean PFD error moves by less than 20 ps and lies
within 200 ps of the bleed's static offset, and that the mean I-clock period over those 128 cycles is within 100 ppm of
Tref / N, with N the mean MMD ratio. The PFD error of a cycle is the reference edge's time less that of the nearest
divider edge, so it is positive when the divider leads, as the sinking bleed makes it in lock.
"""

from dataclasses import dataclass

import numpy as np

WINDOW = 64
DRIFT_LIMIT = 20e-12
OFFSET_LIMIT = 200e-12
PERIOD_LIMIT_PPM = 100.0


class RecordError(ValueError):
    """The record can't be judged: too short, garbled, or without edges."""


@dataclass
class Verdict:
    locked: bool
    error_means: tuple
    drift: float
    offset_error: float
    period_ppm: float
    reason: str = ""


def crossings(time, signal, level, rising=True):
    """Times where signal passes level in the given direction, interpolated linearly."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 2:
        raise RecordError("time and signal must be equal one-dimensional records of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise RecordError("the record holds NaN or infinity")
    if np.any(np.diff(time) <= 0):
        raise RecordError("time does not increase")
    above = signal >= level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def pfd_errors(reference, divider, period):
    """Reference edge less the nearest divider edge, one a reference edge. A missing partner raises."""
    reference = np.asarray(reference, dtype=float)
    divider = np.asarray(divider, dtype=float)
    if len(reference) == 0 or len(divider) == 0:
        raise RecordError("no reference or no divider edges")
    place = np.clip(np.searchsorted(divider, reference), 1, len(divider) - 1)
    nearest = np.where(np.abs(divider[place] - reference) < np.abs(divider[place - 1] - reference),
                       divider[place], divider[place - 1])
    errors = reference - nearest
    if np.any(np.abs(errors) > period / 2):
        raise RecordError(f"{np.sum(np.abs(errors) > period / 2)} reference edges have no divider edge within half a period")
    return errors


def judge(reference, divider, iclock, period, ratio, offset, iclock_step=1):
    """Verdict over the last two windows of reference cycles.

    reference, divider, iclock: rising-edge times in seconds; period: the reference period; ratio: the mean MMD ratio
    (I-clock periods a reference period); offset: the PFD error that the bleed sets in lock. iclock may hold every
    iclock_step-th edge only.
    """
    if not (period > 0 and ratio > 0):
        raise RecordError("period and ratio must be positive")
    reference = np.asarray(reference, dtype=float)
    if len(reference) < 2 * WINDOW + 1:
        raise RecordError(f"{len(reference)} reference edges, {2 * WINDOW + 1} needed")
    last = reference[-(2 * WINDOW + 1):]
    if np.any(np.abs(np.diff(last) - period) > 0.01 * period):
        raise RecordError("the reference edges are not one period apart")
    divider = np.asarray(divider, dtype=float)
    divider = divider[(divider > last[0] - period / 2) & (divider < last[-1] + period / 2)]
    try:
        errors = pfd_errors(last[:-1], divider, period)
    except RecordError as error:
        return Verdict(False, (np.nan, np.nan), np.nan, np.nan, np.nan, f"divider: {error}")
    means = (float(np.mean(errors[:WINDOW])), float(np.mean(errors[WINDOW:])))
    drift = means[1] - means[0]
    offset_error = max(means, key=lambda mean: abs(mean - offset)) - offset

    iclock = np.asarray(iclock, dtype=float)
    inside = iclock[(iclock >= last[0]) & (iclock <= last[-1])]
    if len(inside) < 2:
        raise RecordError("no I-clock edges in the last two windows")
    mean_period = (inside[-1] - inside[0]) / (len(inside) - 1) / iclock_step
    period_ppm = (mean_period / (period / ratio) - 1) * 1e6

    reasons = []
    if abs(drift) >= DRIFT_LIMIT:
        reasons.append(f"mean PFD error moved {drift * 1e12:.1f} ps")
    if abs(offset_error) >= OFFSET_LIMIT:
        reasons.append(f"mean PFD error {offset_error * 1e12:.0f} ps from the bleed's offset")
    if abs(period_ppm) >= PERIOD_LIMIT_PPM:
        reasons.append(f"I-clock period {period_ppm:.0f} ppm off")
    return Verdict(not reasons, means, drift, offset_error, period_ppm, "; ".join(reasons))
