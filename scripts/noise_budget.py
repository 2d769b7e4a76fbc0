"""Jitter budget of the loop: each source's phase noise at the I/Q outputs and its rms jitter."""

import json
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402
from scipy.signal import welch  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loopfilter  # noqa: E402
import mash  # noqa: E402

F_REF = 125e6
BAND = (10e3, 62.5e6)
REFERENCE_FLOOR_DBC = -150.0
# The MMD counts I-clock periods, two VCO periods each
STEP_PERIODS = 2
MASH_CYCLES = 1 << 19
MASH_SEGMENT = 1 << 15
POINTS = 4000
BOLTZMANN = 1.380649e-23
SOURCES = ("vco", "pump", "filter_r2", "filter_r3", "reference", "mash")
ESTIMATE = ("an estimate from simulated impulse sensitivities and device noise (.noise at bias points), "
            "not from a noisy transient")


@dataclass(frozen=True)
class Loop:
    icp: float
    kvco: float
    ratio: float
    lpf: loopfilter.Filter

    def check(self):
        if not (math.isfinite(self.icp) and self.icp > 0):
            raise ValueError(f"pump current must be positive, not {self.icp!r}")
        if not (math.isfinite(self.kvco) and self.kvco < 0):
            raise ValueError(f"Kvco of this VCO is negative, not {self.kvco!r}")
        if not (math.isfinite(self.ratio) and self.ratio > 1):
            raise ValueError(f"ratio must be above 1, not {self.ratio!r}")
        self.lpf.check()

    def open_loop(self, frequency):
        return loopfilter.open_loop(frequency, self.lpf, self.icp, abs(self.kvco), self.ratio)


def filter_resistor_gains(lpf, frequency):
    """vtune per volt of series noise in R2 and in R3, with the pump's output open."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    c1, c2, c3 = 1 / (s * lpf.c1), 1 / (s * lpf.c2), 1 / (s * (lpf.c3 + lpf.c_load))
    parallel = lambda a, b: a * b / (a + b)
    rest = parallel(c1, lpf.r3 + c3)
    from_r2 = rest / (rest + lpf.r2 + c2) * c3 / (lpf.r3 + c3)
    from_r3 = c3 / (parallel(c1, lpf.r2 + c2) + lpf.r3 + c3)
    return from_r2, from_r3


def mash_words(ratio, cycles=MASH_CYCLES, step_periods=STEP_PERIODS):
    """Bit-exact MMD words for the channel and their mean, from the modulator's model."""
    word = ratio / step_periods
    nint = int(math.floor(word))
    # the dither adds half an LSB to the mean, so we take it off the word
    frac = int(round((word - nint) * mash.MODULUS - 0.5))
    if not 0 <= frac < mash.MODULUS:
        raise ValueError(f"ratio {ratio} has no fractional word")
    words = mash.mmd_periods(mash.mash_sequence(frac, nint, cycles))
    return words.astype(float), mash.mean_ratio(frac, nint)


def sequence_density(values, rate, frequency, segment=MASH_SEGMENT):
    """One-sided PSD of a sampled sequence (units squared per Hz), interpolated on frequency."""
    bins, density = welch(values, fs=rate, window="hann", nperseg=segment, detrend=False)
    keep = bins > 0
    return np.exp(np.interp(np.log(frequency), np.log(bins[keep]), np.log(np.maximum(density[keep], 1e-300))))


def mash_phase_density(ratio, frequency, f_ref=F_REF, cycles=MASH_CYCLES, step_periods=STEP_PERIODS):
    """One-sided PSD (rad^2/Hz) of the divider's phase error against the reference, from the bit-exact words.

    The divider edge is late by the running sum of (word - mean ratio) MMD input periods, and each is
    step_periods VCO periods, so a divider on the VCO itself would have a quarter of this."""
    words, mean = mash_words(ratio, cycles, step_periods)
    period = step_periods / (ratio * f_ref)
    error = np.cumsum(words[1000:] - mean) * period
    return sequence_density(2 * np.pi * f_ref * (error - error.mean()), f_ref, frequency)


