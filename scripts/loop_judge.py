"""Judging of the loop bench's runs: PFD errors, the MASH-corrected phase error, its trend, and the model's match."""

from dataclasses import dataclass

import numpy as np
from scipy.signal import savgol_filter

import lockmeasure
from spicerun import SimulationError

TREF = 8e-9
# Savitzky-Golay trend of a corrected error: odd window in cycles and polynomial order
TREND_WINDOW = 9
TREND_ORDER = 3


def paired_dividers(reference, divider):
    """Index of the divider edge that the PFD pairs with each reference edge, -1 where the record has none. The
    first reference edge takes the nearest divider edge and each later one the next, as the PFD does, so that an
    error beyond half a period (after a large step) keeps its pair. After a cycle slip the nearest is taken again."""
    reference = np.asarray(reference, dtype=float)
    divider = np.asarray(divider, dtype=float)
    result, previous = [], None
    for edge in reference:
        index = -1 if previous is None else previous + 1
        if index < 0 or index >= len(divider) or abs(edge - divider[index]) > 0.95 * TREF:
            nearest = int(np.argmin(np.abs(divider - edge))) if len(divider) else -1
            index = nearest if nearest >= 0 and abs(divider[nearest] - edge) < TREF / 2 else -1
        result.append(index)
        previous = index if index >= 0 else previous
    return np.array(result, dtype=int)


def cycle_errors(reference, divider):
    """PFD error of every reference cycle, NaN where no divider edge is paired."""
    index = paired_dividers(reference[:-1], divider)
    divider = np.asarray(divider, dtype=float)
    return np.where(index >= 0, np.asarray(reference[:-1]) - divider[np.maximum(index, 0)], np.nan)


def mash_corrected(reference, divider, words, ratio):
    """MASH-corrected phase error of each reference edge, from the first edge of a run: the edge less the divider
    edge that a divider of the mean ratio would give. words[j] is the count from divider edge j to j + 1, and the counts place every divider edge
    on the I clock, so that the ideal edge at ratio times k periods is interpolated between the actual edges with
    their own local period. The first divider edge anchors the count."""
    reference = np.asarray(reference, dtype=float)
    divider = np.asarray(divider, dtype=float)
    words = np.asarray(words)
    if len(divider) < 2 or len(words) < len(divider) - 1:
        raise SimulationError(f"{len(divider)} divider edges with {len(words)} words")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(divider))) or np.any(np.diff(divider) <= 0):
        raise SimulationError("the edges hold NaN or do not increase")
    if np.any(words[:len(divider) - 1] < 8):
        raise SimulationError("a word below 8")
    count = np.concatenate([[0], np.cumsum(words[:len(divider) - 1])]).astype(float)
    corrected = []
    for edge, paired in zip(reference, paired_dividers(reference, divider)):
        if paired < 0:
            raise SimulationError(f"no divider edge is paired with the reference edge at {edge * 1e9:.2f} ns")
        ideal_count = paired * ratio
        # Linear between the divider edges around it, and past the ends with the end period
        segment = int(np.clip(np.searchsorted(count, ideal_count) - 1, 0, len(count) - 2))
        period = (divider[segment + 1] - divider[segment]) / (count[segment + 1] - count[segment])
        corrected.append(edge - (divider[segment] + (ideal_count - count[segment]) * period))
    return np.array(corrected)


def trend(values):
    """Smooth trend of a corrected error (a local cubic over TREND_WINDOW cycles) and the rms scatter about it,
    scaled up for the points that each local fit spends."""
    values = np.asarray(values, dtype=float)
    window = min(TREND_WINDOW, len(values) - (1 - len(values) % 2))
    if window <= TREND_ORDER + 1 or not np.all(np.isfinite(values)):
        raise SimulationError(f"a corrected error of {len(values)} cycles can't be smoothed")
    smooth = savgol_filter(values, window, TREND_ORDER, mode="interp")
    scatter = np.sqrt(np.mean((values - smooth) ** 2) * window / (window - TREND_ORDER - 1))
    return smooth, scatter


@dataclass
class Comparison:
    deviation_pct: float
    correction: float
    residual: float

    @property
    def resolution(self):
        return abs(self.correction) / self.residual if self.residual > 0 else np.inf


def compare(transistor, model):
    """The model's MASH-corrected error against the transistor loop's over the same cycles after the step. Each is
    taken from its own trend's value at the first cycle, so that the response to the step is compared. The largest
    deviation is given in percent of the correction that the transistor loop's trend makes over the cycles."""
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if transistor.shape != model.shape or transistor.ndim != 1:
        raise SimulationError(f"the model gave {model.shape} cycles against {transistor.shape}")
    transistor_trend, residual = trend(transistor)
    model_trend, _ = trend(model)
    correction = transistor_trend[0] - transistor_trend[-1]
    # Under a femtosecond is no correction at all
    if not abs(correction) > 1e-15:
        raise SimulationError("the transistor loop made no correction")
    deviation = np.max(np.abs((model - model_trend[0]) - (transistor - transistor_trend[0])))
    return Comparison(100 * deviation / abs(correction), correction, residual)


def worst(comparisons):
    """Name and comparison with the largest deviation."""
    return max(comparisons.items(), key=lambda item: item[1].deviation_pct)


def running_mean(values, width=lockmeasure.WINDOW):
    result = np.full(len(values), np.nan)
    for index in range(width - 1, len(values)):
        result[index] = np.mean(values[index - width + 1:index + 1])
    return result
