#!/usr/bin/env python3
"""Fit of the loop model's parameters to the block measurements at one corner."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_measure  # noqa: E402
import model_params  # noqa: E402
from model_params import VCO_START, ParameterError, check, write_json, write_params  # noqa: E402,F401
from spicerun import Corner, SimulationError  # noqa: E402

CHANNEL = model_measure.CHANNEL
HOT, COLD = model_measure.DRIFT_TEMPERATURES[1], model_measure.DRIFT_TEMPERATURES[0]


class FitError(ValueError):
    pass


# Output buffer of a set whose curve came from a file: a flat 50% duty, never measured
UNMEASURED_OBUF = {"codes": [0, 31], "duty": [50.0, 50.0]}


def fit_curves(vtune, curves):
    """Cubic of each band's frequency against vtune, coefficients from the constant up."""
    vtune = np.asarray(vtune, dtype=float)
    curves = np.asarray(curves, dtype=float)
    if len(vtune) < 5 or curves.ndim != 2 or curves.shape[1] != len(vtune):
        raise FitError("each band needs its frequency at five vtune points or more")
    if not np.all(np.isfinite(curves)) or np.any(curves <= 0):
        raise FitError("the band frequencies must be positive numbers")
    return [list(np.polyfit(vtune, row, 3)[::-1]) for row in curves]


def fit_drift(vtune, cold, hot):
    """Hz a degree at each vtune, and the quadratic through them."""
    vtune, cold, hot = (np.asarray(values, dtype=float) for values in (vtune, cold, hot))
    if not (len(vtune) == len(cold) == len(hot) == 3) or not np.all(np.isfinite(np.r_[cold, hot])):
        raise FitError("the drift needs the frequency cold and hot at three vtune points")
    per_degree = (hot - cold) / (HOT - COLD)
    return per_degree, list(np.polyfit(vtune, per_degree, 2)[::-1])


def fit_preset(sweep):
    """Tap voltage and source resistance from a sweep of the current into a forced output: (volts, ohms)."""
    sweep = np.asarray(sweep, dtype=float)
    volts, current = sweep[:, 0], sweep[:, 1]
    if len(volts) < 3:
        raise FitError("the preset sweep needs three points or more")
    where = np.nonzero(np.diff(np.sign(current)))[0]
    if not len(where):
        raise FitError("the preset tap lies outside the swept window")
    k = where[0]
    tap = volts[k] - current[k] * (volts[k + 1] - volts[k]) / (current[k + 1] - current[k])
    near = np.abs(volts - tap) <= 0.05
    if near.sum() < 2:
        near = np.argsort(np.abs(volts - tap))[:2]
    slope = np.polyfit(volts[near], current[near], 1)[0]
    if slope >= 0:
        raise FitError("the forced output draws more current as it rises above the tap; the sign is wrong")
    return float(tap), float(-1 / slope)


def filter_admittance(frequency, c1, r2, c2, c3, tau3):
    s = 2j * np.pi * np.asarray(frequency)
    return s * c1 + 1 / (r2 + 1 / (s * c2)) + s * c3 / (1 + s * tau3)


def fit_filter(frequency, v_in, v_out):
    """R2, C2, C1, R3 and C3 of the passive filter from its .ac with 1 A into in."""
    frequency = np.asarray(frequency, dtype=float)
    v_in, v_out = np.asarray(v_in), np.asarray(v_out)
    if len(frequency) < 20 or not (len(v_in) == len(v_out) == len(frequency)):
        raise FitError("the filter's .ac needs twenty points or more of v(in) and v(out)")
    if not (np.all(np.isfinite(v_in)) and np.all(np.isfinite(v_out))) or np.any(np.abs(v_in) == 0):
        raise FitError("the filter's .ac holds no usable numbers")
    omega = 2 * np.pi * frequency

    # v(out) / v(in) is 1 / (1 + s R3 C3), whatever the rest
    excess = v_in / v_out - 1
    usable = (np.abs(excess) > 1e-3) & (np.abs(excess) < 1e3)
    if usable.sum() < 3:
        raise FitError("the filter's output never separates from its input")
    tau3 = float(np.median(excess.imag[usable] / omega[usable]))
    if tau3 <= 0:
        raise FitError("the R3 C3 time constant came out negative")

    admittance = 1 / v_in
    total = admittance.imag[0] / omega[0]
    c1 = admittance.imag[-1] / omega[-1]
    c3 = c1 / 5
    c2 = max(total - c1 - c3, total / 10)
    middle = np.argmin(np.abs(frequency - 10 / (2 * np.pi * 1e4 * c2)))
    r2 = 1 / max(admittance.real[middle], 1e-9)

    def residual(logs):
        model = filter_admittance(frequency, *np.exp(logs), tau3)
        error = (model - admittance) / np.abs(admittance)
        return np.r_[error.real, error.imag]

    solved = least_squares(residual, np.log([c1, r2, c2, c3]), method="lm", xtol=1e-12, ftol=1e-12)
    c1, r2, c2, c3 = np.exp(solved.x)
    worst = np.max(np.abs(residual(solved.x)))
    if worst > 0.02:
        raise FitError(f"the filter's .ac departs by {100 * worst:.1f}% from C1 across R2 and C2, then R3 and C3")
    return {"r2": float(r2), "c2": float(c2), "c1": float(c1), "r3": float(tau3 / c3), "c3": float(c3),
            "fit_error_pct": float(100 * worst)}


