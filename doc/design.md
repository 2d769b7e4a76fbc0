# badger-quad design

Every analog block is one hand-written ngspice subcircuit in `cells/` on sg13_lv transistors, rppd resistors and
cap_cmim capacitors, with the reason for each size beside the device and estimated wire loads on the nets that have
them. `cells/bq_pll.sp` joins the blocks with the coil and the 200 fF link loads. It is included by the decks and
is not a cell of the configuration. It drives two forwarded pairs: clk_i and clk_q always, and clk_i2 and clk_q2
from a second pair of buffers whose output stages run while pair2 is high. Each buffer has its own trim and its own
bias reference. `cells/bq_dcm.sp` is one channel of the duty-cycle monitor (an averager on the output, an identical one on the
ladder tap, the input swap and the comparator). Four channels, one an output, share one ladder, and the decks
include bq_dcm as they include bq_pll. The notes in `doc/notes/` keep the design failures met on the way, each with its
cause and fix.

| Block | Ports | Design |
|---|---|---|
| bq_bias | vdd vss en ib_cp ib_vco ib_div2 ib_mmd ib_obi ib_obq ib_obi2 ib_obq2 | Constant-gm core of 20 uA a branch on an rppd, with a start-up injector that a copy of the core current turns off. A second leg holds vdd/4 across a 30 kohm rppd and sinks ib_cp (10 uA) and ib_vco (50 uA), so the pump current times R2 and the VCO core current do not follow mobility. Six cascoded 20 uA outputs feed the CML blocks and each of the four buffers, and their cascodes are biased from a 10 uA branch so that the core still starts within 0.2 us of the supply ramp at slow. The monitor takes no reference, since its StrongARM comparator is clocked and its ladder is a resistor string. |
| bq_pfd | vdd vss ref div up upb dn dnb | Tri-state PFD of two edge-triggered dynamic flip-flops, each of which disarms its evaluate stack once set and holds its state until the reset, whatever its input does. The reset pulse is about 250 ps at tt (182 to 350 ps over the corners), long enough for the pump switches to deliver charge near zero phase error. |
| bq_cp | vdd vss src srcb snk snkb ib icp0..icp3 preset pt0 pt1 out | Current-steering pump whose switches make before they break, with a dump node held at out by a buffer whose complementary input pairs drive a class-A output stage able to give or take the whole pump current. The 4-bit code is the product of a fine and a coarse one-of-four mirror stage built of whole fingers, 60, 100 and 156 uA at codes 0, 8 and 15 (tt, schematic, cp bench). The output mirrors take their gates through 6.5 Mohm and 15 or 9.6 pF MIM low-passes, shorted while preset is high, so that the noise of the bias and DAC chain stays out of the loop band. A bleed of 10% from the same DAC sinks from out. preset parks the switches and ties out to an 8 x 2 kohm rppd ladder at 3/8, 1/2 or 5/8 of the supply. |
| bq_lpf | in out vss | 5.5 kohm, 300 pF (twelve 25 pF cap_cmim), 15 pF, 2 kohm, 2 pF, designed from the exact impedance with C3 below C1/5. The zero is at 96.5 kHz. |
| bq_vco | vdd vss outp outn vtune b0 b1 b2 ib | Complementary cross-coupled core sized by `scripts/gmid.py` at slow: nMOS 150 um and pMOS 300 um at 0.13 um, each built of 10 um four-finger RF cells, at gm/ID near 13 and alpha 3. A 616 um pMOS tail mirrors ib_vco 44 to 1 (2.1 mA at tt, 1.8 mA at slow) through a 200 kohm, 40 pF low-pass on its gate (20 kHz), which keeps the reference's noise and the diode's flicker out of the tail current. The varactor is split in two halves, each reaching the tank through cap_cmim. The low half (2 x 140 um nMOS, 0.54 pF) has its gate on vtune and its source and drain on the coupled node, held at glo over 2 kohm, with its body on vss. The high half (2 x 100 um pMOS, 2.1 pF) has its source and drain on vtune, its well on vdd and its gates held at ghi over 2 kohm. glo and ghi (about 20 mV and 0.37 V at tt) come from nMOS source followers on a 5 uA rppd ladder, whose gate-source drop falls with temperature as the varactor thresholds do, so the tuning curve stays put over temperature (doc/notes/vco-temperature-drift.md). The 3-bit bank switches 94 fF cap_cmim units, one, two and four a side, through nMOS switches whose plates are held at vdd over 50 kohm when off. |
| bq_coil | p n sub | Pi model of the tank coil, outside the VCO: 1.64 nH with 3.66 ohm in series, Q 10 at 3.6 GHz, and 32.8 fF from each end to the substrate. The inductance is the one for which `scripts/gmid.py` finds the least core current at slow that meets alpha and the phase-noise target. |
| bq_div2 | vdd vss ckp ckn ip in qp qn ib | Two CML latches in a ring with 655 ohm rppd loads and 0.6 mA tails, clocked through 218 fF coupling capacitors whose gate bias tracks the tails. Drawn (`layout/bq_div2.py`). Q carries a copy of the MMD's input stage at the end of its own 80 um line, drawn as the MMD's route on I must be, so I and Q see the same load. |
| bq_mmd | vdd vss ckp ckn n0..n4 ib out | CML input buffer and a CML first 2/3 cell with its clock gates biased a load drop below vdd, a differential pair with a mirror load into TSPC cells 2 to 4 (weak keepers on their outputs), and a static ratio register loaded on the rising edge of out. The output is cell 3's mod edge, so every swallow of a cycle follows it, and cell 4 is held at its post-mod state while n4 is low, so it restarts in step when the extension switches. The word registered at edge k sets the period from edge k to k+1. |
| bq_obuf | vdd vss inp inn t0..t4 ib en out | CML preamp (420 uA, 2 kohm loads) coupled into a self-biased inverter chain that drives 200 fF. The trim sinks a binary current from the first inverter's input against 16 fixed units, about 0.5% of duty a code. en low holds out low and stops the converter and driver, while the preamp keeps the same load on bq_div2. Drawn (`layout/bq_obuf.py`). |
| bq_dcm_rc | in out vss | Two rppd and cap_cmim stages, 4.2 kohm into 603 fF (2.5 ns) and then 38 kohm into 14 fF, so the second stage barely loads the first. The swap's gate and its 30 fF reservoir add a third pole of some 0.5 ns before the comparator. The slow time constant at the comparator is 3.55 ns at tt, and the 1.76 GHz ripple there 0.040% of vdd (2.8 to 4.5 ns and 0.016 to 0.096% over the corners, `doc/notes/monitor-averager-slow-pole.md`). Each channel has one on its output and an identical one on the ladder tap, so kickback meets the same impedance on both comparator inputs. |
| bq_dcm_ladder | vdd vss s0 s1 s2 s3 s4 tap | An 11 kohm rppd string (108 uA) across the buffers' supply with 21 taps in 0.5% steps, codes 0 to 20 for 45 to 55%. Every tap sits 0.47% of vdd low, because the comparator matches the mean voltage and bq_obuf's edges put the mean that far below the duty at tt. One transmission gate a tap (24 um nMOS, 12 um pMOS), enabled by a NAND2 of predecoded select lines, joins it to the tap node, so the four tap averagers see some 2.9 kohm at tt and 4.5 kohm at most at ss, 1.14 V, -40 C. |
| bq_dcm_swap | vdd vss a b swap inp inn | Transmission gates pass a to inp and b to inn, or crossed when swap is high. 30 fF on each output supplies the comparator's kickback, so it does not flow through the mismatched gates. |
| bq_strongarm | vdd vss clk inp inn dec | StrongARM with a 1 um input pair, output inverters and a NOR latch, deciding on the reference's rising edge with dec high when inp is above inn. Its offset, up to some 20 mV, is cancelled by the swap. |

