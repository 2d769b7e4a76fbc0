"""The ten transistor cycles: the whole bq_pll continuing the oscillator's warm-up, and their judging."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop_plan as plan  # noqa: E402
import rawfile  # noqa: E402
from loop_cosim import TRANSISTOR_REFERENCE_PATH_PS, compile_logic, reference_step  # noqa: E402
from loop_decks import pll_deck  # noqa: E402
from loop_judge import TREF, mash_corrected  # noqa: E402
from loop_plan import FREE_RUN_FROM, SHOWN_CYCLES, TRANSISTOR_CYCLES, TRANSISTOR_LEAD_CYCLES  # noqa: E402
from loop_spice import edges, run_deck  # noqa: E402
from loop_warmup import coil_source, warm_up  # noqa: E402
from spicerun import SimulationError  # noqa: E402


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
    corrected = mash_corrected(reference[:first + cycles], divider, words, plan.RATIO)[first:] - lock_error
    slope = np.polyfit(np.arange(len(corrected)), corrected, 1)[0]
    sign_ok = int(np.sign(slope) == -np.sign(corrected[0]) and abs(corrected[-1]) < abs(corrected[0]))

    window = (time_axis >= judged[0]) & (time_axis <= judged[-1])
    supply = -np.trapezoid(data["i(vdd)"][window], time_axis[window]) / (time_axis[window][-1] - time_axis[window][0])
    pump = data.get("v(xpll.cp_out)")

    # The VCO before the step and over each cycle up to SHOWN_CYCLES after it, from the I clock itself, since the
    # MMD's delay still drifts after its start-up. With no lead the frequency before the step is the free-running
    # one before the first reference edge, from FREE_RUN_FROM on, once the outputs have taken their load.
    if first:
        start_frequency = vco_frequency(iclock, reference[0], reference[first])
    else:
        start_frequency = vco_frequency(iclock, FREE_RUN_FROM, reference[0])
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


def warmed_cycles(corner, fit, target_vtune, settle_start, lock_error, acc1, acc2, step_ps):
    """The oscillator's warm-up at the fit's vtune for the channel, then the ten transistor cycles continuing it from
    the settled state of the behavioural run, moved by the fit's slope to where the warmed oscillator meets the
    channel."""
    warm = warm_up(corner, fit.band, target_vtune)
    shift = (plan.TARGET - warm.frequency) / fit.spline()(target_vtune, 1)
    move = target_vtune + shift - settle_start["vtune"]
    start = {node: value + move for node, value in settle_start.items()}
    data, step_time = transistor_loop(corner, fit.band, start, warm, lock_error, acc1, acc2, "cycles",
                                      TRANSISTOR_LEAD_CYCLES, TRANSISTOR_CYCLES, step_ps)
    return dict(warm=warm, shift=shift, start=start, data=data, step_time=step_time)
