"""Oscillator fit: the band nearest the channel and the transistor VCO's frequency against vtune in it."""

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop_plan as plan  # noqa: E402
import rawfile  # noqa: E402
from loop_decks import CURVE_HOLD, CURVE_MEASURE, CURVE_SETTLE, curve_deck, scan_decks  # noqa: E402
from loop_spice import edges, run_decks  # noqa: E402
from spicerun import WORKERS, SimulationError  # noqa: E402


CURVE_POINTS = 5


@dataclass
class Fit:
    band: int
    band_frequencies: list
    vtune: np.ndarray
    frequency: np.ndarray

    def spline(self):
        return CubicSpline(self.vtune, self.frequency)

    def oscillator(self):
        """d_osc table of the I clock (half the VCO frequency), resampled from the spline and extended linearly."""
        spline = self.spline()
        control = np.linspace(self.vtune[0] - 0.1, self.vtune[-1] + 0.1, 29)
        inside = np.clip(control, self.vtune[0], self.vtune[-1])
        frequency = spline(inside) + spline(inside, 1) * (control - inside)
        return control, frequency / 2


def frequency_of(data, after):
    """Mean frequency of the differential tank voltage after a settling time."""
    crossing = edges(data["time"], data["v(vco_p)"] - data["v(vco_n)"])
    crossing = crossing[crossing > after]
    if len(crossing) < 10:
        raise SimulationError(f"the oscillator gave {len(crossing)} cycles after {after * 1e9:.0f} ns")
    return (len(crossing) - 1) / (crossing[-1] - crossing[0])


def curve_of(corner, band, vtune):
    """The band's frequency at each vtune point, over the last CURVE_MEASURE of its hold."""
    run_decks(corner, {f"fit_curve{band}": curve_deck(corner.vdd, band, vtune)}, 1)
    data = rawfile.read(corner.folder / f"curve{band}.raw")
    crossing = edges(data["time"], data["v(vco_p)"] - data["v(vco_n)"])
    ends = CURVE_SETTLE + np.arange(len(vtune)) * CURVE_HOLD
    result = []
    for end in ends:
        inside = crossing[(crossing > end - CURVE_MEASURE) & (crossing <= end)]
        if len(inside) < 10:
            raise SimulationError(f"the oscillator gave {len(inside)} cycles before {end * 1e9:.0f} ns in band {band}")
        result.append((len(inside) - 1) / (inside[-1] - inside[0]))
    return np.array(result)


def fit_oscillator(corner, workers=WORKERS):
    """Band nearest the channel, then the VCO's frequency against vtune in that band, loaded by div2."""
    vdd = corner.vdd
    run_decks(corner, scan_decks(vdd, "band", "code", list(range(8)), "10n", 0, vdd / 2, workers), workers)
    bands = [frequency_of(rawfile.read(corner.folder / f"band{code}.raw"), 4e-9) for code in range(8)]
    band = int(np.argmin([abs(frequency - plan.TARGET) for frequency in bands]))

    # The scan stops before the bank plates settle, which takes some 40 ns. The curve runs that long, and its
    # mid-window point moves the whole scan, which may move the choice by a code.
    vtune = np.round(np.linspace(0.3, vdd - 0.3, CURVE_POINTS), 4)
    tried = {}
    while band not in tried:
        tried[band] = curve_of(corner, band, vtune)
        settled_scan = np.array(bands) + tried[band][len(vtune) // 2] - bands[band]
        band = int(np.argmin(np.abs(settled_scan - plan.TARGET)))
    chosen = Fit(band, bands, vtune, tried[band])

    # Nearest in frequency at mid-window is not nearest in vtune when Kvco differs between bands, and a lock point
    # far from mid leaves the reference step no room in the window. As bq_band does, the neighbour is measured
    # and kept when it meets the channel nearer mid-window.
    neighbour = neighbour_toward_mid(chosen, vdd / 2)
    if neighbour is not None:
        if neighbour not in tried:
            tried[neighbour] = curve_of(corner, neighbour, vtune)
        other = Fit(neighbour, bands, vtune, tried[neighbour])
        if abs(lock_offset(other, vdd / 2)) < abs(lock_offset(chosen, vdd / 2)):
            chosen = other
    return chosen


NEIGHBOUR_OFFSET = 0.1


def lock_offset(fit, middle):
    """Lock point less mid-window, infinite when the band does not reach the channel."""
    try:
        return channel_vtune(fit) - middle
    except SimulationError:
        return np.inf


def neighbour_toward_mid(fit, middle):
    """The band on the side that moves the lock point toward mid-window, when it lies more than NEIGHBOUR_OFFSET
    away. Kvco is negative and a higher code is lower in frequency, so a lock point above mid asks for code + 1."""
    offset = lock_offset(fit, middle)
    if not np.isfinite(offset) or abs(offset) <= NEIGHBOUR_OFFSET:
        return None
    neighbour = fit.band + 1 if offset > 0 else fit.band - 1
    return neighbour if 0 <= neighbour < 8 else None


def channel_vtune(fit):
    """vtune where the fitted curve meets the channel frequency."""
    roots = CubicSpline(fit.vtune, fit.frequency - plan.TARGET).roots(extrapolate=False)
    if len(roots) == 0:
        raise SimulationError(f"band {fit.band} does not reach {plan.TARGET / 1e9:.4f} GHz inside the vtune window")
    return float(roots[0])
