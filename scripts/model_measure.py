"""Block measurements for the loop model at one corner, through the corner's header and netlist."""

import re
from pathlib import Path

import numpy as np

import lockmeasure
import rawfile
from concurrent.futures import ThreadPoolExecutor

from spicerun import WORKERS, SimulationError, groups, ngspice

CODES = 16
BANDS = 8
CURVE_POINTS = 5
# The bank plates and bias mirrors settle after start-up, later vtune steps within a few ns. Measured from 14 ns
# on, the band frequencies at mid-window came out 0.4 to 0.8 MHz below those from 24 ns on, at tt.
SETTLE = 14e-9
HOLD = 6e-9
MEASURE = 4e-9
CHANNEL = 3.6e9
DRIFT_TEMPERATURES = (-40, 125)
# vtune of the drift runs either side of the channel's lock point
DRIFT_SPAN = 0.15
TRIM_CODES = (0, 16, 31)
# Pump code of the drift runs; the reference moves every code alike
DRIFT_CODE = 8
# The band scan at mid-window: short runs that settle to within some 12 MHz, low by about as much in every band,
# which is enough to find the two bands around the channel. Those two get the whole curve.
SCAN_LENGTH = 8e-9
SCAN_MEASURE = 4e-9
SCAN_OFFSET = 12e6
# bq_band's band from reset until its search starts
RESET_BAND = 3

MMD_WORD = 14
MMD_CLOCK = 3.6e9


class MeasureError(SimulationError):
    pass


# Instances by port name, so that a block that gains a port still fits the decks

def ports(netlist_text, cell):
    match = re.search(rf"(?im)^\.subckt\s+{cell}\s+((?:[^\n]*\n\+)*[^\n]*)", netlist_text)
    if not match:
        raise MeasureError(f"the netlist has no subcircuit {cell}")
    return match[1].replace("\n+", " ").split()


def instance(netlist_text, cell, name, **nets):
    """Instance line with the named nets (a trailing underscore stands for a keyword, in_ for in); ports left out
    get a node of their own, name_port."""
    nets = {port.rstrip("_"): net for port, net in nets.items()}
    names = ports(netlist_text, cell)
    unknown = set(nets) - set(names)
    if unknown:
        raise MeasureError(f"{cell} has no port {sorted(unknown)}")
    return f"x{name} " + " ".join(nets.get(port, f"{name}_{port}") for port in names) + f" {cell}"


def bias(netlist_text, **nets):
    """bq_bias with every output that the deck leaves free loaded by a diode like its consumer's."""
    lines = [instance(netlist_text, "bq_bias", "bias", **{"vdd": "vdd", "vss": "0", "en": "vdd", **nets})]
    for port in ports(netlist_text, "bq_bias"):
        if port.startswith("ib_") and port not in nets:
            node = f"bias_{port}"
            if port in ("ib_cp", "ib_vco"):
                lines.append(f"xload_{port} {node} {node} vdd vdd sg13_lv_pmos w=4u l=1u")
            else:
                lines.append(f"xload_{port} {node} {node} 0 0 sg13_lv_nmos w=4u l=1u")
    return "\n".join(lines)


def code_sources(prefix, bits, parameter, vdd):
    """Static code bits from a deck parameter, each through 1 kohm."""
    lines = []
    for bit in range(bits):
        level = f"{{{vdd} * (floor({parameter} / {2 ** bit}) - 2 * floor({parameter} / {2 ** (bit + 1)}))}}"
        lines.append(f"v{prefix}{bit} {prefix}{bit}_q 0 {level}\nr{prefix}{bit} {prefix}{bit}_q {prefix}{bit} 1k")
    return "\n".join(lines)


def curve_vtune(vdd):
    return np.round(np.linspace(0.3, vdd - 0.3, CURVE_POINTS), 4)


