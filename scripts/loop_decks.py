"""Deck text of the loop bench's runs: the oscillator alone (fit and warm-up), the settling run and the whole bq_pll."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from loop_cosim import COSIM_DELAY_PS  # noqa: E402
from loop_judge import TREF  # noqa: E402
from loop_plan import ICP_CODE, LEAD_CYCLES, POWER_CORNERS  # noqa: E402
from spicerun import ROOT, groups  # noqa: E402


VARACTOR_LOAD = "1p"
# The tank's start in the oscillator deck: each side this far from mid-supply. The operating point drives a DC
# current through the coil between them, and at 0.1 V the oscillator deck stopped at fast (timestep too small 13 ps
# in), while at 0.01 V the swing was whole within 2 ns.
KICK = 0.01

BRIDGES = """.model adc_mid adc_bridge in_low={half} in_high={half} rise_delay=1p fall_delay=1p
.model dac_edge dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
.model dac_reference dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p"""


def static_code(prefix, value, bits, vdd):
    """Register outputs of the logic, each through 1 kohm."""
    lines = []
    for bit in range(bits):
        level = vdd if value >> bit & 1 else 0
        lines.append(f"v{prefix}{bit} {prefix}{bit}_q 0 {level}\nr{prefix}{bit} {prefix}{bit}_q {prefix}{bit} 1k")
    return "\n".join(lines)


# Oscillator fit

def oscillator_deck(vdd, band, vtune):
    """VCO, coil, div2 and bias, with vtune and the band code as parameters. The tank and the divider's ring get
    an unbalanced start, since a balanced latch ring stays put in ngspice."""
    return f"""
.option method=trap
.param vt={vtune:.4f}
.param code={band}
vdd vdd 0 {vdd}
ven en 0 {vdd}
vtune vtune 0 {{vt}}
xbias vdd 0 en ib_cp ib_vco ib_div2 ib_mmd ib_obi ib_obq ib_obi2 ib_obq2 bq_bias
xvco vdd 0 vco_p vco_n vtune b0 b1 b2 ib_vco bq_vco
xcoil vco_p vco_n 0 bq_coil
xdiv2 vdd 0 vco_p vco_n ip in qp qn ib_div2 bq_div2
vb0 b0 0 {{{vdd} * (code - 2 * floor(code / 2))}}
vb1 b1 0 {{{vdd} * (floor(code / 2) - 2 * floor(code / 4))}}
vb2 b2 0 {{{vdd} * floor(code / 4)}}
.ic v(vco_p)={vdd / 2 + KICK:.3f} v(vco_n)={vdd / 2 - KICK:.3f} v(ip)={vdd - 0.05:.3f} v(in)={vdd - 0.35:.3f}
"""


def scan_decks(vdd, prefix, parameter, values, length, band, vtune, workers):
    """One deck for each worker process, each stepping the parameter through its share of the values."""
    decks = {}
    for number, indices in enumerate(groups(len(values), workers)):
        control = "\n.control\nset filetype=binary\n"
        for index in indices:
            control += (f"alterparam {parameter} = {values[index]}\nreset\ntran 5p {length} 0 5p\n"
                        f"write {prefix}{index}.raw v(vco_p) v(vco_n)\n")
        decks[f"fit_{prefix}{number}"] = oscillator_deck(vdd, band, vtune) + control + ".endc"
    return decks


# The bank plates settle some 40 ns after start-up, later vtune steps within a few ns
CURVE_SETTLE = 40e-9
CURVE_HOLD = 8e-9
CURVE_MEASURE = 5e-9


def curve_deck(vdd, band, vtune):
    """One run through the vtune points of a band, each held CURVE_HOLD after the first's CURVE_SETTLE."""
    starts = [0.0] + [CURVE_SETTLE + k * CURVE_HOLD for k in range(len(vtune) - 1)]
    points = [f"0 {vtune[0]:.4f}"]
    for k in range(1, len(vtune)):
        points.append(f"{starts[k]:.4e} {vtune[k - 1]:.4f} {starts[k] + 100e-12:.4e} {vtune[k]:.4f}")
    stop = CURVE_SETTLE + (len(vtune) - 1) * CURVE_HOLD
    deck = oscillator_deck(vdd, band, vtune[0]).replace("vtune vtune 0 {vt}", f"vtune vtune 0 pwl({' '.join(points)})")
    return deck + (f"\n.control\nset filetype=binary\ntran 5p {stop:.4e} 0 5p\n"
                   f"write curve{band}.raw v(vco_p) v(vco_n)\n.endc")


