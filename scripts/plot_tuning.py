#!/usr/bin/env python3
"""Band coverage plot from the vco bench's logs: the frequency span of every code over the vtune window, by corner."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def spans(log):
    """{code: (frequency at vtune 0.3 V, frequency at the top of the window)} from one run log."""
    values = {(int(code), end): float(value) for code, end, value in
              re.findall(r"(?m)^f_k(\d)_(lo|hi)_ghz\s*=\s*([-+0-9.eE]+)\s*$", Path(log).read_text())}
    codes = sorted({code for code, _ in values})
    if not codes or any((code, end) not in values for code in codes for end in ("lo", "hi")):
        raise ValueError(f"{log}: the code frequencies are incomplete")
    return {code: (values[code, "lo"], values[code, "hi"]) for code in codes}


def main(spec_folder, output):
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for offset, corner in zip((-0.2, 0.0, 0.2), ("slow", "tt", "fast")):
        runs = sorted(Path(spec_folder, "vco").glob(f"{corner}*/run.log"))
        if not runs:
            raise SystemExit(f"no vco run at {corner} under {spec_folder}")
        for code, (low_end, high_end) in spans(runs[0]).items():
            axes.plot([code + offset] * 2, [low_end, high_end], lw=4, solid_capstyle="butt",
                      color={"slow": "tab:blue", "tt": "tab:green", "fast": "tab:red"}[corner],
                      label=corner if code == 0 else None)
    axes.axhspan(3.52, 3.68, color="0.85", zorder=0, label="channel")
    axes.set_xlabel("band code")
    axes.set_ylabel("VCO frequency (GHz)")
    axes.set_title("bq_vco over the vtune window (schematic, vco bench)", fontsize=9)
    axes.legend(fontsize=7, ncol=4)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_tuning.py SPEC_FOLDER OUTPUT.png")
    main(*sys.argv[1:])