## Drawn blocks

bq_div2 and bq_obuf are drawn by one klayout.db script each (`make layout`, into build/layout, never committed),
with the kit's own PCells for every transistor, rppd and cap_cmim and the wiring drawn by the script.
`signoff/pll.toml` names their layouts, so every bench and the loop simulate the netlists that signoff extracts
from them (capacitance only), and the drawn cells carry no wire estimates of their own. `signoff/iq.toml` signs the
two off as drawn blocks: DRC in the kit's deck, LVS, extraction, and its two locked rows, each block alone on its
extracted netlist at tt, slow and fast. The deck checks two of the kit's rules in a narrower form than their text,
so the bench layout_rules of `signoff/iq.toml` measures them as written (doc/notes/layout-rules-beyond-the-deck.md):
every part of an N+ active in PWell lies within 20 um of a substrate tie (LU.b, row drawn_tie_reach), so bq_obuf's
30.7 um tail mirror has a tie at each end, and a Metal1 to Metal5 line over 10 um wide keeps 0.6 um of space along
a run over 10 um (M5.f, row drawn_wide_metal_space), so bq_div2's two 13.2 um clock-capacitor plates stand 0.6 um
apart.

| Cell | Size | Layout |
|---|---|---|
| bq_div2 | about 130 x 48.5 um | One latch cell placed twice, latch Q the mirror image of latch I. The four outputs run on Metal4 from edge to edge between grounded lines (ground, qn, qp, ground, ip, in, ground), so each carries 24.5 to 25.5 fF of wire and no I line couples to a Q line alone. The copy of the MMD's input stage sits at the end of an 80 um Q line on Metal4 between grounded lines, some 8 fF a side, as the MMD's own route on I. |
| bq_obuf | 121.9 x 44.2 um | Input pair and loads symmetric, so the divider sees the same load on inp and inn. The same cell is placed four times, one for each output. |

The I/Q figures come from three benches. The div2 bench of `signoff/iq.toml` drives the divider from a sine of the
tank's swing through 10 ohm, since a trapezoid source already skews the schematic by a degree, and loads it with
four buffer inputs and the MMD's input stage. The obuf bench there drives one buffer from that divider at its middle
code. The iq bench of `signoff/pll.toml` runs the whole output path, both pairs, under mismatch. `make
iq-mmd-copy` runs the div2 bench with and without the copy on Q (design review R8, `doc/runs/iq_mmd_copy.md`).
The layout fault `tests/faults/crossed_clock.patch` crosses one latch's clock pair in `layout/bq_div2.py` and
must fail LVS.

![bq_div2](plots/layout_div2.png)

![bq_obuf](plots/layout_obuf.png)

## Logic

The logic is SystemVerilog in rtl/, one module a file, with bq_ctrl as its top. Everything runs on the 125 MHz
reference clock except bq_mash11 and the counting side of bq_edge_counter, which run on the MMD output. The ratio
words reach the MASH through bq_handshake, and the MMD edge count comes back Gray-coded, so no multi-bit bus
crosses raw. Each domain releases its reset on its own clock. `make synth` reads rtl/ with Yosys (read_slang) and
fails on a latch, an undriven or multiply driven net, or any x constant in the netlist.

