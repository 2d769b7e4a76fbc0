#!/usr/bin/env python3
"""The closed loop at one corner: oscillator fit, settling run, ten reference cycles on transistors, and the model."""

import argparse
import json
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lockmeasure  # noqa: E402
from spicerun import ROOT, WORKERS, Corner, SimulationError, groups, ngspice  # noqa: E402
from loop_judge import (TREF, compare, cycle_errors, mash_corrected, paired_dividers, running_mean,  # noqa: E402
                        trend, worst)
import mash  # noqa: E402
import rawfile  # noqa: E402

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
# Reference cycles of the ten transistor cycles before their step. The oscillator continues its warm-up, so the lead
# serves only the PFD, which leaves its operating point on the first edges, and the MASH preset, which puts two
# periods of 16 into the compared cycles after this lead. The VCO's frequency before the step is measured over the
# whole lead.
TRANSISTOR_LEAD_CYCLES = 2
# Reference cycles after the step whose VCO frequency is printed beside the lead's
SHOWN_CYCLES = 5
VARACTOR_LOAD = "1p"
CURVE_POINTS = 5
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
# Preset for the transistor run at 14.4 (scripts/mash.py): periods 14 14 15 13 16 13 15 15 13 16 13 15 15 13 16
# from reset, so the ten cycles after the lead-in enter 16 twice
ACC1_PRESET, ACC2_PRESET = 0, 39424
# The oscillator's slow nodes settle over some 200 ns of start-up: the bank plates in 40 ns, the varactor gate
# bias ghi with a time constant near 75 ns, which moved the frequency by 9 MHz at tt, 0.2 MHz of it after 200 ns.
# The transistor loop therefore continues a warm-up of the oscillator alone at the channel's vtune.
WARM_UP = 200e-9
# The tank's start in the oscillator deck: each side this far from mid-supply. The operating point drives a DC
# current through the coil between them, and at 0.1 V the oscillator deck stopped at fast (timestep too small 13 ps
# in), while at 0.01 V the swing was whole within 2 ns.
KICK = 0.01
# The model is held against runs whose correction is at least this many times the corrected error's own scatter
RESOLUTION = 10.0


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
    often in the lead-in and judged cycles."""
    if FRAC == mash.FRAC_14_4:
        return ACC1_PRESET, ACC2_PRESET
    for crossings in (2, 1, 0):
        found = mash.find_presets(FRAC, NINT, TRANSISTOR_LEAD_CYCLES + TRANSISTOR_CYCLES, crossings)
        if found:
            return found[0][:2]
    raise SimulationError(f"no MASH preset for FRAC {FRAC}")


# Simulator time of the bench's runs, for its core minutes and ms a point
TALLY = {"seconds": 0.0, "timed_seconds": 0.0, "rows": 0}
TALLY_LOCK = threading.Lock()


def run_deck(corner, name, deck, every_point=True):
    """ngspice on one deck, counted in TALLY."""
    started = time.monotonic()
    log = ngspice(corner, name, deck, every_point=every_point)
    seconds = time.monotonic() - started
    rows = sum(map(int, re.findall(r"No\. of Data Rows\s*:\s*(\d+)", log)))
    with TALLY_LOCK:
        TALLY["seconds"] += seconds
        if every_point and rows:
            TALLY["timed_seconds"] += seconds
            TALLY["rows"] += rows
    return log


def run_decks(corner, decks, workers):
    """{name: deck} side by side on the worker processes; the first failure stops the bench."""
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = {name: pool.submit(run_deck, corner, name, deck) for name, deck in decks.items()}
        return {name: future.result() for name, future in futures.items()}


@contextmanager
def step(name):
    started = time.monotonic()
    yield
    print(f"step_{name}_minutes = {(time.monotonic() - started) / 60:.2f}", flush=True)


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
xbias vdd 0 en ib_cp ib_vco ib_div2 ib_mmd ib_obi ib_obq ib_obi2 ib_obq2 bq_bias
xvco vdd 0 vco_p vco_n vtune b0 b1 b2 ib_vco bq_vco
xcoil vco_p vco_n 0 bq_coil
xdiv2 vdd 0 vco_p vco_n ip in qp qn ib_div2 bq_div2
vb0 b0 0 {{{vdd} * (code - 2 * floor(code / 2))}}
vb1 b1 0 {{{vdd} * (floor(code / 2) - 2 * floor(code / 4))}}
vb2 b2 0 {{{vdd} * floor(code / 4)}}
.ic v(vco_p)={vdd / 2 + KICK:.3f} v(vco_n)={vdd / 2 - KICK:.3f} v(ip)={vdd - 0.05:.3f} v(in)={vdd - 0.35:.3f}
"""


def scan_decks(vdd, prefix, parameter, values, length, band, vtune, workers):
    """One deck for each worker process, each stepping the parameter through its share of the values."""
    decks = {}
    for number, indices in enumerate(groups(len(values), workers)):
        control = "\n.control\nset filetype=binary\n"
        for index in indices:
            control += (f"alterparam {parameter} = {values[index]}\nreset\ntran 5p {length} 0 5p\n"
                        f"write {prefix}{index}.raw v(vco_p) v(vco_n)\n")
        decks[f"fit_{prefix}{number}"] = oscillator_deck(vdd, band, vtune) + control + ".endc"
    return decks