# The behavioural PFD and pump of the first rung: the pump's current at ICP_CODE and the PFD's reset pulse at tt,
# from the cp and pfd benches (schematic)
PUMP_CURRENT = 100e-6
RESET_DELAY = 250e-12

BEHAVIOURAL_PUMP = """* behavioural PFD and pump: two XSPICE flip-flops reset through a delayed AND, and a current source
.model ff d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=10p fall_delay=10p)
.model reset_and d_and(rise_delay={reset_delay} fall_delay=20p)
aone [vdd] [one_d] adc_mid
aref [ref] [ref_d] adc_mid
apfd_up one_d ref_d null reset_d up_d null ff
apfd_dn one_d div_d null reset_d dn_d null ff
areset [up_d dn_d] reset_d reset_and
apump [up_d dn_d] [up_a dn_a] dac_edge
* up sinks and dn sources, as bq_pll wires the transistor pump for the negative Kvco, and the bleed sinks
bpump cp_out 0 i={current:.4e} * (v(up_a) - v(dn_a)) / {vdd} + {bleed:.4e}
xlpf cp_out vtune 0 bq_lpf
cw_cp cp_out 0 10f
cw_vtune vtune 0 20f
"""

TRANSISTOR_PUMP = """* transistors
xbias vdd 0 en ib_cp ib_vco ib_div2 ib_mmd ib_obi ib_obq ib_obi2 ib_obq2 bq_bias
xpfd vdd 0 ref div up upb dn dnb bq_pfd
xcp vdd 0 dn dnb up upb ib_cp icp0 icp1 icp2 icp3 preset pt0 pt1 cp_out bq_cp
xlpf cp_out vtune 0 bq_lpf
cw_cp cp_out 0 10f
cw_vtune vtune 0 20f
"""


def reference_sources(vdd, first, step_ps):
    """The settling run's reference: a pulse source with its first edge at first and, with a step, a second in
    series that takes over after LEAD_CYCLES edges, step_ps later. The logic's own reference would come out of the
    same d_cosim instance as the divider and its word, which lost an edge now and then where two of its outputs
    changed within one time step."""
    def pulse(start, count=None):
        fields = [0, vdd, f"{start - 50e-12:.6e}", "100p", "100p", f"{TREF / 2 - 100e-12:.6e}", f"{TREF:.6e}"]
        return "pulse(" + " ".join(map(str, fields + ([count] if count else []))) + ")"

    if not step_ps:
        return f"vref ref_source 0 {pulse(first)}"
    return (f"vref_lead ref_lead 0 {pulse(first, LEAD_CYCLES)}\n"
            f"vref_step ref_source ref_lead {pulse(first + LEAD_CYCLES * TREF + step_ps * 1e-12)}")


