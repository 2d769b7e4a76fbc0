# badger-quad datasheet

badger-quad generates the forwarded clocks of a die-to-die link on IHP SG13G2 at 1.2 V. A fractional-N
charge-pump PLL locks a complementary LC VCO at 3.52 to 3.68 GHz to a 125 MHz reference, a CML divide-by-two makes
I and Q clocks at 1.76 to 1.84 GHz, and CML-to-CMOS buffers drive them into the link. Two forwarded pairs can be
driven, each output with its own 5-bit duty trim. A duty-cycle monitor compares each output's average with a tap of
a resistor ladder, so the logic can trim the outputs at start-up and check them in the field. The IP calibrates
itself: after a start command it selects the VCO band, trims the loop gain, closes the loop, waits for lock and trims
the duty, then asserts ready.

The IP has two parts. The analog macro (`cells/bq_pll.sp`) holds bias, PFD, pump, loop filter, VCO and coil,
divide-by-two, MMD and the four output buffers. The logic (`rtl/bq_ctrl.sv`) runs on the reference clock and on the
MMD output and holds the sequencer, the calibration loops, the MASH modulator and the registers.

```
ref 125M ─► PFD ─► CP ─► LPF ─vtune─► VCO 3.6G ─► DIV2* (I,Q 1.8G) ─┬► OBUF* I  ─► clk_i
             ▲                         ▲ band[2:0]       │  │         ├► OBUF* Q  ─► clk_q
             │                                            │  │         ├► OBUF* I2 ─► clk_i2  (pair2)
             │                                            │  │         └► OBUF* Q2 ─► clk_q2  (pair2)
             └──────── MMD 13..16 ◄────┼─────────────────┘  └► MMD input copy on Q
                        ▲ ratio (registered)
                 MASH 1-1 ◄── logic (sequencer, band search, gain trim, lock detect, duty trim, registers)
                                  ▲ dec[3:0]
                 duty-cycle monitor: RC averagers, tap ladder, input swap, StrongARM (one channel an output)
```

Blocks marked * are drawn (`layout/`).

## Pins

Analog macro `bq_pll`:

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V +-5% and ground |
| en | in | Bias enable (bias_en of the logic) |
| ref | in | 125 MHz reference, CMOS |
| div | out | MMD output, the logic's clk_div |
| n0..n4 | in | MMD ratio word from the MASH, registered on the rising edge of div |
| b0..b2 | in | VCO bank code |
| icp0..icp3 | in | Pump current code, 60 to 156 uA at tt |
| preset, pt0, pt1 | in | Parks the pump and ties the filter to 3/8, 1/2 or 5/8 of the supply |
| ti0..ti4, tq0..tq4 | in | Duty trims of clk_i and clk_q |
| ti2_0..ti2_4, tq2_0..tq2_4 | in | Duty trims of clk_i2 and clk_q2 |
| pair2 | in | Output stages of the second pair on |
| clk_i, clk_q, clk_i2, clk_q2 | out | Forwarded clocks, 1.76 to 1.84 GHz, each into up to 200 fF |
| vtune | analog | Loop filter output, for test only |

Logic `bq_ctrl`:

| Pin | Direction | Description |
|---|---|---|
| clk_ref, rst_n | in | Reference clock and asynchronous reset, released on each clock domain |
| clk_div | in | MMD output |
| addr[3:0], wdata[15:0], we, rdata[15:0] | in, out | Register port on clk_ref |
| bias_en, band[2:0], icp[3:0], preset, pt[1:0], ratio[4:0] | out | Analog controls |
| trim_i, trim_q, trim_i2, trim_q2 [4:0], pair2_on | out | Duty trims and the second pair's enable |
| tap[4:0], swap, dec[3:0] | out, out, in | Monitor ladder tap, input swap and the four decisions |
| ready, lock, cal_fail | out | Status |

## Registers

The register port is 4 address bits and 16 data bits on the reference clock. Command bits act on the write and read
back as zero, and the field commands are taken only while ready is high.

