"""The settling run: transistor bias, PFD, pump and filter (or behavioural ones) with the fitted oscillator and a
behavioural divider, judged for lock and for the MASH-corrected error after its step."""

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lockmeasure  # noqa: E402
import loop_plan as plan  # noqa: E402
import rawfile  # noqa: E402
from loop_cosim import COSIM_DELAY_PS, DIVIDER_BRIDGE_PS, STAMP, compile_divider, divider_words, iclock_stamps  # noqa: E402
from loop_decks import BEHAVIOURAL_PUMP, PUMP_CURRENT, RESET_DELAY, TRANSISTOR_PUMP, settle_deck  # noqa: E402
from loop_judge import TREF, cycle_errors, mash_corrected, paired_dividers, running_mean  # noqa: E402
from loop_plan import BLEED, LEAD_CYCLES, NINT, OFFSET, SETTLE_COMPARED, SETTLE_CYCLES, START_CYCLE  # noqa: E402
from loop_spice import edges, run_deck  # noqa: E402
from spicerun import SimulationError  # noqa: E402


@dataclass
class Settled:
    verdict: lockmeasure.Verdict
    nodes: dict
    error_mean: float
    errors: np.ndarray
    corrected: np.ndarray = None
    start_frequency: float = np.nan


def settle(corner, fit, start, lock_error, step_ps=0, behavioural=False):
    """The settling run from the filter state start, with the reference lock_error after the divider's first edge
    and stepped late by step_ps after LEAD_CYCLES. With behavioural the PFD and pump are behavioural too, and only
    the passive filter is the drawn cell."""
    vdd = corner.vdd
    name = "settle_behavioural" if behavioural else "settle"
    control_volts, iclock_hz = fit.oscillator()
    compile_divider(corner, f"{name}.vvp")
    # d_osc rises half a period in, so the divider's first edge is the NINT-th edge after that, plus d_cosim and
    # the bridge into the PFD's input
    first_divider = ((NINT - 0.5) / np.interp(start["vtune"], control_volts, iclock_hz)
                     + (COSIM_DELAY_PS + DIVIDER_BRIDGE_PS) * 1e-12)
    first_reference = first_divider + lock_error
    step_time = first_reference + (LEAD_CYCLES - 0.5) * TREF
    stop = first_reference + step_ps * 1e-12 + (SETTLE_CYCLES + 0.5) * TREF
    pump = (BEHAVIOURAL_PUMP.format(reset_delay=f"{RESET_DELAY * 1e12:.0f}p", current=PUMP_CURRENT, vdd=vdd,
                                    bleed=BLEED * PUMP_CURRENT) if behavioural else TRANSISTOR_PUMP)
    deck = settle_deck(vdd, name, control_volts, iclock_hz, first_reference, step_ps, pump, start, stop)
    log = run_deck(corner, name, deck)
    data = rawfile.read(corner.folder / f"{name}.raw")
    reference = edges(data["time"], data["v(ref)"], vdd / 2)
    divider = edges(data["time"], data["v(div)"], vdd / 2)
    verdict = lockmeasure.judge(reference, divider, iclock_stamps(log), TREF, plan.RATIO, OFFSET, iclock_step=STAMP)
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
    corrected = mash_corrected(reference[:first + SETTLE_COMPARED], divider, words, plan.RATIO)[first:]

    # The behavioural divider has no delay of its own to drift, so its edges and words give the I clock before the step
    index = paired_dividers(reference[[START_CYCLE, first]], divider)
    start_frequency = 2 * np.sum(words[index[0]:index[1]]) / (divider[index[1]] - divider[index[0]])
    np.savez(corner.folder / "lock.npz", time=data["time"][::20], vtune=data["v(vtune)"][::20],
             cycle_time=reference[:-1], error=errors, error_mean=running_mean(errors), offset=OFFSET,
             title=f"Settling run at {corner.name}: transistor bias, PFD, pump and filter; behavioural oscillator "
                   f"and dividers fitted at {corner.name} (band {fit.band}); reference {step_ps} ps late after "
                   f"{LEAD_CYCLES} cycles")
    return Settled(verdict, nodes, mean, errors, corrected, start_frequency)
