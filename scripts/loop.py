#!/usr/bin/env python3
"""The closed loop at one corner: oscillator fit, settling run, and ten reference cycles on transistors.

The settling run keeps bias, PFD, pump and filter as transistors and puts a behavioural oscillator and dividers,
fitted here at the same corner, in place of the rest. The transistor run has every block as transistors and the MASH
RTL in the loop through d_cosim, for ten reference cycles started in lock with a preset phase error. With --full the
whole transistor loop runs from the mid-window preset instead, for as long as the settling run.
"""

import argparse
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lockmeasure  # noqa: E402
from spicerun import ROOT, Corner, SimulationError, ngspice  # noqa: E402
import mash  # noqa: E402
import rawfile  # noqa: E402

TREF = 8e-9
FRAC = mash.FRAC_14_4
NINT = 14
RATIO = NINT + (FRAC + 0.5) / 65536
TARGET = 2 * RATIO / TREF
ICP_CODE = 8
BLEED = 0.10
OFFSET = BLEED * TREF
PHASE_ERROR = 1.0e-9
SETTLE_CYCLES = 800
TRANSISTOR_CYCLES = 10
# Reference cycles of the whole transistor run (make loop-full), some three and a half hours at tt. The filter
# zero's slow tail (R2 C2 = 1.65 us) still moved the mean PFD error by 23 ps a window at the end, where lock needs 20.
FULL_CYCLES = 320
# Reference cycles of the transistor run before its phase step, for the start-up of the VCO and MMD to pass
LEAD_CYCLES = 5
VARACTOR_LOAD = "1p"
CURVE_POINTS = 5
CLOCK_TO_OUT_PS = 1000
# d_cosim output delay: at 1 ps Icarus ran ahead of rejected time steps, from 100 ps on it did not
COSIM_DELAY_PS = 100
STAMP = 64
# Preset for the transistor run (scripts/mash.py): periods 14 14 15 13 16 13 15 15 13 16 13 15 15 13 16 from
# reset, so the ten cycles after the lead-in enter 16 twice
ACC1_PRESET, ACC2_PRESET = 0, 39424
# The bank plates and bias mirrors take some 40 ns to settle after start-up, so the transistor loop starts from
# the quiet nodes of an open-loop warm-up run
WARM_UP = 45e-9
QUIET_RIPPLE = 0.02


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


def edges(time_axis, signal, level=0.0, rising=True):
    return lockmeasure.crossings(time_axis, signal, level, rising)


def static_code(prefix, value, bits, vdd):
    """Register outputs of the logic, each through 1 kohm."""
    lines = []
    for bit in range(bits):
        level = vdd if value >> bit & 1 else 0
        lines.append(f"v{prefix}{bit} {prefix}{bit}_q 0 {level}\nr{prefix}{bit} {prefix}{bit}_q {prefix}{bit} 1k")
    return "\n".join(lines)


def compile_verilog(corner, top, name, parameters, sources):
    arguments = ["iverilog", "-g2012", "-s", top, "-o", name]
    arguments += [f"-P{top}.{key}={value}" for key, value in parameters.items()]
    arguments += [str(ROOT / source) for source in sources]
    done = subprocess.run(arguments, cwd=corner.folder, capture_output=True, text=True)
    if done.returncode:
        raise SimulationError(f"iverilog failed: {done.stderr.strip()[:300]}")


BRIDGES = """.model adc_mid adc_bridge in_low={half} in_high={half} rise_delay=1p fall_delay=1p
.model dac_edge dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
.model dac_reference dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p"""


def frequency_of(data, after):
    """Mean frequency of the differential tank voltage after a settling time."""
    crossing = edges(data["time"], data["v(vco_p)"] - data["v(vco_n)"])
    crossing = crossing[crossing > after]
    if len(crossing) < 10:
        raise SimulationError(f"the oscillator gave {len(crossing)} cycles after {after * 1e9:.0f} ns")
    return (len(crossing) - 1) / (crossing[-1] - crossing[0])


