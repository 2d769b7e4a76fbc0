#!/usr/bin/env python3
"""The model bench at one corner: block fits, calibration of the loop model by the logic, and the loop figures."""

import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import brentq
from scipy.signal.windows import flattop

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop_model  # noqa: E402
import loopfilter  # noqa: E402
import mash  # noqa: E402
import model_fit  # noqa: E402
import model_params  # noqa: E402
import noise_budget  # noqa: E402
import pump_noise  # noqa: E402
import rawfile  # noqa: E402
import vco_noise  # noqa: E402
import lockmeasure  # noqa: E402
from spicerun import ROOT, WORKERS, Corner, SimulationError  # noqa: E402

F_REF = 125e6
FRAC = mash.FRAC_14_4
NINT = 14
RATIO = mash.mean_ratio(FRAC, NINT)
HOLD_CYCLES = 8192
# Reference cycles the logic may take from its start write to ready; it took about 50,000 at tt
READY_LIMIT = 200000
DRIFT_ENDS = (-40.0, 125.0)
WINDOW_SHIFT = 0.25


class BenchError(RuntimeError):
    pass


def gain_parameter(name):
    """A parameter of bq_gain, read from the RTL itself."""
    text = (ROOT / "rtl" / "bq_gain.sv").read_text()
    match = re.search(rf"parameter\s+(?:real|int)\s+{name}\s*=\s*([0-9.eE+-]+)", text)
    if not match:
        raise BenchError(f"rtl/bq_gain.sv has no {name} parameter")
    return float(match[1])


def gain_target():
    """Icp times |Kvco| that bq_gain aims at, in uA MHz/V."""
    return gain_parameter("TARGET")


def calibrate(params, folder, nint=NINT, frac=FRAC, hold=HOLD_CYCLES, record=None, name="ctrl"):
    """bq_ctrl around the model from cold start to ready at the channel, then hold locked cycles, whose PFD errors
    go to the record file if one is named."""
    sources = sorted(str(path.relative_to(ROOT)) for path in (ROOT / "rtl").glob("*.sv"))
    vvp = loop_model.compile_model(folder, "bq_model_ctrl", f"{name}.vvp", {}, sources + ["benches/model_ctrl.sv"])
    model_params.write_params(params, Path(folder) / f"{name}.params")
    plusargs = [f"+params={name}.params", f"+hold={hold}", f"+limit={READY_LIMIT}", f"+nint={nint}", f"+frac={frac}"]
    if record:
        plusargs.append(f"+record={record}")
    log, seconds = loop_model.run_model(folder, vvp, plusargs, count_assertions=True)
    ready = re.search(r"ctrl_ready (\d) cal_fail (\d) cycles (\d+) band (\d+) icp (\d+) vtune ([0-9.eE+-]+)", log)
    held = re.search(r"model_ctrl_done held (\d+) error_mean_ps ([0-9.eE+-]+) error_min_ps ([0-9.eE+-]+) "
                     r"error_max_ps ([0-9.eE+-]+) vtune ([0-9.eE+-]+) lock (\d) ready (\d)", log)
    errors = re.search(r"model_errors count (\d+) compliance (\d+) ratio (\d+) tap (\d+)", log)
    if not ready:
        raise BenchError("the calibration run printed no ready line")
    if ready[1] != "1":
        raise BenchError(f"the logic did not reach ready (cal_fail {ready[2]}) in {ready[3]} reference cycles")
    if not held or not errors:
        raise BenchError("the locked hold after ready printed no summary")
    cycles = int(ready[3]) + int(held[1])
    return {"ready_cycles": int(ready[3]), "band": int(ready[4]), "icp": int(ready[5]),
            "error_mean": float(held[2]) * 1e-12, "error_min": float(held[3]) * 1e-12,
            "error_max": float(held[4]) * 1e-12, "vtune": float(held[5]), "lock": int(held[6]),
            "ready_after_hold": int(held[7]), "count_errors": int(errors[1]), "compliance_errors": int(errors[2]),
            "ratio_errors": int(errors[3]), "tap_errors": int(errors[4]), "seconds": seconds,
            "cycles_per_second": cycles / max(seconds, 1e-3)}


# Fractional spur

# Offsets below this belong to the loop's own settling and noise, not to a spur
SPUR_FLOOR_HZ = 200e3


