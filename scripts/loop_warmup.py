"""Warm-up of the oscillator alone, whose last instant the transistor loop continues."""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rawfile  # noqa: E402
from loop_decks import oscillator_deck  # noqa: E402
from loop_fit import frequency_of  # noqa: E402
from loop_spice import run_deck  # noqa: E402
from spicerun import SimulationError  # noqa: E402


# The oscillator's slow nodes settle over some 200 ns of start-up: the bank plates in 40 ns, the varactor gate
# bias ghi with a time constant near 75 ns, which moved the frequency by 9 MHz at tt, 0.2 MHz of it after 200 ns.
# The transistor loop therefore continues a warm-up of the oscillator alone at the channel's vtune.
WARM_UP = 200e-9


@dataclass
class Warm:
    frequency: float
    state: dict
    coil: dict


def warm_up(corner, band, vtune):
    """The oscillator alone (VCO, coil, div2 and bias, as in the fit) at the given band and vtune until its slow
    nodes settle. Returns its frequency over the last 10 ns and its state at the last instant (tank_state)."""
    vdd = corner.vdd
    control = (f"\n.control\nset filetype=binary\ntran 5p {WARM_UP:.6e} {WARM_UP - 10e-9:.6e} 5p\n"
               "write warm.raw\n.endc")
    run_deck(corner, "warm", oscillator_deck(vdd, band, vtune) + control, every_point=False)
    data = rawfile.read(corner.folder / "warm.raw")
    return Warm(frequency_of(data, WARM_UP - 10e-9), *tank_state(data, WARM_UP - 1e-9))


def tank_state(data, after):
    """The oscillator deck's last instant under bq_pll names: the voltages of the VCO's and div2's own nodes and of
    the nets between them, and the coil's current with its series resistance, fitted over the record after the given
    time. Nodes inside kit devices are left out, since an .ic on both ends of a device's own series resistance makes
    an operating point that can't be met, and so is the bias, four of whose outputs have no load in this deck."""
    voltages = {}
    for name, values in data.items():
        match = re.fullmatch(r"v\(((?:xvco|xdiv2)\.\w+|vco_p|vco_n|ip|in|qp|qn)\)", name)
        if match:
            voltages["xpll." + match[1]] = float(values[-1])
    needed = ("i(l.xcoil.l1)", "v(xcoil.mid)", "v(vco_n)")
    if "xpll.vco_p" not in voltages or any(name not in data for name in needed):
        raise SimulationError("the warm-up kept no tank voltage or coil current")
    last = data["time"] > after
    current = data["i(l.xcoil.l1)"][last]
    drop = (data["v(xcoil.mid)"] - data["v(vco_n)"])[last]
    coil = {"current": float(data["i(l.xcoil.l1)"][-1]), "resistance": float(np.dot(drop, current) / np.dot(current, current))}
    return voltages, coil


def coil_source(state, coil):
    """A current source at the coil's inner node that gives the coil its current in the operating point. The
    operating point holds both tank nodes at their instant and shorts the inductance, so that the series resistance
    alone would set the coil's current. The source ends after the first femtosecond."""
    extra = coil["current"] - (state["xpll.vco_p"] - state["xpll.vco_n"]) / coil["resistance"]
    return f"icoil xpll.xcoil.mid 0 dc {extra:.6e} pwl(0 {extra:.6e} 1f 0)"
