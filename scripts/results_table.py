"""The README's table of results, from the figures of one sign-off run.

    python3 scripts/results_table.py VALUES_CSV "RUN" [--readme README.md]

VALUES_CSV is spec/values.csv of a `signoff run` (or `signoff sim`) folder: row, where, value, unit, netlist.
RUN names that run in the table. Every [[spec]] row of signoff/pll.limits.toml gets a line, then the project's own
rows of signoff/pll.toml: the limit, the worst figure over the row's corners and where it was taken, the range over
those corners, the source (schematic, extracted or model, as the run wrote it) and whether it is met. A row with no
figure says so, with its reason from signoff/pending. With --readme the table replaces the text between the two
results markers of the README; without it the table is printed.
"""

import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BEGIN = "<!-- results: begin -->"
END = "<!-- results: end -->"


class TableError(RuntimeError):
    pass


@dataclass
class Row:
    name: str
    about: str
    low: float | None
    high: float | None
    unit: str
    corners: list[str]
    stretch: bool


def read_rows(path, default_corners):
    """The [[spec]] rows of one configuration file, in order."""
    data = tomllib.loads(Path(path).read_text())
    rows = []
    for entry in data.get("spec", []):
        if "name" not in entry or ("min" not in entry and "max" not in entry):
            raise TableError(f"{path}: a [[spec]] row without a name or a limit: {entry}")
        rows.append(Row(entry["name"], entry.get("about", ""), entry.get("min"), entry.get("max"), entry.get("unit", ""),
                        list(entry.get("corners", default_corners)), bool(entry.get("stretch", False))))
    return rows


def read_values(path):
    """{row: {corner: (value, unit, netlist)}} from a values.csv. A missing file or a garbled line fails."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no figures at {path}")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise TableError(f"{path}: unexpected header {header}")
        values = {}
        for number, line in enumerate(reader, start=2):
            if len(line) != 5:
                raise TableError(f"{path}:{number}: expected 5 fields, got {line}")
            try:
                value = float(line[2])
            except ValueError:
                raise TableError(f"{path}:{number}: {line[2]!r} is not a number") from None
            if not math.isfinite(value):
                raise TableError(f"{path}:{number}: {line[2]!r} is not a finite number")
            values.setdefault(line[0], {})[line[1]] = (value, line[3], line[4])
    return values


def read_pending(path):
    """{key: reason} from signoff/pending."""
    pending = {}
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            pending[key] = reason.strip()
    return pending


def margin(row, value):
    """Distance inside the limit: negative when the figure misses it."""
    sides = []
    if row.low is not None:
        sides.append(value - row.low)
    if row.high is not None:
        sides.append(row.high - value)
    return min(sides)


def limit_text(row):
    if row.low is not None and row.high is not None:
        return f"{row.low:g} to {row.high:g}"
    return f"at least {row.low:g}" if row.low is not None else f"at most {row.high:g}"


def figure_text(value):
    return f"{value:.4g}"


def line_for(row, values, pending, run):
    unit = row.unit
    measured = {corner: values[row.name][corner] for corner in row.corners if corner in values.get(row.name, {})}
    key = f"pll:spec:{row.name}"
    if not measured:
        reason = pending.get(key) or pending.get(f"stretch_{row.name}") or "no figure and no pending row"
        status = "stretch, not measured" if row.stretch else "not met: not measured"
        return [row.name, row.about, limit_text(row), "none", "", unit, "", "", f"{status} ({reason})"]
    worst = min(measured, key=lambda corner: margin(row, measured[corner][0]))
    figures = [item[0] for item in measured.values()]
    sources = sorted({item[2] for item in measured.values()})
    missing = [corner for corner in row.corners if corner not in measured]
    if margin(row, measured[worst][0]) >= 0 and not missing:
        status = "met"
    else:
        status = "stretch, missed" if row.stretch else "not met"
        if missing:
            status += f"; no figure at {', '.join(missing)}"
        if key in pending:
            status += f" ({pending[key]})"
    spread = f"{figure_text(min(figures))} to {figure_text(max(figures))}" if len(figures) > 1 else ""
    return [row.name, row.about, limit_text(row), figure_text(measured[worst][0]), worst, unit, spread,
            ", ".join(sources) + f", {run}", status]


def table(rows, values, pending, run):
    header = ["Row", "What", "Limit", "Worst figure", "At", "Unit", "Over its corners", "Source and run", "Status"]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for row in rows:
        cells = [cell.replace("|", "/") for cell in line_for(row, values, pending, run)]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def render(values_path, run, limits=ROOT / "signoff/pll.limits.toml", config=ROOT / "signoff/pll.toml",
           pending=ROOT / "signoff/pending"):
    corners = [corner["name"] for corner in tomllib.loads(Path(limits).read_text()).get("corner", [])]
    if not corners:
        raise TableError(f"{limits} names no corners")
    values = read_values(values_path)
    waiting = read_pending(pending)
    specification = table(read_rows(limits, corners), values, waiting, run)
    own = table(read_rows(config, corners), values, waiting, run)
    return (f"Rows of the specification (`signoff/pll.limits.toml`):\n\n{specification}\n\n"
            f"The project's own rows (`signoff/pll.toml`):\n\n{own}\n")


def into_readme(readme, text, run):
    content = Path(readme).read_text()
    pattern = re.compile(re.escape(BEGIN) + r".*?" + re.escape(END), re.S)
    if not pattern.search(content):
        raise TableError(f"{readme} has no results markers")
    note = (f"\n<!-- generated by scripts/results_table.py from the figures of {run}; edit the generator, not this table -->"
            f"\n\n{text}\n")
    Path(readme).write_text(pattern.sub(lambda _: BEGIN + note + END, content))


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("values")
    parser.add_argument("run")
    parser.add_argument("--readme")
    arguments = parser.parse_args()
    try:
        text = render(arguments.values, arguments.run)
        if arguments.readme:
            into_readme(arguments.readme, text, arguments.run)
        else:
            print(text)
    except (TableError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
