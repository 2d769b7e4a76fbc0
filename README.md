# badger-quad

badger-quad is the forwarded-clock generator of a die-to-die link on IHP SG13G2 (1.2 V, -40 to 125 C). A
fractional-N charge-pump PLL locks a 3.52 to 3.68 GHz complementary LC VCO to a 125 MHz reference, a CML
divide-by-two turns it into I and Q clocks at 1.76 to 1.84 GHz, and CML-to-CMOS buffers with a duty trim drive the
link. A duty-cycle monitor will let the link check and trim its clocks in the field.

```
ref 125M ─► PFD ─► CP ─► LPF ─vtune─► VCO 3.6G ─► DIV2 (I,Q 1.8G) ─► OBUF I ─► clk_i
             ▲                         ▲ band[2:0]       │  │         OBUF Q ─► clk_q
             └──────── MMD 13..16 ◄────┼─────────────────┘  └► MMD input copy on Q
                        ▲ ratio (registered)
                 MASH 1-1 ◄── logic (sequencer, band search, gain trim, lock detect, duty trim, registers)
```

## Results

<!-- results: begin -->
<!-- results: end -->

## Sign-off

The project needs the `signoff` command, which is installed on the build machine and is the project's sign-off.
`signoff run signoff/pll.toml` runs every bench of the configuration at the corners that its rows name and holds each
figure to its limit. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
miss is listed in `signoff/pending`, which CI prints. `signoff/pll.limits.toml` is the specification's locked copy of
the corners and limits. `signoff/pll.toml` includes it and adds the cells, the benches and the project's own rows.

## Getting started

On a fresh machine with the kit in `$PDK_ROOT`, ngspice 45, Icarus Verilog and `signoff`:

```
bash .ci/run      # sets up Python (numpy, scipy, pytest, matplotlib), runs the tests and the whole sign-off
make              # the closed loop at typical, with its lock plot in doc/plots/lock_tt.png
```

`.ci/run` calls the test command `make ci`, which is `make check` (pytest) followed by `make signoff`. Other targets
are `make gmid` (the VCO sizing script at slow), `make loop-full` (the whole transistor loop at tt, several hours) and
`make clean`.

## Design

Every analog block is one hand-written ngspice subcircuit in `cells/` on sg13_lv transistors, rppd resistors and
cap_cmim capacitors, with the reason for each size beside the device and estimated wire loads on the nets that have
them. `cells/bq_pll.sp` joins the blocks with the coil and the 200 fF link loads. It is included by the decks and
is not a cell of the configuration. The notes in `doc/notes/` keep the design failures met on the way, each with its
cause and fix.

| Block | Ports | Design |
|---|---|---|
| bq_bias | vdd vss en ib_cp ib_vco ib_div2 ib_mmd ib_obi ib_obq ib_mon | Constant-gm core of 20 uA a branch on an rppd, with a start-up injector that a copy of the core current turns off. A second leg holds vdd/4 across a 30 kohm rppd and sinks ib_cp (10 uA) and ib_vco (50 uA), so the pump current times R2 and the VCO core current do not follow mobility. Five cascoded 20 uA outputs feed the CML blocks, buffers and monitor. |
| bq_pfd | vdd vss ref div up upb dn dnb | Tri-state PFD of two edge-triggered dynamic flip-flops, each of which disarms its evaluate stack once set and holds its state until the reset, whatever its input does. The reset pulse is about 250 ps at tt (182 to 350 ps over the corners), long enough for the pump switches to deliver charge near zero phase error. |
| bq_cp | vdd vss src srcb snk snkb ib icp0..icp3 preset pt0 pt1 out | Current-steering pump whose switches make before they break, with a dump node held at out by an nMOS and pMOS follower pair. The 4-bit code is the product of a fine and a coarse one-of-four mirror stage built of whole fingers, 61, 103 and 160 uA at codes 0, 8 and 15. A bleed of 10% from the same DAC sinks from out. preset parks the switches and ties out to an 8 x 2 kohm rppd ladder at 3/8, 1/2 or 5/8 of the supply. |
| bq_lpf | in out vss | 5.5 kohm, 300 pF (twelve 25 pF cap_cmim), 15 pF, 2 kohm, 2 pF, designed from the exact impedance with C3 below C1/5. The zero is at 96.5 kHz. |
| bq_vco | vdd vss outp outn vtune b0 b1 b2 ib | Complementary cross-coupled core sized by `scripts/gmid.py` at slow: nMOS 150 um and pMOS 300 um at 0.13 um, each built of 10 um four-finger RF cells, at gm/ID near 13 and alpha 3. A 616 um pMOS tail mirrors ib_vco 44 to 1 (2.1 mA at tt, 1.8 mA at slow). The inversion-mode pMOS varactor has its gates on the tank and is split in two: a direct half (2 x 100 um) with source, drain and well on vtune, and a half (2 x 210 um) coupled through 0.45 pF with its gates on 2 kohm to ground, which turns on some 0.4 V lower in vtune, so Kvco stays near flat over the window. The 3-bit bank switches 94 fF cap_cmim units, one, two and four a side, through nMOS switches whose plates are held at vdd over 50 kohm when off. |
| bq_coil | p n sub | Pi model of the tank coil, outside the VCO: 1.64 nH with 3.66 ohm in series, Q 10 at 3.6 GHz, and 32.8 fF from each end to the substrate. The inductance is the one for which `scripts/gmid.py` finds the least core current at slow that meets alpha and the phase-noise target. |
| bq_div2 | vdd vss ckp ckn ip in qp qn ib | Two CML latches in a ring with 655 ohm rppd loads and 0.6 mA tails, clocked through 218 fF coupling capacitors whose gate bias tracks the tails. Q carries an exact copy of the MMD's input stage with its wire, so I and Q see the same load. |
| bq_mmd | vdd vss ckp ckn n0..n4 ib out | CML input buffer and a CML first 2/3 cell, a coupled inverter into TSPC cells 2 to 4, and a static ratio register loaded on the rising edge of out. The output is cell 3's mod edge, so every swallow of a cycle follows it, and cell 4 is held at its post-mod state while n4 is low, so it restarts in step when the extension switches. The word registered at edge k sets the period from edge k to k+1. |
| bq_obuf | vdd vss inp inn t0..t4 ib out | CML preamp (420 uA, 2 kohm loads) coupled into a self-biased inverter chain that drives 200 fF. The trim sinks a binary current from the first inverter's input against 16 fixed units, about 0.45% of duty a code. |

