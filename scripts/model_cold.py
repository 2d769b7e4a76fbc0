#!/usr/bin/env python3
"""The loop calibrated at -40 C and run at 125 C at one corner's process and supply: the logic calibrates the loop
model fitted to the blocks at -40 C, and the band and pump code that it holds are judged on the blocks at 125 C."""

import dataclasses
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_bench  # noqa: E402
import model_fit  # noqa: E402
import model_measure  # noqa: E402
import model_params  # noqa: E402
import rawfile  # noqa: E402
from spicerun import WORKERS, Corner, ngspice_many  # noqa: E402

CALIBRATION_TEMP = -40.0
RUN_TEMP = 125.0
# Locked cycles after ready; the calibration alone sets the codes, and the hold shows that the loop keeps lock
HOLD_CYCLES = 512
# The output buffer is not measured here, since at ss, 1.14 V and -40 C it gives no edge at the end codes. The duty
# trim, which runs after the band and pump code are set, takes a straight 0.5% a code through 50% at code 16.
NOMINAL_BUFFER = {"codes": [0, 31], "duty": [42.0, 57.5]}


def at_temperature(corner, celsius, name):
    """The corner with its junction temperature moved, in a folder of its own."""
    if celsius == corner.temp:
        return corner
    text = corner.header.read_text()
    moved, count = re.subn(r"(?im)^\.temp\s+\S+[ \t]*$", f".temp {celsius:g}", text)
    if count != 1:
        raise model_bench.BenchError(f"the corner's header holds {count} .temp lines, not one")
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(moved)
    return dataclasses.replace(corner, temp=celsius, header=header, folder=folder)


def held_blocks(corner, band, code):
    """Parameters at the corner's temperature for the held band and code alone: the band's curve and varactor
    load, the pump at that code and the filter. Every band index reads the held band's curve."""
    netlist = corner.netlist.read_text()
    vdd = corner.vdd
    vtune = model_measure.curve_vtune(vdd)
    ngspice_many(corner, {
        "vco_held": model_measure.oscillator_deck(netlist, vdd, band, vtune, "vco_held"),
        "pump_held": model_measure.pump_deck(netlist, vdd, "pump_held", [code], taps=False, prefix="pump_held"),
        "filter_held": model_measure.filter_deck(netlist, vdd, "filter_held")})
    data = rawfile.read(corner.folder / "vco_held.raw")
    curve = model_measure.curve_from_record(data, len(vtune))
    steps = model_measure.step_capacitance(data, vtune)
    source, sink = model_measure.read_pump(corner.folder, "pump_held", code)
    volts = model_measure.read_table(corner.folder / f"pump_held_src{code}.txt", 1)[:, 0]
    table = model_measure.read_table(corner.folder / "filter_held.txt", 4)
    lpf = model_fit.fit_filter(table[:, 0], table[:, 1] + 1j * table[:, 2], table[:, 3] + 1j * table[:, 4])
    if np.any(source <= 0) or np.any(sink <= 0):
        raise model_fit.FitError(f"the pump gave no source or sink current at code {code}")
    middle = len(vtune) // 2
    poly = model_fit.fit_curves(vtune, [curve])[0]
    return {"vdd": vdd, "temp": corner.temp,
            "vco": {"poly": [poly] * model_params.BANDS, "v_low": float(vtune[0]), "v_high": float(vtune[-1]),
                    "vtune": list(vtune), "step_capacitance": list(steps)},
            "cp": {"volts": list(volts), "source": {code: list(source)}, "sink": {code: list(sink)}},
            "lpf": lpf, "varactor_c": float(np.mean(steps[middle - 1:middle + 1]))}


def lock_point(params, band, target):
    """(vtune, Kvco in Hz/V) where the band meets the target inside the window."""
    vtune = model_params.vtune_for(params, band, target)
    if vtune is None:
        raise model_bench.BenchError(f"band {band} does not reach {target / 1e9:.4f} GHz inside the window at "
                                     f"{params['temp']:g} C")
    return vtune, float(model_params.kvco(params, band, vtune))


