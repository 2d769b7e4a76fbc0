#!/usr/bin/env python3
"""Lock transient plot from the loop bench's record (lock.npz in its run folder)."""

import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(folder, output):
    record = np.load(Path(folder) / "lock.npz")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True, dpi=100)
    top.plot(record["time"] * 1e6, record["vtune"], lw=0.8)
    top.set_ylabel("vtune (V)")
    top.grid(alpha=0.3)
    bottom.plot(record["cycle_time"] * 1e6, record["error"] * 1e12, ".", ms=1.5, label="PFD error")
    bottom.plot(record["cycle_time"] * 1e6, record["error_mean"] * 1e12, lw=1, label="64-cycle mean")
    bottom.axhline(float(record["offset"]) * 1e12, color="k", lw=0.6, ls="--", label="bleed offset")
    bottom.set_ylabel("ref - div (ps)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    bottom.legend(fontsize=7, loc="upper right")
    top.set_title(textwrap.fill(str(record["title"]), 80), fontsize=9)
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_lock.py RUN_FOLDER OUTPUT.png")
    main(*sys.argv[1:])
