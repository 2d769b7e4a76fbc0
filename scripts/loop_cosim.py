"""The logic beside ngspice: the MASH RTL and the behavioural divider or reference compiled for d_cosim, and what
they print."""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop_plan as plan  # noqa: E402
from loop_judge import TREF  # noqa: E402
from loop_plan import NINT  # noqa: E402
from spicerun import ROOT, SimulationError  # noqa: E402


CLOCK_TO_OUT_PS = 1000
# d_cosim output delay: at 1 ps Icarus ran ahead of rejected time steps, from 100 ps on it did not
COSIM_DELAY_PS = 100
# Bridge and 300 ohm into the PFD's div input, from the behavioural divider's edge in the settling deck
DIVIDER_BRIDGE_PS = 30
# Delay from the logic's reference start to the reference edge at the PFD, through d_cosim and the 100 ps bridge
TRANSISTOR_REFERENCE_PATH_PS = COSIM_DELAY_PS + 50
STAMP = 64
# The MMD's output is high for six I-clock periods at every corner (5.9 in the model fit). The PFD keeps its state
# whatever the input's width, so the behavioural divider copies the count without measuring it.
MMD_HIGH = 6


def compile_verilog(corner, top, name, parameters, sources):
    arguments = ["iverilog", "-g2012", "-s", top, "-o", name]
    arguments += [f"-P{top}.{key}={value}" for key, value in parameters.items()]
    arguments += [str(ROOT / source) for source in sources]
    done = subprocess.run(arguments, cwd=corner.folder, capture_output=True, text=True)
    if done.returncode:
        raise SimulationError(f"iverilog failed: {done.stderr.strip()[:300]}")


def compile_divider(corner, name):
    """The MASH RTL with the behavioural divider of the settling run, which prints its words and I-clock stamps."""
    compile_verilog(corner, "bq_mash11_div_cosim", name,
                    dict(FRAC=plan.FRAC, NINT=NINT, DITHER=1, DELAY=0, CLK_TO_OUT=CLOCK_TO_OUT_PS, STAMP=STAMP,
                         HIGH=MMD_HIGH, WORDS=1),
                    ["behav/bq_mash11_cosim.sv", "behav/bq_div_behav.sv", "rtl/bq_mash11.sv"])


def compile_logic(corner, name, acc1, acc2, lead_ps, step_after=0, step_ps=0):
    compile_verilog(corner, "bq_mash11_ref_cosim", name,
                    dict(FRAC=plan.FRAC, NINT=NINT, DITHER=1, ACC1=acc1, ACC2=acc2, CLK_TO_OUT=CLOCK_TO_OUT_PS,
                         LEAD=lead_ps, PERIOD=round(TREF * 1e12), STEP_AFTER=step_after, STEP=step_ps),
                    ["behav/bq_mash11_cosim.sv", "behav/bq_reference.sv", "rtl/bq_mash11.sv"])


def reference_step(log, name):
    """Time at which the bench's reference took its step, as the logic printed it."""
    found = re.search(r"(?m)^reference_step (\d+) ", log)
    if not found:
        raise SimulationError(f"{name}: the reference never started or never stepped")
    return int(found[1]) * 1e-12


def divider_words(log, divider):
    """The word that each divider edge registered, as the behavioural divider printed it with its own edge time,
    which comes before the edge at the PFD by the d_cosim delay and the bridge."""
    printed = np.array([(int(when), int(word)) for when, word in re.findall(r"(?m)^div_word (\d+) (\d+)\s*$", log)])
    if len(printed) < 2:
        raise SimulationError(f"the behavioural divider printed {len(printed)} words")
    place = np.searchsorted(printed[:, 0] * 1e-12, divider) - 1
    if np.any(place < 0) or np.any(divider - printed[place, 0] * 1e-12 > TREF / 4):
        raise SimulationError("a divider edge has no printed word just before it")
    return printed[place, 1]


def iclock_stamps(log):
    """Times of every STAMP-th I-clock edge, as the behavioural divider printed them."""
    stamps = re.findall(r"(?m)^iclk_stamp (\d+) ([0-9.]+)\s*$", log)
    if len(stamps) < 2:
        raise SimulationError(f"the behavioural divider printed {len(stamps)} I-clock stamps")
    counts = np.array([int(count) for count, _ in stamps])
    if np.any(np.diff(counts) != STAMP):
        raise SimulationError("the I-clock stamps are not evenly counted")
    return np.array([float(when) for _, when in stamps]) * 1e-12
