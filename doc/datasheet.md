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
6. Duty trim of every output that is on, with the monitor's swap off and on, so the comparator offset cancels.
7. ready is asserted.

A failed step or a loss of lock starts the sequence again. After two failed retries it stops with a sticky cal_fail.
From a cold start, the loop model fitted to the blocks at tt (model bench, `signoff sim signoff/pll.toml model
--corner tt` before the final CI run) reached ready after 339 us at 3.6 GHz.

## Performance

The table below is generated from the spec tables of the sign-off run named in its header. Each figure names the
netlist or model it comes from. Rows not yet met are listed with the reason given in `signoff/pending`.

<!-- results: begin -->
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