def settle_deck(vdd, name, control_volts, iclock_hz, first_reference, step_ps, pump, start, stop):
    """The settling run: the given PFD and pump on the drawn filter, the fitted oscillator in d_osc and the
    behavioural divider in d_cosim, from the filter state start."""
    # XSPICE devices cut trtol to 1. We keep that: 7 moved the PFD error by 17 ps in 60 cycles.
    return f"""
.option method=trap xtrtol=1
{BRIDGES.format(half=vdd / 2, vdd=vdd)}
.model logic_sim d_cosim simulation="ivlng" sim_args=["./{name}.vvp"] delay={COSIM_DELAY_PS}p
.model oscillator d_osc(cntl_array=[{' '.join(f'{value:.4f}' for value in control_volts)}]
+ freq_array=[{' '.join(f'{value:.6e}' for value in iclock_hz)}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)
vdd vdd 0 {vdd}
ven en 0 {vdd}
{reference_sources(vdd, first_reference, step_ps)}
rref ref_source ref 50
vrst rstn 0 pwl(0 0 0.5n 0 0.55n {vdd})
{static_code("icp", ICP_CODE, 4, vdd)}
vpreset preset 0 0
vpt0 pt0 0 0
vpt1 pt1 0 0

{pump}
* behavioural oscillator and dividers, fitted at this corner
cvaractor vtune 0 {VARACTOR_LOAD}
aoscillator vtune ick_d oscillator
arst [rstn] [rstn_d] adc_mid
alogic [ick_d r4_d r3_d r2_d r1_d r0_d div_d rstn_d] [div_d r4_d r3_d r2_d r1_d r0_d] logic_sim
adiv [div_d] [div_q] dac_edge
rdiv div_q div 300
cw_div div 0 20f

.ic v(vtune)={start["vtune"]:.5f} v(xlpf.mid)={start["xlpf.mid"]:.5f} v(cp_out)={start["cp_out"]:.5f}
.control
set filetype=binary
save v(ref) v(div) v(vtune) v(cp_out) v(xlpf.mid)
tran 10p {stop:.6e} 0 100p
write {name}.raw
.endc
"""


# Transistor runs

PLL = """xpll vdd 0 en ref div n0 n1 n2 n3 n4 b0 b1 b2 icp0 icp1 icp2 icp3 preset pt0 pt1
+ ti0 ti1 ti2 ti3 ti4 tq0 tq1 tq2 tq3 tq4 clk_i clk_q vtune
+ pair2 ti2_0 ti2_1 ti2_2 ti2_3 ti2_4 tq2_0 tq2_1 tq2_2 tq2_3 tq2_4 clk_i2 clk_q2 bq_pll"""


def pll_deck(corner, band, logic, initial, stop, name, saved, extra=""):
    """bq_pll with its codes, the logic in d_cosim, the given initial conditions, and extra lines."""
    vdd = corner.vdd
    conditions = "\n".join(".ic " + " ".join(f"v({node})={value:.6g}" for node, value in list(initial.items())[index:index + 8])
                           for index in range(0, len(initial), 8))
    # ngspice's own trtol of 7 here, where no behavioural oscillator integrates phase: the frequency is 2 MHz
    # below that with trtol 1, in both runs alike, at half the time
    return f"""
.option method=trap xtrtol=7
.include {ROOT / 'cells' / 'bq_pll.sp'}
{BRIDGES.format(half=vdd / 2, vdd=vdd)}
.model logic_sim d_cosim simulation="ivlng" sim_args=["./{logic}"] delay={COSIM_DELAY_PS}p
vdd vdd 0 {vdd}
ven en 0 {vdd}
vrst rstn 0 pwl(0 0 0.2n 0 0.25n {vdd})
{static_code("icp", ICP_CODE, 4, vdd)}
{static_code("b", band, 3, vdd)}
{static_code("ti", 16, 5, vdd)}
{static_code("tq", 16, 5, vdd)}
{static_code("ti2_", 16, 5, vdd)}
{static_code("tq2_", 16, 5, vdd)}
vpair2 pair2 0 {vdd if corner.name in POWER_CORNERS else 0}
vpreset preset 0 0
vpt0 pt0 0 0
vpt1 pt1 0 0

{PLL}

* MASH RTL on the MMD output, and the bench's reference started from the divider's first edge
adivider [div] [div_d] adc_mid
arst [rstn] [rstn_d] adc_mid
alogic [div_d rstn_d] [r4_d r3_d r2_d r1_d r0_d ref_d] logic_sim
aword [r4_d r3_d r2_d r1_d r0_d] [n4_q n3_q n2_q n1_q n0_q] dac_edge
rn0 n0_q n0 1k
rn1 n1_q n1 1k
rn2 n2_q n2 1k
rn3 n3_q n3 1k
rn4 n4_q n4 1k
cmash div 0 5f
aref [ref_d] [ref_source] dac_reference
rref ref_source ref 50

{conditions}
{extra}
.control
set filetype=binary
save {saved}
tran 5p {stop:.6e} 0 5p
write {name}.raw
.endc
"""
