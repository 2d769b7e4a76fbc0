#!/usr/bin/env python3
"""Lock transient and step response plots from the loop bench's run folder."""

import re
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

# Corrected-error lines of command.log: label, transistor line, model line
RESPONSES = [("Settling run", "settle_corrected_error_ps", "settle_model_corrected_error_ps"),
             ("Ten transistor cycles", "corrected_error_ps", "cycles_model_corrected_error_ps")]


def lock(folder, output):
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
    save(figure, output)


def series(log, name):
    found = re.search(rf"(?m)^{name}: (.*)$", log)
    if not found:
        raise SystemExit(f"command.log has no line {name}")
    return np.array([float(value) for value in found[1].split()])


def step(folder, output):
    """The MASH-corrected error after the step of each run and of the model, each less its own first value."""
    log = (Path(folder) / "command.log").read_text()
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4), dpi=100)
    for axis, (label, transistor_line, model_line) in zip(axes, RESPONSES):
        transistor, model = series(log, transistor_line), series(log, model_line)
        axis.plot(transistor - transistor[0], ".-", ms=3, lw=0.8, label=label.lower())
        axis.plot(model - model[0], ".-", ms=3, lw=0.8, label="model")
        axis.set_title(label, fontsize=9)
        axis.set_xlabel("reference cycle after the step")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7)
    axes[0].set_ylabel("corrected error change (ps)")
    save(figure, output)


def save(figure, output):
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)


if __name__ == "__main__":
    arguments = sys.argv[1:]
    plot = lock
    if arguments[:1] == ["--step"]:
        plot, arguments = step, arguments[1:]
    if len(arguments) != 2:
        sys.exit("usage: plot_lock.py [--step] RUN_FOLDER OUTPUT.png")
    plot(*arguments)