# The bank plates settle some 40 ns after start-up, later vtune steps within a few ns
CURVE_SETTLE = 40e-9
CURVE_HOLD = 8e-9
CURVE_MEASURE = 5e-9


def curve_deck(vdd, band, vtune):
    """One run through the vtune points of a band, each held CURVE_HOLD after the first's CURVE_SETTLE."""
    starts = [0.0] + [CURVE_SETTLE + k * CURVE_HOLD for k in range(len(vtune) - 1)]
    points = [f"0 {vtune[0]:.4f}"]
    for k in range(1, len(vtune)):
        points.append(f"{starts[k]:.4e} {vtune[k - 1]:.4f} {starts[k] + 100e-12:.4e} {vtune[k]:.4f}")
    stop = CURVE_SETTLE + (len(vtune) - 1) * CURVE_HOLD
    deck = oscillator_deck(vdd, band, vtune[0]).replace("vtune vtune 0 {vt}", f"vtune vtune 0 pwl({' '.join(points)})")
    return deck + (f"\n.control\nset filetype=binary\ntran 5p {stop:.4e} 0 5p\n"
                   f"write curve{band}.raw v(vco_p) v(vco_n)\n.endc")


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
    band = int(np.argmin([abs(frequency - TARGET) for frequency in bands]))

    # The scan stops before the bank plates settle, which takes some 40 ns. The curve runs that long, and its
    # mid-window point moves the whole scan, which may move the choice by a code.
    vtune = np.round(np.linspace(0.3, vdd - 0.3, CURVE_POINTS), 4)
    tried = {}
    while band not in tried:
        tried[band] = curve_of(corner, band, vtune)
        settled_scan = np.array(bands) + tried[band][len(vtune) // 2] - bands[band]
        band = int(np.argmin(np.abs(settled_scan - TARGET)))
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


# Settling run

@dataclass
class Settled:
    verdict: lockmeasure.Verdict
    nodes: dict
    error_mean: float
    errors: np.ndarray
    corrected: np.ndarray = None
    start_frequency: float = np.nan


# The behavioural PFD and pump of the first rung: the pump's current at ICP_CODE and the PFD's reset pulse at tt,
# from the cp and pfd benches (schematic)
PUMP_CURRENT = 100e-6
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
xbias vdd 0 en ib_cp ib_vco ib_div2 ib_mmd ib_obi ib_obq ib_obi2 ib_obq2 bq_bias
xpfd vdd 0 ref div up upb dn dnb bq_pfd
xcp vdd 0 dn dnb up upb ib_cp icp0 icp1 icp2 icp3 preset pt0 pt1 cp_out bq_cp
xlpf cp_out vtune 0 bq_lpf
cw_cp cp_out 0 10f
cw_vtune vtune 0 20f
"""


def settle(corner, fit, start, lock_error, step_ps=0, behavioural=False):
    """The settling run from the filter state start, with the reference lock_error after the divider's first edge
    and stepped late by step_ps after LEAD_CYCLES. With behavioural the PFD and pump are behavioural too, and only
    the passive filter is the drawn cell."""
    vdd = corner.vdd
    name = "settle_behavioural" if behavioural else "settle"
    control_volts, iclock_hz = fit.oscillator()
    compile_verilog(corner, "bq_mash11_div_cosim", f"{name}.vvp",
                    dict(FRAC=FRAC, NINT=NINT, DITHER=1, DELAY=0, CLK_TO_OUT=CLOCK_TO_OUT_PS, STAMP=STAMP,
                         HIGH=MMD_HIGH, WORDS=1),
                    ["behav/bq_mash11_cosim.sv", "behav/bq_div_behav.sv", "rtl/bq_mash11.sv"])
    # d_osc rises half a period in, so the divider's first edge is the NINT-th edge after that, plus d_cosim and
    # the bridge into the PFD's input
    first_divider = ((NINT - 0.5) / np.interp(start["vtune"], control_volts, iclock_hz)
                     + (COSIM_DELAY_PS + DIVIDER_BRIDGE_PS) * 1e-12)
    first_reference = first_divider + lock_error
    step_time = first_reference + (LEAD_CYCLES - 0.5) * TREF
    stop = first_reference + step_ps * 1e-12 + (SETTLE_CYCLES + 0.5) * TREF
    pump = (BEHAVIOURAL_PUMP.format(reset_delay=f"{RESET_DELAY * 1e12:.0f}p", current=PUMP_CURRENT, vdd=vdd,
                                    bleed=BLEED * PUMP_CURRENT) if behavioural else TRANSISTOR_PUMP)
    # XSPICE devices cut trtol to 1. We keep that: 7 moved the PFD error by 17 ps in 60 cycles.
    deck = f"""
.option method=trap xtrtol=1
{BRIDGES.format(half=vdd / 2, vdd=vdd)}
.model logic_sim d_cosim simulation="ivlng" sim_args=["./{name}.vvp"] delay={COSIM_DELAY_PS}p
.model oscillator d_osc(cntl_array=[{' '.join(f'{value:.4f}' for value in control_volts)}]
+ freq_array=[{' '.join(f'{value:.6e}' for value in iclock_hz)}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)
vdd vdd 0 {vdd}
ven en 0 {vdd}
{reference_sources(vdd, first_reference, step_ps)}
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
alogic [ick_d r4_d r3_d r2_d r1_d r0_d div_d rstn_d] [div_d r4_d r3_d r2_d r1_d r0_d] logic_sim
adiv [div_d] [div_q] dac_edge
rdiv div_q div 300
cw_div div 0 20f

.ic v(vtune)={start["vtune"]:.5f} v(xlpf.mid)={start["xlpf.mid"]:.5f} v(cp_out)={start["cp_out"]:.5f}
.control
set filetype=binary
save v(ref) v(div) v(vtune) v(cp_out) v(xlpf.mid)
tran 10p {stop:.6e} 0 100p
write {name}.raw
.endc
"""
    log = run_deck(corner, name, deck)
    data = rawfile.read(corner.folder / f"{name}.raw")
    reference = edges(data["time"], data["v(ref)"], vdd / 2)
    divider = edges(data["time"], data["v(div)"], vdd / 2)
    verdict = lockmeasure.judge(reference, divider, iclock_stamps(log), TREF, RATIO, OFFSET, iclock_step=STAMP)
    errors = cycle_errors(reference, divider)

    # The filter's state a quarter period before the last reference edge, where the pump is quiet
    quiet = reference[-1] - TREF / 4
    nodes = {node: float(np.interp(quiet, data["time"], data[f"v({node})"])) for node in ("vtune", "cp_out", "xlpf.mid")}
    mean = verdict.error_means[1] if np.isfinite(verdict.error_means[1]) else np.nan
    if behavioural:
        return Settled(verdict, nodes, mean, errors)

    first = int(np.searchsorted(reference, step_time))
    if first + SETTLE_COMPARED > len(reference):
        raise SimulationError(f"{name}: {len(reference) - first} reference edges after the step")
    words = divider_words(log, divider)
    corrected = mash_corrected(reference[:first + SETTLE_COMPARED], divider, words, RATIO)[first:]

    # The behavioural divider has no delay of its own to drift, so its edges and words give the I clock before the step
    index = paired_dividers(reference[[START_CYCLE, first]], divider)
    start_frequency = 2 * np.sum(words[index[0]:index[1]]) / (divider[index[1]] - divider[index[0]])
    np.savez(corner.folder / "lock.npz", time=data["time"][::20], vtune=data["v(vtune)"][::20],
             cycle_time=reference[:-1], error=errors, error_mean=running_mean(errors), offset=OFFSET,
             title=f"Settling run at {corner.name}: transistor bias, PFD, pump and filter; behavioural oscillator "
                   f"and dividers fitted at {corner.name} (band {fit.band}); reference {step_ps} ps late after "
                   f"{LEAD_CYCLES} cycles")
    return Settled(verdict, nodes, mean, errors, corrected, start_frequency)


def reference_sources(vdd, first, step_ps):
    """The settling run's reference: a pulse source with its first edge at first and, with a step, a second in
    series that takes over after LEAD_CYCLES edges, step_ps later. The logic's own reference would come out of the
    same d_cosim instance as the divider and its word, which lost an edge now and then where two of its outputs
    changed within one time step."""
    def pulse(start, count=None):
        fields = [0, vdd, f"{start - 50e-12:.6e}", "100p", "100p", f"{TREF / 2 - 100e-12:.6e}", f"{TREF:.6e}"]
        return "pulse(" + " ".join(map(str, fields + ([count] if count else []))) + ")"

    if not step_ps:
        return f"vref ref_source 0 {pulse(first)}"
    return (f"vref_lead ref_lead 0 {pulse(first, LEAD_CYCLES)}\n"
            f"vref_step ref_source ref_lead {pulse(first + LEAD_CYCLES * TREF + step_ps * 1e-12)}")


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


# Transistor runs

PLL = """xpll vdd 0 en ref div n0 n1 n2 n3 n4 b0 b1 b2 icp0 icp1 icp2 icp3 preset pt0 pt1
+ ti0 ti1 ti2 ti3 ti4 tq0 tq1 tq2 tq3 tq4 clk_i clk_q vtune
+ pair2 ti2_0 ti2_1 ti2_2 ti2_3 ti2_4 tq2_0 tq2_1 tq2_2 tq2_3 tq2_4 clk_i2 clk_q2 bq_pll"""


def pll_deck(corner, band, logic, initial, stop, name, saved, extra=""):
    """bq_pll with its codes, the logic in d_cosim, the given initial conditions, and extra lines."""
    vdd = corner.vdd
    conditions = "\n".join(".ic " + " ".join(f"v({node})={value:.6g}" for node, value in list(initial.items())[index:index + 8])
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
{static_code("ti2_", 16, 5, vdd)}
{static_code("tq2_", 16, 5, vdd)}
vpair2 pair2 0 {vdd}
vpreset preset 0 0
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
{extra}
.control
set filetype=binary
save {saved}
tran 5p {stop:.6e} 0 5p
write {name}.raw
.endc
"""


def compile_logic(corner, name, acc1, acc2, lead_ps, step_after=0, step_ps=0):
    compile_verilog(corner, "bq_mash11_ref_cosim", name,
                    dict(FRAC=FRAC, NINT=NINT, DITHER=1, ACC1=acc1, ACC2=acc2, CLK_TO_OUT=CLOCK_TO_OUT_PS,
                         LEAD=lead_ps, PERIOD=round(TREF * 1e12), STEP_AFTER=step_after, STEP=step_ps),
                    ["behav/bq_mash11_cosim.sv", "behav/bq_reference.sv", "rtl/bq_mash11.sv"])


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


def transistor_loop(corner, band, filter_nodes, warm, lock_error, acc1, acc2, name, lead_cycles, cycles, step_ps):
    """The whole transistor loop continuing the oscillator's warm-up, from the given filter state. The reference
    starts lock_error after the divider's first edge, and after lead_cycles it steps late by step_ps."""
    lead_ps = round(lock_error * 1e12) - TRANSISTOR_REFERENCE_PATH_PS
    compile_logic(corner, f"{name}.vvp", acc1, acc2, lead_ps, lead_cycles, step_ps)
    # The operating point holds the filter state and the oscillator's last instant, and gives every other node,
    # kit-internal ones included. Under uic the nodes inside the compact models, which take no .ic, would start at
    # 0 V and throw the tank off its swing and frequency.
    initial = {"vtune": filter_nodes["vtune"], "xpll.cp_out": filter_nodes["cp_out"],
               "xpll.xlpf.mid": filter_nodes["xlpf.mid"]}
    initial.update(warm.state)
    # The MMD's first edge came near 12 ns at tt and fast once the drawn cells and the second pair loaded the
    # divider, so the run ends a little later than it used to
    stop = 20e-9 + lock_error + step_ps * 1e-12 + (lead_cycles + cycles) * TREF
    saved = "v(ref) v(div) v(xpll.ip) v(xpll.in) v(vtune) v(xpll.cp_out) v(n0) v(n1) v(n2) v(n3) v(n4) i(vdd)"
    deck = pll_deck(corner, band, f"{name}.vvp", initial, stop, name, saved, coil_source(warm.state, warm.coil))
    log = run_deck(corner, name, deck)
    return rawfile.read(corner.folder / f"{name}.raw"), reference_step(log, name)


def mmd_periods(divider, iclock):
    """I-clock periods in each MMD period, from its span over the mean I-clock period inside it, and whether the span
    lies within a quarter period of that whole number. At slow the MMD's edge comes some 5 ps after an I-clock edge
    and moves by a few ps from cycle to cycle, so counting the I-clock edges between two MMD edges read a 13 as 12
    and the following 16 as 17 (doc/notes/mmd-bench-edge-count-at-slow.md)."""
    counts, whole = [], []
    for start, end in zip(divider[:-1], divider[1:]):
        inside = iclock[(iclock > start) & (iclock <= end)]
        if len(inside) < 2:
            raise SimulationError(f"{len(inside)} I-clock edges in the MMD period at {start * 1e9:.2f} ns")
        span = (end - start) * (len(inside) - 1) / (inside[-1] - inside[0])
        counts.append(int(round(span)))
        whole.append(abs(span - round(span)) < 0.25)
    return np.array(counts), np.array(whole)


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
    # d_cosim can drop an output edge (doc/notes/loop-cosim-lost-reference-edge.md), so every period is checked
    first = int(np.searchsorted(reference, step_time))
    periods = np.diff(reference[:first + cycles + 1]) if first else np.diff(judged)
    # The period across the step is longer by the step, which stays under half a period
    stepped = np.zeros(len(periods), dtype=bool)
    stepped[first - 1] = first > 0
    if (np.any(np.abs(periods[~stepped] - TREF) > 0.01 * TREF)
            or np.any((periods[stepped] < TREF) | (periods[stepped] > 1.5 * TREF))):
        raise SimulationError("the reference edges are not one period apart")

    # The word on n4..n0 just before edge k sets the period from k to k+1
    words = np.zeros(len(divider), dtype=int)
    for bit in range(5):
        level = np.interp(divider - 20e-12, time_axis, data[f"v(n{bit})"])
        words += (level > vdd / 2).astype(int) << bit
    counts, whole = mmd_periods(divider, iclock)
    count_errors = int(np.sum((counts != words[:-1]) | ~whole))

    # The modulator's own phase is taken out of each cycle's error before the trend is judged
    corrected = mash_corrected(reference[:first + cycles], divider, words, RATIO)[first:] - lock_error
    slope = np.polyfit(np.arange(len(corrected)), corrected, 1)[0]
    sign_ok = int(np.sign(slope) == -np.sign(corrected[0]) and abs(corrected[-1]) < abs(corrected[0]))

    window = (time_axis >= judged[0]) & (time_axis <= judged[-1])
    supply = -np.trapezoid(data["i(vdd)"][window], time_axis[window]) / (time_axis[window][-1] - time_axis[window][0])
    pump = data.get("v(xpll.cp_out)")

    # The VCO over the lead and each cycle up to SHOWN_CYCLES after the step, from the I clock itself, since the
    # MMD's delay still drifts after its start-up
    start_frequency = vco_frequency(iclock, reference[0], reference[first]) if first else np.nan
    shown = reference[:first + SHOWN_CYCLES + 1]
    cycle_frequency = np.array([vco_frequency(iclock, start, end) for start, end in zip(shown[:-1], shown[1:])])
    cycle_vtune = np.array([mean_over(time_axis, data["v(vtune)"], start, end)
                            for start, end in zip(shown[:-1], shown[1:])])
    nearest = np.argmin(np.abs(divider[:len(shown) - 1, None] - iclock[None, :]), axis=1)
    mmd_lag = divider[:len(shown) - 1] - iclock[nearest]
    return dict(start_frequency=start_frequency, count_errors=count_errors, counts=counts, words=words[:-1], corrected=corrected, sign_ok=sign_ok,
                power_mw=supply * vdd * 1e3, reference=reference, divider=divider, iclock=iclock, lead_cycles=first,
                cycle_frequency=cycle_frequency, cycle_vtune=cycle_vtune, mmd_lag=mmd_lag,
                pump_range=(float(np.min(pump[window])), float(np.max(pump[window]))) if pump is not None else None)


def vco_frequency(iclock, start, end):
    """The VCO's mean frequency, twice the I clock's, from its rising edges between two times."""
    inside = iclock[(iclock > start) & (iclock < end)]
    if len(inside) < 2:
        raise SimulationError(f"{len(inside)} I-clock edges between {start * 1e9:.2f} and {end * 1e9:.2f} ns")
    return 2 * (len(inside) - 1) / (inside[-1] - inside[0])


def mean_over(time_axis, values, start, end):
    inside = (time_axis >= start) & (time_axis <= end)
    return float(np.trapezoid(values[inside], time_axis[inside]) / (time_axis[inside][-1] - time_axis[inside][0]))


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


def report_time(started):
    """Wall minutes, the core minutes that the runs took one process each, and ms a point of the runs that wrote
    every time point."""
    print(f"bench_minutes = {(time.monotonic() - started) / 60:.2f}")
    print(f"bench_core_minutes = {TALLY['seconds'] / 60:.2f}")
    if TALLY["rows"]:
        print(f"bench_ms_per_point = {TALLY['timed_seconds'] * 1e3 / TALLY['rows']:.2f}")


def report_resolution(prefix, corrected):
    """Correction over the compared cycles and the corrected error's own scatter, from its trend."""
    smooth, residual = trend(corrected)
    correction = smooth[0] - smooth[-1]
    print(f"{prefix}_correction_ps = {correction * 1e12:.1f}")
    print(f"{prefix}_residual_ps = {residual * 1e12:.2f}")
    print(f"{prefix}_resolution = {abs(correction) / residual:.1f}")


def channel_vtune(fit):
    """vtune where the fitted curve meets the channel frequency."""
    roots = CubicSpline(fit.vtune, fit.frequency - TARGET).roots(extrapolate=False)
    if len(roots) == 0:
        raise SimulationError(f"band {fit.band} does not reach {TARGET / 1e9:.4f} GHz inside the vtune window")
    return float(roots[0])


# Model

class Unmeasured(Exception):
    """A figure that can't be given although every simulation ran, such as a comparison with a model that is not
    there. signoff drops every figure of a bench that exits non-zero, so the bench says why and exits 0, and the
    row reads as not measured."""


def fit_model(corner, fit):
    """The loop model's parameters at the corner. The VCO is the oscillator fit's own curve of the loop's band, and
    scripts/model_fit.py measures the rest in a folder of its own with one worker process, beside the bench's own
    runs, which keeps the bench at WORKERS processes."""
    script = ROOT / "scripts" / "model_fit.py"
    if not script.exists() or not (ROOT / "scripts" / "loop_model.py").exists():
        raise Unmeasured("the loop model is not there (scripts/model_fit.py, scripts/loop_model.py)")
    import model_params

    folder = corner.folder / "model_fit"
    folder.mkdir(exist_ok=True)
    band = fit.band
    curve = folder / "curve.json"
    curve.write_text(json.dumps({"band": band, "vtune": [float(value) for value in fit.vtune],
                                 "vco_hz": [float(value) for value in fit.frequency]}))
    started = time.monotonic()
    command = [sys.executable, str(script), "--json", str(folder / "params.json"), "--loop", str(band),
               "--curve", str(curve)]
    done = subprocess.run(command, cwd=ROOT,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder), BQ_WORKERS="1"), capture_output=True, text=True)
    (folder / "model_fit.log").write_text(done.stdout + done.stderr)
    seconds = time.monotonic() - started
    print(f"run_model_fit_seconds = {seconds:.1f}", flush=True)
    with TALLY_LOCK:
        TALLY["seconds"] += seconds
    if done.returncode:
        raise SimulationError(f"model fit failed: {(done.stderr.strip().splitlines() or ['no message'])[-1]}")
    params = model_params.read_json(folder / "params.json")
    if band not in params["vco"].get("measured_bands", [band]):
        raise SimulationError(f"the model fit did not measure band {band}")
    return params


