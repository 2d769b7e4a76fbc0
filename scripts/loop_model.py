"""The loop model in Icarus: bq_pll_model closed by the MASH RTL, from a given filter state, with a reference step."""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import mash  # noqa: E402
import model_params  # noqa: E402
import spicerun  # noqa: E402
from spicerun import ROOT, SimulationError  # noqa: E402

MODELS = ["model/bq_model_pkg.sv", "model/bq_pfd_model.sv", "model/bq_cp_model.sv", "model/bq_lpf_model.sv",
          "model/bq_vco_model.sv", "model/bq_div2_model.sv", "model/bq_mmd_model.sv", "model/bq_obuf_model.sv",
          "model/bq_dcm_model.sv", "model/bq_pll_model.sv"]
TREF_PS = 8000
ICP_CODE = 8


class ModelError(SimulationError):
    pass


def compile_model(folder, top, name, parameters, sources):
    """iverilog with the block models, the given sources and parameter overrides; returns the vvp path."""
    output = Path(folder).resolve() / name
    arguments = ["iverilog", "-g2012", "-s", top, "-o", str(output)]
    arguments += [f"-P{top}.{key}={value}" for key, value in parameters.items()]
    arguments += [str(ROOT / source) for source in MODELS + list(sources)]
    done = subprocess.run(arguments, capture_output=True, text=True)
    if done.returncode:
        raise ModelError(f"iverilog failed: {(done.stderr or done.stdout).strip()[:500]}")
    return output


# Messages of the block models' own assertions, which a bench may count rather than stop on
ASSERTION = re.compile(r"bq_(cp|mmd|dcm)_model: |bq_pll_model: ratio ")


def run_model(folder, vvp, plusargs, timeout=600, count_assertions=False):
    """vvp with the given plusargs; any error line of the models or the bench fails the run, except, when
    count_assertions is set, those of the block models' assertions, which the bench then reports."""
    try:
        done = spicerun.run(["vvp", "-n", str(vvp)] + plusargs, folder, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise ModelError(f"{Path(vvp).name} ran past {timeout} s") from None
    log = done.stdout + done.stderr
    (Path(folder) / (Path(vvp).stem + ".log")).write_text(log)
    lines = [line for line in log.split("\n") if re.search(r"^(ERROR|FATAL|Error|Fatal)\b|\$fatal|error:", line)]
    if count_assertions:
        lines = [line for line in lines if not (line.startswith("ERROR:") and ASSERTION.search(line))]
    if done.returncode or lines:
        raise ModelError(f"{Path(vvp).name} failed: {' | '.join(lines[:3]) or done.returncode}")
    return log, spicerun.last_seconds()


def read_record(path):
    """Reference edges with vtune, divider edges with words, and PFD errors, in seconds and volts."""
    path = Path(path)
    if not path.exists():
        raise ModelError(f"{path.name} was not written")
    reference, vtune, divider, words, errors = [], [], [], [], []
    for number, line in enumerate(path.read_text().split("\n"), 1):
        parts = line.split()
        if not parts:
            continue
        try:
            if parts[0] == "r" and len(parts) == 3:
                reference.append(float(parts[1]) * 1e-12)
                vtune.append(float(parts[2]))
            elif parts[0] == "d" and len(parts) == 3:
                divider.append(float(parts[1]) * 1e-12)
                words.append(int(parts[2]))
            elif parts[0] == "e" and len(parts) == 3:
                errors.append(float(parts[2]) * 1e-12)
            else:
                raise ValueError
        except ValueError:
            raise ModelError(f"{path.name} line {number} is garbled: {line[:60]!r}") from None
    if len(reference) < 2 or len(divider) < 2:
        raise ModelError(f"{path.name} holds {len(reference)} reference and {len(divider)} divider edges")
    return {"reference": np.array(reference), "vtune": np.array(vtune), "divider": np.array(divider),
            "words": np.array(words), "pfd_error": np.array(errors)}


def run_loop(params, folder, name, start=None, acc1=0, acc2=0, seed=mash.LFSR_SEED, lead_ps=800, step_ps=0,
             step_after=0, cycles=100, band=None, icp=ICP_CODE, pump_scale=1.0, frac=mash.FRAC_14_4, nint=14,
             preset_ns=0, temperature=None):
    """One run of benches/model_loop.sv; returns its record and the model's cycles a second."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    params_path = folder / f"{name}.params"
    model_params.write_params(params, params_path)
    band = params["vco"]["channel_band"] if band is None else band
    parameters = dict(FRAC=frac, NINT=nint, ACC1=acc1, ACC2=acc2, SEED=seed, BAND=band, ICP=icp, LEAD=round(lead_ps),
                      PERIOD=TREF_PS, STEP_AFTER=step_after, STEP=round(step_ps), CYCLES=cycles, PRESET_NS=preset_ns)
    vvp = compile_model(folder, "bq_model_loop", f"{name}.vvp", parameters, ["rtl/bq_mash11.sv", "benches/model_loop.sv"])
    plusargs = [f"+params={params_path.name}", f"+record={name}.txt", f"+pump_scale={pump_scale:g}"]
    if start is not None:
        plusargs += [f"+vin={start['cp_out']:.6f}", f"+vmid={start['xlpf.mid']:.6f}", f"+vout={start['vtune']:.6f}"]
    if temperature is not None:
        plusargs.append(f"+temperature={temperature:g}")
    log, seconds = run_model(folder, vvp, plusargs)
    done = re.search(r"model_loop_done (\d+) cycles (\d+) count_errors (\d+) compliance_errors (\d+) ratio_errors (\d+)",
                     log)
    if not done:
        raise ModelError(f"{name}: the loop model never finished its cycles")
    if int(done[3]) or int(done[5]):
        raise ModelError(f"{name}: {done[3]} MMD count errors and {done[5]} ratios outside 13 to 16")
    record = read_record(folder / f"{name}.txt")
    record["compliance_errors"] = int(done[4])
    record["cycles_per_second"] = int(done[1]) / max(seconds, 1e-3)
    return record


def phase_step(params, folder, start, acc1, acc2, seed, lead_ps, step_ps, step_after, cycles, **options):
    """The model from the filter state start = {"vtune", "cp_out", "xlpf.mid"} (volts), the MASH preset to acc1,
    acc2 and seed (FRAC_14_4, nint 14), the reference lead_ps after the divider's first edge and stepping late by
    step_ps after step_after cycles. Returns, for the cycles reference edges after the step, the reference edges
    and the divider edges near them with their MMD words (each word sets the period from its edge to the next),
    in seconds, and the whole record under the keys ending in _all. Options: band, icp, pump_scale."""
    missing = {"vtune", "cp_out", "xlpf.mid"} - set(start or {})
    if missing:
        raise ModelError(f"the start state lacks {sorted(missing)}")
    record = run_loop(params, folder, "phase_step", start, acc1, acc2, seed, lead_ps, step_ps, step_after, cycles,
                      **options)
    reference, divider = record["reference"], record["divider"]
    if len(reference) < step_after + cycles + 1:
        raise ModelError(f"the model gave {len(reference)} reference edges, {step_after + cycles + 1} wanted")
    after = reference[step_after:step_after + cycles + 1]
    half = TREF_PS * 0.5e-12
    near = (divider > after[0] - half) & (divider < after[-1] + half)
    return {"reference": after, "divider": divider[near], "words": record["words"][near],
            "vtune": record["vtune"][step_after:step_after + cycles + 1],
            "reference_all": reference, "divider_all": divider, "words_all": record["words"],
            "step_time": float(after[0]), "cycles_per_second": record["cycles_per_second"]}
