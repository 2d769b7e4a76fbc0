#!/usr/bin/env python3
"""Minutes and ms a point of every bench run in a signoff run folder, for the CI log and the README's table."""

import argparse
import re
import sys
from pathlib import Path

ROWS = re.compile(r"^No\. of Data Rows\s*:\s*(\d+)", re.MULTILINE)


def run_time(folder):
    """Seconds from the first file written in a run folder to the last, and the ngspice points in its logs."""
    files = [path for path in folder.rglob("*") if path.is_file()]
    if not files:
        return None
    times = [path.stat().st_mtime for path in files]
    points = 0
    for log in folder.rglob("*.log"):
        points += sum(int(count) for count in ROWS.findall(log.read_text(errors="replace")))
    return max(times) - min(times), points


def collect(spec):
    """(bench, corner, seconds, points) for every run folder spec/BENCH/CORNER, sorted by bench."""
    runs = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for corner in sorted(path for path in bench.iterdir() if path.is_dir()):
            measured = run_time(corner)
            if measured:
                runs.append((bench.name, corner.name, *measured))
    return runs


def table(runs):
    lines = ["| Bench | Corner | Minutes | ngspice points | ms a point |", "|---|---|---|---|---|"]
    for bench, corner, seconds, points in runs:
        per_point = f"{seconds * 1e3 / points:.2f}" if points else "no ngspice points"
        lines.append(f"| {bench} | {corner} | {seconds / 60:.2f} | {points} | {per_point} |")
    total = sum(seconds for _, _, seconds, _ in runs) / 60
    lines.append(f"\nRun minutes summed over every bench and corner: {total:.1f}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", nargs="+", help="spec folders of signoff runs (build/signoff/pll/spec)")
    arguments = parser.parse_args()
    runs = []
    for spec in map(Path, arguments.spec):
        if not spec.is_dir():
            print(f"bench_times: {spec} is not a folder", file=sys.stderr)
            return 1
        runs += collect(spec)
    if not runs:
        print("bench_times: no run folders found", file=sys.stderr)
        return 1
    print(table(runs))
    return 0


if __name__ == "__main__":
    sys.exit(main())