| Module | Clock | Job |
|---|---|---|
| bq_ctrl | both | Top: joins the blocks below and the two reset synchronisers |
| bq_regs | reference | Register block, integer word clamp and its flag, field commands |
| bq_seq | reference | Bias settle, band search, gain trim, phase-aligned loop closure, lock wait, duty trim, ready; two retries, then a sticky cal_fail; a ratio change runs it all again |
| bq_band | reference | Bank code by successive approximation on 2048-cycle counts at mid-window, then the nearer of the two neighbours; fails at code 0 or 7 more than half a step off |
| bq_gain | reference | Counts at the mid tap and at the mid +-0.15 V taps over 4096 reference cycles each, finds the coming lock point and the slope there from a parabola through the three counts, and picks the pump code that holds Icp times that Kvco within 8% of its target, 21270 uA MHz/V. The target sits some 5% above the 0.9 MHz point, so that Kvco's fall at 125 C and its rise at -40 C leave the bandwidth floor and the jitter row some 7% each (`doc/notes/loop-gain-target-drift.md`) |
| bq_lock | reference | Lock on four 1024-cycle windows within one count (total within one), loss on a window off by two or a 16-window total off by two, time-out after 16 windows |
| bq_duty | reference | Start-up search of all trims at once with the swap off and on, field read of one output, one-code-a-step retrim; skips the second pair when it is off |
| bq_meter | reference | Edges over a counting window after a settling wait |
| bq_edge_counter | MMD to reference | Gray-coded edge count and the crossing flag (a reference cycle with no MMD edge or two) |
| bq_handshake | reference to MMD | Toggle request and acknowledge for the 22-bit ratio word |
| bq_mash11 | MMD | MASH 1-1 with LSB dither, registered 14 + y for the MMD |
| bq_sync, bq_reset_sync | either | Two-flop synchroniser, reset released on the domain's clock |

The register block sits on a 4-bit address, 16-bit data and write-enable port on the reference clock. Command bits
act on the write and read back as zero, and the field commands are taken only while ready is high.

| Address | Register | Bits | Field | Access | Reset | Meaning |
|---|---|---|---|---|---|---|
| 0x0 | CONTROL | 0 | start | W (reads 0) | 0 | Starts calibration and clears cal_fail |
| 0x0 | CONTROL | 1 | dither | R/W | 1 | LSB dither of the MASH |
| 0x0 | CONTROL | 2 | pair2_on | R/W | 0 | Second output pair on; when off, bq_duty skips it |
| 0x0 | CONTROL | 3 | duty_read | W (reads 0) | 0 | Field read of the selected output's duty at the held trim |
| 0x0 | CONTROL | 4 | duty_retrim | W (reads 0) | 0 | Field retrim of every output that is on, one code a step |
| 0x0 | CONTROL | 6:5 | duty_select | R/W | 0 | Output read: 0 clk_i, 1 clk_q, 2 clk_i2, 3 clk_q2 |
| 0x1 | INTEGER | 4:0 | integer | R/W | 14 | Integer part of the ratio as written |
| 0x2 | FRACTION | 15:0 | fraction | R/W | 0x6666 | Fractional part in 1/65536 (14.4 is 3.6 GHz) |
| 0x3 | STATUS | 0 | ready | R | 0 | Calibrated, locked and trimmed |
| 0x3 | STATUS | 1 | lock | R | 0 | Lock detector |
| 0x3 | STATUS | 2 | cal_fail | R | 0 | Calibration failed after two retries, or a trim reached a rail (sticky) |
| 0x3 | STATUS | 3 | clamped | R | 0 | The integer word was clamped |
| 0x3 | STATUS | 4 | duty_busy | R | 0 | A duty search, read or retrim is running |
| 0x3 | STATUS | 7:5 | band | R | 3 | Bank code in use |
| 0x3 | STATUS | 11:8 | icp | R | 8 | Pump code in use |
| 0x4 | TRIM_PAIR1 | 4:0, 12:8 | trim_i, trim_q | R | 16, 16 | Duty trims of the first pair |
| 0x5 | TRIM_PAIR2 | 4:0, 12:8 | trim_i2, trim_q2 | R | 16, 16 | Duty trims of the second pair |
| 0x6 | DUTY | 7:0 | reading | R | 0 | Duty of the last field read in quarter percent (200 is 50%) |
| 0x6 | DUTY | 8 | valid | R | 0 | The reading is complete |
| 0x7 | RATIO | 4:0 | ratio_int | R | 14 | Integer word in use after the clamp |

Because the MASH adds -1 to +2 to the integer word and the MMD takes 13 to 16, every integer word other than 14 is
clamped to 14 and flagged. With the fraction, that covers 3.5 to 3.75 GHz.

`rtl/bq_mash11.sv` is the MASH 1-1 modulator with 16-bit accumulators and LSB dither from a 23-bit LFSR. It gives y = c1[n-1] + c2[n] - c2[n-1] in -1 to 2 and registers 14 + y for the MMD, one cycle before the MMD registers it. `scripts/mash.py` is its bit-exact model.

## The loop

Both varactor halves add capacitance as vtune rises, so Kvco is negative. The bank also lowers the frequency as its code rises. `bq_pll` therefore wires the PFD's up pair to
the pump's sink inputs and the dn pair to its source inputs, so that a late divider lowers vtune and speeds the VCO.
The bleed sinks from the filter, so in lock the divider edge leads the reference by 10% of the reference period, 800
ps, and only the dn pulse varies with the MASH.

`scripts/loopfilter.py` computes the open-loop gain from the filter's exact impedance. At 100 uA, 200 MHz/V and a
total ratio of 28.8 with 1 pF of varactor on C3, it gives 61 degrees of phase margin at 0.55 MHz and a closed-loop
bandwidth of 0.89 MHz.

Lock means that over the last two windows of 64 reference cycles the mean PFD error moves by less than 20 ps and lies
within 200 ps of the bleed's offset, and that the mean I-clock period over those 128 cycles is within 100 ppm of
Tref / N (`scripts/lockmeasure.py`).

The `loop` bench (`scripts/loop.py`, judged by `scripts/loop_judge.py`) runs at each corner in four steps.

1. The transistor VCO with div2 and bias is scanned over the eight band codes at mid-window, and the band nearest
   3.6 GHz is measured at five vtune values, on two processes. The loop model's block fit (`scripts/model_fit.py`)
   then takes that curve for its VCO and measures pump, PFD, filter and MMD on a third process beside the runs
   below.
