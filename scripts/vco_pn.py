#!/usr/bin/env python3
"""vco_pn bench: phase noise at 1 MHz from 3.6 GHz and core current of bq_vco at one corner."""

import json
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rawfile  # noqa: E402
import vco_noise  # noqa: E402
from spicerun import ROOT, Corner, SimulationError  # noqa: E402

TOP_DEVICES = 6


def group(device):
    return device.split(".")[0]


def main():
    started = time.monotonic()
    try:
        corner = Corner.from_environment()
        result = vco_noise.measure(corner)
    except (SimulationError, rawfile.RawFileError, ValueError) as error:
        print(f"vco_pn failed: {error}", file=sys.stderr)
        return 1

    noise = result.noise
    isf = result.sensitivity
    print(f"# {corner.name}: phase noise is an estimate from simulated impulse sensitivity (charge kicks) and "
          f"device noise (.noise at {vco_noise.PHASES} bias points), schematic; no device noise runs in a transient")
    print(f"band = {result.band}")
    print(f"vtune = {result.vtune:.4f}")
    print(f"osc_ghz = {result.frequency / 1e9:.5f}")
    print(f"pn_1mhz_dbc = {result.pn_1mhz_dbc:.2f}")
    white = sum(noise.white.values())
    flicker = sum(noise.flicker.values())
    print(f"pn_white_1mhz_dbc = {vco_noise.Noise(noise.frequency, noise.white, {}).dbc():.2f}")
    print(f"pn_flicker_1mhz_dbc = {vco_noise.Noise(noise.frequency, {}, noise.flicker).dbc():.2f}")
    print(f"flicker_corner_mhz = {noise.corner / 1e6:.3f}")
    print(f"core_ma = {result.core_current * 1e3:.4f}")
    print(f"kvco_mhz_per_v = {result.kvco / 1e6:.1f}")
    print(f"isf_tank_rms_rad_per_pc = {isf.tank.rms * 1e-12:.4f}")
    print(f"isf_tank_dc_rad_per_pc = {isf.tank.mean * 1e-12:.4f}")
    print(f"isf_tail_dc_rad_per_pc = {isf.tail.mean * 1e-12:.4f}")
    print(f"tail_mhz_per_ma = {isf.tail.mean / (2 * 3.141592653589793) * 1e-3 / 1e6:.2f}")
    print(f"kick_tau_fast_ns = {isf.taus[0] * 1e9:.3f}")
    print(f"kick_tau_slow_ns = {isf.taus[1] * 1e9:.3f}")
    print(f"kick_fit_rms_mrad = {isf.residual * 1e3:.5f}")

    # shares of L(1 MHz) by block and by the largest devices
    shares = noise.shares()
    blocks = {}
    for device, share in shares.items():
        blocks[group(device)] = blocks.get(group(device), 0.0) + share
    for block, share in sorted(blocks.items(), key=lambda item: -item[1]):
        print(f"share_{block}_pct = {100 * share:.2f}")
    for device, share in sorted(shares.items(), key=lambda item: -item[1])[:TOP_DEVICES]:
        name = device.replace(".", "_")
        part = "flicker" if noise.flicker.get(device, 0) > noise.white.get(device, 0) else "white"
        print(f"# {device}: mostly {part}")
        print(f"share_{name}_pct = {100 * share:.2f}")
    print(f"share_white_pct = {100 * white / (white + flicker):.2f}")

    record = {"corner": corner.name, "vdd": corner.vdd, "temp_c": corner.temp,
              "source": f"the vco_pn bench at {corner.name} ({os.path.relpath(corner.folder, ROOT)})", **result.record()}
    (corner.folder / "vco_noise.json").write_text(json.dumps(record) + "\n")
    print(f"bench_minutes = {(time.monotonic() - started) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