The logic is SystemVerilog. `rtl/bq_mash11.sv` is the MASH 1-1 modulator with 16-bit accumulators and LSB dither
from a 23-bit LFSR, clocked by the MMD output. It gives y = c1[n-1] + c2[n] - c2[n-1] in -1 to 2 and registers
14 + y for the MMD, one cycle before the MMD registers it. `scripts/mash.py` is its bit-exact model. The rest of the
logic is planned as below and is not built yet.

| Module | Function |
|---|---|
| bq_seq | Reset, bias settle, band search, loop-gain trim, loop closure, lock wait, duty trim, ready. Loss of lock restarts calibration, and two failed retries set a sticky cal_fail. |
| bq_band | Counts MMD edges over 2048 reference cycles with preset high, searches the bank code, then counts both neighbours and keeps the code nearest the target. |
| bq_gain | Counts at the mid +-0.15 V taps and picks the pump code that holds Icp times Kvco within 8% of its target. |
| bq_lock | Counts MMD edges over windows of 1024 reference cycles. Lock is declared when every one of four windows is within one count of the reference count and their total is also within one, because clock-tree skew lets the MASH move a count by one at a window boundary in a locked loop. Loss of lock follows a count off by two or a PFD error over 2 ns for 16 cycles. The lock wait times out after 16 windows. |
| bq_duty | Searches the trim code where the monitor's decision flips with the swap off and on, and sets their mean. |
| bq_regs | Register block on the reference clock. Out-of-range ratios are clamped and flagged. |

## The loop

The varactor's gates face the tank and its source and drain take vtune, so its capacitance rises with vtune and
Kvco is negative. The bank also lowers the frequency as its code rises. `bq_pll` therefore wires the PFD's up pair to
the pump's sink inputs and the dn pair to its source inputs, so that a late divider lowers vtune and speeds the VCO.
The bleed sinks from the filter, so in lock the divider edge leads the reference by 10% of the reference period, 800
ps, and only the dn pulse varies with the MASH.

`scripts/loopfilter.py` computes the open-loop gain from the filter's exact impedance. At 100 uA, 200 MHz/V and a
total ratio of 28.8 with 1 pF of varactor on C3, it gives 61 degrees of phase margin at 0.55 MHz and a closed-loop
bandwidth of 0.89 MHz.

Lock means that over the last two windows of 64 reference cycles the mean PFD error moves by less than 20 ps and lies
within 200 ps of the bleed's offset, and that the mean I-clock period over those 128 cycles is within 100 ppm of
Tref / N (`scripts/lockmeasure.py`).

The `loop` bench (`scripts/loop.py`) runs at each corner in five steps.