2. The behavioural run closes the loop on behavioural blocks (XSPICE flip-flops with a 250 ps reset for the PFD, a
   current source with its 10% bleed for the pump, the fitted oscillator and dividers, and the passive bq_lpf) and
   settles from mid-window. Its filter state starts both runs that follow.
3. Two runs then go side by side. The settling run keeps bias, PFD, pump and filter as transistors and replaces the
   VCO and dividers by a behavioural oscillator on the fitted curve and a behavioural MMD in Verilog, with the MASH
   RTL in Icarus through d_cosim. It steps the reference 1 ns late after five cycles, runs 600 cycles and gives
   `loop.locked`. Beside it, the oscillator alone warms up for 200 ns, and the whole `bq_pll` then continues on
   transistors from the warm-up's last instant: its operating point holds every VCO and divider node where the
   warm-up left it and the filter at the same state, moved by the fit's slope to where the warmed VCO meets the
   channel, and a current source of 1 fs sets the coil's current. ngspice refuses an initial condition on the
   nodes inside the kit's device models, so a plain uic start would drop the tank's swing. The reference comes
   3 ns late on its first edge, and the run takes the ten cycles after it. The second pair's output stages run at
   tt alone, where the power row is read, and pair2 stops only those stages, so the divider's load is the same at
   every corner. The VCO's frequency before the step is read from the I clock between 2 ns and the first
   reference edge, before the pump acts, and the frequency over each of the first compared cycles is printed. It gives `loop.count_errors` (every MMD period against the word
   registered at its start), `loop.sign_ok` and `loop.power_mw`.
4. The model runs from each run's start state with the same MASH preset, seed, lead cycles and step. `loop.model_err_pct` is the
   larger of the two comparisons on the MASH-corrected phase error: the largest deviation of the model from the
   run, in percent of the correction that the run makes over the compared cycles. Each comparison is printed with
   its own figure, the correction and the residual of the corrected error about its trend, so the step can be seen
   to be large enough (the correction is at least ten times the residual).

Every figure that the bench prints is followed by a `FIGURE_run:` line naming its run: settling run, ten transistor
cycles, or model. 

The figures below come from the loop bench run once at each corner on dff419f with no lead cycles and the second
pair on at tt alone, the three corners at once with two workers each beside the flow bench (`signoff sim`,
schematic blocks with the drawn cells extracted, against the model; logs in `doc/runs/loop_tt.log`,
`loop_slow.log` and `loop_fast.log`).

| Figure | tt | slow | fast | Run |
|---|---|---|---|---|
| band, vtune at lock (V) | 4, 0.475 | 4, 0.668 | 2, 0.548 | settling run |
| locked | 1 | 1 | 1 | settling run |
| count_errors | 0 | 0 | 0 | ten transistor cycles |
| sign_ok | 1 | 1 | 1 | ten transistor cycles |
| power_mw (second pair on) | 13.06 (on) | 10.11 (off) | 12.71 (off) | ten transistor cycles |
| model_err_pct on the settling run (correction, residual) | 3.99 (1481, 0.15 ps) | 0.87 (1487, 0.11 ps) | 2.50 (1491, 0.18 ps) | model against the settling run |
| model_err_pct on the ten cycles (correction, residual) | 2.54 (238, 1.13 ps) | 10.55 (180, 2.86 ps) | 3.23 (248, 1.08 ps) | model against the ten transistor cycles |
| bench minutes, core-minutes | 21.8, 37.4 | 16.6, 30.2 | 26.5, 43.3 | |

Continued from its own state, the transistor loop matches the model at every corner. The last residual at slow
was the MMD's delay, which moved 23 ps over the first compared cycles while its replica-biased converter settled.
With the differential converter it holds within 4 ps, and the settled VCO's tuning, some 4% below the fit's
curve there, is what is left (`doc/notes/loop-continued-oscillator.md`). The minutes are those of three loop
benches and the flow bench sharing 8 cores. The cuts of the lead cycles and the second pair are in
`doc/notes/loop-bench-steps-and-lead.md`.

![Settling run at tt](plots/lock_tt.png)

![Reference step at tt](plots/step_tt.png)

The whole transistor loop takes 14 to 16 ms a time point and some 300 points a nanosecond, about 35 s a reference
cycle, so a run from preset to lock would take many hours a corner and CI uses the runs above. The run below was
made with the first VCO and pump, before their noise and drift mends. `make loop-full` runs
the whole transistor loop at tt for 320 reference cycles from the band and vtune where the transistor VCO meets the
channel (steps 1 and 2), the MASH reset and the reference 1 ns late against the bleed's offset. It took 12,220 s at
15.5 ms a point (run started at commit d3f6dba, schematic, log in `doc/runs/loop_full_tt.log`). All 320 MMD periods
matched their words and the supply power was 9.28 mW. The 64-cycle mean PFD error fell from 1.62 ns to 681 ps at
1.3 us and came back to 784 ps by the end, 39 ps from the bleed's offset with a period error of -57 ppm. It still
moved 23.1 ps between the last two windows, against 20 ps for lock, so the run ends before the plan's lock
definition is met (`locked = 0`). The slow tail is the filter zero's (R2 C2 = 1.65 us), the same that the settling
run shows, and the settling run meets the definition within its 640 cycles.

![Whole transistor loop at tt](plots/lock_full_tt.png)

## Loop model and noise budget

Every block has a real-number model in `model/`, one a file: the PFD with its reset pulse, the pump with its code
table, bleed and compliance, the filter's exact impedance, the VCO with its eight band curves and its drift, the
divide-by-two, the MMD with its delay, the buffer with its trim table, and the monitor's threshold and offset, which
take the plan's figures until the monitor is built. `model/bq_pll_model.sv` joins them and steps from event to event
(reference edges, divider edges, pump pulses) rather than every VCO cycle. Each model asserts what its block needs:
pump compliance, vtune inside its window, the ratio within 13 to 16 (8 to 31 at the port) and the count of every MMD
period.

