"""Parameter set of the loop model: its checks, the text file that bq_pll_model reads, and what derives from it."""

import json
from pathlib import Path

import numpy as np

BANDS = 8
CODES = 16
# Oscillator start after the bias is enabled; the bias bench holds every output within 20% 0.2 us after its
# supply ramp
VCO_START = 200e-9


class ParameterError(ValueError):
    pass


def _finite(name, values, positive=False):
    array = np.asarray(values, dtype=float)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise ParameterError(f"{name} must be finite numbers, not {values!r}")
    if positive and np.any(array <= 0):
        raise ParameterError(f"{name} must be positive, not {values!r}")
    return array


def check(params):
    """Raise ParameterError unless the set is whole and sane."""
    try:
        vdd = float(_finite("vdd", params["vdd"], positive=True))
        _finite("temp", params["temp"])
        vco, cp, lpf = params["vco"], params["cp"], params["lpf"]
        poly = _finite("vco.poly", vco["poly"])
        if poly.shape != (BANDS, 4):
            raise ParameterError(f"vco.poly must hold 4 coefficients for each of {BANDS} bands")
        if not 0 < vco["v_low"] < vco["v_high"] < vdd:
            raise ParameterError("the VCO window must lie inside the supply")
        if len(_finite("vco.drift_poly", vco["drift_poly"])) != 3:
            raise ParameterError("vco.drift_poly must hold 3 coefficients")
        volts = _finite("cp.volts", cp["volts"], positive=True)
        if len(volts) != 3 or not np.all(np.diff(volts) > 0):
            raise ParameterError("cp.volts must be three rising voltages")
        for key in ("source", "sink"):
            if _finite(f"cp.{key}", cp[key], positive=True).shape != (CODES, 3):
                raise ParameterError(f"cp.{key} must hold 3 currents for each of {CODES} codes")
        if len(_finite("cp.bleed", cp["bleed"], positive=True)) != CODES:
            raise ParameterError(f"cp.bleed must hold {CODES} currents")
        _finite("cp.preset_r", cp["preset_r"], positive=True)
        if len(_finite("cp.taps", cp["taps"], positive=True)) != 3:
            raise ParameterError("cp.taps must hold the mid, low and high taps")
        _finite("pfd.reset", params["pfd"]["reset"], positive=True)
        for key in ("r2", "c2", "c1", "r3", "c3"):
            _finite(f"lpf.{key}", lpf[key], positive=True)
        _finite("varactor_c", params["varactor_c"], positive=True)
        _finite("mmd.delay", params["mmd"]["delay"], positive=True)
        _finite("mmd.high", params["mmd"]["high"], positive=True)
        codes = _finite("obuf.codes", params["obuf"]["codes"])
        _finite("obuf.duty", params["obuf"]["duty"], positive=True)
        if not 2 <= len(codes) <= 8 or len(codes) != len(params["obuf"]["duty"]) or not np.all(np.diff(codes) > 0):
            raise ParameterError("obuf needs 2 to 8 rising trim codes, each with its duty")
        _finite("vco_start", params["vco_start"])
    except (KeyError, TypeError) as missing:
        raise ParameterError(f"the parameter set lacks {missing}") from None