def channel_band(vtune, curves, target=CHANNEL):
    """Band whose frequency at mid-window lies nearest the target."""
    middle = len(vtune) // 2
    return int(np.argmin(np.abs(np.asarray(curves)[:, middle] - target)))


def fit(raw, corner_name):
    """The parameter set from the measurements of model_measure.measure."""
    vdd = raw["vdd"]
    vtune = np.asarray(raw["vtune"], dtype=float)
    curves = np.asarray(raw["curves"], dtype=float)
    bands = list(raw.get("bands", range(model_params.BANDS)))
    from_file = bool(raw.get("curve_file"))
    drifted = not from_file and "drift_cold" in raw
    if drifted:
        per_degree, drift_poly = fit_drift(raw["drift_vtune"], raw["drift_cold"], raw["drift_hot"])
    else:
        per_degree, drift_poly = [], [0.0, 0.0, 0.0]
    whole = list(raw.get("whole_bands", bands))
    if len(bands) == model_params.BANDS:
        # Only a band measured whole may be the channel band; the scan's bands lie farther from it
        row = bands.index(whole[channel_band(vtune, curves[whole])])
    else:
        row = 0
    band = bands[row]

    # The parameter file holds every band, so a band left unmeasured repeats the channel band's curve. The loop
    # runs only in a measured band, and loop.py refuses any other.
    if len(bands) != model_params.BANDS:
        full = np.repeat(curves[row:row + 1], model_params.BANDS, axis=0)
        full[bands] = curves
        curves = full

    # The varactor's load near mid-window, from the two steps beside it in the channel's band
    if from_file:
        steps = np.asarray(raw["varactor_steps"], dtype=float)
        load = float(np.mean(steps[-2:]))
    else:
        steps = np.asarray(raw["step_capacitance"], dtype=float)[whole.index(band)]
        middle = len(vtune) // 2
        load = float(np.mean(steps[middle - 1:middle + 1]))
    if not 0.1e-12 < load < 20e-12:
        raise FitError(f"the varactor's load came out at {load * 1e12:.3g} pF")

    taps, resistances = zip(*(fit_preset(sweep) for sweep in raw["preset_sweeps"]))
    source = np.asarray(raw["cp_source"], dtype=float)
    sink = np.asarray(raw["cp_sink"], dtype=float)
    bleed = np.asarray(raw["cp_bleed"], dtype=float)
    if np.any(source <= 0) or np.any(sink <= 0) or np.any(bleed <= 0):
        raise FitError("a pump code gave no source, sink or bleed current")
    lpf = fit_filter(raw["filter_frequency"], raw["filter_in"], raw["filter_out"])

    params = {
        "corner": corner_name, "vdd": vdd, "temp": raw["temp"], "vco_start": VCO_START,
        "vco": {"vtune": list(vtune), "freq": curves.tolist(), "poly": fit_curves(vtune, curves),
                "v_low": float(vtune[0]), "v_high": float(vtune[-1]), "channel_band": band,
                "drift_band": raw.get("drift_band", band), "drift_vtune": list(raw.get("drift_vtune", [])),
                "drift_cold": list(raw.get("drift_cold", [])), "drift_hot": list(raw.get("drift_hot", [])),
                "drift_hz_per_c": list(per_degree), "drift_poly": drift_poly,
                "step_capacitance": [] if from_file else steps.tolist()},
        "cp": {"volts": list(raw["cp_volts"]), "source": source.tolist(), "sink": sink.tolist(),
               "bleed": bleed.tolist(), "preset_r": float(np.mean(resistances)), "taps": list(taps)},
        "pfd": {"reset": raw["pfd_reset"]},
        "lpf": lpf,
        "varactor_c": load,
        "mmd": {"delay": raw["mmd_delay"], "high": raw["mmd_high"]},
        "obuf": {"codes": list(raw.get("obuf_codes", UNMEASURED_OBUF["codes"])),
                 "duty": list(raw.get("obuf_duty", UNMEASURED_OBUF["duty"]))},
    }
    if drifted:
        params["drift"] = fit_block_drift(raw, source, sink)
    if len(bands) != model_params.BANDS:
        params["vco"]["measured_bands"] = [int(value) for value in bands]
    if len(whole) != len(bands):
        params["vco"]["whole_bands"] = [int(value) for value in whole]
        params["vco"]["scan_hz"] = [float(value) for value in raw["scan"]]
        params["vco"]["scan_offset_hz"] = float(raw["scan_offset"])
    # The loop bench's model runs at the corner's own temperature with its output buffers at a fixed trim, and a
    # calibration at a moved temperature needs neither, so such sets leave them out and say so
    if from_file:
        params["vco"]["curve_from"] = str(raw.get("curve_from", "a file"))
    unmeasured = [] if drifted else ["vco.drift_poly"]
    if "obuf_codes" not in raw:
        unmeasured.append("obuf")
    if unmeasured:
        params["unmeasured"] = unmeasured
    check(params)
    return params