def model_start(params, band, start, frequency):
    """The filter state start moved along the model's own curve, so that its VCO starts at the frequency that the
    transistor run's VCO had before the step."""
    import model_params

    vtune = model_params.vtune_for(params, band, frequency)
    if vtune is None:
        raise SimulationError(f"the model's band {band} does not reach {frequency / 1e9:.4f} GHz inside its window")
    return {node: value + vtune - start["vtune"] for node, value in start.items()}


def model_step(params, folder, band, start, acc1, acc2, lead, cycles, step=STEP, lead_cycles=LEAD_CYCLES, **options):
    """The loop model's MASH-corrected error over the cycles after a reference step of step, taken after
    lead_cycles, from the given start. options go to loop_model.phase_step (pump_scale)."""
    import loop_model

    folder.mkdir(exist_ok=True)
    result = loop_model.phase_step(params, folder, start, acc1, acc2, mash.LFSR_SEED, round(lead * 1e12),
                                   round(step * 1e12), lead_cycles, cycles, band=band, frac=FRAC, nint=NINT, **options)
    reference = np.asarray(result["reference_all"], dtype=float)[:lead_cycles + cycles]
    if len(reference) < lead_cycles + cycles:
        raise SimulationError(f"the model gave {len(reference)} reference edges, {lead_cycles + cycles} needed")
    return mash_corrected(reference, result["divider_all"], result["words_all"], RATIO)[lead_cycles:]