def read_phase(path):
    """Reference edge times (s) and the I clock's cycles since start at each, from the hold's record."""
    rows = []
    for number, line in enumerate(Path(path).read_text().split("\n"), 1):
        if not line.strip():
            continue
        parts = line.split()
        try:
            if len(parts) != 4:
                raise ValueError
            rows.append((float(parts[0]) * 1e-12, float(parts[3])))
        except ValueError:
            raise BenchError(f"{Path(path).name} line {number} is garbled: {line[:60]!r}") from None
    if len(rows) < 256:
        raise BenchError(f"{Path(path).name} holds {len(rows)} cycles, too few for a spectrum")
    return np.array(rows).T


def spur_dbc(times, cycles, reference_hz=F_REF):
    """Largest sideband of the output phase, sampled at the reference edges, above SPUR_FLOOR_HZ and below half the
    reference: (dBc, offset in Hz). The line through the phase is taken out first, and a tone of phase amplitude
    a radians reads 20 log10(a / 2). Broadband noise in a bin reads as a spur too, so the figure can only be high."""
    steps = np.diff(times)
    if np.any(np.abs(steps - 1 / reference_hz) > 1e-12):
        raise BenchError("the phase record is not sampled once a reference period")
    index = np.arange(len(cycles))
    phase = 2 * np.pi * (cycles - np.polyval(np.polyfit(index, cycles, 1), index))
    # A flat-top window reads a tone between bins at its own level
    window = flattop(len(phase))
    spectrum = np.abs(np.fft.rfft(phase * window)) / np.sum(window)
    frequency = np.fft.rfftfreq(len(phase), 1 / reference_hz)
    band = frequency > SPUR_FLOOR_HZ
    peak = np.argmax(np.where(band, spectrum, 0))
    return 20 * np.log10(max(spectrum[peak], 1e-20)), float(frequency[peak])


# Loop figures

def drifted_frequency(params, band, vtune, celsius):
    vco = params["vco"]
    drift = np.polyval(np.asarray(vco["drift_poly"])[::-1], np.clip(vtune, vco["v_low"], vco["v_high"]))
    return model_params.frequency(params, band, vtune) + drift * (celsius - params["temp"])


def drifted_lock(params, band, frequency, celsius):
    """vtune that holds the frequency at another temperature, and the Kvco there in Hz/V."""
    error = lambda v: drifted_frequency(params, band, v, celsius) - frequency
    low, high = -0.5, params["vdd"] + 0.5
    if error(low) * error(high) > 0:
        raise BenchError(f"band {band} cannot hold {frequency / 1e9:.4f} GHz at {celsius:g} C")
    vtune = brentq(error, low, high, xtol=1e-7)
    step = 1e-4
    slope = (drifted_frequency(params, band, vtune + step, celsius)
             - drifted_frequency(params, band, vtune - step, celsius)) / (2 * step)
    return vtune, slope


def loop_at(params, code, kvco, vtune, scale=1.0, ratio=2 * RATIO, lpf=None):
    """(bandwidth in Hz, phase margin in degrees) with the pump and varactor at vtune. lpf gives the filter's
    fitted values at another temperature in place of the set's own."""
    filtered = params if lpf is None else {**params, "lpf": lpf}
    lpf = model_params.loop_filter(filtered, c_load=model_params.varactor_at(params, vtune))
    icp = model_params.pump_current(params, code, vtune) * scale
    margin, _ = loopfilter.phase_margin(lpf, icp, abs(kvco), ratio)
    return loopfilter.bandwidth(lpf, icp, abs(kvco), ratio), margin


def drifted_blocks(params, celsius):
    """(pump scale, filter values) at a drift temperature, as the fit measured them."""
    drift = params.get("drift")
    if not drift or celsius not in drift["temperatures"]:
        raise BenchError(f"the parameter set holds no pump and filter at {celsius:g} C")
    where = drift["temperatures"].index(celsius)
    return drift["pump_scale"][where], drift["lpf"][where]


