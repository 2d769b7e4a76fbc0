"""A parameter set with round numbers near the plan's, for tests of the loop model with known answers."""

import copy


KVCO = -220e6
CENTRE = 3.6e9
BAND_STEP = 60e6
CODE_RATIO = (160 / 61) ** (1 / 15)


def synthetic(kvco=KVCO, pump_scale=1.0, c2=300e-12):
    vdd = 1.2
    poly = []
    for band in range(8):
        middle = CENTRE + (3 - band) * BAND_STEP
        poly.append([middle - kvco * vdd / 2, kvco, 0.0, 0.0])
    current = [61e-6 * CODE_RATIO ** code * pump_scale for code in range(16)]
    return {
        "corner": "synthetic", "vdd": vdd, "temp": 27.0, "vco_start": 200e-9,
        "vco": {"v_low": 0.3, "v_high": 0.9, "poly": poly, "drift_poly": [-0.2e6, 0.0, 0.0], "channel_band": 3},
        "cp": {"volts": [0.3, 0.6, 0.9], "source": [[i, i, i] for i in current],
               "sink": [[i, i, i] for i in current], "bleed": [0.1 * i for i in current], "preset_r": 5e3,
               "taps": [0.6, 0.45, 0.75]},
        "pfd": {"reset": 250e-12},
        "lpf": {"r2": 5.5e3, "c2": c2, "c1": 15e-12, "r3": 2e3, "c3": 2e-12},
        "drift": {"temperatures": [-40.0, 125.0], "pump_scale": [1.0, 1.0],
                  "lpf": [{"r2": 5.5e3, "c2": c2, "c1": 15e-12, "r3": 2e3, "c3": 2e-12}] * 2},
        "varactor_c": 1e-12,
        "mmd": {"delay": 300e-12, "high": 6},
        "obuf": {"codes": [0, 8, 16, 24, 31], "duty": [43.6, 46.8, 50.0, 53.2, 56.4]},
    }


def modified(params, **changes):
    result = copy.deepcopy(params)
    for key, value in changes.items():
        target = result
        *path, last = key.split(".")
        for part in path:
            target = target[part]
        target[last] = value
    return result