def model_runs(corner, params, band, runs):
    """The model from each run's start, with its MASH preset, over its compared cycles. runs holds, for each run,
    its filter state, the VCO frequency before its step, its MASH preset, lead, cycles, step and lead cycles."""
    result = {}
    for run, (start, frequency, acc1, acc2, lead, cycles, step, lead_cycles) in runs.items():
        moved = model_start(params, band, start, frequency)
        print(f"{PREFIXES[run]}_model_start_vtune_v = {moved['vtune']:.5f}")
        result[run] = model_step(params, corner.folder / f"model_{PREFIXES[run]}", band, moved, acc1, acc2, lead,
                                 cycles, step, lead_cycles)
    return result


# Runs

def warmed_cycles(corner, fit, target_vtune, settle_start, lock_error, acc1, acc2, step_ps):
    """The oscillator's warm-up at the fit's vtune for the channel, then the ten transistor cycles continuing it from
    the settled state of the behavioural run, moved by the fit's slope to where the warmed oscillator meets the
    channel."""
    warm = warm_up(corner, fit.band, target_vtune)
    shift = (TARGET - warm.frequency) / fit.spline()(target_vtune, 1)
    move = target_vtune + shift - settle_start["vtune"]
    start = {node: value + move for node, value in settle_start.items()}
    data, step_time = transistor_loop(corner, fit.band, start, warm, lock_error, acc1, acc2, "cycles",
                                      TRANSISTOR_LEAD_CYCLES, TRANSISTOR_CYCLES, step_ps)
    return dict(warm=warm, shift=shift, start=start, data=data, step_time=step_time)