The `model` bench (`scripts/model_bench.py`) measures the blocks at the corner through the corner's own netlists
(`scripts/model_measure.py`) and fits the model's parameters to them (`scripts/model_fit.py`), so no parameter comes
from a committed table. The bq_ctrl RTL then calibrates the model in Icarus from cold start to ready and holds 8192
locked cycles. The bench prints the loop gain after the trim against bq_gain's target (`model.gain_error_pct`), the
closed-loop bandwidth and phase margin at the lock point, at the lock points moved by the drift to -40 and 125 C and
at mid-window +-0.25 V, the jitter from the noise budget at the same five points (each printed value is judged), and the fractional spur.

The noise budget (`scripts/noise_budget.py`) takes the VCO's phase noise from its impulse sensitivity and device
noise (`scripts/vco_noise.py`: 20 to 50 small charge kicks in one transient, and .noise at bias points along the
cycle), the pump's from .noise with the pump on (`scripts/pump_noise.py`), the filter resistors, the reference, and
the MASH's quantization noise shaped as the MMD steps whole I/Q periods. It integrates each at the I/Q outputs from
10 kHz to 62.5 MHz. The figure is an estimate from simulated sensitivities and device noise, not from a noisy
transient. `make phase-noise` draws the phase noise by source at slow, the VCO's worst corner.

The model bench in the `.ci/run` at 7bdbe59 (model fitted to the schematic blocks at each corner with the drawn
cells extracted, bq_ctrl RTL) gave the figures below. The five bandwidth, margin and jitter values are those at
the lock point, at the lock points moved by the drift to -40 C and 125 C, and at mid-window -0.25 V and +0.25 V.

| Corner | Band, pump code | Gain error | Bandwidth (MHz) | Least margin (deg) | Jitter (ps) | VCO, pump, MASH (ps) | Spur (dBc) | Ready (us) |
|---|---|---|---|---|---|---|---|---|
| tt | 4, 7 | -2.77% | 0.825 to 0.919 | 60.4 | 1.17 to 1.22 | 0.67, 0.30, 0.95 | -56.8 | 339.7 |
| slow | 4, 4 | -2.93% | 0.703 to 0.910 | 58.5 | 0.97 to 1.10 | 0.49, 0.35, 0.85 | -59.2 | 340.2 |
| fast | 2, 8 | +1.25% | 0.872 to 1.030 | 60.9 | 1.33 to 1.41 | 0.79, 0.27, 1.09 | -55.1 | 340.5 |

The least bandwidth keeps 0.4% above the 0.7 MHz floor (slow, mid-window -0.25 V) and the largest jitter 6.0%
below 1.5 ps (fast, at the lock point moved by the drift to 125 C). The shares are those at the lock point.

The MASH's shaped quantization noise is now the largest share of the jitter, after the VCO's tail-gate low-pass
(`doc/notes/vco-phase-noise-tail-current.md`) and the pump's gate filters (`doc/notes/cp-noise-in-lock.md`). The
vco_pn bench gives -109.8 dBc/Hz at 1 MHz at slow (schematic estimate, `.ci/run` at 7bdbe59).

![Phase noise by source at slow](plots/phase_noise.png)

`make margin-sweep` runs the phase margin over x0.85, x1 and x1.15 of the loop gain at ratios 14.08, 14.4 and 14.72
at every corner (`doc/runs/margin_sweep.md`), and `make pfd-histogram` runs the model over 100,000 locked cycles at
3.52, 3.6 and 3.68 GHz and counts the PFD errors that change sign (`doc/runs/pfd_histogram.md`). Both take the
parameters of `make model-cases`, which also writes the fitted parameters under `tests/cases/` for the logic bench.

## Benches

| Bench | Deck | Checks |
|---|---|---|
| bias | benches/bias.sp | Every bias current into consumer-like diodes after a supply ramp, start-up, and the disabled current. |
| pfd | benches/pfd.sp | Reset pulse, up and dn widths at several phase offsets into the real pump, dead zone, with thresholds at half the corner's supply. |
| cp | benches/cp.sp | Source and sink currents of all 16 codes against their geometric steps, over the corner's vtune window, bleed share, mismatch (source less sink over their mean), preset taps, dump-node tracking. |
| lpf | benches/lpf.sp | .ac of the filter at vtune 0.3 V, vdd/2 and vdd - 0.3 V, with the zero found where R2 and C2 share the voltage. |
| vco | benches/vco.sp | Frequency over the corner's window 0.3 V to vdd - 0.3 V for every band code, coverage, overlap, Kvco at vdd/2 +-0.1 V, its flatness over mid +-0.25 V, and core current. |
| vco_drift | benches/vco_drift.sp | Frequency at mid-window at -40 and 125 C at the code nearest 3.6 GHz, the hot Kvco, the drift and the vtune it takes (row vco_drift_vtune). |
| vco_pn | scripts/vco_pn.py | Phase noise at 1 MHz from impulse sensitivity and .noise along the cycle, and the core current, at slow. |
| mmd | benches/mmd.sp | bq_div2 driving bq_mmd at 3.68 GHz through the ratio sequence 15, 16, 13, 16, 14, 16, 16, 15, 16 from a Verilog sequencer in d_cosim, each period checked, the output loaded by the real PFD input, the MASH clock and its wire. |
| obuf | benches/obuf.sp | Duty of the buffer driven by bq_div2, which drives three more buffers, at 1.84 GHz into 200 fF at trim codes 0, 16 and 31, edges, current. |
| iq | benches/iq.sp | bq_div2 driven by a sine of the tank's swing at 3.68 GHz with the MMD's input stage on I and all four buffers into 200 fF, I/Q spacing between pulse centres and untrimmed duty of both pairs, 8 fixed-seed mismatch samples a corner. |
| monitor | benches/monitor.sp | One monitor channel on the shared ladder, driven by a CMOS clock of known duty through bq_obuf's last inverter stages into 200 fF, 8 fixed-seed mismatch samples a corner. The input duty where the decision flips is found at the 45, 50 and 55% taps with the swap off and on, and their mean less the tap is the threshold error. A decision counts only on a settled average. |
| duty | benches/duty.sp | The extracted divider and four buffers with the monitor in schematic, one channel an output on the shared ladder, and bq_duty in Icarus through d_cosim, trimming all four outputs at once in two-pair mode, 5 fixed-seed samples a corner. bq_duty runs its own start-up search from code 16, ten decisions 8 reference cycles apart. Each decision counts only if the mean of the averagers' difference over four whole output periods moves by at most 0.05% of vdd between the comparison it used and the deciding edge, and trimmed_pct is printed only when every decision was settled and the trimmed outputs stand still. |
| flow | flow/flow.py | rtl/ through the kit's stock OpenROAD flow, routed, with routing and antenna violations, setup slack at the slow corner and hold slack at the fast corner with a 5% derate (no corner). |
| model | scripts/model_bench.py | Block fits at the corner, calibration of the model by bq_ctrl, gain error, bandwidth and margin at the lock point and the drifted points, jitter from the noise budget, spur. |
| logic | scripts/logic_bench.py | bq_ctrl closed around the model in Icarus, self-checking, every case below, then the reset test (no corner). |
| loop | scripts/loop.py | The closed loop, as above. |
| loop_full | scripts/loop.py --full | The whole transistor loop at tt for 320 reference cycles (`make loop-full`). No row uses it. |