def main():
    started = time.monotonic()
    corner = Corner.from_environment()
    channel = 2 * model_bench.RATIO * model_bench.F_REF
    try:
        cold = at_temperature(corner, CALIBRATION_TEMP, "cold")
        print(f"# block fits at {corner.name} moved to {CALIBRATION_TEMP:g} C: schematic blocks through the corner's "
              f"netlist, without drift runs or output buffer")
        with ThreadPoolExecutor(max_workers=max(1, WORKERS)) as pool:
            params = model_fit.measure_and_fit(cold, pool=pool, drift=False, obuf=False)
        print("\n".join(model_fit.report(params)))
        params["obuf"] = NOMINAL_BUFFER
        print(f"# output buffer for the duty trim: {NOMINAL_BUFFER['duty'][0]:g} to {NOMINAL_BUFFER['duty'][1]:g}% "
              f"over codes {NOMINAL_BUFFER['codes'][0]} to {NOMINAL_BUFFER['codes'][1]}, not measured")
        model_fit.write_json(params, cold.folder / "params.json")

        print(f"# calibration at {CALIBRATION_TEMP:g} C: bq_ctrl RTL around the loop model fitted there, cold start "
              f"to ready at {channel / 1e9:.4f} GHz, then {HOLD_CYCLES} locked cycles")
        calibration = model_bench.calibrate(params, cold.folder, hold=HOLD_CYCLES)
        band, code = calibration["band"], calibration["icp"]
        print(f"band = {band}")
        print(f"icp_code = {code}")
        print(f"hold_locked = {int(calibration['lock'] and calibration['ready_after_hold'])}")
        whole = params["vco"].get("whole_bands", range(model_params.BANDS))
        if band not in whole:
            raise model_bench.BenchError(f"the logic chose band {band}, whose curve comes from the scan alone")
        cold_vtune, cold_kvco = lock_point(params, band, channel)
        cold_bw, cold_pm = model_bench.loop_at(params, code, cold_kvco, cold_vtune)
        cold_icp = model_params.pump_current(params, code, cold_vtune)
        print(f"# at {CALIBRATION_TEMP:g} C: vtune {cold_vtune:.4f} V, Kvco {cold_kvco / 1e6:.1f} MHz/V, pump "
              f"{cold_icp * 1e6:.2f} uA")
        print(f"bw_calibrated_mhz = {cold_bw / 1e6:.4f}")
        print(f"pm_calibrated_deg = {cold_pm:.2f}")

        hot = at_temperature(corner, RUN_TEMP, "hot")
        print(f"# band {band} and pump code {code} held at {RUN_TEMP:g} C: the band's curve, the pump at the code and "
              f"the filter measured there, schematic")
        held = held_blocks(hot, band, code)
        hot_vtune, hot_kvco = lock_point(held, band, channel)
        hot_icp = model_params.pump_current(held, code, hot_vtune)
        bandwidth, margin = model_bench.loop_at(held, code, hot_kvco, hot_vtune)
        print(f"# at {RUN_TEMP:g} C: vtune {hot_vtune:.4f} V, Kvco {hot_kvco / 1e6:.1f} MHz/V, pump "
              f"{hot_icp * 1e6:.2f} uA, R2 {held['lpf']['r2'] / 1e3:.3f} kohm")
        change = hot_icp * held["lpf"]["r2"] * abs(hot_kvco) / (cold_icp * params["lpf"]["r2"] * abs(cold_kvco))
        print(f"gain_change_pct = {100 * (change - 1):.2f}")
        print(f"bw_mhz = {bandwidth / 1e6:.4f}")
        print(f"pm_deg = {margin:.2f}")
    except model_bench.FAILURES as error:
        print(f"cold calibration bench failed: {error}", file=sys.stderr)
        return 1
    print(f"total_minutes = {(time.monotonic() - started) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
