"""The loop bench at one corner in order: oscillator fit, behavioural run, the settling run beside the ten
transistor cycles, and the model against both; and the whole transistor loop (make loop-full)."""

import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lockmeasure  # noqa: E402
import loop_plan as plan  # noqa: E402
import rawfile  # noqa: E402
from loop_cycles import judge_cycles, transistor_loop, warmed_cycles  # noqa: E402
from loop_fit import channel_vtune, fit_oscillator  # noqa: E402
from loop_judge import TREF, cycle_errors, running_mean  # noqa: E402
from loop_match import PREFIXES, fit_model, model_report, model_runs  # noqa: E402
from loop_plan import (FULL_CYCLES, LEAD_CYCLES, OFFSET, PHASE_ERROR, SETTLE_COMPARED, SETTLE_STEP, STEP,  # noqa: E402
                       POWER_CORNERS, TRANSISTOR_CYCLES, TRANSISTOR_LEAD_CYCLES, mash_preset)
from loop_report import (name_runs, report_cycles, report_fit, report_lock, report_resolution, report_time,  # noqa: E402
                         vco_drift)
from loop_settle import settle  # noqa: E402
from loop_spice import step  # noqa: E402
from loop_warmup import warm_up  # noqa: E402
from spicerun import WORKERS, SimulationError  # noqa: E402


def two_runs(corner):
    started = time.monotonic()
    print(f"ratio = {plan.RATIO:.5f}")
    print(f"frac = {plan.FRAC}")
    print(f"channel_ghz = {plan.TARGET / 1e9:.5f}")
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
    print(f"pair2_on = {int(corner.name in POWER_CORNERS)}")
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
    start = target_vtune + (plan.TARGET - warm.frequency) / fit.spline()(target_vtune, 1)
    print(f"vtune_start = {start:.4f}")
    print(f"# whole transistor run at {corner.name}: bq_pll on transistors with the MASH RTL, the reference "
          f"{PHASE_ERROR * 1e12:.0f} ps late from the first cycle, {FULL_CYCLES} cycles")
    nodes = {"vtune": start, "cp_out": start, "xlpf.mid": start}
    data, step_time = transistor_loop(corner, fit.band, nodes, warm, OFFSET, 0, 0, "full", 0, FULL_CYCLES,
                                      round(PHASE_ERROR * 1e12))
    cycles = judge_cycles(data, corner.vdd, OFFSET, step_time, FULL_CYCLES)
    verdict = lockmeasure.judge(cycles["reference"], cycles["divider"], cycles["iclock"], TREF, plan.RATIO, OFFSET)
    report_lock(verdict)
    report_cycles(cycles)
    errors = cycle_errors(cycles["reference"], cycles["divider"])
    np.savez(corner.folder / "lock.npz", time=data["time"][::200], vtune=data["v(vtune)"][::200],
             cycle_time=cycles["reference"][:-1], error=errors, error_mean=running_mean(errors), offset=OFFSET,
             title=f"Whole transistor loop at {corner.name} (band {fit.band})")
