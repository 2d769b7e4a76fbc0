"""Flow bench: bq_ctrl through the stock ORFS flow to a routed layout, then its reports at each corner."""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
# The flow runs last among the sign-off's benches, where the other benches have left most cores free, so it takes
# every core of the machine. The routed layout and its figures are the same on two threads and on eight.
THREADS = len(os.sched_getaffinity(0))


class ReportError(RuntimeError):
    pass


# Report parsers
def sections(text):
    """Lines of the report script's output by section name."""
    found = {}
    name = None
    for line in text.splitlines():
        marker = re.match(r"^section (\w+)$", line.strip())
        if marker:
            name = marker.group(1)
            if name in found:
                raise ReportError(f"section {name} printed twice")
            found[name] = []
        elif name is not None:
            found[name].append(line.strip())
    return found


def section(text, name):
    found = sections(text)
    if name not in found:
        raise ReportError(f"no {name} section in the report")
    return found[name]


def worst_slack(text, name):
    """Worst slack in ns of the setup or hold section."""
    kind = {"setup": "max", "hold": "min"}[name]
    values = [re.match(rf"^worst slack {kind} (\S+)$", line) for line in section(text, name)]
    values = [value.group(1) for value in values if value]
    if len(values) != 1:
        raise ReportError(f"{name}: expected one worst slack line, got {len(values)}")
    try:
        slack = float(values[0])
    except ValueError:
        raise ReportError(f"{name}: worst slack reads {values[0]}") from None
    if slack != slack or abs(slack) > 1e6:
        raise ReportError(f"{name}: worst slack reads {values[0]}, so no path was timed")
    return slack


def unrouted_nets(text):
    lines = section(text, "unrouted")
    counts = [re.match(r"^unrouted nets (\d+)$", line) for line in lines]
    counts = [int(count.group(1)) for count in counts if count]
    if len(counts) != 1:
        raise ReportError(f"unrouted: expected one count, got {len(counts)}")
    return counts[0]


def antenna_violations(text):
    """(violating nets, violating pins) from check_antennas."""
    lines = section(text, "antenna")
    nets = [re.search(r"ANT-0002\] Found (\d+) net violations", line) for line in lines]
    pins = [re.search(r"ANT-0001\] Found (\d+) pin violations", line) for line in lines]
    nets = [int(found.group(1)) for found in nets if found]
    pins = [int(found.group(1)) for found in pins if found]
    if len(nets) != 1 or len(pins) != 1:
        raise ReportError(f"antenna: expected one net and one pin count, got {len(nets)} and {len(pins)}")
    return nets[0], pins[0]


def cell_count(text):
    """(cells without fillers, their area in um2)."""
    lines = section(text, "cells")
    found = [re.match(r"^cells (\d+) area (\d+(?:\.\d+)?)$", line) for line in lines]
    found = [line for line in found if line]
    if len(found) != 1:
        raise ReportError(f"cells: expected one count, got {len(found)}")
    return int(found[0].group(1)), float(found[0].group(2))


def route_violations(drc_report, route_log):
    """Violations left by the detailed router. Its report lists each one, and the count in its log after the
    last iteration must agree."""
    listed = sum(1 for line in drc_report.splitlines() if line.startswith("violation type:"))
    counts = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)", route_log)
    if not counts:
        raise ReportError("the detailed router's log gives no violation count")
    if "Complete detail routing" not in route_log:
        raise ReportError("detailed routing did not finish")
    if int(counts[-1]) != listed:
        raise ReportError(f"the router's log counts {counts[-1]} violations and its report lists {listed}")
    return listed


# Runs
def corners():
    """Liberty and OpenRCX rules of each corner. The kit's own OpenRCX sets give 2.3 to 2.9 times the flow's
    capacitance on the same layout, their minimum above the flow's nominal, so both corners take the flow's."""
    liberty = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
    rules = Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2" / "rcx_patterns.rules"
    return {
        "slow": (liberty / "sg13g2_stdcell_slow_1p08V_125C.lib", rules),
        "fast": (liberty / "sg13g2_stdcell_fast_1p32V_m40C.lib", rules),
    }


def run(command, log, **options):
    with open(log, "w") as out:
        done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, **options)
    if done.returncode != 0:
        tail = "".join(Path(log).read_text(errors="replace").splitlines(True)[-30:])
        raise ReportError(f"{command[0]} failed ({done.returncode}), see {log}:\n{tail}")
    return Path(log).read_text(errors="replace")


def flow(work):
    flow_home = Path(os.environ["FLOW_HOME"])
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
         f"WORK_HOME={work}", f"NUM_CORES={THREADS}", "route"], work / "flow.log")
    design = Path("ihp-sg13g2") / "bq_ctrl" / "base"
    return work / "results" / design, work / "reports" / design, work / "logs" / design


def reports(work, results, corner, liberty, rules):
    environment = dict(os.environ, BQ_ODB=str(results / "5_route.odb"), BQ_LIBERTY=str(liberty),
                       BQ_SDC=str(ROOT / "flow" / "constraints.sdc"), BQ_RCX_RULES=str(rules),
                       BQ_SPEF=str(work / f"bq_ctrl_{corner}.spef"))
    return run(["openroad", "-no_init", "-threads", str(THREADS), "-exit", str(ROOT / "flow" / "reports.tcl")],
               work / f"reports_{corner}.log", env=environment, cwd=work)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, help="run folder (default: the bench's, or build/flow/work)")
    arguments = parser.parse_args()
    work = arguments.work or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow" / "work")) / "orfs"
    work = work.resolve()

    started = time.monotonic()
    try:
        results, report_folder, logs = flow(work)
        drc = report_folder / "5_route_drc.rpt"
        route_log = logs / "5_2_route.log"
        if not drc.exists() or not route_log.exists():
            raise ReportError(f"the flow left no {drc.name} or {route_log.name}")
        violations = route_violations(drc.read_text(errors="replace"), route_log.read_text(errors="replace"))

        table = corners()
        slow = reports(work, results, "slow", *table["slow"])
        fast = reports(work, results, "fast", *table["fast"])
        unrouted = unrouted_nets(slow)
        antenna_nets, antenna_pins = antenna_violations(slow)
        setup = worst_slack(slow, "setup")
        hold = worst_slack(fast, "hold")
        cells, area = cell_count(slow)
    except (ReportError, KeyError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    own = resource.getrusage(resource.RUSAGE_SELF)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"route_violations = {violations + unrouted}")
    print(f"drc_violations = {violations}")
    print(f"unrouted_nets = {unrouted}")
    print(f"antenna_violations = {antenna_nets}")
    print(f"antenna_pins = {antenna_pins}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"cells = {cells}")
    print(f"cell_area_um2 = {area:.1f}")
    print(f"wall_seconds = {time.monotonic() - started:.1f}")
    print(f"bench_cpu_seconds = {own.ru_utime + own.ru_stime + used.ru_utime + used.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