@dataclass
class Budget:
    frequency: np.ndarray
    carrier: float
    densities: dict
    jitter: dict

    @property
    def total(self):
        return math.sqrt(sum(value ** 2 for value in self.jitter.values()))

    def dbc_iq(self, source):
        """Single-sideband phase noise at the I/Q outputs, half the VCO frequency, in dBc/Hz."""
        return 10 * np.log10(self.densities[source] / 2 / 4)

    def lines(self, prefix=""):
        total = self.total
        lines = [f"{prefix}jitter_{name}_ps = {value * 1e12:.4f}" for name, value in self.jitter.items()]
        lines += [f"{prefix}share_{name}_pct = {100 * value ** 2 / total ** 2:.1f}" for name, value in self.jitter.items()]
        return lines

    def save(self, path, note=""):
        record = {"note": note or ESTIMATE, "carrier_hz": self.carrier, "frequency_hz": self.frequency.tolist(),
                  "band_hz": list(BAND), "jitter_s": self.jitter,
                  "density_rad2_per_hz": {name: value.tolist() for name, value in self.densities.items()}}
        Path(path).write_text(json.dumps(record) + "\n")

    @classmethod
    def load(cls, path):
        record = json.loads(Path(path).read_text())
        try:
            return cls(np.array(record["frequency_hz"], dtype=float), float(record["carrier_hz"]),
                       {name: np.array(value, dtype=float) for name, value in record["density_rad2_per_hz"].items()},
                       {name: float(value) for name, value in record["jitter_s"].items()})
        except (KeyError, TypeError, ValueError) as error:
            raise ValueError(f"{path}: not a saved budget ({error})") from None


def integrate(frequency, density):
    return float(np.trapezoid(density, frequency))


def budget(loop, vco, pump, temp_k, f_ref=F_REF, reference_dbc=REFERENCE_FLOOR_DBC, band=BAND,
           points=POINTS, open_loop=None, mash_cycles=MASH_CYCLES, step_periods=STEP_PERIODS):
    """Each source's one-sided phase noise at the VCO (rad^2/Hz) and rms jitter over band.

    vco has density(offset), its free-running L(f) in 1/Hz at its own frequency. pump has density(offset),
    the time-averaged one-sided noise of the pump's output current in A^2/Hz. open_loop replaces the loop's
    own gain, for tests. Jitter in seconds is the same at the VCO and at the I/Q outputs."""
    loop.check()
    if not (math.isfinite(temp_k) and temp_k > 0):
        raise ValueError(f"temperature must be positive kelvin, not {temp_k!r}")
    frequency = np.geomspace(band[0], band[1], points)
    carrier = loop.ratio * f_ref
    gain = loop.open_loop(frequency) if open_loop is None else open_loop(frequency)
    high_pass = np.abs(1 / (1 + gain)) ** 2
    low_pass = np.abs(loop.ratio * gain / (1 + gain)) ** 2
    tuning = np.abs(2 * np.pi * abs(loop.kvco) / (2j * np.pi * frequency)) ** 2 * high_pass

    vco_density = 2 * np.asarray(vco.density(frequency), dtype=float) * (carrier / vco.frequency) ** 2
    pump_density = np.asarray(pump.density(frequency), dtype=float) * (2 * np.pi / loop.icp) ** 2
    from_r2, from_r3 = filter_resistor_gains(loop.lpf, frequency)
    densities = {
        "vco": vco_density * high_pass,
        "pump": pump_density * low_pass,
        "filter_r2": 4 * BOLTZMANN * temp_k * loop.lpf.r2 * np.abs(from_r2) ** 2 * tuning,
        "filter_r3": 4 * BOLTZMANN * temp_k * loop.lpf.r3 * np.abs(from_r3) ** 2 * tuning,
        "reference": np.full_like(frequency, 2 * 10 ** (reference_dbc / 10)) * low_pass,
        "mash": mash_phase_density(loop.ratio, frequency, f_ref, mash_cycles, step_periods) * low_pass,
    }
    for name, value in densities.items():
        if not np.all(np.isfinite(value)) or np.any(value < 0):
            raise ValueError(f"the {name} density is not a finite positive spectrum")
    jitter = {name: math.sqrt(integrate(frequency, value)) / (2 * np.pi * carrier) for name, value in densities.items()}
    return Budget(frequency, carrier, densities, jitter)
