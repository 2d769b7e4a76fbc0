"""The README's results table, from the spec tables that signoff runs leave behind."""

import argparse
import csv
import fnmatch
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BEGIN = "<!-- results: begin -->"
END = "<!-- results: end -->"

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

# What signoff's netlist column means here
NETLISTS = {"schematic": "schematic", "layout": "extracted layout", "configured": "configured netlist"}

# Figures that do not come from the netlist that signoff names, by row or by bench
SOURCES = {
    "model": "model",
    "model_match": "model against {netlist}",
    "logic": "RTL",
    "flow": "logic layout",
}


class TableError(RuntimeError):
    pass


@dataclass
class Row:
    name: str
    label: str
    bench: str
    specification: bool
    limit: str = ""
    unit: str = ""
    corners: list = field(default_factory=list)


@dataclass
class Line:
    label: str
    limit: str
    worst: str
    unit: str
    where: str
    least: str
    greatest: str
    status: str
    name: str = ""
    run: str = ""
    netlists: list = field(default_factory=list)


def read_config(path, root=ROOT, specification=False, seen=None):
    """The [[spec]] rows of a configuration, included files first, as signoff orders them."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: {error}") from None
    included = data.get("include", [])
    rows = []
    for other in [included] if isinstance(included, str) else included:
        rows += read_config(Path(root, other), root, specification or other.endswith(".limits.toml"), seen)
    for entry in data.get("spec", []):
        if "name" not in entry:
            raise TableError(f"{path}: a [[spec]] row without a name")
        bench = entry.get("figure", "").rpartition(".")[0]
        bars = [f"at {word} {entry[key]:.7g}" for word, key in (("least", "min"), ("most", "max")) if key in entry]
        rows.append(Row(entry["name"], entry.get("about") or entry["name"], bench, specification,
                        ", ".join(bars) or "no limit", entry.get("unit", ""), list(entry.get("corners", []))))
    return rows


def split_cells(line):
    """Cells of one markdown table line, with signoff's escaped bars put back."""
    text = line.strip()
    if not (text.startswith("|") and text.endswith("|")):
        raise TableError(f"not a table line: {line!r}")
    cells = re.split(r"(?<!\\)\|", text[1:-1])
    return [cell.strip().replace(r"\|", "|") for cell in cells]


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no spec table at {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 2 or split_cells(lines[0]) != TABLE_HEADER:
        raise TableError(f"{path}: unexpected header {lines[:1]}")
    if set(lines[1].replace("|", "").strip()) - {"-"}:
        raise TableError(f"{path}: unexpected second line {lines[1]!r}")
    table = []
    for number, line in enumerate(lines[2:], start=3):
        cells = split_cells(line)
        if len(cells) != len(TABLE_HEADER):
            raise TableError(f"{path}:{number}: expected {len(TABLE_HEADER)} cells, got {len(cells)}")
        table.append(Line(*cells))
    return table


def read_values(path):
    """{row: [(where, value, netlist)]} from a values.csv. A missing file or a garbled line fails."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no figures at {path}")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != VALUES_HEADER:
            raise TableError(f"{path}: unexpected header")
        values = {}
        for number, line in enumerate(reader, start=2):
            if len(line) != len(VALUES_HEADER):
                raise TableError(f"{path}:{number}: expected {len(VALUES_HEADER)} fields, got {line}")
            try:
                value = float(line[2])
            except ValueError:
                raise TableError(f"{path}:{number}: {line[2]!r} is not a number") from None
            if not math.isfinite(value):
                raise TableError(f"{path}:{number}: {line[2]!r} is not a finite number")
            values.setdefault(line[0], []).append((line[1], value, line[4]))
    return values


def read_run(folder, label, rows):
    """The lines of one run's spec table, each named after its configuration row and checked against values.csv."""
    folder = Path(folder)
    table = read_table(folder / "spec" / "table.md")
    values = read_values(folder / "spec" / "values.csv")

    # signoff writes the rows in configuration order, so two rows with the same about text are told apart by order
    position = 0
    for line in table:
        while position < len(rows) and rows[position].label != line.label:
            position += 1
        if position == len(rows):
            raise TableError(f"{folder}: table row {line.label!r} matches no [[spec]] row in order")
        line.name, line.run = rows[position].name, label
        position += 1

    named = {line.name for line in table}
    if stray := sorted(set(values) - named):
        raise TableError(f"{folder}: values.csv has figures for {stray}, which the table does not list")
    for line in table:
        found = values.get(line.name, [])
        if bool(line.worst) != bool(found):
            raise TableError(f"{folder}: {line.name} has a worst figure of {line.worst or 'none'} and "
                             f"{len(found)} values in values.csv")
        if found and not any(where == line.where and f"{value:.5g}" == line.worst for where, value, _ in found):
            raise TableError(f"{folder}: {line.name}'s worst figure {line.worst} at {line.where} is not among its values")
        line.netlists = sorted({netlist for _, _, netlist in found})
    return table


def read_pending(path):
    """[(key, reason)] from signoff/pending."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no pending list at {path}")
    pending = []
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.strip().partition(" ")
            pending.append((key, reason.strip()))
    return pending


def pending_reason(name, configuration, pending):
    """The reason of the pending row that covers this spec row, or ''. Keys follow signoff's NAME:CHECK:ITEM with
    * in NAME and ITEM, and the project's own stretch_ROW keys."""
    for key, reason in pending:
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatchcase(configuration, parts[0]) \
                and fnmatch.fnmatchcase(name, parts[2]):
            return reason
        if key == f"stretch_{name}":
            return reason
    return ""


def source_text(row, line):
    if not line.netlists:
        return ""
    netlist = ", ".join(NETLISTS.get(netlist, netlist) for netlist in line.netlists)
    return SOURCES.get(row.name, SOURCES.get(row.bench, "{netlist}")).format(netlist=netlist)


def merge(runs):
    """{row name: line} over several runs. A row measured in two runs is an error, because choosing between them
    would be a judgement of our own."""
    merged = {}
    for table in runs:
        for line in table:
            earlier = merged.get(line.name)
            if earlier and earlier.worst and line.worst:
                raise TableError(f"{line.name} has figures in both {earlier.run} and {line.run}")
            if not earlier or line.worst:
                merged[line.name] = line
    return merged


def cells_for(row, line, reason, brief=False):
    """A row's cells. brief leaves the run to the table's caption and the pending reason to signoff/pending."""
    if line is None:
        status = "not run"
        cells = [row.limit, "", "", row.unit, "", "", "", status]
    else:
        status = line.status
        source = source_text(row, line) if brief else f"{source_text(row, line)}, {line.run}"
        cells = [line.limit, line.worst, line.where, line.unit, line.least, line.greatest,
                 source if line.worst else "", status]
    if reason:
        cells[-1] = f"{status} (pending)" if brief else f"{status} (pending: {reason})"
    return [row.name, row.label] + cells


def table(rows, merged, configuration, pending, brief=False):
    header = ["Row", "What", "Limit", "Worst", "At", "Unit", "Least", "Greatest",
              "Source" if brief else "Source and run", "Status"]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for row in rows:
        cells = cells_for(row, merged.get(row.name), pending_reason(row.name, configuration, pending), brief)
        lines.append("| " + " | ".join(cell.replace("|", "/") for cell in cells) + " |")
    return "\n".join(lines)


def render(runs, config=ROOT / "signoff/pll.toml", pending=ROOT / "signoff/pending", root=ROOT, brief=False):
    """runs is [(folder, label)]. brief gives the specification's rows alone, for the README's front page."""
    if not runs:
        raise TableError("no run given")
    rows = read_config(config, root)
    if not rows:
        raise TableError(f"{config} has no [[spec]] rows")
    merged = merge([read_run(folder, label, rows) for folder, label in runs])
    waiting = read_pending(pending)
    configuration = Path(config).name.removesuffix(".toml")
    specification = [row for row in rows if row.specification]
    own = [row for row in rows if not row.specification]
    parts = []
    if brief:
        if not specification:
            raise TableError(f"{config} includes no rows of the specification")
        names = " and ".join(label for _, label in runs)
        return (f"Rows of the specification, from {names}:\n\n"
                f"{table(specification, merged, configuration, waiting, brief=True)}\n\n"
                f"The reasons of pending rows are in `signoff/pending`, and the project's own rows in "
                f"`doc/datasheet.md`.\n")
    if specification:
        parts.append(f"Rows of the specification:\n\n{table(specification, merged, configuration, waiting)}\n")
    if own:
        shown = Path(config).resolve()
        shown = shown.relative_to(root) if shown.is_relative_to(root) else shown
        parts.append(f"The project's own rows (`{shown.as_posix()}`):\n\n"
                     f"{table(own, merged, configuration, waiting)}\n")
    return "\n".join(parts)


def into_readme(readme, text, runs):
    content = Path(readme).read_text()
    pattern = re.compile(re.escape(BEGIN) + r".*?" + re.escape(END), re.S)
    if not pattern.search(content):
        raise TableError(f"{readme} has no results markers")
    names = " and ".join(label for _, label in runs)
    note = (f"\n<!-- generated by scripts/results_table.py from the spec tables of {names}; "
            f"edit the generator, not this table -->\n\n{text}\n")
    Path(readme).write_text(pattern.sub(lambda _: BEGIN + note + END, content))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", nargs=2, action="append", metavar=("FOLDER", "LABEL"), required=True,
                        help="a signoff run or sim folder (build/signoff/pll) and the words that name it in the table")
    parser.add_argument("--config", default=str(ROOT / "signoff/pll.toml"))
    parser.add_argument("--pending", default=str(ROOT / "signoff/pending"))
    parser.add_argument("--readme")
    parser.add_argument("--brief", action="store_true", help="the specification's rows alone, without reasons")
    arguments = parser.parse_args()
    runs = [(Path(folder), label) for folder, label in arguments.run]
    try:
        text = render(runs, arguments.config, arguments.pending, brief=arguments.brief)
        if arguments.readme:
            into_readme(arguments.readme, text, runs)
        else:
            print(text)
    except (TableError, OSError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