| Address | Register | Bits | Field | Access | Reset | Meaning |
|---|---|---|---|---|---|---|
| 0x0 | CONTROL | 0 | start | W (reads 0) | 0 | Starts calibration and clears cal_fail |
| 0x0 | CONTROL | 1 | dither | R/W | 1 | LSB dither of the MASH |
| 0x0 | CONTROL | 2 | pair2_on | R/W | 0 | Second output pair on; when off, the duty trim skips it |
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

The output frequency is 2 x 125 MHz x (integer + fraction / 65536) at the VCO and half that at the outputs. The MASH
adds -1 to +2 to the integer word and the MMD takes 13 to 16, so every integer word other than 14 is clamped to 14
and flagged. With the fraction that covers 3.5 to 3.75 GHz at the VCO.

## Operating modes

In one-pair mode (pair2_on = 0, the reset value) only clk_i and clk_q toggle. The second pair's output stages hold
their outputs low, while their input stages keep loading the divider as when on, so the I/Q balance does not depend
on the mode. In two-pair mode all four outputs run and are trimmed at once, each by its own monitor channel.

A write of INTEGER or FRACTION while ready is high changes the channel: ready clears, and band search and gain trim
run again for the new ratio before the loop closes. The dither bit turns the MASH's LSB dither off for test.

In the field, duty_read measures the selected output against every ladder tap with both swap states at the held
trim and leaves the result in DUTY. duty_retrim walks the trims of every output that is on one code a step to the
point where the monitor's decision flips.

## Calibration

A write of start runs the sequence below, all timed by the reference clock.

1. Bias on, with vtune held at mid-window by the pump preset, for 50 us (five time constants of the VCO tail's
   gate low-pass).
2. Band search: successive approximation of the bank code on 2048-cycle counts of the MMD output at mid-window, then
   the nearer of the two neighbours.
3. Loop-gain trim: counts at the mid tap and at mid +-0.15 V over 4096 cycles each give the coming lock point and the
   VCO gain there, and the pump code is chosen to hold the loop gain within 8% of its target.
4. Loop closure just after a divider edge crosses a reference edge, so the loop starts with a phase error near 1 ns.
5. Lock wait: four 1024-cycle windows within one count of the target, with a time-out after 16 windows.
6. Duty trim of every output that is on, with the monitor's swap off and on, so the comparator offset cancels. Each
   search is five decisions from code 16 with the swap off and five with it on, one every 8 reference cycles, and
   the trims are set to the mean of the two flip points. The ten decisions take 640 ns.
7. ready is asserted.

A failed step or a loss of lock starts the sequence again. After two failed retries it stops with a sticky cal_fail.
From a cold start at 3.6 GHz, the bq_ctrl RTL around the loop model fitted to the blocks at the corner reached ready
after 339.7 us at tt, 340.2 us at slow and 340.5 us at fast (model bench, `.ci/run` at 7bdbe59).

## Performance

The table below is generated from the spec tables of the sign-off run named in its header. Each figure names the
netlist or model it comes from. Rows not yet met are listed with the reason given in `signoff/pending`.

<!-- results: begin -->
<!-- generated by scripts/results_table.py from the spec tables of `.ci/run at 7bdbe59`; edit the generator, not this table -->

Rows of the specification:

