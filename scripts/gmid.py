"""gm/ID sizing of the bq_vco core and the bq_coil inductance, checked against ngspice."""

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
BOLTZMANN = 1.380649e-23
DESIGN_CORNER = "slow"

# Frequency plan
CARRIER = 3.6e9
OFFSET = 1e6
COVERAGE = (3.40e9, 3.82e9)

# Tank and load
Q_COIL = 10.0
COIL_SHUNT_PER_NH = 20e-15      # coil capacitance to the substrate, each end
LOAD_PER_SIDE = 15e-15          # bq_div2 clock input
WIRE_PER_SIDE = 10e-15

# Pair devices are drawn as parallel RF cells of 4 fingers of 2.5 um (m= on the kit device). The
# kit's RF model puts a fixed gate resistance on every cell, so the sweep uses one cell and the
# widths come in whole cells.
FINGER = 2.5e-6
CELL_FINGERS = 4
CELL = FINGER * CELL_FINGERS
LENGTH = 0.13e-6


class GmidError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"


# Closed forms of the gm/ID method

def start_up_gm(r_tank, alpha):
    """Transconductance that meets g_m = alpha * g_tank for a parallel tank resistance."""
    if not (r_tank > 0 and alpha > 1):
        raise ValueError(f"need a positive tank resistance and alpha above 1, got {r_tank}, {alpha}")
    return alpha / r_tank


def tank_frequency(inductance, capacitance):
    if not (inductance > 0 and capacitance > 0):
        raise ValueError(f"need positive L and C, got {inductance}, {capacitance}")
    return 1 / (2 * math.pi * math.sqrt(inductance * capacitance))


def tank_capacitance(inductance, frequency):
    return 1 / ((2 * math.pi * frequency) ** 2 * inductance)


def phase_noise_1f2(gamma, temp_k, q_tank, gm_over_id, drain_current, carrier, offset):
    """Single-sideband 1/f^2 phase noise as a power ratio per hertz, from the white noise
    of the cross-coupled devices in terms of gm/ID and I_D."""
    values = (gamma, temp_k, q_tank, gm_over_id, drain_current, carrier, offset)
    if not all(np.all(np.asarray(value) > 0) for value in values):
        raise ValueError(f"phase noise needs positive inputs, got {values}")
    return (gamma * BOLTZMANN * temp_k * (math.pi / 8) ** 2 / q_tank ** 2
            * gm_over_id / drain_current * (carrier / offset) ** 2)


def to_dbc(power_ratio):
    return 10 * np.log10(power_ratio)


def leeson(noise_factor, temp_k, q_tank, amplitude, r_tank, carrier, offset):
    """Leeson's estimate with the tank's signal power V^2 / (2 R)."""
    power = amplitude ** 2 / (2 * r_tank)
    return 2 * noise_factor * BOLTZMANN * temp_k / power * (carrier / (2 * q_tank * offset)) ** 2


def current_limited_amplitude(tail_current, r_tank):
    """Differential peak swing when the tail current commutates fully through the tank."""
    return 4 / math.pi * tail_current * r_tank


def coil_series_resistance(inductance, shunt, q_target=Q_COIL, frequency=CARRIER):
    """Series resistance of the pi model that gives the differential coil q_target at frequency,
    with each end's shunt capacitance to a grounded substrate."""
    if not (inductance > 0 and shunt >= 0 and q_target > 0):
        raise ValueError(f"need positive L and Q and a non-negative shunt, got {inductance}, {shunt}, {q_target}")
    omega = 2 * math.pi * frequency

    def quality(resistance):
        z = 1 / (1 / (resistance + 1j * omega * inductance) + 1j * omega * shunt / 2)
        return z.imag / z.real

    low, high = 1e-3, omega * inductance
    for _ in range(100):
        middle = math.sqrt(low * high)
        if quality(middle) > q_target:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


# Corners and ngspice