# Oscillator fit

def oscillator_deck(vdd, band, vtune):
    """VCO, coil, div2 and bias, with vtune and the band code as parameters. The tank and the divider's ring get
    an unbalanced start, since a balanced latch ring stays put in ngspice."""
    return f"""
.option method=trap
.param vt={vtune:.4f}
.param code={band}
vdd vdd 0 {vdd}
ven en 0 {vdd}
vtune vtune 0 {{vt}}
xbias vdd 0 en ib_cp ib_vco ib_div2 ib_mmd ib_obi ib_obq ib_mon bq_bias
xvco vdd 0 vco_p vco_n vtune b0 b1 b2 ib_vco bq_vco
xcoil vco_p vco_n 0 bq_coil
xdiv2 vdd 0 vco_p vco_n ip in qp qn ib_div2 bq_div2
vb0 b0 0 {{{vdd} * (code - 2 * floor(code / 2))}}
vb1 b1 0 {{{vdd} * (floor(code / 2) - 2 * floor(code / 4))}}
vb2 b2 0 {{{vdd} * floor(code / 4)}}
.ic v(vco_p)={vdd / 2 + 0.1:.3f} v(vco_n)={vdd / 2 - 0.1:.3f} v(ip)={vdd - 0.05:.3f} v(in)={vdd - 0.35:.3f}
"""