def name_runs(run, figures):
    """Names the run that each figure comes from."""
    for figure in figures:
        print(f"{figure}_run: {run}")


def two_runs(corner):
    started = time.monotonic()
    print(f"ratio = {RATIO:.5f}")
    print(f"frac = {FRAC}")
    print(f"channel_ghz = {TARGET / 1e9:.5f}")
    with ThreadPoolExecutor(max_workers=WORKERS + 1) as pool:
        # The model's block fit needs the loop's band, so it starts after the oscillator fit and takes one worker
        # process beside the runs
        print(f"# oscillator fit at {corner.name}: transistor VCO, coil, div2 and bias")
        with step("fit"):
            fit = fit_oscillator(corner, WORKERS)
        report_fit(fit)
        params = pool.submit(fit_model, corner, fit)
        target_vtune = channel_vtune(fit)
        print(f"vtune_fit = {target_vtune:.4f}")

        # The first rung: the loop on behavioural blocks, with only the passive filter drawn, from mid-window
        print(f"# behavioural run at {corner.name}: behavioural PFD, pump, oscillator and dividers, the drawn filter")
        middle = {node: corner.vdd / 2 for node in ("vtune", "cp_out", "xlpf.mid")}
        with step("behavioural"):
            behavioural = settle(corner, fit, middle, OFFSET + PHASE_ERROR, behavioural=True)
        report_lock(behavioural.verdict, prefix="behavioural_")
        print(f"behavioural_start_error_ps = {(behavioural.errors[0] - OFFSET) * 1e12:.1f}")
        lock_error = behavioural.error_mean if np.isfinite(behavioural.error_mean) else OFFSET

        # Both runs start from the behavioural run's settled state. The settling run's oscillator is the fitted one,
        # so its state is taken as it is. For the transistor run it is moved by the fit's slope after the
        # oscillator's warm-up, so that the transistor VCO starts on the channel.
        settle_start = behavioural.nodes
        for node, value in settle_start.items():
            print(f"settle_start_{node.replace('.', '_')}_v = {value:.5f}")
        acc1, acc2 = mash_preset()
        step_ps, settle_step_ps = round(STEP * 1e12), round(SETTLE_STEP * 1e12)
        print(f"# settling run beside the oscillator's warm-up and the ten transistor cycles at {corner.name}, from the "
              f"behavioural run's settled state, the reference {settle_step_ps} ps late after {LEAD_CYCLES} cycles "
              f"and {step_ps} ps late after {TRANSISTOR_LEAD_CYCLES} cycles")
        with step("runs"):
            futures = {
                "settling run": pool.submit(settle, corner, fit, settle_start, lock_error, settle_step_ps),
                "ten transistor cycles": pool.submit(warmed_cycles, corner, fit, target_vtune, settle_start,
                                                     lock_error, acc1, acc2, step_ps),
            }
            outcome = {name: outcome_of(future) for name, future in futures.items()}
        params = outcome_of(params)

    failures, compared, runs, beside = [], {}, {}, {}
    print(f"# settling run at {corner.name}: transistor bias, PFD, pump and filter, behavioural oscillator and "
          f"dividers fitted at {corner.name}; loop.locked (lock_typical, lock_every_corner) comes from this run")
    settled = outcome["settling run"]
    if isinstance(settled, Exception):
        failures.append(f"settling run: {settled}")
    else:
        report_lock(settled.verdict)
        name_runs("settling run", ["locked", "error_mean_ps", "drift_ps", "offset_error_ps", "period_ppm"])
        print(f"settle_start_vco_ghz = {settled.start_frequency / 1e9:.5f}")
        print(f"vtune_lock = {settled.nodes['vtune']:.4f}")
        print("settle_corrected_error_ps: " + " ".join(f"{value * 1e12:.1f}" for value in settled.corrected))
        report_resolution("settle", settled.corrected)
        compared["settling run"] = settled.corrected
        runs["settling run"] = (settle_start, settled.start_frequency, 0, 0, lock_error, SETTLE_COMPARED,
                                SETTLE_STEP, LEAD_CYCLES)

    print(f"# ten transistor cycles at {corner.name}: whole bq_pll on transistors with the MASH RTL (preset {acc1}, "
          f"{acc2}), continuing a warm-up of the oscillator alone; count_errors, sign_ok and power_mw come from this "
          f"run")
    try:
        if isinstance(outcome["ten transistor cycles"], Exception):
            raise outcome["ten transistor cycles"]
        warmed = outcome["ten transistor cycles"]
        warm = warmed["warm"]
        print(f"warm_frequency_ghz = {warm.frequency / 1e9:.5f}")
        print(f"warm_state_nodes = {len(warm.state)}")
        print(f"warm_coil_ma = {warm.coil['current'] * 1e3:.3f}")
        print(f"warm_coil_ohm = {warm.coil['resistance']:.3f}")
        print(f"vtune_shift_mv = {warmed['shift'] * 1e3:.2f}")
        print(f"transistor_start_vtune_v = {warmed['start']['vtune']:.5f}")
        transistor_start = warmed["start"]
        cycles = judge_cycles(warmed["data"], corner.vdd, lock_error, warmed["step_time"], TRANSISTOR_CYCLES)
    except (SimulationError, lockmeasure.RecordError, rawfile.RawFileError) as error:
        failures.append(f"ten transistor cycles: {error}")
    else:
        report_cycles(cycles)
        print(f"sign_ok = {cycles['sign_ok']}")
        print(f"cycles_start_vco_ghz = {cycles['start_frequency'] / 1e9:.5f}")
        print(f"cycles_cp_out_min_v = {cycles['pump_range'][0]:.4f}")
        print(f"cycles_cp_out_max_v = {cycles['pump_range'][1]:.4f}")
        name_runs("ten transistor cycles", ["count_errors", "sign_ok", "power_mw"])
        report_resolution("cycles", cycles["corrected"])
        compared["ten transistor cycles"] = cycles["corrected"] + lock_error
        runs["ten transistor cycles"] = (transistor_start, cycles["start_frequency"], acc1, acc2, lock_error,
                                         TRANSISTOR_CYCLES, STEP, TRANSISTOR_LEAD_CYCLES)
        beside["ten transistor cycles"] = vco_drift(cycles, fit)

    # The model runs take a second or so each, after the runs that give their starting frequency
    print(f"# model at {corner.name} against the settling run and the ten transistor cycles, from the same filter "
          f"state moved to each run's VCO frequency before the step, the same MASH presets and seed; model_err_pct is "
          f"the larger of the two")
    for lines in beside.values():
        print("\n".join(lines))
    if not isinstance(params, Exception) and len(runs) == len(PREFIXES):
        with step("model"):
            try:
                outcome["model"] = model_runs(corner, params, fit.band, runs)
            except Exception as error:  # noqa: BLE001, reported as the model's
                outcome["model"] = error
    failures += model_report(outcome, params, compared)
    report_time(started)
    if failures:
        raise SimulationError("; ".join(failures))


