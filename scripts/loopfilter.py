"""Loop gain of the charge-pump PLL from the exact impedance of the third-order passive filter."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq


@dataclass(frozen=True)
class Filter:
    r2: float
    c2: float
    c1: float
    r3: float
    c3: float
    c_load: float = 0.0

    def check(self):
        values = (self.r2, self.c2, self.c1, self.r3, self.c3)
        if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0 for value in values):
            raise ValueError(f"filter values must be positive numbers: {values}")
        if not (math.isfinite(self.c_load) and self.c_load >= 0):
            raise ValueError(f"load capacitance must be zero or positive: {self.c_load}")


# Plan values, and the first values that the design review showed short of margin
PLAN = Filter(r2=5.5e3, c2=300e-12, c1=15e-12, r3=2e3, c3=2e-12, c_load=1e-12)
FIRST = Filter(r2=5e3, c2=230e-12, c1=15e-12, r3=5e3, c3=8e-12)


def transimpedance(frequency, lf):
    """vtune over pump current, with C3 loading C1 exactly."""
    lf.check()
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    c3 = lf.c3 + lf.c_load
    z1 = 1 / (s * lf.c1 + 1 / (lf.r2 + 1 / (s * lf.c2)))
    branch = lf.r3 + 1 / (s * c3)
    z_in = z1 * branch / (z1 + branch)
    return z_in / (1 + s * lf.r3 * c3)


def open_loop(frequency, lf, icp, kvco, ratio):
    """Open-loop gain of the phase loop; kvco in Hz/V (its magnitude), ratio = f_vco / f_ref."""
    for name, value in (("icp", icp), ("kvco", kvco), ("ratio", ratio)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be a positive number, not {value!r}")
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return icp / (2 * np.pi) * transimpedance(frequency, lf) * (2 * np.pi * kvco / s) / ratio


def unity_gain(lf, icp, kvco, ratio):
    """Frequency where the open-loop gain falls through 1, searched from 1 kHz to 1 GHz."""
    magnitude = lambda log_f: abs(open_loop(10 ** log_f, lf, icp, kvco, ratio)) - 1
    if magnitude(3) < 0 or magnitude(9) > 0:
        raise ValueError("the open-loop gain does not cross 1 between 1 kHz and 1 GHz")
    return 10 ** brentq(magnitude, 3, 9, xtol=1e-12)


def phase_margin(lf, icp, kvco, ratio):
    """(phase margin in degrees, unity-gain frequency in Hz)."""
    unity = unity_gain(lf, icp, kvco, ratio)
    return 180 + math.degrees(np.angle(open_loop(unity, lf, icp, kvco, ratio))), unity


def bandwidth(lf, icp, kvco, ratio):
    """Highest frequency where the closed-loop jitter transfer G / (1 + G) is still above -3 dB."""
    frequency = np.logspace(3, 9, 6001)
    gain = open_loop(frequency, lf, icp, kvco, ratio)
    closed = np.abs(gain / (1 + gain))
    above = np.nonzero(closed >= 10 ** (-3 / 20))[0]
    if not len(above) or above[-1] == len(frequency) - 1:
        raise ValueError("the closed-loop transfer has no -3 dB point between 1 kHz and 1 GHz")
    last = above[-1]
    level = lambda log_f: abs(open_loop(10 ** log_f, lf, icp, kvco, ratio) / (1 + open_loop(10 ** log_f, lf, icp, kvco, ratio))) - 10 ** (-3 / 20)
    return 10 ** brentq(level, math.log10(frequency[last]), math.log10(frequency[last + 1]), xtol=1e-12)


def zero_frequency(lf):
    return 1 / (2 * np.pi * lf.r2 * lf.c2)


if __name__ == "__main__":
    for name, lf in (("plan", PLAN), ("first", FIRST)):
        margin, unity = phase_margin(lf, 100e-6, 200e6, 28.8)
        print(f"{name}: phase margin {margin:.1f} deg at {unity / 1e6:.3f} MHz, "
              f"bandwidth {bandwidth(lf, 100e-6, 200e6, 28.8) / 1e6:.3f} MHz, zero {zero_frequency(lf) / 1e3:.1f} kHz")
