"""The loop bench's channel and the shape of its runs: ratio, steps, cycle counts and the MASH preset."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import mash  # noqa: E402
from loop_judge import TREF  # noqa: E402
from spicerun import SimulationError  # noqa: E402


NINT = 14
FRAC = mash.FRAC_14_4
RATIO = mash.mean_ratio(FRAC, NINT)
TARGET = 2 * RATIO / TREF
# Ratios the MASH 1-1 can reach around NINT with words 13..16
RATIO_RANGE = (14.0, 15.0)
ICP_CODE = 8
BLEED = 0.10
OFFSET = BLEED * TREF
# Start error of the behavioural run (from mid-window) and of the whole transistor run (make loop-full)
PHASE_ERROR = 1.0e-9
# Reference step of the transistor cycles. At 1 ns the ten cycles corrected only 40 ps at slow, some ten times the
# corrected error's own scatter, so the step is grown rather than the cycles. The error stays on the divider-leads
# side, inside the PFD's range, with only dn pulses.
STEP = 3.0e-9
# The settling run's 64 compared cycles correct over a nanosecond of a 1 ns step, thousands of times their scatter,
# and the smaller step settles some 190 cycles sooner. After a 3 ns step the mean error of the last two 64-cycle
# windows still moved by 22.8 ps at 640 cycles at ratio 14.72 (band 2, tt), against the 20 ps of lock, and by
# 18.1 ps at 600 cycles at 14.4 (tt); the movement scales with the step.
SETTLE_STEP = 1.0e-9
SETTLE_CYCLES = 600
TRANSISTOR_CYCLES = 10
# Cycles after the step over which the settling run is held against the model
SETTLE_COMPARED = 64
# Reference cycles of the whole transistor run (make loop-full), some three and a half hours at tt. The filter
# zero's slow tail (R2 C2 = 1.65 us) still moved the mean PFD error by 23 ps a window at the end, where lock needs 20.
FULL_CYCLES = 320
# Reference cycles of the settling run before its step. Its VCO's frequency before the step is measured from
# START_CYCLE on.
LEAD_CYCLES = 5
START_CYCLE = 2
# Reference cycles of the ten transistor cycles before their step. The oscillator and div2 continue their warm-up,
# so the reference steps on its first edge. The VCO's frequency before the step is read from the I clock between
# FREE_RUN_FROM and the first reference edge, before the pump has acted.
TRANSISTOR_LEAD_CYCLES = 0
FREE_RUN_FROM = 2e-9
# The second pair's output stages run only at the corner where the power row is read. pair2 low stops only those
# stages, so the divider keeps its load at every corner.
POWER_CORNERS = ("tt",)
# Reference cycles after the step whose VCO frequency is printed beside the lead's
SHOWN_CYCLES = 5

# Preset for the transistor run at 14.4 (scripts/mash.py): periods 14 14 15 13 16 13 15 15 13 16 13 15 15 13 16
# from reset, so the ten MMD periods of the run enter 16 twice
ACC1_PRESET, ACC2_PRESET = 0, 39424


def set_ratio(text):
    """Sets the MMD's mean ratio (BQ_LOOP_RATIO) and with it FRAC, RATIO and the channel."""
    global FRAC, RATIO, TARGET
    try:
        wanted = float(text)
    except (TypeError, ValueError):
        raise SimulationError(f"ratio {text!r} is not a number") from None
    if not RATIO_RANGE[0] <= wanted < RATIO_RANGE[1]:
        raise SimulationError(f"ratio {wanted} is outside {RATIO_RANGE[0]} to {RATIO_RANGE[1]}")
    FRAC = min(round((wanted - NINT) * mash.MODULUS), mash.MODULUS - 1)
    RATIO = mash.mean_ratio(FRAC, NINT)
    TARGET = 2 * RATIO / TREF


def mash_preset():
    """Accumulator preset of the transistor run: the one above at 14.4, else the first that crosses into 16 most
    often in the run's MMD periods."""
    if FRAC == mash.FRAC_14_4:
        return ACC1_PRESET, ACC2_PRESET
    for crossings in (2, 1, 0):
        found = mash.find_presets(FRAC, NINT, TRANSISTOR_LEAD_CYCLES + TRANSISTOR_CYCLES, crossings)
        if found:
            return found[0][:2]
    raise SimulationError(f"no MASH preset for FRAC {FRAC}")
