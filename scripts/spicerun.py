"""ngspice runs of a command bench in the corner's own folder, one thread a run."""

import atexit
import os
import re
import resource
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def workers_for(cores):
    """ngspice processes that one bench runs side by side on a machine of this many cores. signoff runs benches
    and corners beside each other as well, so a bench takes half the cores and never more than three."""
    return min(3, max(1, cores // 2))


WORKERS = int(os.environ.get("BQ_WORKERS") or workers_for(len(os.sched_getaffinity(0))))


def cpu_seconds():
    """CPU seconds of this process and of every process that it waited for (ngspice, Icarus, the compilers)."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def print_cpu_seconds():
    print(f"bench_cpu_seconds = {cpu_seconds():.1f}", flush=True)


class SimulationError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls):
        """The corner that signoff runs the bench at. The bench's CPU seconds are printed when it ends, for the
        CI log's table of bench times."""
        try:
            corner = cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                         float(os.environ["SIGNOFF_TEMP"]), Path(os.environ["SIGNOFF_HEADER"]),
                         Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]))
        except KeyError as missing:
            raise SimulationError(f"{missing} is not set: run this bench through signoff") from None
        atexit.register(print_cpu_seconds)
        return corner


ERROR_LINE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|Timestep too small|simulation\(s\) aborted|error:|time is behind")


def ngspice(corner, name, body, every_point=True):
    """Run a deck in the corner's folder. Any ngspice error stops the bench. every_point says whether the
    written rows are all the time points, as they are unless the analysis starts late."""
    deck = corner.folder / f"{name}.sp"
    deck.write_text(f"* badger-quad {name}\n.include {corner.header}\n.include {corner.netlist}\n{body}\n.end\n")
    started = time.monotonic()
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (corner.folder / f"{name}.log").write_text(log)
    bad = [line.strip() for line in log.split("\n") if ERROR_LINE.search(line)]
    if done.returncode or bad:
        raise SimulationError(f"{name}: ngspice failed ({bad[:2] or done.returncode}); see {deck.with_suffix('.log')}")
    points = re.findall(r"No\. of Data Rows\s*:\s*(\d+)", log)
    seconds = time.monotonic() - started
    print(f"run_{name}_seconds = {seconds:.1f}", flush=True)
    if points and every_point:
        print(f"run_{name}_ms_per_point = {seconds * 1e3 / sum(map(int, points)):.2f}", flush=True)
    return log


def groups(count, workers):
    """Indices 0..count-1 dealt over the worker processes."""
    workers = max(1, min(workers, count))
    return [list(range(count))[first::workers] for first in range(workers)]


def ngspice_many(corner, decks, workers=WORKERS):
    """Run {name: body} side by side; returns {name: log}. The first failure stops the bench."""
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = {name: pool.submit(ngspice, corner, name, body) for name, body in decks.items()}
        return {name: future.result() for name, future in futures.items()}