def loop_figures(params, calibration):
    """Rows at the lock point, at the drifted lock points and at mid-window plus and minus WINDOW_SHIFT. At a
    drifted point the pump and the filter are those measured at that temperature, with the code held."""
    band, code, vtune = calibration["band"], calibration["icp"], calibration["vtune"]
    kvco = model_params.kvco(params, band, vtune)
    locked = model_params.frequency(params, band, vtune)
    points = [("lock", vtune, kvco, 1.0, None)]
    for celsius in DRIFT_ENDS:
        moved, slope = drifted_lock(params, band, locked, celsius)
        points.append((f"drift_{celsius:+.0f}c", moved, slope, *drifted_blocks(params, celsius)))
    middle = params["vdd"] / 2
    for shift in (-WINDOW_SHIFT, WINDOW_SHIFT):
        point = middle + shift
        points.append((f"mid{shift:+.2f}v", point, model_params.kvco(params, band, point), 1.0, None))
    result = []
    for name, point, slope, scale, lpf in points:
        bandwidth, margin = loop_at(params, code, slope, point, scale=scale, lpf=lpf)
        result.append((name, point, slope, bandwidth, margin, scale, lpf))
    return result, gain_errors(params, code, kvco, vtune)


def gain_errors(params, code, kvco, vtune):
    """(loop gain error, Icp |Kvco| error) in percent after the trim. The pump's reference follows 1/R2 by design,
    so the loop gain is Icp R2 |Kvco|, held against bq_gain's target on the plan's R2; the product without R2 is
    the figure that the trim itself aims at."""
    product = model_params.pump_current(params, code, vtune) * 1e6 * abs(kvco) / 1e6
    gain = product * params["lpf"]["r2"] / loopfilter.PLAN.r2
    return 100 * (gain / gain_target() - 1), 100 * (product / gain_target() - 1)


def jitter(params, code, kvco, vtune, vco, pump, corner, scale=1.0, lpf=None):
    """The noise budget of the trimmed loop with the pump and varactor at vtune. The VCO's and the pump's noise
    are those measured at the corner, so at a moved point only the loop's transfer moves, with the pump scaled
    and the filter given as at loop_at."""
    filtered = params if lpf is None else {**params, "lpf": lpf}
    loop = noise_budget.Loop(icp=model_params.pump_current(params, code, vtune) * scale, kvco=float(kvco),
                             ratio=2 * RATIO,
                             lpf=model_params.loop_filter(filtered, c_load=model_params.varactor_at(params, vtune)))
    return noise_budget.budget(loop, vco.noise, pump, corner.temp + 273.15)


def vco_noise_at(corner, band, vtune, frequencies, pool):
    """(band, vtune, vco_noise.Result) at the vtune where the band's fitted cubic meets the channel."""
    poly = model_fit.fit_curves(vtune, [frequencies])[0]
    curve = {"vco": {"poly": [poly] * model_params.BANDS, "v_low": float(vtune[0]), "v_high": float(vtune[-1])}}
    expected = model_params.vtune_for(curve, band, 2 * RATIO * F_REF)
    if expected is None:
        raise BenchError(f"band {band} does not reach {2 * RATIO * F_REF / 1e9:.4f} GHz inside the window")
    carrier = float(model_params.frequency(curve, band, expected))
    kvco = float(model_params.kvco(curve, band, expected))
    return band, expected, vco_noise.measure(corner, band, expected, carrier, kvco, pool)


# What stops a bench built on the block fits: a failed run, fit or model, or an unreadable record
FAILURES = (SimulationError, model_fit.FitError, model_params.ParameterError, BenchError, ValueError,
            rawfile.RawFileError, lockmeasure.RecordError)