def outcome_of(future):
    try:
        return future.result()
    except Exception as error:  # noqa: BLE001, reported with the run it came from
        return error


PREFIXES = {"settling run": "settle", "ten transistor cycles": "cycles"}


def vco_drift(cycles, fit):
    """Lines on the transistor VCO over the lead and the first compared cycles: its frequency, vtune, its distance
    from the fit's curve at that vtune, and the MMD's edge less the nearest I-clock edge. The loop's correction moves
    vtune and the frequency with it, so a drift of the oscillator's own shows as a change of the distance."""
    lead = cycles["lead_cycles"]
    distance = cycles["cycle_frequency"] - fit.spline()(cycles["cycle_vtune"])

    def row(values, scale, digits):
        text = [f"{value * scale:.{digits}f}" for value in values]
        return " ".join(text[:lead]) + " | " + " ".join(text[lead:])

    return [f"cycles_vco_ghz: {row(cycles['cycle_frequency'], 1e-9, 5)}",
            f"cycles_vtune_v: {row(cycles['cycle_vtune'], 1, 4)}",
            f"cycles_vco_from_fit_mhz: {row(distance, 1e-6, 2)}",
            f"cycles_mmd_lag_ps: {row(cycles['mmd_lag'], 1e12, 1)}",
            f"cycles_vco_drift_mhz = {(distance[-1] - distance[0]) * 1e-6:.2f}"]


