"""Printed figures of the loop bench, and the table of its logs at several ratios."""

import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop_spice  # noqa: E402
from loop_judge import trend  # noqa: E402
from spicerun import SimulationError  # noqa: E402


def report_fit(fit):
    print(f"band = {fit.band}")
    for code, frequency in enumerate(fit.band_frequencies):
        print(f"band{code}_ghz = {frequency / 1e9:.5f}")
    for value, frequency in zip(fit.vtune, fit.frequency):
        print(f"fit_{int(round(value * 1000)):04d}mv_ghz = {frequency / 1e9:.5f}")


def report_lock(verdict, prefix=""):
    print(f"{prefix}lock_verdict: {verdict.reason or 'locked'}")
    print(f"{prefix}locked = {int(verdict.locked)}")
    print(f"{prefix}error_mean_ps = {verdict.error_means[1] * 1e12:.2f}")
    print(f"{prefix}drift_ps = {verdict.drift * 1e12:.2f}")
    print(f"{prefix}offset_error_ps = {verdict.offset_error * 1e12:.2f}")
    print(f"{prefix}period_ppm = {verdict.period_ppm:.2f}")


def report_cycles(cycles):
    print("periods: " + " ".join(map(str, cycles["counts"])))
    print("words: " + " ".join(map(str, cycles["words"])))
    print("corrected_error_ps: " + " ".join(f"{value * 1e12:.1f}" for value in cycles["corrected"]))
    print(f"periods_checked = {len(cycles['counts'])}")
    print(f"count_errors = {cycles['count_errors']}")
    print(f"power_mw = {cycles['power_mw']:.3f}")


def report_time(started):
    """Wall minutes, the core minutes that the runs took one process each, and ms a point of the runs that wrote
    every time point."""
    print(f"bench_minutes = {(time.monotonic() - started) / 60:.2f}")
    print(f"bench_core_minutes = {loop_spice.TALLY['seconds'] / 60:.2f}")
    if loop_spice.TALLY["rows"]:
        print(f"bench_ms_per_point = {loop_spice.TALLY['timed_seconds'] * 1e3 / loop_spice.TALLY['rows']:.2f}")


def report_resolution(prefix, corrected):
    """Correction over the compared cycles and the corrected error's own scatter, from its trend."""
    smooth, residual = trend(corrected)
    correction = smooth[0] - smooth[-1]
    print(f"{prefix}_correction_ps = {correction * 1e12:.1f}")
    print(f"{prefix}_residual_ps = {residual * 1e12:.2f}")
    print(f"{prefix}_resolution = {abs(correction) / residual:.1f}")


def name_runs(run, figures):
    """Names the run that each figure comes from."""
    for figure in figures:
        print(f"{figure}_run: {run}")


def vco_drift(cycles, fit):
    """Lines on the transistor VCO over the lead and the first compared cycles: its frequency, vtune, its distance
    from the fit's curve at that vtune, and the MMD's edge less the nearest I-clock edge. The loop's correction moves
    vtune and the frequency with it, so a drift of the oscillator's own shows as a change of the distance."""
    lead = cycles["lead_cycles"]
    distance = cycles["cycle_frequency"] - fit.spline()(cycles["cycle_vtune"])

    def row(values, scale, digits):
        text = [f"{value * scale:.{digits}f}" for value in values]
        return " ".join(text[:lead]) + " | " + " ".join(text[lead:])

    return [f"cycles_vco_ghz: {row(cycles['cycle_frequency'], 1e-9, 5)}",
            f"cycles_vtune_v: {row(cycles['cycle_vtune'], 1, 4)}",
            f"cycles_vco_from_fit_mhz: {row(distance, 1e-6, 2)}",
            f"cycles_mmd_lag_ps: {row(cycles['mmd_lag'], 1e12, 1)}",
            f"cycles_vco_drift_mhz = {(distance[-1] - distance[0]) * 1e-6:.2f}"]


# Columns of the ratio table (make loop-ratios)
RATIO_COLUMNS = [("channel_ghz", "Channel (GHz)"), ("band", "Band"), ("vtune_lock", "vtune at lock (V)"),
                 ("locked", "locked"), ("error_mean_ps", "Mean PFD error (ps)"), ("drift_ps", "Drift (ps)"),
                 ("offset_error_ps", "From offset (ps)"), ("period_ppm", "Period (ppm)"),
                 ("count_errors", "Count errors"), ("sign_ok", "sign_ok"), ("cycles_correction_ps", "Correction (ps)"),
                 ("model_err_pct", "model_err_pct"), ("bench_minutes", "Minutes"),
                 ("bench_core_minutes", "Core minutes")]


def ratio_table(logs):
    """Markdown table of the loop bench's figures at each ratio, from the command.log of each run."""
    rows = []
    for path in logs:
        text = Path(path).read_text()
        figures = dict(re.findall(r"(?m)^(\w+) = (\S+)\s*$", text))
        if "ratio" not in figures:
            raise SimulationError(f"{path}: no ratio, so not a loop bench log")
        verdict = re.search(r"(?m)^lock_verdict: (.*)$", text)
        failure = re.search(r"(?m)^loop bench failed: (.*)$", text)
        rows.append((float(figures["ratio"]), [figures.get(key, "none") for key, _ in RATIO_COLUMNS],
                     failure[1] if failure else verdict[1] if verdict else "no verdict"))
    lines = ["| Ratio | " + " | ".join(heading for _, heading in RATIO_COLUMNS) + " | Verdict |",
             "|---" * (len(RATIO_COLUMNS) + 2) + "|"]
    for ratio, values, verdict in sorted(rows):
        lines.append(f"| {ratio:.2f} | " + " | ".join(values) + f" | {verdict} |")
    return "\n".join(lines)