def varactor_vtune(vdd):
    """The curve's points up to the one after mid-window. A run through them gives the varactor's two steps
    beside mid-window at the same times as the whole curve's run, and so the same charges."""
    return curve_vtune(vdd)[:CURVE_POINTS // 2 + 2]


def step_times(count):
    """Start of each vtune step: the first after the settling time, the rest HOLD apart."""
    return np.array([0.0] + [SETTLE + k * HOLD for k in range(count - 1)])


def window_ends(count):
    return SETTLE + np.arange(count) * HOLD


# Decks

def oscillator_circuit(netlist, vdd, band, vtune_source):
    """VCO with coil, divide-by-two and bias; the code is a deck parameter, vtune_source the vtune line."""
    return f"""
.option method=trap
.param code={band}
vdd vdd 0 {vdd}
{vtune_source}
{bias(netlist, ib_vco="ib_vco", ib_div2="ib_div2")}
{instance(netlist, "bq_vco", "vco", vdd="vdd", vss="0", outp="vco_p", outn="vco_n", vtune="vtune", b0="b0", b1="b1",
          b2="b2", ib="ib_vco")}
{instance(netlist, "bq_coil", "coil", p="vco_p", n="vco_n", sub="0")}
{instance(netlist, "bq_div2", "div2", vdd="vdd", vss="0", ckp="vco_p", ckn="vco_n", ip="ip", in_="in", qp="qp", qn="qn",
          ib="ib_div2")}
{code_sources("b", 3, "code", vdd)}
.ic v(vco_p)={vdd / 2 + 0.1:.3f} v(vco_n)={vdd / 2 - 0.1:.3f} v(ip)={vdd - 0.05:.3f} v(in)={vdd - 0.35:.3f}
"""


def oscillator_deck(netlist, vdd, band, vtune, name, temperature=None):
    """VCO with coil, divide-by-two and bias, vtune stepped through the given values."""
    times = step_times(len(vtune))
    points = []
    for k, (start, value) in enumerate(zip(times, vtune)):
        if k:
            points.append(f"{start:.4e} {vtune[k - 1]:.4f} {start + 100e-12:.4e} {value:.4f}")
        else:
            points.append(f"0 {value:.4f}")
    stop = window_ends(len(vtune))[-1]
    # reset restores the corner's temperature, so the option follows it
    temperature_line = f"reset\noption temp = {temperature}\n" if temperature is not None else ""
    return oscillator_circuit(netlist, vdd, band, f"vtune vtune 0 pwl({' '.join(points)})") + f"""
.control
set filetype=binary
{temperature_line}tran 5p {stop:.4e} 0 5p
write {name}.raw v(vco_p) v(vco_n) i(vtune)
.endc
"""


def scan_deck(netlist, vdd, bands, name):
    """One short run at mid-window for each of the bands, a fresh start each."""
    control = [".control", "set filetype=binary"]
    for band in bands:
        control += [f"alterparam code = {band}", "reset", f"tran 5p {SCAN_LENGTH:.4e} 0 5p",
                    f"write {name}_band{band}.raw v(vco_p) v(vco_n)", "destroy all"]
    return oscillator_circuit(netlist, vdd, bands[0], f"vtune vtune 0 {vdd / 2:.4f}") + "\n".join(control) + "\n.endc\n"


def pump_deck(netlist, vdd, name, codes=range(CODES), taps=True, temperature=None, prefix="pump"):
    """bq_cp at the given codes, source, sink and idle over the window, and the preset taps. The inputs are plain
    sources changed by alter, because a reset between sweeps costs about a second each. Each sweep still starts
    with gmin stepping, about a second, so the codes are split over decks that run side by side. The tables are
    PREFIX_STATECODE.txt."""
    middle = vdd / 2
    sweep = f"dc vforce 0.3 {vdd - 0.3:.4f} {(vdd - 0.6) / 2:.4f}"
    control = ["set wr_singlescale", "set wr_vecnames"]
    if temperature is not None:
        control.append(f"option temp = {temperature}")
    for code in codes:
        control += [f"alter vicp{bit} dc = {vdd * (code >> bit & 1)}" for bit in range(4)]
        for state, (source, sink) in (("idle", (0, 0)), ("src", (1, 0)), ("snk", (0, 1))):
            control += [f"alter vsin dc = {source * vdd}", f"alter vkin dc = {sink * vdd}", sweep,
                        f"wrdata {prefix}_{state}{code}.txt i(vforce)"]
    control += ["alter vsin dc = 0", "alter vkin dc = 0", f"alter vpre dc = {vdd}"]
    for tap, (p0, p1) in (("mid", (0, 0)), ("low", (1, 0)), ("high", (0, 1))) if taps else ():
        control += [f"alter vpt0 dc = {p0 * vdd}", f"alter vpt1 dc = {p1 * vdd}",
                    f"dc vforce 0.3 {vdd - 0.3:.4f} 0.01", f"wrdata pump_tap{tap}.txt i(vforce)"]
    codes = "\n".join(f"vicp{bit} icp{bit}_q 0 0\nricp{bit} icp{bit}_q icp{bit} 1k" for bit in range(4))
    return f"""
vdd vdd 0 {vdd}
{bias(netlist, ib_cp="ib_cp")}
* switch inputs through logic inverters, as the PFD drives them
vsin sin 0 0
vkin kin 0 0
xs1n srcb sin 0 0 sg13_lv_nmos w=1u l=0.13u
xs1p srcb sin vdd vdd sg13_lv_pmos w=2u l=0.13u
xs2n src srcb 0 0 sg13_lv_nmos w=1u l=0.13u
xs2p src srcb vdd vdd sg13_lv_pmos w=2u l=0.13u
xk1n snkb kin 0 0 sg13_lv_nmos w=1u l=0.13u
xk1p snkb kin vdd vdd sg13_lv_pmos w=2u l=0.13u
xk2n snk snkb 0 0 sg13_lv_nmos w=1u l=0.13u
xk2p snk snkb vdd vdd sg13_lv_pmos w=2u l=0.13u
{codes}
vpre pre 0 0
vpt0 pt0 0 0
vpt1 pt1 0 0
{instance(netlist, "bq_cp", "cp", vdd="vdd", vss="0", src="src", srcb="srcb", snk="snk", snkb="snkb", ib="ib_cp",
          icp0="icp0", icp1="icp1", icp2="icp2", icp3="icp3", preset="pre", pt0="pt0", pt1="pt1", out="out")}
vforce out 0 {middle:.4f}
.control
{chr(10).join(control)}
.endc
"""


def pfd_deck(netlist, vdd, name):
    """bq_pfd into the pump and filter with coincident edges, so both outputs last one reset pulse."""
    return f"""
.option method=trap
vdd vdd 0 {vdd}
{bias(netlist, ib_cp="ib_cp")}
vref refs 0 pulse(0 {vdd} 6n 100p 100p 3.9n 8n)
rref refs ref 50
vdiv divs 0 pulse(0 {vdd} 6n 100p 100p 3.9n 8n)
rdiv divs divi 50
xd1n divb divi 0 0 sg13_lv_nmos w=1u l=0.13u
xd1p divb divi vdd vdd sg13_lv_pmos w=2u l=0.13u
xd2n div divb 0 0 sg13_lv_nmos w=1u l=0.13u
xd2p div divb vdd vdd sg13_lv_pmos w=2u l=0.13u
xd3n refb ref 0 0 sg13_lv_nmos w=1u l=0.13u
xd3p refb ref vdd vdd sg13_lv_pmos w=2u l=0.13u
xd4n refd refb 0 0 sg13_lv_nmos w=1u l=0.13u
xd4p refd refb vdd vdd sg13_lv_pmos w=2u l=0.13u
{instance(netlist, "bq_pfd", "pfd", vdd="vdd", vss="0", ref="refd", div="div", up="up", upb="upb", dn="dn", dnb="dnb")}
{instance(netlist, "bq_cp", "cp", vdd="vdd", vss="0", src="dn", srcb="dnb", snk="up", snkb="upb", ib="ib_cp",
          icp0="0", icp1="0", icp2="0", icp3="vdd", preset="0", pt0="0", pt1="0", out="out")}
{instance(netlist, "bq_lpf", "lpf", in_="out", out="vtune", vss="0")}
.ic v(out)={vdd / 2:.3f} v(vtune)={vdd / 2:.3f}
.control
set filetype=binary
tran 5p 22n 0 5p
write {name}.raw v(up) v(dn)
.endc
"""


def filter_deck(netlist, vdd, name, temperature=None):
    """.ac of bq_lpf alone, driven by a current at mid-window."""
    moved = f"option temp = {temperature}\n" if temperature is not None else ""
    return f"""
iac 0 in dc 0 ac 1
rbias in vb 1g
vb vb 0 {vdd / 2:.4f}
{instance(netlist, "bq_lpf", "lpf", in_="in", out="out", vss="0")}
.control
set wr_singlescale
set wr_vecnames
{moved}ac dec 20 1k 100meg
wrdata {name}.txt real(v(in)) imag(v(in)) real(v(out)) imag(v(out))
.endc
"""


def mmd_deck(netlist, vdd, name):
    """bq_div2 driving bq_mmd at a fixed word, from a clock at the channel with VCO-like levels."""
    period = 1 / MMD_CLOCK
    words = "\n".join(f"vn{bit} n{bit} 0 {vdd if MMD_WORD >> bit & 1 else 0}" for bit in range(5))
    return f"""
.option method=trap
vdd vdd 0 {vdd}
{bias(netlist, ib_div2="ib_div2", ib_mmd="ib_mmd")}
vckp vcp 0 pulse({vdd / 2 - 0.3:.3f} {vdd / 2 + 0.3:.3f} 0 40p 40p {period / 2 - 40e-12:.4e} {period:.4e})
vckn vcn 0 pulse({vdd / 2 + 0.3:.3f} {vdd / 2 - 0.3:.3f} 0 40p 40p {period / 2 - 40e-12:.4e} {period:.4e})
rckp vcp ckp 50
rckn vcn ckn 50
{instance(netlist, "bq_div2", "div2", vdd="vdd", vss="0", ckp="ckp", ckn="ckn", ip="ip", in_="in", qp="qp", qn="qn",
          ib="ib_div2")}
ikick 0 ip pulse(0 100u 20p 10p 10p 100p 1)
{instance(netlist, "bq_mmd", "mmd", vdd="vdd", vss="0", ckp="ip", ckn="in", n0="n0", n1="n1", n2="n2", n3="n3",
          n4="n4", ib="ib_mmd", out="out")}
{words}
cout out 0 20f
.control
set filetype=binary
tran 5p 30n 0 5p
write {name}.raw v(ip) v(in) v(out)
.endc
"""


def obuf_deck(netlist, vdd, name, codes=TRIM_CODES):
    """bq_obuf driven by bq_div2 at 1.84 GHz into 200 fF, at the given trim codes, with the divider loaded by all
    four buffers as in bq_pll."""
    period = 1 / 3.68e9
    control = []
    for code in codes:
        control += [f"alterparam code = {code}", "reset", "tran 2.7p 11n 0 2.7p", f"write obuf_{code}.raw v(clk_i)"]
    trims = "\n".join(f"vt{bit} t{bit} 0 {{{vdd} * (floor(code / {2 ** bit}) - 2 * floor(code / {2 ** (bit + 1)}))}}"
                      for bit in range(5))
    return f"""
.option method=trap
.param code=16
vdd vdd 0 {vdd}
vckp ckp_src 0 pulse({vdd / 2 - 0.3:.3f} {vdd / 2 + 0.3:.3f} 0 40p 40p {period / 2 - 40e-12:.4e} {period:.4e})
vckn ckn_src 0 pulse({vdd / 2 + 0.3:.3f} {vdd / 2 - 0.3:.3f} 0 40p 40p {period / 2 - 40e-12:.4e} {period:.4e})
xrsp ckp_src ckp 0 rppd w=2u l=0.7u
xrsn ckn_src ckn 0 rppd w=2u l=0.7u
{bias(netlist, ib_div2="ib_div2", ib_obi="ib_obi", ib_obq="ib_obq", ib_obi2="ib_obi2", ib_obq2="ib_obq2")}
{instance(netlist, "bq_div2", "div2", vdd="vdd", vss="0", ckp="ckp", ckn="ckn", ip="ip", in_="in", qp="qp", qn="qn",
          ib="ib_div2")}
{trims}
{instance(netlist, "bq_obuf", "obi", vdd="vdd", vss="0", inp="ip", inn="in", t0="t0", t1="t1", t2="t2", t3="t3", t4="t4",
          ib="ib_obi", en="vdd", out="clk_i")}
{instance(netlist, "bq_obuf", "obq", vdd="vdd", vss="0", inp="qp", inn="qn", t0="0", t1="0", t2="0", t3="0", t4="vdd",
          ib="ib_obq", en="vdd", out="clk_q")}
{instance(netlist, "bq_obuf", "obi2", vdd="vdd", vss="0", inp="ip", inn="in", t0="0", t1="0", t2="0", t3="0", t4="vdd",
          ib="ib_obi2", en="vdd", out="clk_i2")}
{instance(netlist, "bq_obuf", "obq2", vdd="vdd", vss="0", inp="qp", inn="qn", t0="0", t1="0", t2="0", t3="0", t4="vdd",
          ib="ib_obq2", en="vdd", out="clk_q2")}
xload_i clk_i 0 cap_cmim w=11.5u l=11.5u
xload_q clk_q 0 cap_cmim w=11.5u l=11.5u
xload_i2 clk_i2 0 cap_cmim w=11.5u l=11.5u
xload_q2 clk_q2 0 cap_cmim w=11.5u l=11.5u
.control
set filetype=binary
{chr(10).join(control)}
.endc
"""


# Readers

def read_table(path, columns):
    """Columns of an ngspice wrdata file with one scale column and a header line."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path.name} was not written")
    lines = path.read_text().split("\n")
    rows = []
    for line in lines[1:]:
        if line.strip():
            try:
                rows.append([float(value) for value in line.split()])
            except ValueError:
                raise MeasureError(f"{path.name}: unreadable line {line.strip()[:60]!r}") from None
    table = np.array(rows)
    if table.ndim != 2 or table.shape[1] != columns + 1 or not len(table) or not np.all(np.isfinite(table)):
        raise MeasureError(f"{path.name}: expected rows of {columns + 1} finite numbers")
    return table


def frequency_between(time_axis, signal, start, stop):
    """Mean frequency of a differential signal's rising zero crossings between start and stop."""
    crossing = lockmeasure.crossings(time_axis, signal, 0.0, True)
    crossing = crossing[(crossing >= start) & (crossing <= stop)]
    if len(crossing) < 5:
        raise MeasureError(f"{len(crossing)} oscillator cycles between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return (len(crossing) - 1) / (crossing[-1] - crossing[0])


def curve_from_record(data, count):
    """Frequency over the last MEASURE of each vtune step."""
    differential = data["v(vco_p)"] - data["v(vco_n)"]
    ends = window_ends(count)
    return np.array([frequency_between(data["time"], differential, end - MEASURE, end) for end in ends])


def step_capacitance(data, vtune):
    """Charge that the vtune source gives at each step: the varactor's large-signal capacitance. Each integral runs
    over whole oscillator cycles, so the varactor's ripple current cancels."""
    time_axis, current = data["time"], -data["i(vtune)"]
    cycles = lockmeasure.crossings(time_axis, data["v(vco_p)"] - data["v(vco_n)"], 0.0, True)

    def whole(start, stop):
        inside = cycles[(cycles >= start) & (cycles <= stop)]
        if len(inside) < 2:
            raise MeasureError(f"no whole oscillator cycle between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
        grid = np.linspace(inside[0], inside[-1], 40 * (len(inside) - 1) + 1)
        return np.trapezoid(np.interp(grid, time_axis, current), grid), inside[-1] - inside[0]

    result = []
    for k in range(1, len(vtune)):
        edge = SETTLE + (k - 1) * HOLD
        quiet, span = whole(edge - 3e-9, edge)
        charge, length = whole(edge - 1e-9, edge + 5e-9)
        result.append((charge - quiet / span * length) / (vtune[k] - vtune[k - 1]))
    return np.array(result)


def pulse_width(time_axis, signal, level, after):
    rises = lockmeasure.crossings(time_axis, signal, level, True)
    falls = lockmeasure.crossings(time_axis, signal, level, False)
    rises = rises[rises > after]
    if not len(rises):
        raise MeasureError(f"no pulse after {after * 1e9:.1f} ns")
    ends = falls[falls > rises[0]]
    if not len(ends):
        raise MeasureError("the pulse never ends")
    return ends[0] - rises[0]


def duty_of(time_axis, signal, level, after):
    """Mean high time over whole periods after a settling time, in percent."""
    rises = lockmeasure.crossings(time_axis, signal, level, True)
    falls = lockmeasure.crossings(time_axis, signal, level, False)
    rises = rises[rises > after]
    if len(rises) < 3:
        raise MeasureError(f"{len(rises)} output periods after {after * 1e9:.1f} ns")
    high = [falls[falls > rise][0] - rise for rise in rises[:-1] if np.any(falls > rise)]
    return 100 * np.sum(high) / (rises[-1] - rises[0])


def mmd_timing(data, vdd):
    """Delay from the I-clock edge that ends a count to the output edge, and the output's high time in I periods."""
    time_axis = data["time"]
    iclock = lockmeasure.crossings(time_axis, data["v(ip)"] - data["v(in)"], 0.0, True)
    rises = lockmeasure.crossings(time_axis, data["v(out)"], vdd / 2, True)
    falls = lockmeasure.crossings(time_axis, data["v(out)"], vdd / 2, False)
    rises = rises[rises > 5e-9]
    if len(rises) < 3 or len(iclock) < 20:
        raise MeasureError(f"{len(rises)} MMD output edges and {len(iclock)} I-clock edges")
    period = np.median(np.diff(iclock[iclock > 5e-9]))
    counts = [np.sum((iclock > a) & (iclock <= b)) for a, b in zip(rises[:-1], rises[1:])]
    if any(count != MMD_WORD for count in counts):
        raise MeasureError(f"MMD periods of {counts} I-clock edges at the word {MMD_WORD}")
    delays = [rise - iclock[iclock < rise][-1] for rise in rises]
    highs = [(falls[falls > rise][0] - rise) / period for rise in rises[:-1] if np.any(falls > rise)]
    return float(np.median(delays)), float(np.median(highs))


# All decks of a corner

def drift_points(vdd, vtune, curves, target=CHANNEL):
    """(band, vtune points) of the drift runs: the band nearest the target at mid-window, and the fitted curve's
    lock point there with DRIFT_SPAN either side, kept inside the window."""
    vtune, curves = np.asarray(vtune, dtype=float), np.asarray(curves, dtype=float)
    band = int(np.argmin(np.abs(curves[:, len(vtune) // 2] - target)))
    grid = np.linspace(vtune[0], vtune[-1], 1201)
    fitted = np.polyval(np.polyfit(vtune, curves[band], 3), grid)
    lock = grid[np.argmin(np.abs(fitted - target))]
    centre = float(np.clip(lock, vtune[0] + DRIFT_SPAN, vtune[-1] - DRIFT_SPAN))
    return band, np.round(centre + np.array([-DRIFT_SPAN, 0.0, DRIFT_SPAN]), 4)


def nearest_two(frequencies, target=CHANNEL):
    """The two bands whose frequency lies nearest the target."""
    return sorted(int(band) for band in np.argsort(np.abs(np.asarray(frequencies, dtype=float) - target))[:2])


def search_bands(frequencies, target=CHANNEL):
    """Bands that bq_band runs the VCO in, from their frequencies at mid-window: the band it holds from reset,
    each trial code of its successive approximation, then the code found and its two neighbours. Their counts
    decide the band, and their frequencies set the phase that every later count starts from, so these bands,
    and only these, reach the loop model's calibration."""
    code = 0
    visited = {RESET_BAND}
    for bit in (2, 1, 0):
        trial = code | 1 << bit
        visited.add(trial)
        if frequencies[trial] > target:
            code = trial
    visited |= {band for band in (code - 1, code, code + 1) if 0 <= band < BANDS}
    return sorted(visited)


def derived_curves(vtune, scan, whole, offset):
    """Curves of the bands that only the scan measured. A bank code adds a fixed capacitance to the tank, so
    1/f^2 moves by the same amount at every vtune. Each band takes the nearest whole band's curve, moved to its
    scanned frequency at mid-window less the scan's own offset. Across the tt bands this came within 0.5 MHz of
    their whole curves from 0.45 to 0.75 V and within 4 MHz at the window's ends."""
    middle = len(vtune) // 2
    curves = np.zeros((BANDS, len(vtune)))
    for band in range(BANDS):
        if band in whole:
            curves[band] = whole[band]
            continue
        reference = whole[min(whole, key=lambda other: abs(other - band))]
        shift = 1 / (scan[band] + offset) ** 2 - 1 / reference[middle] ** 2
        curves[band] = 1 / np.sqrt(1 / reference ** 2 + shift)
    return curves


def drift_label(temperature):
    return "cold" if temperature < 0 else "hot"


def measure(corner, bands=None, curve=None, pool=None, on_channel=None, drift=True, obuf=True):
    """Runs the decks and returns the raw figures that the fit needs.

    With neither bands nor curve, a short scan at mid-window finds the bands that the logic's band search runs
    in, which are measured whole, and the other bands take their curves from the scan (derived_curves). The drift runs wait
    for the channel band's curve, since they are taken around its lock point, and on_channel(band, vtune,
    frequencies) is called then, so that a caller can queue its own runs on the same pool.
    bands limits the whole curves to those bands with no scan (the loop's own band), and the drift runs then sit
    in the first of them. curve = {"band", "vtune", "vco_hz"} is a band's curve measured elsewhere: only the
    varactor's step charge is taken in that band, and neither drift nor output buffer is measured. Without drift
    or obuf the drift runs or the output buffer are left out as well."""
    netlist = corner.netlist.read_text()
    vdd = corner.vdd
    vtune = curve_vtune(vdd)
    own = pool is None
    pool = pool or ThreadPoolExecutor(max_workers=max(1, WORKERS))
    run = lambda name, deck: pool.submit(ngspice, corner, name, deck)
    futures = []
    scanned = None

    def blocks(obuf=True, drift=False):
        """The block decks beside the oscillator, the longest first. With drift, the pump at one code and the
        filter at both drift temperatures too."""
        started = []
        if obuf:
            started += [run(f"obuf{code}", obuf_deck(netlist, vdd, f"obuf{code}", [code])) for code in TRIM_CODES]
        started.append(run("pump0", pump_deck(netlist, vdd, "pump0", range(CODES // 2))))
        started.append(run("pump1", pump_deck(netlist, vdd, "pump1", range(CODES // 2, CODES), taps=False)))
        started += [run("mmd", mmd_deck(netlist, vdd, "mmd")), run("pfd", pfd_deck(netlist, vdd, "pfd")),
                    run("filter", filter_deck(netlist, vdd, "filter"))]
        for temperature in DRIFT_TEMPERATURES if drift else ():
            label = drift_label(temperature)
            started.append(run(f"pump_{label}", pump_deck(netlist, vdd, f"pump_{label}", [DRIFT_CODE], taps=False,
                                                          temperature=temperature, prefix=f"pump_{label}")))
            started.append(run(f"filter_{label}", filter_deck(netlist, vdd, f"filter_{label}", temperature)))
        return started

    def whole_curve(band):
        return run(f"vco_band{band}", oscillator_deck(netlist, vdd, band, vtune, f"vco_band{band}"))

    def curve_of(band):
        return curve_from_record(rawfile.read(corner.folder / f"vco_band{band}.raw"), len(vtune))

    try:
        if curve is not None:
            band = int(curve["band"])
            futures.append(run("vco_varactor", oscillator_deck(netlist, vdd, band, varactor_vtune(vdd), "vco_varactor")))
            futures += blocks(obuf=False)
            for future in futures:
                future.result()
            return read_curve_results(corner.folder, vdd, corner.temp, curve)

        if bands is not None:
            bands = sorted(set(bands))
            curves = [whole_curve(band) for band in bands]
            futures += blocks(obuf, drift)
            for future in curves:
                future.result()
            measured = [curve_of(band) for band in bands]
            band = bands[0]
            points = drift_points(vdd, vtune, measured[:1])[1]
        else:
            dealt = groups(BANDS, WORKERS)
            scans = [run(f"vco_scan{number}", scan_deck(netlist, vdd, group, f"vco_scan{number}"))
                     for number, group in enumerate(dealt)]
            for future in scans:
                future.result()
            scan = np.array([scan_frequency(rawfile.read(corner.folder / f"vco_scan{number}_band{band}.raw"))
                             for band in range(BANDS) for number, group in enumerate(dealt) if band in group])
            # Every band that the logic's search runs in is measured whole. The search is then followed again on
            # the whole curves and the scan's bands moved by the scan's measured offset, until it needs no other.
            whole = {}
            offset = SCAN_OFFSET
            while True:
                estimate = np.array([whole[band][len(vtune) // 2] if band in whole else scan[band] + offset
                                     for band in range(BANDS)])
                needed = set(search_bands(estimate)) | set(nearest_two(estimate))
                pending = {band: whole_curve(band) for band in sorted(needed - set(whole))}
                if not pending:
                    break
                if not futures:
                    futures += blocks(obuf, drift)
                for band, future in pending.items():
                    future.result()
                    whole[band] = curve_of(band)
                offset = float(np.mean([whole[band][len(vtune) // 2] - scan[band] for band in whole]))
            bands = sorted(whole)
            band, points = drift_points(vdd, vtune, [whole[band] for band in bands])
            band = bands[band]
            scanned = scan, offset
            if on_channel is not None:
                on_channel(band, vtune, whole[band])
        for temperature in DRIFT_TEMPERATURES if drift else ():
            name = f"vco_drift{drift_label(temperature)}"
            futures.append(run(name, oscillator_deck(netlist, vdd, band, points, name, temperature)))
        for future in futures:
            future.result()
    finally:
        # A failed run stops the bench without waiting for the queued ones
        for future in futures:
            future.cancel()
        if own:
            pool.shutdown(wait=True, cancel_futures=True)
    result = read_results(corner.folder, vdd, corner.temp, band, points if drift else None, bands, obuf)
    if scanned is not None:
        scan, offset = scanned
        result.update(whole_bands=bands, scan=scan, scan_offset=offset, bands=list(range(BANDS)),
                      curves=derived_curves(vtune, scan, dict(zip(bands, result["curves"])), offset))
    return result


def scan_frequency(data):
    return frequency_between(data["time"], data["v(vco_p)"] - data["v(vco_n)"], SCAN_LENGTH - SCAN_MEASURE,
                             SCAN_LENGTH)


def read_results(folder, vdd, temperature, drift_band, drift_vtune, bands=None, obuf=True):
    """The figures of the decks that measure() ran in folder. Row k of the curves is band bands[k]. With
    drift_vtune None no drift was run."""
    folder = Path(folder)
    vtune = curve_vtune(vdd)
    bands = list(range(BANDS)) if bands is None else list(bands)
    result = {"vdd": vdd, "temp": temperature, "vtune": vtune, "drift_band": drift_band, "bands": bands}
    curves, loads = [], []
    for band in bands:
        data = rawfile.read(folder / f"vco_band{band}.raw")
        curves.append(curve_from_record(data, len(vtune)))
        loads.append(step_capacitance(data, vtune))
    result["curves"] = np.array(curves)
    result["step_capacitance"] = np.array(loads)
    if drift_vtune is not None:
        result["drift_vtune"] = np.asarray(drift_vtune, dtype=float)
        result["drift_temperatures"] = list(DRIFT_TEMPERATURES)
        for temperature in DRIFT_TEMPERATURES:
            label = drift_label(temperature)
            data = rawfile.read(folder / f"vco_drift{label}.raw")
            result[f"drift_{label}"] = curve_from_record(data, len(drift_vtune))
            result[f"drift_pump_{label}"] = read_pump(folder, f"pump_{label}", DRIFT_CODE)
            table = read_table(folder / f"filter_{label}.txt", 4)
            result[f"drift_filter_{label}"] = (table[:, 0], table[:, 1] + 1j * table[:, 2],
                                               table[:, 3] + 1j * table[:, 4])
    result.update(read_blocks(folder, vdd, obuf))
    return result


def read_pump(folder, prefix, code):
    """(source, sink) at the three output voltages of one code's tables."""
    states = {}
    for state in ("idle", "src", "snk"):
        table = read_table(Path(folder) / f"{prefix}_{state}{code}.txt", 1)
        if len(table) != 3:
            raise MeasureError(f"{prefix}_{state}{code}.txt holds {len(table)} points, not 3")
        states[state] = table[:, 1]
    return states["src"] - states["idle"], states["idle"] - states["snk"]


def read_curve_results(folder, vdd, temperature, curve):
    """The figures of measure() with a curve from elsewhere: that curve, the varactor's two steps beside
    mid-window, and the blocks without the output buffer."""
    folder = Path(folder)
    data = rawfile.read(folder / "vco_varactor.raw")
    result = {"vdd": vdd, "temp": temperature, "vtune": np.asarray(curve["vtune"], dtype=float),
              "curves": np.asarray([curve["vco_hz"]], dtype=float), "bands": [int(curve["band"])],
              "varactor_steps": step_capacitance(data, varactor_vtune(vdd)), "curve_file": True}
    result.update(read_blocks(folder, vdd, obuf=False))
    return result


def read_blocks(folder, vdd, obuf=True):
    """Pump, PFD, filter, MMD and, with obuf, the output buffer's duty at each trim code."""
    result = {}
    volts = None
    pump = {}
    for state in ("idle", "src", "snk"):
        rows = []
        for code in range(CODES):
            table = read_table(folder / f"pump_{state}{code}.txt", 1)
            if len(table) != 3:
                raise MeasureError(f"pump_{state}{code}.txt holds {len(table)} points, not 3")
            volts = table[:, 0]
            rows.append(table[:, 1])
        pump[state] = np.array(rows)
    # i(vforce) is the current into the source's plus terminal, which is what flows out of the pump's output
    result["cp_volts"] = volts
    result["cp_source"] = pump["src"] - pump["idle"]
    result["cp_sink"] = pump["idle"] - pump["snk"]
    result["cp_bleed"] = -pump["idle"][:, 1]
    taps = []
    for tap in ("mid", "low", "high"):
        table = read_table(folder / f"pump_tap{tap}.txt", 1)
        taps.append(table)
    result["preset_sweeps"] = taps

    data = rawfile.read(folder / "pfd.raw")
    widths = [pulse_width(data["time"], data[f"v({node})"], vdd / 2, 10e-9) for node in ("up", "dn")]
    result["pfd_reset"] = float(min(widths))

    table = read_table(folder / "filter.txt", 4)
    result["filter_frequency"] = table[:, 0]
    result["filter_in"] = table[:, 1] + 1j * table[:, 2]
    result["filter_out"] = table[:, 3] + 1j * table[:, 4]

    result["mmd_delay"], result["mmd_high"] = mmd_timing(rawfile.read(folder / "mmd.raw"), vdd)

    if not obuf:
        return result
    duties = []
    for code in TRIM_CODES:
        data = rawfile.read(folder / f"obuf_{code}.raw")
        duties.append(duty_of(data["time"], data["v(clk_i)"], vdd / 2, 5e-9))
    result["obuf_codes"] = list(TRIM_CODES)
    result["obuf_duty"] = duties
    return result
