"""ngspice runs of a command bench in the corner's own folder, one thread a run."""

import atexit
import os
import re
import resource
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def workers_for(cores):
    """ngspice processes that one bench may run side by side on a machine of this many cores: all of them, each after
    the first only while the machine has a core free (see start). signoff runs benches and corners beside each other
    as well; at the end of a sign-off, where the filter fault's model bench and the last rows' benches run with cores
    to spare, every core ends them sooner."""
    return max(1, cores)


CORES = len(os.sched_getaffinity(0))
WORKERS = int(os.environ.get("BQ_WORKERS") or workers_for(CORES))


def ready_threads():
    """Threads that the kernel holds ready to run on the whole machine now, the reading one among them."""
    for line in Path("/proc/stat").read_text().split("\n"):
        if line.startswith("procs_running "):
            return int(line.split()[1])
    raise SimulationError("/proc/stat has no procs_running line")


def may_start(own, ready, cores):
    """Whether a bench with `own` simulator processes going starts one more: its first at once, so that it always moves
    on, and each further one only while fewer than `cores` other threads are ready to run (`ready` counts the
    reader). More processes than cores cost more CPU time for the same work: sixteen copies of the pfd deck on 8 cores
    took 86 s of CPU each, eight took 72 (doc/notes/sign-off-cost.md)."""
    return own == 0 or ready - 1 < cores


_gate = threading.Condition()
_own = 0
_last = threading.local()


def start(argv, cwd):
    """Start a simulator's process once may_start allows it. The process is started while the gate is held, so the
    next look at the machine counts it."""
    global _own
    with _gate:
        while not may_start(_own, ready_threads(), CORES):
            _gate.wait(2)  # a second look after 2 s, or as soon as one of this bench's runs ends
        process = subprocess.Popen(argv, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
        _own += 1
    return process


def ended():
    global _own
    with _gate:
        _own -= 1
        _gate.notify_all()


def run(argv, cwd, timeout=None):
    """subprocess.run of a simulator (ngspice, vvp) with its output captured, started by start. The timeout counts
    from the process's start, not from the wait for a core."""
    process = start([str(word) for word in argv], cwd)
    started = time.monotonic()
    try:
        stdout, stderr = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        process.kill()
        process.communicate()
        raise
    finally:
        _last.seconds = time.monotonic() - started
        ended()
    return subprocess.CompletedProcess(process.args, process.returncode, stdout, stderr)


def last_seconds():
    """Wall seconds of this thread's last process from its start to its end, without its wait for a core."""
    return _last.seconds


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
    done = run(["ngspice", "-b", deck.name], corner.folder)
    log = done.stdout + done.stderr
    (corner.folder / f"{name}.log").write_text(log)
    bad = [line.strip() for line in log.split("\n") if ERROR_LINE.search(line)]
    if done.returncode or bad:
        raise SimulationError(f"{name}: ngspice failed ({bad[:2] or done.returncode}); see {deck.with_suffix('.log')}")
    points = re.findall(r"No\. of Data Rows\s*:\s*(\d+)", log)
    seconds = last_seconds()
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