def main():
    started = time.monotonic()
    corner = Corner.from_environment()
    try:
        print(f"# block fits at {corner.name}: schematic blocks through the corner's header and netlist")
        # The VCO's noise is taken at the fitted curve's lock point in the channel's band, so that no band scan is
        # run again. Its runs are queued on the fits' own worker processes as soon as that curve is measured; a
        # thread of its own waits for them.
        noise = {}
        with ThreadPoolExecutor(max_workers=max(1, WORKERS)) as pool, ThreadPoolExecutor(max_workers=1) as side:
            def channel_ready(band, vtune, frequencies):
                noise["run"] = side.submit(vco_noise_at, corner, band, vtune, frequencies, pool)

            try:
                params = model_fit.measure_and_fit(corner, pool=pool, on_channel=channel_ready)
            except BaseException:
                # The queued noise runs would keep the failed bench going
                pool.shutdown(wait=False, cancel_futures=True)
                raise
            print("\n".join(model_fit.report(params)))
            model_fit.write_json(params, corner.folder / "params.json")
            model_fit.write_params(params, corner.folder / "params.txt")
            fitted = time.monotonic()
            print(f"fit_minutes = {(fitted - started) / 60:.2f}")
            if "run" not in noise:
                raise BenchError("the fit gave no channel band for the VCO's noise")
            band, expected, vco = noise["run"].result()
        noisy = time.monotonic()
        print(f"vco_noise_minutes = {(noisy - fitted) / 60:.2f}")

        print(f"# calibration at {corner.name}: bq_ctrl RTL around the loop model fitted here, cold start to ready "
              f"at {2 * RATIO * F_REF / 1e9:.4f} GHz, then {HOLD_CYCLES} locked cycles")
        calibration = calibrate(params, corner.folder, record="hold.txt")
        print(f"ready_us = {calibration['ready_cycles'] / F_REF * 1e6:.1f}")
        print(f"band = {calibration['band']}")
        print(f"icp_code = {calibration['icp']}")
        print(f"vtune_lock = {calibration['vtune']:.4f}")
        print(f"pfd_error_mean_ps = {calibration['error_mean'] * 1e12:.1f}")
        print(f"pfd_error_min_ps = {calibration['error_min'] * 1e12:.1f}")
        print(f"pfd_error_max_ps = {calibration['error_max'] * 1e12:.1f}")
        print(f"model_count_errors = {calibration['count_errors']}")
        print(f"model_compliance_errors = {calibration['compliance_errors']}")
        print(f"model_ratio_errors = {calibration['ratio_errors']}")
        print(f"model_tap_errors = {calibration['tap_errors']}")
        print(f"hold_locked = {int(calibration['lock'] and calibration['ready_after_hold'])}")
        # A failed assertion or a lost lock is a figure of the design, judged by its own row, so the loop rows
        # are still printed
        failures = (calibration["count_errors"] + calibration["ratio_errors"] + calibration["compliance_errors"]
                    + calibration["tap_errors"] + (0 if calibration["lock"] and calibration["ready_after_hold"] else 1))
        print(f"assertion_errors = {failures}")
        print(f"model_cycles_per_second = {calibration['cycles_per_second']:.0f}")
        print(f"model_minutes = {calibration['seconds'] / 60:.2f}")
        whole = params["vco"].get("whole_bands", range(model_params.BANDS))
        if calibration["band"] not in whole:
            raise BenchError(f"the logic chose band {calibration['band']}, whose curve comes from the scan alone "
                             f"(bands {' '.join(map(str, whole))} were measured whole)")

        print(f"# loop after the gain trim at {corner.name}: fitted pump, VCO curve and filter with the varactor "
              f"load, exact impedance")
        points, (gain_error, product_error) = loop_figures(params, calibration)
        for name, vtune, kvco, bandwidth, margin, scale, _ in points:
            moved = f", pump x{scale:.4f} and the filter at that temperature" if name.startswith("drift") else ""
            print(f"# {name}: vtune {vtune:.4f} V, Kvco {kvco / 1e6:.1f} MHz/V{moved}")
            print(f"bw_mhz = {bandwidth / 1e6:.4f}")
            print(f"pm_deg = {margin:.2f}")
        print(f"product_error_pct = {product_error:.2f}")
        print(f"gain_error_pct = {gain_error:.2f}")
        print(f"# jitter at {corner.name}: {noise_budget.ESTIMATE}; VCO noise at band {band}, vtune {expected:.4f} V, "
              f"pump noise at code {calibration['icp']}, the loop above at its lock point")
        print(f"vco_pn_1mhz_dbc = {vco.pn_1mhz_dbc:.2f}")
        pump = pump_noise.measure(corner, calibration["icp"], params["pfd"]["reset"])
        for number, (name, vtune, kvco, bandwidth, _, scale, lpf) in enumerate(points):
            result = jitter(params, calibration["icp"], kvco, vtune, vco, pump, corner, scale, lpf)
            if number == 0:
                print("\n".join(result.lines()))
            else:
                print(f"# jitter at {name}: the same sources, the loop at vtune {vtune:.4f} V with "
                      f"{bandwidth / 1e6:.4f} MHz, MASH alone {result.jitter['mash'] * 1e12:.4f} ps")
            print(f"jitter_ps = {result.total * 1e12:.4f}")

        print(f"# fractional spur at {corner.name}: output phase of the {HOLD_CYCLES} locked cycles, sampled at the "
              f"reference edges")
        level, offset = spur_dbc(*read_phase(corner.folder / "hold.txt"))
        print(f"spur_offset_mhz = {offset / 1e6:.3f}")
        print(f"spur_dbc = {level:.1f}")
    except FAILURES as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    print(f"total_minutes = {(time.monotonic() - started) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