def write_params(params, path, header=""):
    """The text file that bq_pll_model reads (+params=PATH)."""
    check(params)
    vco, cp, lpf = params["vco"], params["cp"], params["lpf"]
    lines = [f"# {line}" for line in header.splitlines()] if header else []
    lines += [f"# bq_pll_model parameters at {params['corner']}: volts, amperes, ohms, farads, seconds, hertz",
              f"vdd {params['vdd']:.6g}", f"temp {params['temp']:.6g}", f"vco_start {params['vco_start']:.6g}"]
    lines += [f"vco_v_low {vco['v_low']:.6g}", f"vco_v_high {vco['v_high']:.6g}"]
    lines += [f"vco_poly {band} {k} {value:.12g}" for band in range(BANDS) for k, value in enumerate(vco["poly"][band])]
    lines += [f"vco_drift_poly {k} {value:.8g}" for k, value in enumerate(vco["drift_poly"])]
    lines += [f"cp_v {i} {value:.6g}" for i, value in enumerate(cp["volts"])]
    for code in range(CODES):
        lines += [f"cp_src {code} {i} {value:.6g}" for i, value in enumerate(cp["source"][code])]
        lines += [f"cp_snk {code} {i} {value:.6g}" for i, value in enumerate(cp["sink"][code])]
        lines.append(f"cp_bleed {code} {cp['bleed'][code]:.6g}")
    lines.append(f"preset_r {cp['preset_r']:.6g}")
    lines += [f"preset_tap {i} {value:.6g}" for i, value in enumerate(cp["taps"])]
    lines.append(f"pfd_reset {params['pfd']['reset']:.6g}")
    lines += [f"lpf_{key} {lpf[key]:.6g}" for key in ("r2", "c2", "c1", "r3", "c3")]
    lines.append(f"varactor_c {params['varactor_c']:.6g}")
    lines += [f"mmd_delay {params['mmd']['delay']:.6g}", f"mmd_high {params['mmd']['high']:.6g}"]
    lines.append(f"obuf_points {len(params['obuf']['codes'])}")
    lines += [f"obuf_code {i} {int(code)}" for i, code in enumerate(params["obuf"]["codes"])]
    lines += [f"obuf_duty {i} {duty:.6g}" for i, duty in enumerate(params["obuf"]["duty"])]
    Path(path).write_text("\n".join(lines) + "\n")


def write_json(params, path):
    check(params)
    Path(path).write_text(json.dumps(params, indent=1, default=lambda value: np.asarray(value).tolist()) + "\n")


def read_json(path):
    params = json.loads(Path(path).read_text())
    check(params)
    return params


# What the loop figures need

def frequency(params, band, vtune):
    """VCO frequency in Hz from the fitted cubic, straight beyond the window, as bq_vco_model has it."""
    vco = params["vco"]
    poly = np.asarray(vco["poly"][band], dtype=float)
    low, high = vco["v_low"], vco["v_high"]
    inside = np.clip(vtune, low, high)
    value = np.polyval(poly[::-1], inside)
    return value + np.polyval(np.polyder(poly[::-1]), inside) * (np.asarray(vtune) - inside)


def kvco(params, band, vtune):
    """Slope of the curve in Hz/V, negative."""
    vco = params["vco"]
    poly = np.asarray(vco["poly"][band], dtype=float)
    return np.polyval(np.polyder(poly[::-1]), np.clip(vtune, vco["v_low"], vco["v_high"]))


def vtune_for(params, band, target_hz):
    """vtune inside the window where the band's curve meets the target, or None."""
    grid = np.linspace(params["vco"]["v_low"], params["vco"]["v_high"], 2001)
    error = frequency(params, band, grid) - target_hz
    where = np.nonzero(np.diff(np.sign(error)))[0]
    if not len(where):
        return None
    k = where[0]
    return float(grid[k] - error[k] * (grid[k + 1] - grid[k]) / (error[k + 1] - error[k]))


def pump_current(params, code, vtune=None):
    """Mean of source and sink, at mid-window or at vtune inside the window, the current that sets the loop gain."""
    cp = params["cp"]
    volts = np.asarray(cp["volts"], dtype=float)
    where = volts[1] if vtune is None else float(np.clip(vtune, volts[0], volts[-1]))
    both = 0.5 * (np.asarray(cp["source"][code], dtype=float) + np.asarray(cp["sink"][code], dtype=float))
    return float(np.polyval(np.polyfit(volts, both, 2), where))


def varactor_at(params, vtune):
    """The varactor's large-signal load at vtune, from the step charges of the channel's band."""
    vco = params["vco"]
    steps = np.asarray(vco.get("step_capacitance", []), dtype=float)
    if steps.size == 0:
        return params["varactor_c"]
    points = np.asarray(vco["vtune"], dtype=float)
    return float(np.interp(vtune, (points[1:] + points[:-1]) / 2, steps))


def loop_filter(params, c_load=None):
    import loopfilter
    lpf = params["lpf"]
    return loopfilter.Filter(r2=lpf["r2"], c2=lpf["c2"], c1=lpf["c1"], r3=lpf["r3"], c3=lpf["c3"],
                             c_load=params["varactor_c"] if c_load is None else c_load)