The `logic` bench runs these cases, each around the model's parameters fitted at the corner named (`tests/cases/`,
written by `make model-cases`).

| Case | Model | Checks |
|---|---|---|
| cold_start_tt_one_pair_then_hop | tt | Cold start to ready with the second pair off (its trim skipped, no cal_fail), then a 50 MHz ratio hop: ready clears and band search and gain trim run again (S3) |
| cold_start_{tt,slow,fast}_one_pair_then_channel_sweep | tt, slow, fast | Cold start, then channels over 3.52 to 3.68 GHz with the lock point within 0.15 V of mid-window |
| two_pair_3520_field_read_retrim | tt | Four trims at once, a duty step, a field read at the held trim and a retrim one code a step (S2) |
| clock_skew_sweep_3680 | tt | Skew between the MMD and reference clocks from 0 to 2 ns, lock held (S1) |
| drift_ramp_minus40_to_125c | tt | A -40 to 125 C ramp after ready, vtune kept inside its window |
| outside_coverage_cal_fail | tt | A target outside the coverage sets cal_fail in bounded time |
| slip_500ppm_then_recovery | tt | The VCO held 0.05% off loses lock within 16 windows, then recovers (S4) |
| registers_and_clamp | tt | Register access, the ratio clamp and its flag |
| kvco_150_seed11, kvco_150_seed12, kvco_250_seed13 | tt | Kvco of 150 and 250 MHz/V with random count phase, gain within 13% after the trim |

Six planted faults, each a patch applied to a copy whose first lines say that it is a deliberate test bug, must
turn a passing check into a failing one. Three are in `signoff/pll.toml`: `tests/faults/filter_capacitor.patch` (C2 a
decade low, phase_margin through the model bench), `tests/faults/bank_capacitor.patch` (one bank unit at twice its
size, vco_band_overlap) and `tests/faults/mash_carry.patch` (the MASH's second carry without its difference,
logic_bench). Three are in `signoff/iq.toml`: `tests/faults/crossed_clock.patch` crosses a latch's clock pair in
the divider's layout and must fail LVS, `tests/faults/plates_close.patch` draws the divider's capacitor plates 0.5 um
apart (drawn_wide_metal_space) and `tests/faults/one_tie.patch` ties the buffer's nMOS at one end only
(drawn_tie_reach).

## Time

`make bench-times` prints the wall minutes, core-minutes and CPU ms a point of every bench run and every fault's
rerun from the folders that `signoff run` leaves, and `.ci/run` calls it after the sign-off. `make results` writes
its tables here and into the README. Minutes are wall time from a run's first file to its last. Core-minutes are
the CPU time that the kernel counted: a command bench (loop, model, vco_pn, logic, flow) prints that of its own
processes (bench_cpu_seconds), and every deck prints that of its ngspice process at its end (deck_cpu_seconds,
from scripts/deck_cpu.py). A run's wall time is no measure of its cost, since signoff runs more processes than
the machine has cores. CPU ms a point divides the core seconds by the ngspice points in the run's logs, so each
bench's core-minutes are its runs times its points times its ms a point, which is how the plan's table of bench
costs reads.

<!-- bench-times: begin -->
<!-- generated by scripts/bench_times.py from `.ci/run at 7bdbe59`; edit the generator, not this table -->

