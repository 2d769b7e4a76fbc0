"""Output current noise of bq_cp in lock, averaged over the reference period, for the jitter budget."""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rawfile  # noqa: E402
from spicerun import SimulationError, ngspice  # noqa: E402

T_REF = 8e-9
# In lock the sinking bleed is made up by a dn pulse of a tenth of the period, which bq_pll wires to the
# pump's source pair. Both pairs conduct for the PFD's reset pulse on top of it.
BLEED_PULSE = 0.1 * T_REF
STATES = {"both": (1, 1), "source": (1, 0), "off": (0, 0)}
START, STOP, PER_DECADE = 1e3, 1e9, 5


@dataclass
class PumpNoise:
    """Time-averaged one-sided noise of the pump's output current in lock, A^2/Hz."""
    frequency: np.ndarray
    averaged: np.ndarray
    states: dict
    current: float

    def density(self, offset):
        offset = np.clip(np.asarray(offset, dtype=float), self.frequency[0], self.frequency[-1])
        return np.exp(np.interp(np.log(offset), np.log(self.frequency), np.log(self.averaged)))

    def record(self):
        return {"frequency_hz": self.frequency.tolist(), "averaged_a2_per_hz": self.averaged.tolist(),
                "states_a2_per_hz": {key: value.tolist() for key, value in self.states.items()},
                "current_a": self.current}


def average(states, reset, pulse=BLEED_PULSE, period=T_REF):
    """Both pairs for the reset pulse, the source pair alone for the bleed's pulse, the bleed all the time."""
    if not (0 < reset and 0 <= pulse and reset + pulse < period):
        raise ValueError(f"reset {reset} s and pulse {pulse} s do not fit in {period} s")
    return (states["both"] * reset + states["source"] * pulse + states["off"] * (period - reset - pulse)) / period


def deck(vdd, code, state):
    source, sink = STATES[state]
    levels = {"src": source, "srcb": 1 - source, "snk": sink, "snkb": 1 - sink, "preset": 0, "pt0": 0, "pt1": 0}
    levels.update({f"icp{bit}": code >> bit & 1 for bit in range(4)})
    drives = "\n".join(f"v{name} {name}_q 0 {vdd * level}\nr{name} {name}_q {name} 1k" for name, level in levels.items())
    return f"""
vsup vdd 0 {vdd}
xbias vdd 0 vdd ib_cp ib_vco ib_div2 ib_mmd ib_obi ib_obq ib_obi2 ib_obq2 bq_bias
xlvco ib_vco ib_vco vdd vdd sg13_lv_pmos w=14u l=0.3u ng=2
xld2 ib_div2 ib_div2 0 0 sg13_lv_nmos w=1u l=0.5u
xlmmd ib_mmd ib_mmd 0 0 sg13_lv_nmos w=1u l=0.5u
xlobi ib_obi ib_obi 0 0 sg13_lv_nmos w=5u l=1u
xlobq ib_obq ib_obq 0 0 sg13_lv_nmos w=5u l=1u
xlobi2 ib_obi2 ib_obi2 0 0 sg13_lv_nmos w=5u l=1u
xlobq2 ib_obq2 ib_obq2 0 0 sg13_lv_nmos w=5u l=1u
{drives}
xcp vdd 0 src srcb snk snkb ib_cp icp0 icp1 icp2 icp3 preset pt0 pt1 out bq_cp
vhold out 0 dc {vdd / 2:.4f} ac 1
hsense sense 0 vhold 1
.option noopiter
.control
set filetype=binary
op
print i(vhold)
noise v(sense) vhold dec {PER_DECADE} {START:g} {STOP:g}
setplot noise1
write pn_pump_{state}.raw frequency onoise_spectrum
.endc"""


def measure(corner, code, reset):
    """Pump noise at the corner for a pump code and the PFD's reset pulse width in seconds."""
    states, held = {}, {}
    frequency = None
    for state in STATES:
        log = ngspice(corner, f"pn_pump_{state}", deck(corner.vdd, code, state), every_point=False)
        found = [line for line in log.split("\n") if line.strip().startswith("i(vhold) =")]
        if len(found) != 1:
            raise SimulationError(f"pn_pump_{state}: no operating current printed")
        held[state] = float(found[0].split("=")[1])
        data = rawfile.read(corner.folder / f"pn_pump_{state}.raw")
        if frequency is None:
            frequency = data["frequency"]
        elif not np.allclose(frequency, data["frequency"]):
            raise SimulationError("the pump's noise runs gave different frequencies")
        states[state] = data["onoise_spectrum"] ** 2
    # the hold takes what the pump delivers, so the source's current is the rise of i(vhold) when it turns on
    current = held["source"] - held["off"]
    if not 20e-6 < abs(current) < 400e-6:
        raise SimulationError(f"the pump's source gave {current * 1e6:.1f} uA at code {code}")
    return PumpNoise(frequency, average(states, reset), states, abs(current))
