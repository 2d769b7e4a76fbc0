#!/usr/bin/env python3
"""Phase noise by source at the I/Q outputs from a vco_pn run, with the pump measured at the same corner."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loopfilter  # noqa: E402
import noise_budget  # noqa: E402
import pump_noise  # noqa: E402
import vco_noise  # noqa: E402
from spicerun import ROOT, Corner, SimulationError  # noqa: E402

import matplotlib  # noqa: E402
import numpy as np  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LABELS = {"vco": "VCO", "pump": "pump", "filter_r2": "filter R2", "filter_r3": "filter R3",
          "reference": "reference floor", "mash": "MASH 1-1"}
# geometric step of the pump code
CODE_STEP = 1.0676


def gain_target():
    """Icp times |Kvco| that the gain trim aims at, in A Hz/V, from the RTL."""
    match = re.search(r"parameter\s+real\s+TARGET\s*=\s*([0-9.eE+-]+)", (ROOT / "rtl" / "bq_gain.sv").read_text())
    if not match:
        raise ValueError("rtl/bq_gain.sv has no TARGET parameter")
    return float(match[1]) * 1e-6 * 1e6


def pump_at_aim(run, vdd, temp, aim, reset):
    """Pump noise at the code nearest the trim's aim, from the project's schematics at the run's corner."""
    folder = run / "pump"
    folder.mkdir(exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text("".join(f".include {ROOT / 'cells' / name}\n" for name in ("bq_bias.sp", "bq_cp.sp")))
    corner = Corner(run.name, vdd, temp, run / "header.spice", netlist, folder)
    code = 8
    for _ in range(3):
        pump = pump_noise.measure(corner, code, reset)
        better = min(15, max(0, code + round(math.log(aim / pump.current) / math.log(CODE_STEP))))
        if better == code:
            return pump, code
        code = better
    return pump, code


def plot(result, title, source, path):
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for name, label in LABELS.items():
        axes.semilogx(result.frequency, result.dbc_iq(name),
                      label=f"{label}, {result.jitter[name] * 1e12:.2f} ps")
    total = sum(result.densities.values())
    axes.semilogx(result.frequency, 10 * np.log10(total / 8), "k", linewidth=2,
                  label=f"total, {result.total * 1e12:.2f} ps rms")
    axes.set_xlabel("offset from the I/Q carrier (Hz)")
    axes.set_ylabel("L(f) at I/Q (dBc/Hz)")
    axes.set_ylim(-170, -80)
    axes.grid(True, which="both", alpha=0.3)
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7, loc="lower left")
    figure.text(0.01, 0.01, f"Written by scripts/plot_phase_noise.py from {source}.\nAn estimate from simulated "
                "impulse sensitivity and device noise (.noise), schematic.", fontsize=6)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="corner folder of a vco_pn run, holding vco_noise.json")
    parser.add_argument("out", type=Path)
    parser.add_argument("--reset-ps", type=float, required=True, help="PFD reset pulse at the run's corner")
    arguments = parser.parse_args(argv)
    arguments.run = arguments.run.resolve()
    try:
        record = json.loads((arguments.run / "vco_noise.json").read_text())
        vco = vco_noise.load_noise(record)
        kvco, vdd, temp = float(record["kvco_hz_per_v"]), float(record["vdd"]), float(record["temp_c"])
        aim = gain_target()
        pump, code = pump_at_aim(arguments.run, vdd, temp, aim / abs(kvco), arguments.reset_ps * 1e-12)
        loop = noise_budget.Loop(icp=pump.current, kvco=kvco, ratio=2 * noise_budget.mash.mean_ratio(
            noise_budget.mash.FRAC_14_4, 14), lpf=loopfilter.PLAN)
        result = noise_budget.budget(loop, vco, pump, temp + 273.15)
    except (OSError, KeyError, ValueError, SimulationError) as error:
        print(f"plot_phase_noise failed: {error}", file=sys.stderr)
        return 1
    result.save(arguments.run / "noise_budget.json")
    margin, unity = loopfilter.phase_margin(loop.lpf, loop.icp, abs(loop.kvco), loop.ratio)
    print(f"# {record.get('corner')}: pump code {code} at {pump.current * 1e6:.1f} uA, Kvco {kvco / 1e6:.1f} MHz/V, "
          f"bandwidth {loopfilter.bandwidth(loop.lpf, loop.icp, abs(loop.kvco), loop.ratio) / 1e6:.3f} MHz, "
          f"margin {margin:.1f} deg, filter of the plan with 1 pF of varactor")
    print("\n".join(result.lines()))
    print(f"jitter_ps = {result.total * 1e12:.4f}")
    plot(result, f"{record.get('corner')}: VCO {vco.frequency / 1e9:.3f} GHz, pump code {code}, "
         f"loop {loopfilter.bandwidth(loop.lpf, loop.icp, abs(loop.kvco), loop.ratio) / 1e6:.2f} MHz",
         record.get("source", str(arguments.run)), arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