| Bench | Corner | Minutes | Core-minutes | ngspice points | CPU ms a point |
|---|---|---|---|---|---|
| bias | fast | 0.07 | 0.06 | 3520 | 0.97 |
| bias | slow | 0.10 | 0.07 | 3519 | 1.19 |
| bias | tt | 0.11 | 0.05 | 3520 | 0.91 |
| cold_calibration | slow | 10.91 | 11.31 | 104871 | 6.47 |
| cold_calibration | tt | 13.80 | 10.38 | 87356 | 7.13 |
| cp | fast | 2.28 | 2.03 | 2727 | 44.70 |
| cp | slow | 2.49 | 1.69 | 2727 | 37.26 |
| cp | tt | 3.07 | 2.08 | 2727 | 45.65 |
| duty | fast_sample_1 | 26.77 | 26.68 | 66253 | 24.16 |
| duty | fast_sample_2 | 27.72 | 27.57 | 66196 | 24.98 |
| duty | fast_sample_3 | 27.06 | 26.90 | 66412 | 24.30 |
| duty | fast_sample_4 | 26.37 | 26.27 | 66553 | 23.68 |
| duty | fast_sample_5 | 26.73 | 26.64 | 66596 | 24.01 |
| duty | slow_sample_1 | 21.76 | 21.68 | 64961 | 20.03 |
| duty | slow_sample_2 | 21.48 | 21.40 | 64961 | 19.77 |
| duty | slow_sample_3 | 21.86 | 21.65 | 64961 | 20.00 |
| duty | slow_sample_4 | 21.24 | 21.16 | 64961 | 19.54 |
| duty | slow_sample_5 | 22.12 | 21.99 | 64961 | 20.31 |
| duty | tt_sample_1 | 23.15 | 22.32 | 65146 | 20.56 |
| duty | tt_sample_2 | 22.98 | 22.22 | 65126 | 20.47 |
| duty | tt_sample_3 | 23.37 | 23.30 | 65125 | 21.46 |
| duty | tt_sample_4 | 22.93 | 22.74 | 65153 | 20.94 |
| duty | tt_sample_5 | 23.10 | 23.04 | 65127 | 21.22 |
| flow | tt | 11.47 | 35.82 | 0 | no ngspice points |
| iq | fast_sample_1 | 0.42 | 0.32 | 1241 | 15.63 |
| iq | fast_sample_2 | 0.41 | 0.34 | 1261 | 16.10 |
| iq | fast_sample_3 | 0.39 | 0.31 | 1262 | 14.66 |
| iq | fast_sample_4 | 0.51 | 0.34 | 1264 | 16.30 |
| iq | fast_sample_5 | 0.45 | 0.38 | 1264 | 17.80 |
| iq | fast_sample_6 | 0.40 | 0.34 | 1255 | 16.25 |
| iq | fast_sample_7 | 0.48 | 0.30 | 1241 | 14.34 |
| iq | fast_sample_8 | 0.34 | 0.26 | 1261 | 12.37 |
| iq | slow_sample_1 | 0.29 | 0.21 | 1225 | 10.20 |
| iq | slow_sample_2 | 0.26 | 0.20 | 1225 | 9.71 |
| iq | slow_sample_3 | 0.25 | 0.20 | 1225 | 9.96 |
| iq | slow_sample_4 | 0.25 | 0.19 | 1225 | 9.14 |
| iq | slow_sample_5 | 0.26 | 0.18 | 1225 | 8.98 |
| iq | slow_sample_6 | 0.27 | 0.19 | 1225 | 9.22 |
| iq | slow_sample_7 | 0.26 | 0.22 | 1225 | 10.86 |
| iq | slow_sample_8 | 0.32 | 0.24 | 1225 | 11.92 |
| iq | tt_sample_1 | 0.27 | 0.26 | 1229 | 12.86 |
| iq | tt_sample_2 | 0.27 | 0.27 | 1229 | 13.10 |
| iq | tt_sample_3 | 0.31 | 0.30 | 1229 | 14.73 |
| iq | tt_sample_4 | 0.32 | 0.32 | 1230 | 15.45 |
| iq | tt_sample_5 | 0.23 | 0.22 | 1229 | 10.82 |
| iq | tt_sample_6 | 0.25 | 0.23 | 1229 | 11.07 |
| iq | tt_sample_7 | 0.33 | 0.28 | 1229 | 13.67 |
| iq | tt_sample_8 | 0.27 | 0.22 | 1230 | 10.81 |
| logic | tt | 7.33 | 5.54 | 0 | no ngspice points |
| loop | fast | 43.18 | 45.77 | 329990 | 8.32 |
| loop | slow | 30.81 | 32.17 | 263302 | 7.33 |
| loop | tt | 37.93 | 39.38 | 308166 | 7.67 |
| lpf | fast | 0.01 | 0.00 | 3003 | 0.07 |
| lpf | slow | 0.01 | 0.01 | 3003 | 0.10 |
| lpf | tt | 0.00 | 0.00 | 3003 | 0.07 |
| mmd | fast | 5.25 | 3.95 | 21244 | 11.17 |
| mmd | slow | 4.99 | 3.69 | 21217 | 10.44 |
| mmd | tt | 6.12 | 4.18 | 21278 | 11.79 |
| model | fast | 19.45 | 17.83 | 188819 | 5.67 |
| model | slow | 14.94 | 13.32 | 149289 | 5.36 |
| model | tt | 15.80 | 14.18 | 152422 | 5.58 |
| monitor | fast_sample_1 | 6.69 | 6.64 | 34409 | 11.58 |
| monitor | fast_sample_2 | 5.34 | 5.25 | 30419 | 10.36 |
| monitor | fast_sample_3 | 7.08 | 6.99 | 38977 | 10.76 |
| monitor | fast_sample_4 | 9.46 | 7.63 | 37402 | 12.24 |
| monitor | fast_sample_5 | 7.06 | 5.70 | 28055 | 12.19 |
| monitor | fast_sample_6 | 9.05 | 6.69 | 34510 | 11.63 |
| monitor | fast_sample_7 | 9.48 | 6.72 | 33669 | 11.97 |
| monitor | fast_sample_8 | 8.19 | 5.89 | 29620 | 11.94 |
| monitor | slow_sample_1 | 7.17 | 7.13 | 47834 | 8.94 |
| monitor | slow_sample_2 | 4.68 | 4.67 | 31817 | 8.80 |
| monitor | slow_sample_3 | 5.15 | 5.11 | 35819 | 8.56 |
| monitor | slow_sample_4 | 4.70 | 4.70 | 32740 | 8.61 |
| monitor | slow_sample_5 | 4.43 | 4.42 | 31208 | 8.49 |
| monitor | slow_sample_6 | 4.86 | 4.82 | 34083 | 8.49 |
| monitor | slow_sample_7 | 6.07 | 6.04 | 36406 | 9.95 |
| monitor | slow_sample_8 | 6.64 | 6.61 | 39310 | 10.08 |
| monitor | tt_sample_1 | 5.59 | 5.57 | 35142 | 9.52 |
| monitor | tt_sample_2 | 4.20 | 4.18 | 24421 | 10.27 |
| monitor | tt_sample_3 | 5.24 | 5.22 | 30496 | 10.28 |
| monitor | tt_sample_4 | 5.45 | 5.36 | 32111 | 10.01 |
| monitor | tt_sample_5 | 4.18 | 4.17 | 25861 | 9.66 |
| monitor | tt_sample_6 | 4.77 | 4.75 | 30342 | 9.40 |
| monitor | tt_sample_7 | 5.17 | 5.15 | 31385 | 9.84 |
| monitor | tt_sample_8 | 4.71 | 4.64 | 28991 | 9.60 |
| obuf | fast | 1.09 | 1.09 | 5919 | 11.02 |
| obuf | slow | 1.13 | 1.12 | 5919 | 11.40 |
| obuf | tt | 1.12 | 1.12 | 5919 | 11.32 |
| pfd | fast | 1.07 | 1.06 | 9134 | 6.96 |
| pfd | slow | 1.19 | 1.18 | 9128 | 7.72 |
| pfd | tt | 1.12 | 1.00 | 9128 | 6.55 |
| vco | fast | 3.21 | 2.71 | 35866 | 4.53 |
| vco | slow | 2.29 | 1.85 | 24600 | 4.52 |
| vco | tt | 2.74 | 2.23 | 30306 | 4.42 |
| vco_drift | fast | 1.42 | 1.41 | 18166 | 4.66 |
| vco_drift | slow | 1.39 | 1.38 | 17676 | 4.68 |
| vco_drift | tt | 1.38 | 1.38 | 17659 | 4.67 |
| vco_pn | slow | 5.58 | 5.01 | 81542 | 3.68 |
| fault_bank_capacitor: vco | tt | 2.38 | 2.37 | 30358 | 4.68 |
| fault_filter_capacitor: model | tt | 5.15 | 15.90 | 152422 | 6.26 |
| fault_mash_carry: logic | tt | 1.05 | 4.52 | 0 | no ngspice points |
| div2 | fast | 0.47 | 0.35 | 2040 | 10.20 |
| div2 | slow | 0.76 | 0.36 | 2015 | 10.57 |
| div2 | tt | 0.68 | 0.38 | 2020 | 11.34 |
| layout_rules | tt | 0.04 | 0.02 | 0 | no ngspice points |
| obuf | fast | 0.33 | 0.22 | 1241 | 10.48 |
| obuf | slow | 0.27 | 0.16 | 1225 | 7.84 |
| obuf | tt | 0.26 | 0.18 | 1229 | 8.95 |
| fault_one_tie: layout_rules | tt | 0.03 | 0.02 | 0 | no ngspice points |
| fault_plates_close: layout_rules | tt | 0.03 | 0.02 | 0 | no ngspice points |

