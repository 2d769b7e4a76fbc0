"""ngspice runs of the loop bench, tallied for its core minutes and ms a point, and the edges of their records."""

import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lockmeasure  # noqa: E402
from spicerun import last_seconds, ngspice  # noqa: E402


# Simulator time of the bench's runs, for its core minutes and ms a point
TALLY = {"seconds": 0.0, "timed_seconds": 0.0, "rows": 0}
TALLY_LOCK = threading.Lock()


def run_deck(corner, name, deck, every_point=True):
    """ngspice on one deck, counted in TALLY."""
    log = ngspice(corner, name, deck, every_point=every_point)
    seconds = last_seconds()
    rows = sum(map(int, re.findall(r"No\. of Data Rows\s*:\s*(\d+)", log)))
    with TALLY_LOCK:
        TALLY["seconds"] += seconds
        if every_point and rows:
            TALLY["timed_seconds"] += seconds
            TALLY["rows"] += rows
    return log


def run_decks(corner, decks, workers):
    """{name: deck} side by side on the worker processes; the first failure stops the bench."""
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = {name: pool.submit(run_deck, corner, name, deck) for name, deck in decks.items()}
        return {name: future.result() for name, future in futures.items()}


@contextmanager
def step(name):
    started = time.monotonic()
    yield
    print(f"step_{name}_minutes = {(time.monotonic() - started) / 60:.2f}", flush=True)


def edges(time_axis, signal, level=0.0, rising=True):
    return lockmeasure.crossings(time_axis, signal, level, rising)
