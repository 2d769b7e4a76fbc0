#!/usr/bin/env python3
"""Wall minutes, core-minutes and ms a point of every bench run that signoff runs leave, for the CI log."""

import argparse
import re
import sys
from pathlib import Path

ROWS = re.compile(r"^No\. of Data Rows\s*:\s*(\d+)", re.MULTILINE)
CPU = re.compile(r"^bench_cpu_seconds\s*=\s*(\S+)\s*$", re.MULTILINE)


class TimeError(RuntimeError):
    pass


def run_time(folder):
    """(wall seconds, core seconds, ngspice points) of one run folder, or None for an empty one.

    Wall time runs from the first file written to the last. A command bench prints the CPU seconds of its own
    processes last (bench_cpu_seconds), and the last such line counts, since a script that starts another prints
    after it. A deck's run is one ngspice process on one thread, so its core seconds are its wall seconds."""
    files = [path for path in folder.rglob("*") if path.is_file()]
    if not files:
        return None
    times = [path.stat().st_mtime for path in files]
    wall = max(times) - min(times)
    points = 0
    for log in folder.rglob("*.log"):
        points += sum(int(count) for count in ROWS.findall(log.read_text(errors="replace")))
    core = wall
    command = folder / "command.log"
    if command.is_file():
        printed = CPU.findall(command.read_text(errors="replace"))
        if not printed:
            raise TimeError(f"{command} has no bench_cpu_seconds line")
        try:
            core = float(printed[-1])
        except ValueError:
            raise TimeError(f"{command}: bench_cpu_seconds {printed[-1]!r} is not a number") from None
    return wall, core, points


def collect(spec, label=""):
    """(bench, corner, wall, core, points) for every run folder spec/BENCH/CORNER, sorted by bench. label goes in
    front of the bench's name (a fault's rerun)."""
    runs = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for corner in sorted(path for path in bench.iterdir() if path.is_dir()):
            measured = run_time(corner)
            if measured:
                runs.append((f"{label}{bench.name}", corner.name, *measured))
    return runs


def table(runs):
    lines = ["| Bench | Corner | Minutes | Core-minutes | ngspice points | ms a point |", "|---|---|---|---|---|---|"]
    for bench, corner, wall, core, points in runs:
        per_point = f"{wall * 1e3 / points:.2f}" if points else "no ngspice points"
        lines.append(f"| {bench} | {corner} | {wall / 60:.2f} | {core / 60:.2f} | {points} | {per_point} |")
    lines.append("")
    benches = {}
    for bench, _, wall, core, _ in runs:
        total = benches.setdefault(bench, [0.0, 0.0])
        total[0] += wall
        total[1] += core
    lines += ["| Bench | Minutes, all runs | Core-minutes, all runs |", "|---|---|---|"]
    for bench, (wall, core) in sorted(benches.items(), key=lambda item: -item[1][1]):
        lines.append(f"| {bench} | {wall / 60:.1f} | {core / 60:.1f} |")
    wall = sum(run[2] for run in runs) / 60
    core = sum(run[3] for run in runs) / 60
    lines.append(f"\nSummed over every run: {wall:.1f} run-minutes, {core:.1f} core-minutes")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="+", help="folders of signoff runs (build/signoff/pll); their faults' reruns "
                                               "under faults/NAME/run are counted too")
    arguments = parser.parse_args()
    runs = []
    try:
        for run in map(Path, arguments.run):
            spec = run / "spec"
            if not spec.is_dir():
                raise TimeError(f"{run} has no spec folder")
            runs += collect(spec)
            for fault in sorted((run / "faults").glob("*/run/spec")):
                runs += collect(fault, f"{fault.parents[1].name}: ")
    except (TimeError, OSError) as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1
    if not runs:
        print("bench_times: no run folders found", file=sys.stderr)
        return 1
    print(table(runs))
    return 0


if __name__ == "__main__":
    sys.exit(main())
