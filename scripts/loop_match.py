"""The loop model against the bench's runs: its block fit at the corner, its runs from each run's start, and the
comparison that gives model_err_pct."""

import json
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop_plan as plan  # noqa: E402
import loop_spice  # noqa: E402
import mash  # noqa: E402
from loop_judge import compare, mash_corrected, worst  # noqa: E402
from loop_plan import LEAD_CYCLES, NINT, STEP  # noqa: E402
from spicerun import ROOT, SimulationError  # noqa: E402


# The model is held against runs whose correction is at least this many times the corrected error's own scatter
RESOLUTION = 10.0

PREFIXES = {"settling run": "settle", "ten transistor cycles": "cycles"}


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
    with loop_spice.TALLY_LOCK:
        loop_spice.TALLY["seconds"] += seconds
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
                                   round(step * 1e12), lead_cycles, cycles, band=band, frac=plan.FRAC, nint=NINT, **options)
    reference = np.asarray(result["reference_all"], dtype=float)[:lead_cycles + cycles]
    if len(reference) < lead_cycles + cycles:
        raise SimulationError(f"the model gave {len(reference)} reference edges, {lead_cycles + cycles} needed")
    return mash_corrected(reference, result["divider_all"], result["words_all"], plan.RATIO)[lead_cycles:]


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