| Row | What | Limit | Worst | At | Unit | Least | Greatest | Source and run | Status |
|---|---|---|---|---|---|---|---|---|---|
| vco_low_end | Lowest VCO frequency over bank codes and the vtune window (transistors, VCO bench) | at most 3.52 | 3.3849 | slow | GHz | 3.3138 | 3.3849 | schematic, `.ci/run at 7bdbe59` | met on the schematic |
| vco_high_end | Highest VCO frequency over bank codes and the vtune window (transistors, VCO bench) | at least 3.68 | 3.7699 | fast | GHz | 3.7699 | 3.9942 | schematic, `.ci/run at 7bdbe59` | met on the schematic |
| vco_band_overlap | Least overlap of adjacent bank codes, in code steps (transistors, VCO bench) | at least 0.25 | 0.9506 | slow | step | 0.9506 | 1.6754 | schematic, `.ci/run at 7bdbe59` | met on the schematic |
| vco_kvco_flatness | Largest deviation of the local Kvco over mid +-0.25 V from Kvco at mid, at the code that holds 3.6 GHz (schematic, vco bench) | at most 10 | 24.192 | fast | % | 7.8756 | 24.192 | schematic, `.ci/run at 7bdbe59` | missed on the schematic (pending: vco.kvco_flatness_pct is 23.71% at fast, 12.34% at slow and 8.17% at tt (vco bench, .ci/run at 97ef392, schematic with the drawn divider extracted as its load); with the nMOS low varactor half the gain reaches the bottom of the window, but at fast it peaks at mid - 0.15 V and dips at mid + 0.05 V; twelve recorded attempts in doc/notes/vco-kvco-linearity.md, and the records of the three best (2, 4 and 11, at worst 35.31, 35.35 and 23.71%) in doc/runs/vco_kvco_attempt_*.log (make kvco-attempts)) |
| vco_phase_noise | VCO phase noise at 1 MHz from 3.6 GHz (schematic estimate from impulse sensitivity and .noise) | at most -104 | -109.84 | slow | dBc/Hz | -109.84 | -109.84 | schematic, `.ci/run at 7bdbe59` | met on the schematic |
| vco_core_current | VCO core current while oscillating at 3.6 GHz (schematic) | at most 2.5 | 1.8293 | slow | mA | 1.8293 | 1.8293 | schematic, `.ci/run at 7bdbe59` | met on the schematic |
| jitter | Integrated rms jitter at the I/Q outputs, 10 kHz to 62.5 MHz, random and shaped quantization noise (model estimate) | at most 1.5 | 1.4104 | fast | ps | 0.9657 | 1.4104 | model, `.ci/run at 7bdbe59` | met on the schematic |
| loop_bandwidth | Closed-loop -3 dB bandwidth of the reference-to-output jitter transfer (model) | at least 0.7, at most 1.3 | 0.7026 | slow | MHz | 0.7026 | 1.0302 | model, `.ci/run at 7bdbe59` | met on the schematic |
| phase_margin | Phase margin at the open-loop unity-gain frequency (model) | at least 50 | 58.53 | slow | deg | 58.53 | 61.74 | model, `.ci/run at 7bdbe59` | met on the schematic |
| fractional_spur | Largest fractional spur at the I/Q outputs (model) | at most -45 | -55.1 | fast | dBc | -59.2 | -55.1 | model, `.ci/run at 7bdbe59` | met on the schematic (stretch) |
| lock_typical | Loop reaches and holds lock from preset codes with a phase error (transistors) | at least 1 | 1 | tt |  | 1 | 1 | schematic, `.ci/run at 7bdbe59` | met on the schematic |
| lock_every_corner | Loop reaches and holds lock from preset codes with a phase error (transistors) | at least 1 | 1 | tt |  | 1 | 1 | schematic, `.ci/run at 7bdbe59` | met on the schematic |
| transistor_count | Wrong division counts in ten reference cycles started in lock (transistors) | at most 0 | 0 | tt |  | 0 | 0 | schematic, `.ci/run at 7bdbe59` | met on the schematic |
| transistor_sign | Pump correction has the sign that reduces a preset phase error (transistors) | at least 1 | 1 | tt |  | 1 | 1 | schematic, `.ci/run at 7bdbe59` | met on the schematic |
| model_match | Largest deviation of the model's MASH-corrected phase error from the transistor loop's over the cycles after a reference phase step, in percent of the correction that the transistors make over those cycles (model against transistors) | at most 20 | 9.67 | slow | % | 3.07 | 9.67 | model against schematic, `.ci/run at 7bdbe59` | met on the schematic |
| power | Total supply power with the outputs loaded (transistors) | at most 90 | 13.108 | tt | mW | 13.108 | 13.108 | schematic, `.ci/run at 7bdbe59` | met on the schematic |
| iq_spacing | I/Q spacing at the buffer outputs at 1.84 GHz, before trim, under mismatch (extracted bench) | at least 87, at most 93 | 85.098 | slow sample 7 | deg | 85.098 | 93.624 | schematic, `.ci/run at 7bdbe59` | missed on the schematic (pending: 86.32 to 94.86 deg over tt, slow and fast with 8 mismatch samples each, 4 of 48 pairs outside 87 to 93 (iq bench, .ci/run at d257b96, extracted divider and buffers; 87.65 to 94.58 at 4e2f71d); the third recorded attempt, longer channels in the chain and the replica, read 88.28 to 92.00 deg at tt with 0 of 16 pairs outside (1.52 ps a buffer) but took the trim step to 0.883% a code at slow, and a finger-split chain gave no gain (86.37 to 94.04 deg at slow); the buffers' delay mismatch, near 1.8 ps sigma against 0.9, sets the spread; three attempts in doc/notes/iq-spacing-buffer-mismatch.md) |
| duty_untrimmed | Duty cycle at the buffer outputs before trim, under mismatch (extracted bench) | at least 47, at most 53 | 53.586 | fast sample 2 | % | 48.185 | 53.586 | schematic, `.ci/run at 7bdbe59` | missed on the schematic (stretch) (pending: iq.duty_pct 46.94 to 51.93% over tt, slow and fast, one output of 96 at 46.94% at slow against 47 (iq bench, .ci/run at 4e2f71d, extracted); a stretch row, printed and gating nothing) |
| duty_trimmed | Duty cycle after the monitor-driven trim, under mismatch (extracted divider and buffers, monitor in schematic) | at least 48.5, at most 51.5 | 49.353 | fast sample 1 | % | 49.353 | 50.512 | schematic, `.ci/run at 7bdbe59` | met on the schematic |
| monitor_threshold | Monitor threshold less the selected tap, over 45 to 55% input, after the swap, under mismatch (transistors, monitor bench) | at least -0.75, at most 0.75 | -0.45725 | fast sample 4 | % | -0.45725 | 0.38243 | schematic, `.ci/run at 7bdbe59` | met on the schematic |
| logic_bench | Failed checks of the self-checking logic bench around the loop model (RTL) | at most 0 | 0 | tt |  | 0 | 0 | RTL, `.ci/run at 7bdbe59` | met |
| logic_reset | Outputs unknown after reset (RTL in Icarus) | at most 0 | 0 | tt |  | 0 | 0 | RTL, `.ci/run at 7bdbe59` | met |
| flow_routing | Routing violations and unrouted nets after the stock flow (logic layout) | at most 0 | 0 | tt |  | 0 | 0 | logic layout, `.ci/run at 7bdbe59` | met |
| flow_antenna | Antenna violations after the stock flow (logic layout) | at most 0 | 0 | tt |  | 0 | 0 | logic layout, `.ci/run at 7bdbe59` | met |
| flow_setup | Worst setup slack at the slow corner with a 5% derate (logic layout) | at least 0 | 0.2502 | tt | ns | 0.2502 | 0.2502 | logic layout, `.ci/run at 7bdbe59` | met |
| flow_hold | Worst hold slack at the fast corner with a 5% derate (logic layout) | at least 0 | 0.0875 | tt | ns | 0.0875 | 0.0875 | logic layout, `.ci/run at 7bdbe59` | met |

The project's own rows (`signoff/pll.toml`):

| Row | What | Limit | Worst | At | Unit | Least | Greatest | Source and run | Status |
|---|---|---|---|---|---|---|---|---|---|
| loop_bandwidth_cold_calibration | Closed-loop bandwidth at 125 C with the band and pump code that the calibration at -40 C chose, blocks at 125 C (model fitted to the schematic blocks, bq_ctrl RTL) | at least 0.7, at most 1.3 | 0.8201 | slow | MHz | 0.8201 | 0.9583 | schematic, `.ci/run at 7bdbe59` | met on the schematic |
| phase_margin_cold_calibration | Phase margin at 125 C with the band and pump code that the calibration at -40 C chose, blocks at 125 C (model fitted to the schematic blocks, bq_ctrl RTL) | at least 50 | 59.97 | slow | deg | 59.97 | 60.15 | schematic, `.ci/run at 7bdbe59` | met on the schematic |
| mmd_periods | Wrong MMD periods over the sequence 15, 16, 13, 16, 14, 16, 16, 15, 16, out loaded by the PFD, the MASH clock and its wire (transistors, MMD bench) | at most 0 | 0 | tt |  | 0 | 0 | schematic, `.ci/run at 7bdbe59` | met on the schematic |
| mmd_setup | Set-up of the MMD's ratio register before out's edge, from the two timed ratio changes after the sequence (transistors, MMD bench) | at most 0.01 | 0.0089854 | slow | ns | 0.0089854 | 0.0089854 | schematic, `.ci/run at 7bdbe59` | met on the schematic |
| mmd_setup_bounded | The timed ratio changes bound the set-up from both sides (transistors, MMD bench) | at least 1 | 1 | slow |  | 1 | 1 | schematic, `.ci/run at 7bdbe59` | met on the schematic |
| lpf_zero_vs_vtune | Shift of the filter zero between vtune 0.3 V, vdd/2 and vdd - 0.3 V (schematic, .ac) | at most 10 | 9.326e-05 | tt | % | 8.322e-05 | 9.326e-05 | schematic, `.ci/run at 7bdbe59` | met on the schematic |
| bias_vco_current_tt | VCO tail reference, x44 in the VCO (schematic, bias bench) | at least 47.5, at most 52.5 | 50.134 | tt | uA | 50.134 | 50.134 | schematic, `.ci/run at 7bdbe59` | met on the schematic |
| bias_vco_current_slow | VCO tail reference at slow, keeping the core near 1.9 mA against the 2.5 mA row (schematic, bias bench) | at least 40, at most 45 | 42.633 | slow | uA | 42.633 | 42.633 | schematic, `.ci/run at 7bdbe59` | met on the schematic |
| bias_vco_current_fast | VCO tail reference at fast (schematic, bias bench) | at least 56, at most 62 | 59.112 | fast | uA | 59.112 | 59.112 | schematic, `.ci/run at 7bdbe59` | met on the schematic |
| bias_cp_current_tt | Pump reference (schematic, bias bench) | at least 9.5, at most 10.5 | 10.007 | tt | uA | 10.007 | 10.007 | schematic, `.ci/run at 7bdbe59` | met on the schematic |
| bias_cp_current_slow | Pump reference at slow, raised by 125 C against the wcs resistors (schematic, bias bench) | at least 8.7, at most 9.7 | 9.1651 | slow | uA | 9.1651 | 9.1651 | schematic, `.ci/run at 7bdbe59` | met on the schematic |
| bias_cp_current_fast | Pump reference at fast (schematic, bias bench) | at least 11.2, at most 12.4 | 11.933 | fast | uA | 11.933 | 11.933 | schematic, `.ci/run at 7bdbe59` | met on the schematic |
| bias_obi2_current_tt | Reference of the second pair's I buffer, its own so that the trim step holds (schematic, bias bench) | at least 19, at most 21 | 19.843 | tt | uA | 19.843 | 19.843 | schematic, `.ci/run at 7bdbe59` | met on the schematic |
| bias_obi2_current_slow | Reference of the second pair's I buffer at slow, its own so that the trim step holds (schematic, bias bench) | at least 22.5, at most 25 | 23.684 | slow | uA | 23.684 | 23.684 | schematic, `.ci/run at 7bdbe59` | met on the schematic |
| bias_obi2_current_fast | Reference of the second pair's I buffer at fast, its own so that the trim step holds (schematic, bias bench) | at least 17.5, at most 19.5 | 18.45 | fast | uA | 18.45 | 18.45 | schematic, `.ci/run at 7bdbe59` | met on the schematic |
| bias_obq2_current_tt | Reference of the second pair's Q buffer, its own so that the trim step holds (schematic, bias bench) | at least 19, at most 21 | 19.843 | tt | uA | 19.843 | 19.843 | schematic, `.ci/run at 7bdbe59` | met on the schematic |
| bias_obq2_current_slow | Reference of the second pair's Q buffer at slow, its own so that the trim step holds (schematic, bias bench) | at least 22.5, at most 25 | 23.684 | slow | uA | 23.684 | 23.684 | schematic, `.ci/run at 7bdbe59` | met on the schematic |
| bias_obq2_current_fast | Reference of the second pair's Q buffer at fast, its own so that the trim step holds (schematic, bias bench) | at least 17.5, at most 19.5 | 18.45 | fast | uA | 18.45 | 18.45 | schematic, `.ci/run at 7bdbe59` | met on the schematic |
| bias_startup | Every bias output within 20% of its final value after a supply ramp (schematic, bias bench) | at least 1 | 1 | tt |  | 1 | 1 | schematic, `.ci/run at 7bdbe59` | met on the schematic |
| cp_compliance | Largest change of pump current over out = 0.3 V to vdd - 0.3 V (schematic, cp bench) | at most 10 | 4.0842 | slow | % | 2.8001 | 4.0842 | schematic, `.ci/run at 7bdbe59` | met on the schematic |
| cp_mismatch | Source less sink current at mid-window and code 8, in percent of their mean (schematic, cp bench) | at least -3, at most 3 | -1.1342 | slow | % | -1.1342 | 0.65845 | schematic, `.ci/run at 7bdbe59` | met on the schematic |
| cp_bleed | Bleed as a share of the selected pump current, for the 800 ps static offset (schematic, cp bench) | at least 9, at most 11 | 10.042 | slow | % | 9.9614 | 10.042 | schematic, `.ci/run at 7bdbe59` | met on the schematic |
| cp_geometric_code | Largest error of the 16 pump codes, source and sink, against the geometric steps from code 0 to code 15 (schematic, cp bench) | at most 3 | 1.7004 | slow | % | 1.1808 | 1.7004 | schematic, `.ci/run at 7bdbe59` | met on the schematic |
| pfd_dead_zone | Net up less dn pulse width against phase offset around zero (schematic, pfd bench) | at most 10 | 1.5394 | fast | ps | 0.4827 | 1.5394 | schematic, `.ci/run at 7bdbe59` | met on the schematic |
| pfd_reset | Reset pulse of the PFD, long enough for the pump switches (schematic, pfd bench) | at least 120, at most 400 | 355.07 | slow | ps | 182.53 | 355.07 | schematic, `.ci/run at 7bdbe59` | met on the schematic |
| pfd_narrow_pulses | Net up less dn width against the phase offset when the leading input's pulse ends before the other edge (schematic, pfd bench) | at most 30 | 15.268 | fast | ps | 10.113 | 15.268 | schematic, `.ci/run at 7bdbe59` | met on the schematic |
| pfd_frequency_detection | The leading output stays high through a second edge of its input (schematic, pfd bench) | at least 1 | 1 | tt |  | 1 | 1 | schematic, `.ci/run at 7bdbe59` | met on the schematic |
| obuf_duty_untrimmed | Duty at the untrimmed code 16, driven by bq_div2 with all four buffers on it at 1.84 GHz into 200 fF (schematic, obuf bench) | at least 48.5, at most 51.5 | 49.657 | slow | % | 49.657 | 49.908 | schematic, `.ci/run at 7bdbe59` | met on the schematic |
| obuf_trim_low | Duty at trim code 0, so the trim reaches 6% below 50 (schematic, obuf bench) | at most 44 | 42.303 | tt | % | 40.739 | 42.303 | schematic, `.ci/run at 7bdbe59` | met on the schematic |
| obuf_trim_high | Duty at trim code 31, so the trim reaches 6% above 50 (schematic, obuf bench) | at least 56 | 57.008 | tt | % | 57.008 | 58.523 | schematic, `.ci/run at 7bdbe59` | met on the schematic |
| obuf_trim_step | Mean duty change a trim code (schematic, obuf bench) | at least 0.3, at most 0.6 | 0.57367 | fast | % | 0.47434 | 0.57367 | schematic, `.ci/run at 7bdbe59` | met on the schematic |
| obuf_current | One buffer's supply current with its 200 fF load at 1.84 GHz (schematic, obuf bench) | at most 1.5 | 1.3961 | tt | mA | 1.3961 | 1.3961 | schematic, `.ci/run at 7bdbe59` | met on the schematic |
| vco_plan_low | Lowest VCO frequency against the band plan's 3.40 GHz (schematic, vco bench) | at most 3.4 | 3.363 | tt | GHz | 3.363 | 3.363 | schematic, `.ci/run at 7bdbe59` | met on the schematic |
| vco_plan_high | Highest VCO frequency against the band plan's 3.82 GHz (schematic, vco bench) | at least 3.82 | 3.8986 | tt | GHz | 3.8986 | 3.8986 | schematic, `.ci/run at 7bdbe59` | met on the schematic |
| vco_gain | Kvco over vdd/2 +-0.1 V at the code that holds 3.6 GHz (schematic, vco bench) | at least -250, at most -200 | -222.77 | tt | MHz/V | -222.77 | -222.77 | schematic, `.ci/run at 7bdbe59` | met on the schematic |
| vco_drift_vtune | vtune that the drift from -40 to 125 C takes at a held code, at the code that holds 3.6 GHz and mid-window (schematic, vco_drift bench) | at most 100 | 48.183 | fast | mV | 42.286 | 48.183 | schematic, `.ci/run at 7bdbe59` | met on the schematic |
| vco_band_overlap_tt | Least overlap of adjacent bank codes at tt, the bank fault's row (schematic, vco bench) | at least 0.25 | 1.3272 | tt | step | 1.3272 | 1.3272 | schematic, `.ci/run at 7bdbe59` | met on the schematic |
| gain_error | Loop gain Icp R2 /Kvco/ at the lock point after the loop-gain trim, against bq_gain's target on the plan's R2 of 5.5 kohm (model fitted to the schematic blocks at the corner, bq_ctrl RTL) | at least -13, at most 13 | -2.93 | slow | % | -2.93 | 1.25 | model, `.ci/run at 7bdbe59` | met on the schematic |
| model_assertions | Failed assertions of the loop model (pump compliance, ratio range, MMD counts, monitor tap) and lost lock, from cold start through calibration and 8192 locked cycles (model, bq_ctrl RTL) | at most 0 | 0 | tt |  | 0 | 0 | model, `.ci/run at 7bdbe59` | met on the schematic |
| phase_margin_tt | Phase margin at the open-loop unity-gain frequency at tt, the filter fault's row (model) | at least 50 | 60.44 | tt | deg | 60.44 | 61.43 | model, `.ci/run at 7bdbe59` | met on the schematic |

<!-- results: end -->

## Plots

Each plot is drawn by the script named under it.

![Tuning curves](plots/tuning.png)

Tuning curves of the eight bands at tt, slow and fast (`scripts/plot_tuning.py`, `make tuning`).

![Settling run at tt](plots/lock_tt.png)

Lock transient of the settling run at tt (`scripts/plot_lock.py`, `make loop CORNER=tt`).

![Phase noise by source](plots/phase_noise.png)

Phase noise at the outputs by source at slow (`scripts/plot_phase_noise.py`, `make phase-noise`).

![bq_div2 layout](plots/layout_div2.png) ![bq_obuf layout](plots/layout_obuf.png)

Layouts of the divider and the output buffer (`scripts/plot_layout.py`, `make layout-plots`).