def read_corner(name):
    limits = tomllib.loads((ROOT / "signoff" / "pll.limits.toml").read_text())
    for entry in limits.get("corner", []):
        if entry["name"] == name:
            return Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                          entry.get("res", "typ"), entry.get("cap", "typ"), entry.get("hbt", "typ"))
    raise GmidError(f"corner {name!r} is not in signoff/pll.limits.toml")


def kit_folder():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise GmidError("PDK_ROOT is not set, and there is no SIGNOFF_HEADER")
    folder = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not folder.is_dir():
        raise GmidError(f"{folder} does not exist")
    return folder


def header_lines(corner):
    given = os.environ.get("SIGNOFF_HEADER")
    if given:
        if not Path(given).is_file():
            raise GmidError(f"SIGNOFF_HEADER names a missing file: {given}")
        return [f".include {given}"]
    models = kit_folder() / "models"
    diode = corner.process if corner.process in ("tt", "ss", "ff") else "tt"
    return [
        f"* run at {corner.name}, {corner.vdd} V, {corner.temp} C",
        f".lib {models}/cornerMOSlv.lib mos_{corner.process}",
        f".lib {models}/cornerMOShv.lib mos_{corner.process}",
        f".lib {models}/cornerRES.lib res_{corner.res}",
        f".lib {models}/cornerCAP.lib cap_{corner.cap}",
        f".lib {models}/cornerHBT.lib hbt_{corner.hbt}",
        f".lib {models}/cornerDIO.lib dio_{diode}",
        f".include {models}/sg13g2_bondpad.lib",
        f".temp {corner.temp}",
        f".param vdd={corner.vdd}",
    ]


def spice_init():
    lines = ["set num_threads=1"]
    if os.environ.get("PDK_ROOT"):
        source = (kit_folder() / ".spiceinit").read_text()
        for line in source.splitlines():
            if line.strip().startswith("osdi"):
                path = line.split(None, 1)[1].strip().strip("'\"")
                path = path.replace("$PDK_ROOT", os.environ["PDK_ROOT"]).replace("$PDK", "ihp-sg13g2")
                lines.append(f"osdi '{path}'")
    return "\n".join(lines) + "\n"


def run_ngspice(deck, folder, name):
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    (Path(folder) / ".spiceinit").write_text(spice_init())
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error", log, re.I | re.M):
        raise GmidError(f"ngspice failed on {path}; see {name}.log:\n{log[-2000:]}")
    return log