def model_report(outcome, params, compared):
    """Prints each comparison and the larger as model_err_pct. Returns what kept a comparison from being made."""
    if isinstance(params, Unmeasured):
        print(f"model_err_pct not measured: {params}")
        return []
    if isinstance(params, Exception):
        return [f"model fit: {params}"]
    if "model" not in outcome:
        return ["the model has no run to start from"]
    if isinstance(outcome["model"], Exception):
        return [f"model: {outcome['model']}"]
    comparisons = {}
    for run, transistor in compared.items():
        model = outcome["model"][run]
        prefix = PREFIXES[run]
        print(f"{prefix}_model_corrected_error_ps: " + " ".join(f"{value * 1e12:.1f}" for value in model))
        comparison = compare(transistor, model)
        print(f"{prefix}_model_err_pct = {comparison.deviation_pct:.2f}")
        print(f"{prefix}_model_err_pct_run: model against the {run}")
        comparisons[run] = comparison
    if len(comparisons) < len(PREFIXES):
        return ["a run to compare with is missing"]
    coarse = [f"{run} ({comparison.resolution:.1f})" for run, comparison in comparisons.items()
              if comparison.resolution < RESOLUTION]
    if coarse:
        print(f"model_err_pct not measured: the correction is less than {RESOLUTION:.0f} times the corrected "
              f"error's scatter in the {', '.join(coarse)}")
        return []
    run, largest = worst(comparisons)
    print(f"model_err_pct_run: model against the {run}")
    print(f"model_err_pct = {largest.deviation_pct:.2f}")
    return []