1. The transistor VCO with div2 and bias is scanned over the eight band codes at mid-window, and the band nearest
   3.6 GHz is measured at five vtune values over 40 ns runs, long enough for the bank plates and bias mirrors to
   settle. The 10 ns scan is corrected by the settled mid-window point, which may move the choice by a code.
2. The whole `bq_pll` on transistors runs open-loop for 45 ns with vtune held where the fitted curve meets the
   channel. This gives the transistor VCO's frequency there, the settled node voltages, and the MMD's output pulse
   width in I-clock periods.
3. The behavioural run closes the loop on behavioural blocks: XSPICE flip-flops with a 250 ps reset for the PFD, a
   current source of 103 uA with its 10% bleed for the pump, the oscillator and dividers of the next step, and only
   the passive bq_lpf drawn. It prints `loop.behavioural_locked` and its lock figures, the first rung against which
   the transistor blocks are swapped in.
4. The settling run keeps bias, PFD, pump and filter as transistors and replaces the VCO and dividers by a
   behavioural oscillator on the fitted curve (an XSPICE d_osc at the I-clock frequency) and a behavioural MMD in
   Verilog with the MMD's pulse width, run with the MASH RTL in Icarus through d_cosim. It starts from vtune at
   mid-window, the MASH reset and the reference 1 ns late against the bleed's offset, runs 800 reference cycles, and
   prints `loop.locked`.
5. The whole `bq_pll` on transistors then runs from the settled filter state, moved by the fit's slope so that the
   transistor VCO starts on the channel, with the MASH RTL in the loop through d_cosim and the warm-up's node
   voltages as initial conditions. The reference starts from the divider's first edge at the settled lock offset.
   After five cycles, in which the VCO's and MMD's start-up passes, the reference steps 1 ns late, and ten cycles
   follow. The MASH is preset so that the ratio enters 16 twice in those cycles (14 14 15 13 16 13 15 15 13 16 13 15
   15 13 16 from reset). `loop.count_errors` counts every MMD period that differs from the word registered at its
   start, `loop.sign_ok` is 1 when the phase error of the ten cycles, less the MASH's own phase, shrinks, and
   `loop.power_mw` is the supply power over them with the outputs loaded.

`make` ran the loop bench at tt at commit 0fdc115 (schematic; log in `doc/runs/loop_tt.log`). The behavioural run
locked with its mean PFD error 767 ps against the bleed's 800 ps offset. The settling run locked at 843 ps, 6.3 ps of
drift between its last two windows and 19 ppm of period error. The whole transistor run counted all 15 MMD periods
right, shrank the corrected phase error from 1036 to 954 ps in the ten cycles after the 1 ns step (sign_ok 1), and
drew 9.31 mW. The settling run's transient is below.

![Settling run at tt](doc/plots/lock_tt.png)

The whole transistor loop from preset to lock takes far more than 30 minutes a corner (about 10 to 20 ms a time
point against some 1.3 million points), so CI uses the two runs above. `make loop-full` runs the whole transistor
loop at tt from the same start. LOOP_FULL_RESULT

## Benches

| Bench | Deck | Checks |
|---|---|---|
| bias | benches/bias.sp | Every bias current into consumer-like diodes after a supply ramp, start-up, and the disabled current. |
| pfd | benches/pfd.sp | Reset pulse, up and dn widths at several phase offsets into the real pump, dead zone. |
| cp | benches/cp.sp | Source and sink currents over the vtune window, code steps, bleed share, preset taps, dump-node tracking. |
| lpf | benches/lpf.sp | .ac of the filter at vtune 0.3, 0.6 and 0.9 V, with the zero found where R2 and C2 share the voltage. |
| vco | benches/vco.sp | Frequency at both ends of the vtune window for every band code, coverage, overlap, Kvco and core current. |
| mmd | benches/mmd.sp | bq_div2 driving bq_mmd at 3.68 GHz through the ratio sequence 15, 16, 13, 16, 14, 16, 16, 15, 16 from a Verilog sequencer in d_cosim, each period checked. |
| obuf | benches/obuf.sp | Duty of the buffer driven by bq_div2 at 1.84 GHz into 200 fF at trim codes 0, 8, 16, 24 and 31, edges, current. |
| loop | scripts/loop.py | The closed loop, as above. |

The Python measurements (`scripts/lockmeasure.py`, `scripts/rawfile.py`, `scripts/loopfilter.py`, `scripts/mash.py`,
`scripts/gmid.py`) have tests in `tests/` with signals of known answer, worst-case picks in both orders and garbled
inputs. `tests/test_mash.py` runs the RTL in Icarus against the model and the d_cosim set-up in ngspice.