def fit_oscillator(corner, bands_only=False):
    """Band nearest the channel, then the VCO's frequency against vtune in that band, loaded by div2."""
    vdd = corner.vdd
    control = "\n.control\nset filetype=binary\n"
    for code in range(8):
        control += f"alterparam code = {code}\nreset\ntran 5p 10n 0 5p\nwrite band{code}.raw v(vco_p) v(vco_n)\n"
    ngspice(corner, "fit_bands", oscillator_deck(vdd, 0, vdd / 2) + control + ".endc")
    bands = [frequency_of(rawfile.read(corner.folder / f"band{code}.raw"), 4e-9) for code in range(8)]
    band = int(np.argmin([abs(frequency - TARGET) for frequency in bands]))
    if bands_only:
        return Fit(band, bands, np.array([]), np.array([]))

    # The scan stops before the bank plates settle, which takes some 40 ns. The curve runs that long, and its
    # mid-window point moves the whole scan, which may move the choice by a code.
    vtune = np.round(np.linspace(0.3, vdd - 0.3, CURVE_POINTS), 4)
    tried = {}
    while band not in tried:
        control = "\n.control\nset filetype=binary\n"
        for index, value in enumerate(vtune):
            control += f"alterparam vt = {value}\nreset\ntran 5p 40n 0 5p\nwrite curve{index}.raw v(vco_p) v(vco_n)\n"
        ngspice(corner, f"fit_curve{band}", oscillator_deck(vdd, band, vdd / 2) + control + ".endc")
        tried[band] = np.array([frequency_of(rawfile.read(corner.folder / f"curve{index}.raw"), 30e-9)
                                for index in range(len(vtune))])
        settled_scan = np.array(bands) + tried[band][len(vtune) // 2] - bands[band]
        band = int(np.argmin(np.abs(settled_scan - TARGET)))
    return Fit(band, bands, vtune, tried[band])


# Settling run

@dataclass
class Settled:
    verdict: lockmeasure.Verdict
    nodes: dict
    error_mean: float
    start_error: float


# The behavioural PFD and pump of the first rung: the pump's current at ICP_CODE and the PFD's reset pulse at tt,
# from the cp and pfd benches (schematic)
PUMP_CURRENT = 103e-6
RESET_DELAY = 250e-12

BEHAVIOURAL_PUMP = """* behavioural PFD and pump: two XSPICE flip-flops reset through a delayed AND, and a current source
.model ff d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=10p fall_delay=10p)
.model reset_and d_and(rise_delay={reset_delay} fall_delay=20p)
aone [vdd] [one_d] adc_mid
aref [ref] [ref_d] adc_mid
apfd_up one_d ref_d null reset_d up_d null ff
apfd_dn one_d div_d null reset_d dn_d null ff
areset [up_d dn_d] reset_d reset_and
apump [up_d dn_d] [up_a dn_a] dac_edge
* up sinks and dn sources, as bq_pll wires the transistor pump for the negative Kvco, and the bleed sinks
bpump cp_out 0 i={current:.4e} * (v(up_a) - v(dn_a)) / {vdd} + {bleed:.4e}
xlpf cp_out vtune 0 bq_lpf
cw_cp cp_out 0 10f
cw_vtune vtune 0 20f
"""

TRANSISTOR_PUMP = """* transistors
xbias vdd 0 en ib_cp ib_vco ib_div2 ib_mmd ib_obi ib_obq ib_mon bq_bias
xpfd vdd 0 ref div up upb dn dnb bq_pfd
xcp vdd 0 dn dnb up upb ib_cp icp0 icp1 icp2 icp3 preset pt0 pt1 cp_out bq_cp
xlpf cp_out vtune 0 bq_lpf
cw_cp cp_out 0 10f
cw_vtune vtune 0 20f
"""


def settle(corner, fit, divider_high, behavioural=False):
    """The settling run. divider_high is the MMD output's high time in I-clock periods, as the warm-up measured it.
    With behavioural the PFD and pump are behavioural too, and only the passive filter is the drawn cell."""
    vdd = corner.vdd
    name = "settle_behavioural" if behavioural else "settle"
    control_volts, iclock_hz = fit.oscillator()
    compile_verilog(corner, "bq_mash11_div_cosim", "pair.vvp",
                    dict(FRAC=FRAC, NINT=NINT, DITHER=1, DELAY=0, CLK_TO_OUT=CLOCK_TO_OUT_PS, STAMP=STAMP,
                         HIGH=divider_high),
                    ["behav/bq_mash11_cosim.sv", "behav/bq_div_behav.sv", "rtl/bq_mash11.sv"])
    iclock_period = 1 / np.interp(vdd / 2, control_volts, iclock_hz)
    first_divider = NINT * iclock_period + COSIM_DELAY_PS * 1e-12
    first_reference = first_divider + OFFSET + PHASE_ERROR
    stop = first_reference + SETTLE_CYCLES * TREF
    pump = (BEHAVIOURAL_PUMP.format(reset_delay=f"{RESET_DELAY * 1e12:.0f}p", current=PUMP_CURRENT, vdd=vdd,
                                    bleed=BLEED * PUMP_CURRENT) if behavioural else TRANSISTOR_PUMP)
    # XSPICE devices cut trtol to 1. We keep that: 7 moved the PFD error by 17 ps in 60 cycles.
    deck = f"""
.option method=trap xtrtol=1
{BRIDGES.format(half=vdd / 2, vdd=vdd)}
.model pair_sim d_cosim simulation="ivlng" sim_args=["./pair.vvp"] delay={COSIM_DELAY_PS}p
.model oscillator d_osc(cntl_array=[{' '.join(f'{value:.4f}' for value in control_volts)}]
+ freq_array=[{' '.join(f'{value:.6e}' for value in iclock_hz)}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)
vdd vdd 0 {vdd}
ven en 0 {vdd}
vref ref_source 0 pulse(0 {vdd} {first_reference - 50e-12:.6e} 100p 100p {TREF / 2 - 100e-12:.6e} {TREF:.6e})
rref ref_source ref 50
vrst rstn 0 pwl(0 0 0.5n 0 0.55n {vdd})
{static_code("icp", ICP_CODE, 4, vdd)}
vpreset preset 0 0
vpt0 pt0 0 0
vpt1 pt1 0 0

{pump}
* behavioural oscillator and dividers, fitted at this corner
cvaractor vtune 0 {VARACTOR_LOAD}
aoscillator vtune ick_d oscillator
arst [rstn] [rstn_d] adc_mid
alogic [ick_d r4_d r3_d r2_d r1_d r0_d div_d rstn_d] [div_d r4_d r3_d r2_d r1_d r0_d] pair_sim
adiv [div_d] [div_q] dac_edge
rdiv div_q div 300
cw_div div 0 20f

.ic v(vtune)={vdd / 2:.4f} v(xlpf.mid)={vdd / 2:.4f} v(cp_out)={vdd / 2:.4f}
.control
set filetype=binary
save v(ref) v(div) v(vtune) v(cp_out) v(xlpf.mid)
tran 10p {stop:.6e} 0 100p
write {name}.raw
.endc
"""
    log = ngspice(corner, name, deck)
    data = rawfile.read(corner.folder / f"{name}.raw")
    reference = edges(data["time"], data["v(ref)"], vdd / 2)
    divider = edges(data["time"], data["v(div)"], vdd / 2)
    verdict = lockmeasure.judge(reference, divider, iclock_stamps(log), TREF, RATIO, OFFSET, iclock_step=STAMP)
    errors = cycle_errors(reference, divider)

    # The filter's state a quarter period before the last reference edge, where the pump is quiet
    quiet = reference[-1] - TREF / 4
    nodes = {name: float(np.interp(quiet, data["time"], data[f"v({name})"])) for name in ("vtune", "cp_out", "xlpf.mid")}
    if not behavioural:
        np.savez(corner.folder / "lock.npz", time=data["time"][::20], vtune=data["v(vtune)"][::20],
                 cycle_time=reference[:-1], error=errors, error_mean=running_mean(errors), offset=OFFSET,
                 title=f"Settling run at {corner.name}: transistor bias, PFD, pump and filter; behavioural "
                       f"oscillator and dividers fitted at {corner.name} (band {fit.band})")
    mean = verdict.error_means[1] if np.isfinite(verdict.error_means[1]) else np.nan
    return Settled(verdict, nodes, mean, errors[0] - OFFSET)


def iclock_stamps(log):
    """Times of every STAMP-th I-clock edge, as the behavioural divider printed them."""
    stamps = re.findall(r"(?m)^iclk_stamp (\d+) ([0-9.]+)\s*$", log)
    if len(stamps) < 2:
        raise SimulationError(f"the behavioural divider printed {len(stamps)} I-clock stamps")
    counts = np.array([int(count) for count, _ in stamps])
    if np.any(np.diff(counts) != STAMP):
        raise SimulationError("the I-clock stamps are not evenly counted")
    return np.array([float(when) for _, when in stamps]) * 1e-12


def cycle_errors(reference, divider):
    """PFD error of every reference cycle, NaN where no divider edge is near."""
    result = []
    for edge in reference[:-1]:
        near = divider[np.abs(divider - edge) < TREF / 2]
        result.append(edge - near[np.argmin(np.abs(near - edge))] if len(near) else np.nan)
    return np.array(result)


def running_mean(values, width=lockmeasure.WINDOW):
    result = np.full(len(values), np.nan)
    for index in range(width - 1, len(values)):
        result[index] = np.mean(values[index - width + 1:index + 1])
    return result


# Transistor runs

PLL = """xpll vdd 0 en ref div n0 n1 n2 n3 n4 b0 b1 b2 icp0 icp1 icp2 icp3 preset pt0 pt1
+ ti0 ti1 ti2 ti3 ti4 tq0 tq1 tq2 tq3 tq4 clk_i clk_q vtune bq_pll"""


def pll_deck(corner, band, logic, initial, stop, name, saved, open_loop_vtune=None, start=0.0):
    """bq_pll with its codes, the logic in d_cosim, and the given initial conditions. With open_loop_vtune the pump
    is parked and vtune is held by the bench."""
    vdd = corner.vdd
    if open_loop_vtune is None:
        loop = "vpreset preset 0 0"
    else:
        loop = f"vpreset preset 0 {vdd}\nvhold vtune 0 {open_loop_vtune:.5f}"
    conditions = "\n".join(".ic " + " ".join(f"v({node})={value:.5f}" for node, value in list(initial.items())[index:index + 8])
                           for index in range(0, len(initial), 8))
    # ngspice's own trtol of 7 here, where no behavioural oscillator integrates phase: the frequency is 2 MHz
    # below that with trtol 1, in both runs alike, at half the time
    return f"""
.option method=trap xtrtol=7
.include {ROOT / 'cells' / 'bq_pll.sp'}
{BRIDGES.format(half=vdd / 2, vdd=vdd)}
.model logic_sim d_cosim simulation="ivlng" sim_args=["./{logic}"] delay={COSIM_DELAY_PS}p
vdd vdd 0 {vdd}
ven en 0 {vdd}
vrst rstn 0 pwl(0 0 0.2n 0 0.25n {vdd})
{static_code("icp", ICP_CODE, 4, vdd)}
{static_code("b", band, 3, vdd)}
{static_code("ti", 16, 5, vdd)}
{static_code("tq", 16, 5, vdd)}
{loop}
vpt0 pt0 0 0
vpt1 pt1 0 0

{PLL}

* MASH RTL on the MMD output, and the bench's reference started from the divider's first edge
adivider [div] [div_d] adc_mid
arst [rstn] [rstn_d] adc_mid
alogic [div_d rstn_d] [r4_d r3_d r2_d r1_d r0_d ref_d] logic_sim
aword [r4_d r3_d r2_d r1_d r0_d] [n4_q n3_q n2_q n1_q n0_q] dac_edge
rn0 n0_q n0 1k
rn1 n1_q n1 1k
rn2 n2_q n2 1k
rn3 n3_q n3 1k
rn4 n4_q n4 1k
cmash div 0 5f
aref [ref_d] [ref_source] dac_reference
rref ref_source ref 50

{conditions}
.control
set filetype=binary
save {saved}
tran 5p {stop:.6e} {start:.6e} 5p
write {name}.raw
.endc
"""


def compile_logic(corner, acc1, acc2, lead_ps, step_after=0, step_ps=0):
    compile_verilog(corner, "bq_mash11_ref_cosim", "logic.vvp",
                    dict(FRAC=FRAC, NINT=NINT, DITHER=1, ACC1=acc1, ACC2=acc2, CLK_TO_OUT=CLOCK_TO_OUT_PS,
                         LEAD=lead_ps, PERIOD=round(TREF * 1e12), STEP_AFTER=step_after, STEP=step_ps),
                    ["behav/bq_mash11_cosim.sv", "behav/bq_reference.sv", "rtl/bq_mash11.sv"])


def warm_up(corner, band, vtune):
    """bq_pll with the loop open and vtune held, until its slow nodes settle. Returns the oscillator's frequency
    there and, as initial conditions, the quiet nodes (ripple under QUIET_RIPPLE over the last 5 ns) of the blocks
    whose state does not depend on the open loop (bias, VCO, div2 and buffers), with the mean of every VCO node.
    Nodes inside kit devices are left out, since an .ic across a device's own series resistance makes an operating
    point that can't be met, and so is the MMD, whose held nodes did the same even where they sat mid-supply."""
    vdd = corner.vdd
    compile_logic(corner, 0, 0, 10 ** 9)
    # No .ic on the divider's ring here: with the MMD attached, such an operating point failed at slow in the mmd
    # bench. The ring starts from the tank's kick.
    initial = {"xpll.vco_p": vdd / 2 + 0.1, "xpll.vco_n": vdd / 2 - 0.1}
    ngspice(corner, "warm", pll_deck(corner, band, "logic.vvp", initial, WARM_UP, "warm", "allv", open_loop_vtune=vtune,
                                     start=WARM_UP - 10e-9), every_point=False)
    data = rawfile.read(corner.folder / "warm.raw")
    frequency = frequency_of({"time": data["time"], "v(vco_p)": data["v(xpll.vco_p)"], "v(vco_n)": data["v(xpll.vco_n)"]},
                             WARM_UP - 10e-9)
    rising = edges(data["time"], data["v(div)"], vdd / 2)
    falling = edges(data["time"], data["v(div)"], vdd / 2, rising=False)
    highs = [fall - rise for rise in rising for fall in falling[falling > rise][:1]]
    if not highs:
        raise SimulationError("warm: the MMD gave no whole output pulse in the last 10 ns")
    divider_high = max(1, round(float(np.median(highs)) * frequency / 2))
    last = data["time"] > WARM_UP - 5e-9
    quiet = {}
    for name, values in data.items():
        match = re.fullmatch(r"v\((xpll\.(?:x(bias|vco|div2|obi|obq)\.\w+|ib_\w+))\)", name)
        if not match:
            continue
        # The VCO's plates, tail and varactor gates swing, and their means are what settles slowly
        if match[2] == "vco" or np.ptp(values[last]) < QUIET_RIPPLE:
            quiet[match[1]] = float(np.mean(values[last]))
    print(f"warm_frequency_ghz = {frequency / 1e9:.5f}")
    print(f"warm_quiet_nodes = {len(quiet)}")
    print(f"mmd_high_periods = {divider_high}")
    return frequency, quiet, divider_high


def transistor_loop(corner, band, filter_nodes, quiet, lock_error, acc1, acc2, name, lead_cycles, cycles):
    """The whole transistor loop from the quiet nodes and the given filter state. The reference starts lock_error
    after the divider's first edge, and after lead_cycles it steps by PHASE_ERROR."""
    vdd = corner.vdd
    lead_ps = round(lock_error * 1e12) - COSIM_DELAY_PS - 50
    compile_logic(corner, acc1, acc2, lead_ps, lead_cycles, round(PHASE_ERROR * 1e12))
    initial = dict(quiet)
    initial.update({"vtune": filter_nodes["vtune"], "xpll.cp_out": filter_nodes["cp_out"],
                    "xpll.xlpf.mid": filter_nodes["xlpf.mid"], "xpll.vco_p": vdd / 2 + 0.1, "xpll.vco_n": vdd / 2 - 0.1})
    stop = 12e-9 + lock_error + PHASE_ERROR + (lead_cycles + cycles) * TREF
    saved = "v(ref) v(div) v(xpll.ip) v(xpll.in) v(vtune) v(n0) v(n1) v(n2) v(n3) v(n4) i(vdd)"
    log = ngspice(corner, name, pll_deck(corner, band, "logic.vvp", initial, stop, name, saved))
    step = re.search(r"(?m)^reference_step (\d+) ", log)
    if not step:
        raise SimulationError(f"{name}: the reference never started or never stepped")
    return rawfile.read(corner.folder / f"{name}.raw"), int(step[1]) * 1e-12


def judge_cycles(data, vdd, lock_error, step_time, cycles):
    """Counts of every MMD period against the word registered at its start, the MASH-corrected phase error of
    each reference cycle from the phase step on, and the supply power over those cycles."""
    time_axis = data["time"]
    reference = edges(time_axis, data["v(ref)"], vdd / 2)
    divider = edges(time_axis, data["v(div)"], vdd / 2)
    iclock = edges(time_axis, data["v(xpll.ip)"] - data["v(xpll.in)"])
    judged = reference[reference > step_time][:cycles + 1]
    if len(judged) < cycles + 1 or len(divider) < cycles + 1:
        raise SimulationError(f"{len(judged)} reference edges after the step and {len(divider)} divider edges")

    # The word on n4..n0 just before edge k sets the period from k to k+1
    words = np.zeros(len(divider), dtype=int)
    for bit in range(5):
        level = np.interp(divider - 20e-12, time_axis, data[f"v(n{bit})"])
        words += (level > vdd / 2).astype(int) << bit
    counts = np.array([np.sum((iclock > start) & (iclock <= end)) for start, end in zip(divider[:-1], divider[1:])])
    count_errors = int(np.sum(counts != words[:-1]))

    # The modulator's own phase is taken out of each cycle's error before the trend is judged
    running = iclock[iclock > reference[0]]
    period_i = (running[-1] - running[0]) / (len(running) - 1)
    corrected = []
    for edge, error in zip(judged[:-1], cycle_errors(judged, divider)):
        if np.isfinite(error):
            index = int(np.argmin(np.abs(divider - (edge - error))))
            corrected.append(error + np.sum(words[:index] - RATIO) * period_i)
    corrected = np.array(corrected) - lock_error
    if len(corrected) < 3:
        raise SimulationError("fewer than three reference cycles could be paired with divider edges")
    slope = np.polyfit(np.arange(len(corrected)), corrected, 1)[0]
    sign_ok = int(np.sign(slope) == -np.sign(PHASE_ERROR) and abs(corrected[-1]) < abs(corrected[0]))

    window = (time_axis >= judged[0]) & (time_axis <= judged[-1])
    supply = -np.trapezoid(data["i(vdd)"][window], time_axis[window]) / (time_axis[window][-1] - time_axis[window][0])
    return dict(count_errors=count_errors, counts=counts, words=words[:-1], corrected=corrected, sign_ok=sign_ok,
                power_mw=supply * vdd * 1e3, reference=reference, divider=divider, iclock=iclock)


# Reports

def report_fit(fit):
    print(f"band = {fit.band}")
    for code, frequency in enumerate(fit.band_frequencies):
        print(f"band{code}_ghz = {frequency / 1e9:.5f}")
    for value, frequency in zip(fit.vtune, fit.frequency):
        print(f"fit_{int(round(value * 1000)):04d}mv_ghz = {frequency / 1e9:.5f}")


def report_lock(verdict, prefix=""):
    print(f"{prefix}lock_verdict: {verdict.reason or 'locked'}")
    print(f"{prefix}locked = {int(verdict.locked)}")
    print(f"{prefix}error_mean_ps = {verdict.error_means[1] * 1e12:.2f}")
    print(f"{prefix}drift_ps = {verdict.drift * 1e12:.2f}")
    print(f"{prefix}offset_error_ps = {verdict.offset_error * 1e12:.2f}")
    print(f"{prefix}period_ppm = {verdict.period_ppm:.2f}")


def report_cycles(cycles):
    print("periods: " + " ".join(map(str, cycles["counts"])))
    print("words: " + " ".join(map(str, cycles["words"])))
    print("corrected_error_ps: " + " ".join(f"{value * 1e12:.1f}" for value in cycles["corrected"]))
    print(f"periods_checked = {len(cycles['counts'])}")
    print(f"count_errors = {cycles['count_errors']}")
    print(f"power_mw = {cycles['power_mw']:.3f}")


def channel_vtune(fit):
    """vtune where the fitted curve meets the channel frequency."""
    roots = CubicSpline(fit.vtune, fit.frequency - TARGET).roots(extrapolate=False)
    if len(roots) == 0:
        raise SimulationError(f"band {fit.band} does not reach {TARGET / 1e9:.4f} GHz inside the vtune window")
    return float(roots[0])


def two_runs(corner):
    print(f"# oscillator fit at {corner.name}: transistor VCO, coil, div2 and bias")
    fit = fit_oscillator(corner)
    report_fit(fit)
    target_vtune = channel_vtune(fit)
    print(f"vtune_fit = {target_vtune:.4f}")

    # The transistor loop held open at the fit's vtune for the channel: the frequency there, the settled nodes, and
    # the MMD's output pulse, which the behavioural divider copies
    print(f"# warm-up at {corner.name}: whole bq_pll on transistors, loop open, vtune held")
    frequency, quiet, divider_high = warm_up(corner, fit.band, target_vtune)
    shift = (TARGET - frequency) / fit.spline()(target_vtune, 1)
    print(f"vtune_shift_mv = {shift * 1e3:.2f}")

    # The first rung: the loop on behavioural blocks, with only the passive filter drawn
    print(f"# behavioural run at {corner.name}: behavioural PFD, pump, oscillator and dividers, the drawn filter")
    report_lock(settle(corner, fit, divider_high, behavioural=True).verdict, prefix="behavioural_")

    print(f"# settling run at {corner.name}: transistor bias, PFD, pump and filter, behavioural oscillator and dividers")
    settled = settle(corner, fit, divider_high)
    report_lock(settled.verdict)
    print(f"start_error_ps = {settled.start_error * 1e12:.1f}")
    print(f"vtune_lock = {settled.nodes['vtune']:.4f}")
    lock_error = settled.error_mean if np.isfinite(settled.error_mean) else OFFSET

    # The settled filter state, moved so that the transistor VCO starts on the channel
    move = target_vtune + shift - settled.nodes["vtune"]
    nodes = {name: value + move for name, value in settled.nodes.items()}
    print(f"# transistor run at {corner.name}: whole bq_pll on transistors with the MASH RTL, {LEAD_CYCLES} cycles, a "
          f"{PHASE_ERROR * 1e12:.0f} ps reference step and {TRANSISTOR_CYCLES} judged cycles")
    data, step_time = transistor_loop(corner, fit.band, nodes, quiet, lock_error, ACC1_PRESET, ACC2_PRESET, "cycles",
                                      LEAD_CYCLES, TRANSISTOR_CYCLES)
    cycles = judge_cycles(data, corner.vdd, lock_error, step_time, TRANSISTOR_CYCLES)
    report_cycles(cycles)
    print(f"sign_ok = {cycles['sign_ok']}")


def full_run(corner):
    """The whole transistor loop on the channel: the band nearest it, vtune where the transistor VCO meets it (the
    fit's crossing moved by the open-loop warm-up's frequency error), the MASH reset and the reference PHASE_ERROR
    late against the bleed's offset, for FULL_CYCLES reference cycles."""
    print(f"# oscillator fit at {corner.name}: transistor VCO, coil, div2 and bias")
    fit = fit_oscillator(corner)
    report_fit(fit)
    target_vtune = channel_vtune(fit)
    print(f"vtune_fit = {target_vtune:.4f}")
    print(f"# warm-up at {corner.name}: whole bq_pll on transistors, loop open, vtune held")
    frequency, quiet, _ = warm_up(corner, fit.band, target_vtune)
    start = target_vtune + (TARGET - frequency) / fit.spline()(target_vtune, 1)
    print(f"vtune_start = {start:.4f}")
    print(f"# whole transistor run at {corner.name}: bq_pll on transistors with the MASH RTL, the reference "
          f"{PHASE_ERROR * 1e12:.0f} ps late from the first cycle, {FULL_CYCLES} cycles")
    nodes = {"vtune": start, "cp_out": start, "xlpf.mid": start}
    data, step_time = transistor_loop(corner, fit.band, nodes, quiet, OFFSET, 0, 0, "full", 0, FULL_CYCLES)
    cycles = judge_cycles(data, corner.vdd, OFFSET, step_time, FULL_CYCLES)
    verdict = lockmeasure.judge(cycles["reference"], cycles["divider"], cycles["iclock"], TREF, RATIO, OFFSET)
    report_lock(verdict)
    report_cycles(cycles)
    errors = cycle_errors(cycles["reference"], cycles["divider"])
    np.savez(corner.folder / "lock.npz", time=data["time"][::200], vtune=data["v(vtune)"][::200],
             cycle_time=cycles["reference"][:-1], error=errors, error_mean=running_mean(errors), offset=OFFSET,
             title=f"Whole transistor loop at {corner.name} (band {fit.band})")


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--full", action="store_true", help="whole transistor loop from the preset vtune")
    arguments = parser.parse_args()
    corner = Corner.from_environment()
    try:
        (full_run if arguments.full else two_runs)(corner)
    except (SimulationError, lockmeasure.RecordError, rawfile.RawFileError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
