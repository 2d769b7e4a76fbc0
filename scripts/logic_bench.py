"""Logic bench: bq_ctrl closed around the analog-side model in Icarus, every case, then the reset test."""

import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import spicerun
from spicerun import WORKERS, cpu_seconds

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "logic"
CASES_DIR = ROOT / "tests" / "cases"


class BenchError(RuntimeError):
    pass


# Cases: name, model corner, the testbench's case and its other plusargs. Seeds set the reference's start
# phase and the wait before calibration starts. The longest run first, so that the workers finish together.
def cases():
    listed = [
        ("cold_start_tt_one_pair_then_channel_sweep", "tt", "cold_start_tt_one_pair_then_channel_sweep", []),
        ("cold_start_fast_one_pair_then_channel_sweep", "fast", "cold_start_fast_one_pair_then_channel_sweep", []),
        ("cold_start_slow_one_pair_then_channel_sweep", "slow", "cold_start_slow_one_pair_then_channel_sweep", []),
        ("cold_start_tt_one_pair_then_hop", "tt", "cold_start_tt_one_pair_then_hop", []),
        ("slip_500ppm_then_recovery", "tt", "slip_500ppm_then_recovery", []),
        ("clock_skew_sweep_3680", "tt", "clock_skew_sweep_3680", []),
        ("drift_ramp_minus40_to_125c", "tt", "drift_ramp_minus40_to_125c", []),
        ("outside_coverage_cal_fail", "tt", "outside_coverage_cal_fail", []),
        ("two_pair_3520_field_read_retrim", "tt", "two_pair_3520_field_read_retrim", []),
        ("kvco_250_seed13", "tt", "kvco_250", ["+seed=13"]),
        ("kvco_150_seed11", "tt", "kvco_150", ["+seed=11"]),
        ("kvco_150_seed12", "tt", "kvco_150", ["+seed=12"]),
        ("registers_and_clamp", "tt", "registers_and_clamp", []),
    ]
    return [(name, corner, case, [f"+case={case}", *rest]) for name, corner, case, rest in listed]


# Output of one run
CHECK = re.compile(r"^check (\S+) (pass|FAIL)(?: (.*))?$")
RESULT = re.compile(r"^result (\S+) failures (\d+) cycles (\d+)$")


def parse_case(text, name, case):
    """(failures, cycles, failed check lines) of a logic_tb run of the testbench's case; a run that did not
    finish fails."""
    lines = [line.strip() for line in text.splitlines()]
    if "done" not in lines:
        raise BenchError(f"{name}: the simulation did not finish")
    results = [RESULT.match(line) for line in lines if line.startswith("result ")]
    if len(results) != 1 or results[0] is None:
        raise BenchError(f"{name}: expected one result line, got {len(results)}")
    result = results[0]
    if result.group(1) != case:
        raise BenchError(f"{name}: result line names {result.group(1)}")
    checks = [CHECK.match(line) for line in lines if line.startswith("check ")]
    if not checks or any(check is None for check in checks):
        raise BenchError(f"{name}: no checks, or a garbled check line")
    failed = [check.group(0) for check in checks if check.group(2) == "FAIL"]
    if len(failed) != int(result.group(2)):
        raise BenchError(f"{name}: {len(failed)} failed checks printed against {result.group(2)} counted")
    return len(failed), int(result.group(3)), failed


def parse_reset(text):
    lines = [line.strip() for line in text.splitlines()]
    if "done" not in lines:
        raise BenchError("reset: the simulation did not finish")
    found = [re.fullmatch(r"reset_unknowns (\d+)", line) for line in lines if line.startswith("reset_unknowns")]
    if len(found) != 1 or found[0] is None:
        raise BenchError("reset: expected one reset_unknowns line")
    return int(found[0].group(1))


# Build and runs
def model_sources():
    """The model's files, its package first."""
    folder = ROOT / "model"
    package = folder / "bq_model_pkg.sv"
    if not (folder / "bq_pll_model.sv").exists() or not package.exists():
        raise BenchError("model/bq_pll_model.sv or its package is missing")
    return [package, *sorted(path for path in folder.glob("*.sv") if path != package)]


def parameters(corner):
    path = CASES_DIR / f"model_{corner}.txt"
    if not path.exists():
        raise BenchError(f"{path.relative_to(ROOT)} is missing")
    return f"+params={path}"


def compile_bench(folder, top, sources):
    binary = folder / f"{top}.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(binary), *map(str, sources)],
                          capture_output=True, text=True)
    if done.returncode:
        raise BenchError(f"iverilog failed for {top}:\n{done.stdout}{done.stderr}")
    return binary


def run(folder, binary, name, args, corner=None):
    if corner:
        args = [parameters(corner), *args]
    done = spicerun.run(["vvp", "-n", str(binary), *args], folder)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise BenchError(f"{name}: vvp exited with {done.returncode}")
    return done.stdout, spicerun.last_seconds()


def main():
    started = time.monotonic()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "bench"))
    folder.mkdir(parents=True, exist_ok=True)
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    sources = model_sources()
    bench = compile_bench(folder, "logic_tb", [*sources, BENCH / "logic_tb.sv", *rtl])
    reset = compile_bench(folder, "reset_tb", [BENCH / "reset_tb.sv", *rtl])

    failures = 0
    cycles = 0
    errors = []
    with ThreadPoolExecutor(max_workers=max(1, WORKERS)) as pool:
        futures = [(name, case, pool.submit(run, folder, bench, name, args, corner))
                   for name, corner, case, args in cases()]
        for name, case, future in futures:
            try:
                text, seconds = future.result()
                failed, simulated, lines = parse_case(text, name, case)
            except BenchError as error:
                errors.append(str(error))
                print(f"case {name}: no result ({error})", flush=True)
                continue
            failures += failed
            cycles += simulated
            print(f"case {name}: {'pass' if not failed else f'{failed} failed'}, {simulated} cycles, "
                  f"{seconds:.1f} s", flush=True)
            for line in lines:
                print(f"  {line}", flush=True)

    try:
        text, _ = run(folder, reset, "reset", [])
        unknowns = parse_reset(text)
    except BenchError as error:
        errors.append(str(error))
        unknowns = None

    wall = time.monotonic() - started
    print(f"failures = {failures + len(errors)}")
    if unknowns is not None:
        print(f"reset_unknowns = {unknowns}")
    print(f"cycles = {cycles}")
    print(f"wall_seconds = {wall:.1f}")
    print(f"bench_cpu_seconds = {cpu_seconds():.1f}")
    # A benchmark of the model and logic together, judged by no row
    if cycles:
        print(f"cycles_per_second = {cycles / wall:.0f}")
        print(f"us_per_cycle = {wall * 1e6 / cycles:.2f}")
    if errors:
        for error in errors:
            print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