def parse_records(log, tag, names, fields):
    """{name: [floats]} from lines 'tag name v1 v2 ...'; every name must appear exactly once."""
    records = {}
    pattern = re.compile(rf"^{tag} (\S+)((?: \S+){{{fields}}})\s*$", re.M)
    for match in pattern.finditer(log):
        try:
            values = [float(text) for text in match.group(2).split()]
        except ValueError:
            raise GmidError(f"garbled {tag} record: {match.group(0)!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise GmidError(f"non-finite {tag} record: {match.group(0)!r}")
        if match.group(1) in records:
            raise GmidError(f"{tag} record {match.group(1)} appears twice")
        records[match.group(1)] = values
    missing = [name for name in names if name not in records]
    if missing:
        raise GmidError(f"{len(missing)} {tag} records missing, first {missing[0]}")
    return records


# Device sweep

@dataclass
class Curves:
    vgs: np.ndarray
    id_per_w: np.ndarray       # A/m at W, L = LENGTH
    gm_over_id: np.ndarray
    loss_over_id: np.ndarray   # output and gate-network conductance of one side, per ampere
    c_side_per_w: np.ndarray   # F/m, one side of the cross-coupled pair
    ft: np.ndarray
    gamma: np.ndarray

    def at(self, gm_over_id, field):
        """Interpolate a field at a gm/ID value (curves above weak inversion only)."""
        order = np.argsort(self.gm_over_id)
        return np.interp(gm_over_id, self.gm_over_id[order], getattr(self, field)[order])


def sweep_deck(corner, vgs):
    """Diode-biased cells (V_DS = V_GS, the pair's balance point), one set driven at the gate and
    one at the drain, for the admittances at the carrier."""
    lines = ["* sg13_lv sweep for gm/ID"] + header_lines(corner)
    names = []
    for kind in ("n", "p"):
        sign = 1 if kind == "n" else -1
        for index, voltage in enumerate(vgs):
            for drive in ("g", "d"):
                name = f"{kind}{drive}{index}"
                gate_ac, drain_ac = (1, 0) if drive == "g" else (0, 1)
                lines.append(f"x{name} d{name} g{name} 0 0 sg13_lv_{kind}mos w={CELL * 1e6:.4g}u "
                             f"l={LENGTH * 1e6:.4g}u ng={CELL_FINGERS} rfmode=1")
                lines.append(f"vg{name} g{name} 0 dc {sign * voltage:.4f} ac {gate_ac}")
                lines.append(f"r{name} d{name} s{name} 1 noisy=0")
                lines.append(f"vd{name} s{name} 0 dc {sign * voltage:.4f} ac {drain_ac}")
            names.append(f"{kind}{index}")
    lines.append(".control")
    lines.append("op")
    for name in names:
        lines.append(f"let value = abs(i(vd{name[0]}g{name[1:]}))")
        lines.append(f"echo OP {name} $&value")
    lines.append(f"ac lin 1 {CARRIER:.6g} {CARRIER:.6g}")
    for name in names:
        kind, index = name[0], name[1:]
        for drive in ("g", "d"):
            lines.append(f"let a = real(-i(vg{kind}{drive}{index}))")
            lines.append(f"let b = imag(-i(vg{kind}{drive}{index}))")
            lines.append(f"let c = real(-i(vd{kind}{drive}{index}))")
            lines.append(f"let d = imag(-i(vd{kind}{drive}{index}))")
            lines.append(f"echo Y{drive.upper()} {name} $&a $&b $&c $&d")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names


def noise_deck(corner, vgs):
    """Drain noise of one cell of each type through a noiseless 1 ohm probe, stepped over the
    sweep; .noise runs one bias point at a time, so this deck stays small."""
    lines = ["* sg13_lv drain noise"] + header_lines(corner)
    for kind in ("n", "p"):
        lines.append(f"x{kind} d{kind} g{kind} 0 0 sg13_lv_{kind}mos w={CELL * 1e6:.4g}u "
                     f"l={LENGTH * 1e6:.4g}u ng={CELL_FINGERS} rfmode=1")
        lines.append(f"vg{kind} g{kind} 0 dc 0 ac 1")
        lines.append(f"r{kind} d{kind} s{kind} 1 noisy=0")
        lines.append(f"vd{kind} s{kind} 0 dc 0")
    lines.append(".control")
    names = []
    for kind in ("n", "p"):
        sign = 1 if kind == "n" else -1
        for index, voltage in enumerate(vgs):
            name = f"{kind}{index}"
            names.append(name)
            lines.append(f"alter vg{kind} dc = {sign * voltage:.4f}")
            lines.append(f"alter vd{kind} dc = {sign * voltage:.4f}")
            # above the flicker corner
            lines.append(f"noise v(d{kind}) vg{kind} lin 1 1e9 1e9")
            lines.append("let value = onoise_spectrum")
            lines.append(f"echo NZ {name} $&value")
            lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names


def sweep(corner, folder):
    vgs = np.round(np.arange(0.30, min(corner.vdd, 0.95) + 1e-9, 0.01), 4)
    width = CELL
    deck, names = sweep_deck(corner, vgs)
    log = run_ngspice(deck, folder, "sweep")
    op = parse_records(log, "OP", names, 1)
    gate = parse_records(log, "YG", names, 4)
    drain = parse_records(log, "YD", names, 4)
    deck, names = noise_deck(corner, vgs)
    noise = parse_records(run_ngspice(deck, folder, "noise"), "NZ", names, 1)
    omega = 2 * math.pi * CARRIER
    kt4 = 4 * BOLTZMANN * (corner.temp + 273.15)
    curves = {}
    for kind in ("n", "p"):
        rows = []
        for index in range(len(vgs)):
            name = f"{kind}{index}"
            current = op[name][0]
            y_gg = complex(*gate[name][0:2])
            y_dg = complex(*gate[name][2:4])
            y_gd = complex(*drain[name][0:2])
            y_dd = complex(*drain[name][2:4])
            gm = abs(y_dg.real)
            side = y_dd - y_dg + y_gg - y_gd
            rows.append((current / width, gm / current, (side.real + gm) / current, side.imag / omega / width,
                         gm / (2 * math.pi * y_gg.imag / omega), noise[name][0] ** 2 / (kt4 * gm)))
        table = np.array(rows)
        # keep the monotonic part above weak inversion
        keep = vgs >= vgs[np.argmax(table[:, 1])]
        curves[kind] = Curves(vgs[keep], *[table[keep, column] for column in range(6)])
    return curves


# Design space

@dataclass
class Design:
    alpha: float
    gm_over_id: float
    inductance: float
    drain_current: float
    tail_current: float
    width_n: float
    width_p: float
    vgs_n: float
    vsg_p: float
    c_devices: float         # differential
    c_fixed: float           # differential: devices, coil, load, wire
    c_tank: float
    c_tuning: float
    g_tank: float
    q_tank: float
    gamma: float
    phase_noise_dbc: float
    total_dbc: float
    amplitude: float
    headroom: float
    g_devices: float         # differential loss of the pair at balance
    c_padding: float         # fixed capacitance the bank and varactor leave over
    leeson_dbc: float


def explore(curves, corner, alpha, q_tuning, tune_ratio, tail_vsat, tail_db, target_dbc, amplitude_min):
    """Least tail current over inversion level and coil inductance, with the constraints listed
    in the printout. Returns the best design and the count of feasible points."""
    omega = 2 * math.pi * CARRIER
    n, p = curves["n"], curves["p"]
    low = max(n.gm_over_id.min(), p.gm_over_id.min())
    high = min(n.gm_over_id.max(), p.gm_over_id.max())
    levels = np.linspace(low, high, 200)
    inductances = np.arange(0.5e-9, 4.0001e-9, 0.01e-9)
    x, inductance = np.meshgrid(levels, inductances, indexing="ij")

    vgs_n, vsg_p = n.at(x, "vgs"), p.at(x, "vgs")
    # output and gate-network losses of both types as a differential conductance
    d = (n.at(x, "loss_over_id") + p.at(x, "loss_over_id")) / 2
    # device capacitance per ampere of drain current, differential
    k_c = (n.at(x, "c_side_per_w") / n.at(x, "id_per_w") + p.at(x, "c_side_per_w") / p.at(x, "id_per_w")) / 2
    c_tank = 1 / (omega ** 2 * inductance)
    c_other = (COIL_SHUNT_PER_NH * inductance * 1e9 + LOAD_PER_SIDE + WIRE_PER_SIDE) / 2
    g_coil = 1 / (Q_COIL * omega * inductance)

    # start-up with the tuning loss g_var = omega C_var / Q and the device loss d I_D
    numerator = alpha * (g_coil + omega * (c_tank - c_other) / q_tuning)
    denominator = x - alpha * d + alpha * omega * k_c / q_tuning
    drain_current = np.where(denominator > 0, numerator / np.where(denominator > 0, denominator, 1), np.inf)
    c_devices = k_c * drain_current
    c_fixed = c_devices + c_other
    c_tuning = c_tank - c_fixed
    # Start-up and phase noise see the pair's own loss at balance, where the impulse sensitivity
    # peaks. The swing sees the passive tank, since the pair spends most of a cycle away from balance.
    g_passive = g_coil + omega * np.maximum(c_tuning, 0) / q_tuning
    g_tank = g_passive + d * drain_current
    q_tank = omega * c_tank / g_tank
    gamma = (n.at(x, "gamma") + p.at(x, "gamma")) / 2
    temp_k = corner.temp + 273.15
    noise = to_dbc(phase_noise_1f2(gamma, temp_k, q_tank, x, drain_current, CARRIER, OFFSET))
    # eq. 5 counts the pair alone; the tank's own loss adds 1 / (gamma alpha) of it
    total = noise + to_dbc(1 + 1 / (gamma * alpha)) + tail_db
    amplitude = current_limited_amplitude(2 * drain_current, 1 / g_passive)
    headroom = corner.vdd - vgs_n - vsg_p

    # tuning: the bank and varactor must span the coverage within their capacitance ratio
    c_high = 1 / ((2 * math.pi * COVERAGE[1]) ** 2 * inductance) - c_fixed
    c_low = 1 / ((2 * math.pi * COVERAGE[0]) ** 2 * inductance) - c_fixed

    feasible = (np.isfinite(drain_current)
                & (headroom >= tail_vsat)
                & (total <= target_dbc)
                & (c_high > 0) & (c_low <= tune_ratio * c_high)
                & (amplitude >= amplitude_min)
                & (amplitude <= corner.vdd - tail_vsat))
    if not feasible.any():
        raise GmidError("no inversion level and coil meet the constraints at this corner")
    cost = np.where(feasible, drain_current, np.inf)
    i, j = np.unravel_index(np.argmin(cost), cost.shape)
    r_tank = 1 / g_passive[i, j]
    spread = c_low[i, j] - c_high[i, j]
    design = Design(
        alpha=alpha, gm_over_id=x[i, j], inductance=inductance[i, j],
        drain_current=drain_current[i, j], tail_current=2 * drain_current[i, j],
        width_n=drain_current[i, j] / n.at(x[i, j], "id_per_w"),
        width_p=drain_current[i, j] / p.at(x[i, j], "id_per_w"),
        vgs_n=vgs_n[i, j], vsg_p=vsg_p[i, j], c_devices=c_devices[i, j], c_fixed=c_fixed[i, j],
        c_tank=c_tank[i, j], c_tuning=c_tuning[i, j], g_tank=g_tank[i, j], q_tank=q_tank[i, j],
        gamma=gamma[i, j], phase_noise_dbc=noise[i, j], total_dbc=total[i, j], amplitude=amplitude[i, j],
        headroom=headroom[i, j], g_devices=d[i, j] * drain_current[i, j],
        c_padding=c_high[i, j] - spread / (tune_ratio - 1),
        leeson_dbc=to_dbc(leeson(1 + gamma[i, j], temp_k, q_tank[i, j], amplitude[i, j], r_tank,
                                 CARRIER, OFFSET)))
    return design, int(feasible.sum())


def cells(width):
    return max(1, round(width / CELL))


# ngspice check of the sized cells

def check_deck(corner, code, vtune):
    bits = [(code >> bit) & 1 for bit in range(3)]
    lines = ["* bq_vco with bq_coil, sized by gm/ID"] + header_lines(corner)
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist:
        lines.append(f".include {netlist}")
        present = {"bq_bias", "bq_div2"}
    else:
        present = set()
        for cell in ("bq_vco", "bq_coil", "bq_bias", "bq_div2"):
            path = ROOT / "cells" / f"{cell}.sp"
            if path.is_file():
                lines.append(f".include {path}")
                present.add(cell)
    have_bias = "bq_bias" in present
    lines += [
        "vsup vdd 0 {vdd}",
        "vcore vdd vdd_vco 0",
        "xvco vdd_vco 0 outp outn vtune b0 b1 b2 ib bq_vco",
        "xcoil outp outn 0 bq_coil",
    ]
    if have_bias and "bq_div2" in present:
        # the divider's latch ring needs a kick to leave its balanced point
        lines += ["xdiv2 vdd 0 outp outn ip in qp qn idiv2 bq_div2",
                  "ikick 0 ip pulse(0 100u 20p 10p 10p 100p 1)"]
    else:
        lines += [f"xl{side} out{side} 0 cap_cmim w=3.1u l=3.1u" for side in ("p", "n")]
    lines += [
        f"vtune vtune 0 {vtune}",
        f"vb0 b0 0 {{{bits[0]}*vdd}}",
        f"vb1 b1 0 {{{bits[1]}*vdd}}",
        f"vb2 b2 0 {{{bits[2]}*vdd}}",
        "vib ib ibx 0",
    ]
    if have_bias:
        lines += [
            "xbias vdd 0 vdd icp ibx idiv2 immd iobi iobq iobi2 iobq2 bq_bias",
            "xlcp icp icp vdd vdd sg13_lv_pmos w=2u l=1u",
        ]
        loads = ("immd", "iobi", "iobq", "iobi2", "iobq2")
        if "bq_div2" not in present:
            loads = ("idiv2", *loads)
        lines += [f"xl{name} {name} {name} 0 0 sg13_lv_nmos w=4u l=0.5u" for name in loads]
    else:
        lines.append("iib ibx 0 50u")
    lines += [
        ".ic v(outp)=0.43 v(outn)=0.39 v(xvco.top)=0.83",
        ".option method=trap",
        ".control",
        "tran 5p 9.6n 0 5p",
        "let diff = v(outp) - v(outn)",
        "meas tran t1 when diff=0 rise=1 td=4n",
        "meas tran t2 when diff=0 rise=17 td=4n",
        "let freq_ghz = 16 / (t2 - t1) / 1e9",
        "meas tran i_all avg i(vcore) from=t1 to=t2",
        "meas tran i_ref avg i(vib) from=t1 to=t2",
        "meas tran dmax max diff from=t1 to=t2",
        "meas tran dmin min diff from=t1 to=t2",
        "let core_ma = (i_all - i_ref) * 1e3",
        "let amplitude = (dmax - dmin) / 2",
        "echo CHECK freq $&freq_ghz",
        "echo CHECK core $&core_ma",
        "echo CHECK amplitude $&amplitude",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def check(corner, folder, code=3, vtune=0.6):
    log = run_ngspice(check_deck(corner, code, vtune), folder, "check")
    for name in ("t1", "t2", "i_all", "i_ref", "dmax", "dmin"):
        if re.search(rf"^{name}\s*=\s*failed", log, re.M | re.I) or not re.search(rf"^{name}\s*=", log, re.M):
            raise GmidError(f"measure {name} failed in the ngspice check")
    records = parse_records(log, "CHECK", ("freq", "core", "amplitude"), 1)
    return {name: values[0] for name, values in records.items()}


def drawn_values(text):
    """Cross-coupled widths and coil inductance as drawn, from the cells' netlist text."""
    values = {}
    for name, prefix in (("width_n", "xmn1"), ("width_p", "xmp1")):
        lines = re.findall(rf"^{prefix}\s.*$", text, re.M | re.I)
        if len(lines) != 1:
            raise GmidError(f"expected one {prefix} in the cells, found {len(lines)}")
        width = re.search(r"\bw=([\d.]+)u", lines[0])
        count = re.search(r"\bm=(\d+)", lines[0])
        if not width:
            raise GmidError(f"{prefix} has no width in um")
        values[name] = float(width.group(1)) * 1e-6 * (int(count.group(1)) if count else 1)
    match = re.search(r"^l1\s+\S+\s+\S+\s+([\d.]+)n", text, re.M | re.I)
    if not match:
        raise GmidError("cannot find the coil inductance in the cells")
    values["inductance"] = float(match.group(1)) * 1e-9
    return values


def drawn_text():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist:
        return Path(netlist).read_text()
    return "\n".join((ROOT / "cells" / f"{cell}.sp").read_text() for cell in ("bq_vco", "bq_coil"))


def alpha_at(curves, tail_current, drawn, q_tuning):
    """Start-up margin of the drawn pair and coil at a measured tail current, from the sweep and
    the same tank losses as the design space."""
    omega = 2 * math.pi * CARRIER
    current = tail_current / 2
    gm, gds, c_devices = 0.0, 0.0, 0.0
    for curve, width in ((curves["n"], drawn["width_n"]), (curves["p"], drawn["width_p"])):
        order = np.argsort(curve.id_per_w)
        level = np.interp(current / width, curve.id_per_w[order], curve.gm_over_id[order])
        gm += level * current / 2
        gds += curve.at(level, "loss_over_id") * current / 2
        c_devices += curve.at(level, "c_side_per_w") * width / 2
    inductance = drawn["inductance"]
    c_other = (COIL_SHUNT_PER_NH * inductance * 1e9 + LOAD_PER_SIDE + WIRE_PER_SIDE) / 2
    c_tuning = tank_capacitance(inductance, CARRIER) - c_devices - c_other
    g_passive = 1 / (Q_COIL * omega * inductance) + omega * max(c_tuning, 0) / q_tuning
    return gm / (g_passive + gds)


def report(corner, curves, design, count, args, cells_n, cells_p, rs, shunt, measured, alpha_measured):
    print(f"gm/ID sizing of bq_vco at {corner.name} ({corner.process}, {corner.vdd} V, {corner.temp} C)")
    print(f"  constraints: alpha {args.alpha}, tuning Q {args.q_tuning}, tuning ratio {args.tune_ratio}, "
          f"tail saturation {args.tail_vsat} V, phase noise <= {args.target} dBc/Hz with {args.tail_db} dB for the tail, "
          f"swing >= {args.amplitude_min} V")
    print(f"  feasible points: {count}")
    print(f"  inversion level gm/ID = {design.gm_over_id:.2f} /V, coil {design.inductance * 1e9:.2f} nH")
    print(f"  I_D = {design.drain_current * 1e3:.3f} mA a device, tail {design.tail_current * 1e3:.3f} mA")
    print(f"  V_GS n {design.vgs_n:.3f} V, V_SG p {design.vsg_p:.3f} V, tail headroom {design.headroom:.3f} V")
    print(f"  nMOS W = {design.width_n * 1e6:.1f} um, {cells_n} cells; pMOS W = {design.width_p * 1e6:.1f} um, "
          f"{cells_p} cells (cell {CELL * 1e6:.0f} um, ng={CELL_FINGERS}, L = {LENGTH * 1e6:.2f} um)")
    print(f"  I_D/(W/L): n {design.drain_current / (design.width_n / LENGTH) * 1e6:.2f} uA, "
          f"p {design.drain_current / (design.width_p / LENGTH) * 1e6:.2f} uA; "
          f"fT n {curves['n'].at(design.gm_over_id, 'ft') / 1e9:.1f} GHz, "
          f"p {curves['p'].at(design.gm_over_id, 'ft') / 1e9:.1f} GHz")
    print(f"  tank {design.c_tank * 1e15:.0f} fF differential: devices {design.c_devices * 1e15:.0f}, "
          f"all fixed {design.c_fixed * 1e15:.0f}, left for varactor and bank {design.c_tuning * 1e15:.0f}")
    print(f"  the bank and varactor need at least {(design.c_tuning - design.c_padding) * 1e15:.0f} fF of it "
          f"for the coverage; the rest is fixed capacitance")
    print(f"  g_tank {design.g_tank * 1e3:.2f} mS, tank Q at balance {design.q_tank:.1f}, "
          f"swing {design.amplitude:.3f} V, gamma {design.gamma:.2f}")
    print(f"  phase noise at 1 MHz: eq. 5 {design.phase_noise_dbc:.1f} dBc/Hz, with tank loss and tail "
          f"{design.total_dbc:.1f} dBc/Hz, Leeson {design.leeson_dbc:.1f} dBc/Hz")
    print(f"  coil pi model: L {design.inductance * 1e9:.2f} nH, Rs {rs:.3f} ohm, {shunt * 1e15:.1f} fF each end")
    if measured is None:
        return
    print("  prediction against ngspice (bq_vco + bq_coil, code 3, vtune 0.6 V):")
    if corner.name != DESIGN_CORNER:
        print(f"    (the cells come from the {DESIGN_CORNER} run; the predicted column is this corner's own optimum)")
    print(f"    {'figure':<26}{'predicted':>12}{'ngspice':>12}")
    print(f"    {'frequency (GHz)':<26}{CARRIER / 1e9:>12.3f}{measured['freq']:>12.3f}")
    print(f"    {'core current (mA)':<26}{design.tail_current * 1e3:>12.3f}{measured['core']:>12.3f}")
    print(f"    {'differential swing (V)':<26}{design.amplitude:>12.3f}{measured['amplitude']:>12.3f}")
    print(f"    alpha of the drawn pair and coil at the measured current (sweep estimate): {alpha_measured:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=DESIGN_CORNER)
    parser.add_argument("--alpha", type=float, default=3.0)
    parser.add_argument("--q-tuning", type=float, default=30.0, help="Q of varactor and bank together")
    parser.add_argument("--tune-ratio", type=float, default=2.0, help="Cmax/Cmin of varactor and bank")
    parser.add_argument("--tail-vsat", type=float, default=0.15, help="V_DS the tail needs, V")
    parser.add_argument("--tail-db", type=float, default=3.0, help="allowance for tail and bias noise, dB")
    parser.add_argument("--target", type=float, default=-110.0, help="phase noise at 1 MHz, dBc/Hz")
    parser.add_argument("--amplitude-min", type=float, default=0.4, help="differential peak, V")
    parser.add_argument("--no-check", action="store_true", help="skip the ngspice run of the cells")
    parser.add_argument("--keep", help="folder for the decks, kept after the run")
    args = parser.parse_args(argv)
    for name in ("alpha", "q_tuning", "tune_ratio", "tail_vsat", "amplitude_min"):
        value = getattr(args, name)
        if not (math.isfinite(value) and value > 0):
            parser.error(f"--{name.replace('_', '-')} must be a positive number")
    if args.alpha < 2.5 and args.corner == "slow":
        parser.error("alpha must be at least 2.5 at the slow corner")
    if args.tune_ratio <= 1:
        parser.error("--tune-ratio must be above 1")
    if not (math.isfinite(args.tail_db) and args.tail_db >= 0 and math.isfinite(args.target)):
        parser.error("--tail-db must be zero or more and --target a number")

    corner = read_corner(args.corner)
    with tempfile.TemporaryDirectory(prefix="gmid_") as scratch:
        folder = Path(args.keep) if args.keep else Path(scratch)
        folder.mkdir(parents=True, exist_ok=True)
        curves = sweep(corner, folder)
        design, count = explore(curves, corner, args.alpha, args.q_tuning, args.tune_ratio, args.tail_vsat,
                                args.tail_db, args.target, args.amplitude_min)
        cells_n, cells_p = cells(design.width_n), cells(design.width_p)
        shunt = COIL_SHUNT_PER_NH * design.inductance * 1e9
        rs = coil_series_resistance(design.inductance, shunt)
        measured, alpha_measured = None, None
        if not args.no_check:
            measured = check(corner, folder)
            alpha_measured = alpha_at(curves, measured["core"] * 1e-3, drawn_values(drawn_text()), args.q_tuning)
        report(corner, curves, design, count, args, cells_n, cells_p, rs, shunt, measured, alpha_measured)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except GmidError as error:
        print(f"gmid: {error}", file=sys.stderr)
        sys.exit(1)