def fit_block_drift(raw, source, sink):
    """Pump and filter at the drift temperatures: the pump's current at mid-window and DRIFT_CODE over its value at
    the corner's own temperature, which every code follows, and the filter fitted again."""
    code = model_measure.DRIFT_CODE
    own = 0.5 * (source[code][1] + sink[code][1])
    result = {"temperatures": [float(value) for value in raw["drift_temperatures"]], "pump_scale": [], "lpf": []}
    for temperature in raw["drift_temperatures"]:
        label = model_measure.drift_label(temperature)
        moved_source, moved_sink = (np.asarray(values, dtype=float) for values in raw[f"drift_pump_{label}"])
        if np.any(moved_source <= 0) or np.any(moved_sink <= 0):
            raise FitError(f"the pump gave no source or sink current at {temperature:g} C")
        result["pump_scale"].append(float(0.5 * (moved_source[1] + moved_sink[1]) / own))
        result["lpf"].append(fit_filter(*raw[f"drift_filter_{label}"]))
    return result


def measure_and_fit(corner, bands=None, curve=None, **options):
    """options go to model_measure.measure (pool, on_channel)."""
    raw = model_measure.measure(corner, bands, curve, **options)
    if curve is not None:
        raw["curve_from"] = curve.get("source", "a file")
    return fit(raw, corner.name)


def read_curve(path, band, vdd):
    """{"band", "vtune", "vco_hz", "source"} from a curve file: the tank frequency in Hz at each vtune in volts of
    one band, five points or more, rising vtune inside the supply."""
    try:
        record = json.loads(Path(path).read_text())
        curve = {"band": record["band"], "vtune": [float(value) for value in record["vtune"]],
                 "vco_hz": [float(value) for value in record["vco_hz"]]}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise FitError(f"{path} is not a curve file ({error})") from None
    if not isinstance(curve["band"], int) or curve["band"] != band:
        raise FitError(f"{path} holds band {curve['band']!r}, not the loop's band {band}")
    vtune, frequency = np.asarray(curve["vtune"]), np.asarray(curve["vco_hz"])
    if len(vtune) < 5 or len(vtune) != len(frequency):
        raise FitError(f"{path} needs five vtune points or more, each with its frequency")
    if not (np.all(np.isfinite(vtune)) and np.all(np.diff(vtune) > 0) and 0 < vtune[0] and vtune[-1] < vdd):
        raise FitError(f"{path}: vtune must rise inside 0 to {vdd:g} V")
    if not np.all(np.isfinite(frequency)) or np.any(frequency < 1e9) or np.any(frequency > 10e9):
        raise FitError(f"{path}: vco_hz must be the tank frequency in Hz")
    curve["source"] = str(path)
    return curve


