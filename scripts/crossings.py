"""Each block's shortest bench at the corner crossings, and doc/runs/crossings.md from the runs' spec tables."""

import argparse
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import results_table  # noqa: E402
from results_table import TableError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "crossings/pll_crossings.toml"
RUNS = Path("build/signoff/crossings")

# name, words for the table, arguments of signoff sim
CROSSINGS = [
    ("slow_cold", "ss, 1.14 V, -40 C, passives wcs", ["--corner", "slow", "--at", "temp=-40"]),
    ("fast_hot_low", "ff, 1.14 V, 125 C, passives bcs", ["--corner", "fast", "--at", "vdd=1.14", "--at", "temp=125"]),
    ("slow_passives_bcs", "ss, 1.14 V, 125 C, passives bcs", ["--corner", "slow_passives_bcs"]),
    ("fast_passives_wcs", "ff, 1.26 V, -40 C, passives wcs", ["--corner", "fast_passives_wcs"]),
]

BENCHES = ["bias", "pfd", "cp", "lpf", "vco", "vco_drift", "mmd", "obuf", "monitor"]


def simulate(crossing, bench, arguments, runs):
    """One bench at one crossing. signoff sim also exits non-zero when a row is missed, so its spec table, not
    its exit code, tells whether the run measured anything."""
    folder = runs / crossing / bench
    log = runs / crossing / f"{bench}.log"
    folder.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", CONFIG, bench, *arguments, "-j", "1", "--out", str(folder)]
    print(" ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if not (folder / "spec" / "table.md").is_file():
        raise TableError(f"signoff sim of {bench} at {crossing} left no spec table; see {log}")


def cell(line):
    if line is None:
        return "not run"
    if not line.worst:
        return line.status
    return f"{line.worst} ({line.status})"


def document(rows, found, crossings, commit):
    netlists = sorted({results_table.NETLISTS.get(netlist, netlist) for line in found.values() for netlist in line.netlists})
    header = ["Row", "What", "Limit", "Unit", "Row's corners", *(name for name, _, _ in crossings)]
    lines = [
        "<!-- written by make crossings (scripts/crossings.py) from its signoff sim runs; edit the script, not this file -->",
        "",
        "# Crossings",
        "",
        f"The figures below come from the spec tables of the `signoff sim` runs of `{CONFIG}` that `make crossings` "
        f"made from {commit}. Netlists: {', '.join(netlists) or 'none'}.",
        "",
        "Each block's shortest bench runs once at each crossing below. Every cell gives the worst figure at that "
        "crossing and signoff's status against the row's limit. A row with corners of its own is written for those "
        "corners, so its status at a crossing is for information only.",
        "",
        "| Crossing | Corner |",
        "|---|---|",
        *(f"| {name} | {words} |" for name, words, _ in crossings),
        "",
        "| " + " | ".join(header) + " |",
        "|" + "---|" * len(header),
    ]
    for row in rows:
        measured = [found.get((name, row.name)) for name, _, _ in crossings]
        if not any(measured):
            continue
        cells = [row.name, row.label, row.limit, row.unit, ", ".join(row.corners) or "all",
                 *(cell(line) for line in measured)]
        lines.append("| " + " | ".join(text.replace("|", "/") for text in cells) + " |")
    return "\n".join(lines) + "\n"


def collect(rows, crossings, benches, runs):
    """{(crossing, row name): line} from every run folder that exists, and the runs that measured nothing."""
    found, failed = {}, []
    for name, _, _ in crossings:
        for bench in benches:
            folder = runs / name / bench
            if not folder.is_dir():
                continue
            for line in results_table.read_run(folder, f"{name} {bench}", rows):
                found[(name, line.name)] = line
                if not line.worst and line.status.startswith("not measured"):
                    failed.append(f"{line.name} at {name}")
    return found, failed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", action="append", choices=BENCHES, help="these benches only (default: all)")
    parser.add_argument("--crossing", action="append", choices=[name for name, _, _ in CROSSINGS])
    parser.add_argument("--table-only", action="store_true", help="write the table from the runs already made")
    parser.add_argument("--commit", default="an unnamed commit")
    parser.add_argument("--out", default="doc/runs/crossings.md")
    arguments = parser.parse_args()
    benches = arguments.bench or BENCHES
    crossings = [entry for entry in CROSSINGS if not arguments.crossing or entry[0] in arguments.crossing]
    runs = ROOT / RUNS
    try:
        rows = results_table.read_config(ROOT / CONFIG, ROOT)
        if not arguments.table_only:
            for name, _, options in crossings:
                for bench in benches:
                    simulate(name, bench, options, runs)
        found, failed = collect(rows, CROSSINGS, BENCHES, runs)
        out = ROOT / arguments.out
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(document(rows, found, CROSSINGS, arguments.commit))
        print(f"crossings: wrote {arguments.out}")
    except (TableError, OSError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    if failed:
        print(f"crossings: no figure for {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