def full_run(corner):
    """The whole transistor loop on the channel: the band nearest it, vtune where the transistor VCO meets it (the
    fit's crossing moved by the oscillator warm-up's frequency error), the MASH reset and the reference PHASE_ERROR
    late against the bleed's offset, for FULL_CYCLES reference cycles."""
    print(f"# oscillator fit at {corner.name}: transistor VCO, coil, div2 and bias")
    fit = fit_oscillator(corner)
    report_fit(fit)
    target_vtune = channel_vtune(fit)
    print(f"vtune_fit = {target_vtune:.4f}")
    print(f"# warm-up at {corner.name}: the oscillator alone on transistors, vtune held")
    warm = warm_up(corner, fit.band, target_vtune)
    start = target_vtune + (TARGET - warm.frequency) / fit.spline()(target_vtune, 1)
    print(f"vtune_start = {start:.4f}")
    print(f"# whole transistor run at {corner.name}: bq_pll on transistors with the MASH RTL, the reference "
          f"{PHASE_ERROR * 1e12:.0f} ps late from the first cycle, {FULL_CYCLES} cycles")
    nodes = {"vtune": start, "cp_out": start, "xlpf.mid": start}
    data, step_time = transistor_loop(corner, fit.band, nodes, warm, OFFSET, 0, 0, "full", 0, FULL_CYCLES,
                                      round(PHASE_ERROR * 1e12))
    cycles = judge_cycles(data, corner.vdd, OFFSET, step_time, FULL_CYCLES)
    verdict = lockmeasure.judge(cycles["reference"], cycles["divider"], cycles["iclock"], TREF, RATIO, OFFSET)
    report_lock(verdict)
    report_cycles(cycles)
    errors = cycle_errors(cycles["reference"], cycles["divider"])
    np.savez(corner.folder / "lock.npz", time=data["time"][::200], vtune=data["v(vtune)"][::200],
             cycle_time=cycles["reference"][:-1], error=errors, error_mean=running_mean(errors), offset=OFFSET,
             title=f"Whole transistor loop at {corner.name} (band {fit.band})")


# Columns of the ratio table (make loop-ratios)
RATIO_COLUMNS = [("channel_ghz", "Channel (GHz)"), ("band", "Band"), ("vtune_lock", "vtune at lock (V)"),
                 ("locked", "locked"), ("error_mean_ps", "Mean PFD error (ps)"), ("drift_ps", "Drift (ps)"),
                 ("offset_error_ps", "From offset (ps)"), ("period_ppm", "Period (ppm)"),
                 ("count_errors", "Count errors"), ("sign_ok", "sign_ok"), ("cycles_correction_ps", "Correction (ps)"),
                 ("model_err_pct", "model_err_pct"), ("bench_minutes", "Minutes"),
                 ("bench_core_minutes", "Core minutes")]


def ratio_table(logs):
    """Markdown table of the loop bench's figures at each ratio, from the command.log of each run."""
    rows = []
    for path in logs:
        text = Path(path).read_text()
        figures = dict(re.findall(r"(?m)^(\w+) = (\S+)\s*$", text))
        if "ratio" not in figures:
            raise SimulationError(f"{path}: no ratio, so not a loop bench log")
        verdict = re.search(r"(?m)^lock_verdict: (.*)$", text)
        failure = re.search(r"(?m)^loop bench failed: (.*)$", text)
        rows.append((float(figures["ratio"]), [figures.get(key, "none") for key, _ in RATIO_COLUMNS],
                     failure[1] if failure else verdict[1] if verdict else "no verdict"))
    lines = ["| Ratio | " + " | ".join(heading for _, heading in RATIO_COLUMNS) + " | Verdict |",
             "|---" * (len(RATIO_COLUMNS) + 2) + "|"]
    for ratio, values, verdict in sorted(rows):
        lines.append(f"| {ratio:.2f} | " + " | ".join(values) + f" | {verdict} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--full", action="store_true", help="whole transistor loop from the preset vtune")
    parser.add_argument("--ratio-table", nargs="+", metavar="LOG", help="table of loop bench logs at several ratios")
    arguments = parser.parse_args()
    if arguments.ratio_table:
        print(ratio_table(arguments.ratio_table))
        return 0
    try:
        set_ratio(os.environ.get("BQ_LOOP_RATIO", "14.4"))
        corner = Corner.from_environment()
        (full_run if arguments.full else two_runs)(corner)
    except (SimulationError, lockmeasure.RecordError, rawfile.RawFileError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