def report(params):
    """Fitted figures as bench lines."""
    vco, cp, lpf = params["vco"], params["cp"], params["lpf"]
    lines = [f"channel_band = {vco['channel_band']}"]
    middle = (vco["v_low"] + vco["v_high"]) / 2
    for band in vco.get("measured_bands", range(8)):
        lines.append(f"band{band}_mid_ghz = {model_params.frequency(params, band, middle) / 1e9:.5f}")
    band = vco["channel_band"]
    lines.append(f"kvco_mid_mhz_per_v = {model_params.kvco(params, band, middle) / 1e6:.2f}")
    unmeasured = params.get("unmeasured", [])
    if "vco.drift_poly" not in unmeasured:
        lines.append(f"drift_mhz = {(vco['drift_hot'][1] - vco['drift_cold'][1]) / 1e6:.2f}")
    drift = params.get("drift", {})
    for temperature, scale in zip(drift.get("temperatures", []), drift.get("pump_scale", [])):
        lines.append(f"pump_scale_{model_measure.drift_label(temperature)} = {scale:.4f}")
    lines.append(f"varactor_pf = {params['varactor_c'] * 1e12:.3f}")
    lines.append(f"icp_code0_ua = {model_params.pump_current(params, 0) * 1e6:.2f}")
    lines.append(f"icp_code8_ua = {model_params.pump_current(params, 8) * 1e6:.2f}")
    lines.append(f"icp_code15_ua = {model_params.pump_current(params, 15) * 1e6:.2f}")
    lines.append(f"bleed_code8_pct = {100 * cp['bleed'][8] / model_params.pump_current(params, 8):.2f}")
    lines.append(f"preset_kohm = {cp['preset_r'] / 1e3:.3f}")
    lines.append(f"pfd_reset_ps = {params['pfd']['reset'] * 1e12:.1f}")
    lines += [f"lpf_r2_kohm = {lpf['r2'] / 1e3:.3f}", f"lpf_c2_pf = {lpf['c2'] * 1e12:.2f}",
              f"lpf_c1_pf = {lpf['c1'] * 1e12:.3f}", f"lpf_r3_kohm = {lpf['r3'] / 1e3:.3f}",
              f"lpf_c3_pf = {lpf['c3'] * 1e12:.3f}", f"lpf_fit_error_pct = {lpf['fit_error_pct']:.3f}"]
    lines.append(f"mmd_delay_ps = {params['mmd']['delay'] * 1e12:.1f}")
    lines.append(f"mmd_high_periods = {params['mmd']['high']:.2f}")
    if "obuf" not in unmeasured:
        for code, duty in zip(params["obuf"]["codes"], params["obuf"]["duty"]):
            lines.append(f"obuf_duty_code{code}_pct = {duty:.2f}")
    if "whole_bands" in vco:
        lines.append(f"# bands measured whole: {' '.join(map(str, vco['whole_bands']))}; the rest from the scan at "
                     f"mid-window, moved by its offset of {vco['scan_offset_hz'] / 1e6:+.2f} MHz")
    if unmeasured:
        origin = f"curve of band {band} from {vco['curve_from']}; " if "curve_from" in vco else ""
        lines.append(f"# {origin}not measured: {', '.join(unmeasured)}")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--json", help="write the parameter set here as well")
    parser.add_argument("--params", help="write the model's text file here as well")
    parser.add_argument("--loop", type=int, metavar="BAND",
                        help="measure the curve of this band only, the one that the loop bench runs in")
    parser.add_argument("--curve", metavar="FILE",
                        help='with --loop, take that band\'s curve from FILE, {"band": B, "vtune": [V...], '
                             '"vco_hz": [Hz...]}, and measure neither drift nor output buffer')
    arguments = parser.parse_args()
    if arguments.curve and arguments.loop is None:
        parser.error("--curve needs --loop")
    corner = Corner.from_environment()
    try:
        curve = read_curve(arguments.curve, arguments.loop, corner.vdd) if arguments.curve else None
        params = measure_and_fit(corner, None if arguments.loop is None else [arguments.loop], curve)
    except (SimulationError, FitError, ParameterError) as error:
        print(f"model fit failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(params)))
    write_json(params, arguments.json or corner.folder / "params.json")
    write_params(params, arguments.params or corner.folder / "params.txt")
    return 0


if __name__ == "__main__":
    sys.exit(main())