| Bench | Runs | Minutes, all runs | Core-minutes, all runs | ngspice points | CPU ms a point |
|---|---|---|---|---|---|
| duty | 15 | 358.7 | 355.6 | 982492 | 21.71 |
| monitor | 24 | 145.4 | 134.0 | 795027 | 10.12 |
| loop | 3 | 111.9 | 117.3 | 901458 | 7.81 |
| model | 3 | 50.2 | 45.3 | 490530 | 5.55 |
| flow | 1 | 11.5 | 35.8 | 0 | no ngspice points |
| cold_calibration | 2 | 24.7 | 21.7 | 192227 | 6.77 |
| fault_filter_capacitor: model | 1 | 5.1 | 15.9 | 152422 | 6.26 |
| mmd | 3 | 16.4 | 11.8 | 63739 | 11.13 |
| vco | 3 | 8.2 | 6.8 | 90772 | 4.49 |
| iq | 24 | 7.8 | 6.3 | 29683 | 12.77 |
| cp | 3 | 7.8 | 5.8 | 8181 | 42.54 |
| logic | 1 | 7.3 | 5.5 | 0 | no ngspice points |
| vco_pn | 1 | 5.6 | 5.0 | 81542 | 3.68 |
| fault_mash_carry: logic | 1 | 1.0 | 4.5 | 0 | no ngspice points |
| vco_drift | 3 | 4.2 | 4.2 | 53501 | 4.67 |
| obuf | 6 | 4.2 | 3.9 | 21452 | 10.88 |
| pfd | 3 | 3.4 | 3.2 | 27390 | 7.08 |
| fault_bank_capacitor: vco | 1 | 2.4 | 2.4 | 30358 | 4.68 |
| div2 | 3 | 1.9 | 1.1 | 6075 | 10.70 |
| bias | 3 | 0.3 | 0.2 | 10559 | 1.02 |
| layout_rules | 1 | 0.0 | 0.0 | 0 | no ngspice points |
| fault_one_tie: layout_rules | 1 | 0.0 | 0.0 | 0 | no ngspice points |
| fault_plates_close: layout_rules | 1 | 0.0 | 0.0 | 0 | no ngspice points |
| lpf | 3 | 0.0 | 0.0 | 9009 | 0.08 |

Summed over every run: 778.1 run-minutes, 786.4 core-minutes

<!-- bench-times: end -->

The whole run's minutes and core-minutes, and what they mean for a machine of two cores, are in ci_time_budget in `signoff/pending`.

The Python measurements, fits and the noise budget have tests in `tests/` with signals of known answer, worst-case
picks in both orders and garbled inputs. `tests/test_mash.py` runs the RTL in Icarus against the model and the
d_cosim set-up in ngspice.
