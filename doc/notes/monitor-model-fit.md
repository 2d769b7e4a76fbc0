# Monitor model fitted to the monitor bench

bq_dcm_model took the plan's monitor budget: two equal 5 ns stages on every side, a 1.5% comparator offset on
all four channels, and a threshold moved by the budget's ladder, edge and residual shares. It now takes the
transistor monitor bench's figures, and the tap side has a time constant of its own, because the four channels'
tap averagers settle through the ladder some five times slower than an output's averager.

## What the bench measures

Besides the threshold error and the offset before the swap, the monitor bench prints four figures for the model.

| Figure | Meaning |
|---|---|
| kick_offset_pct | The comparator inputs' difference, averaged over the last settled period at a tap, less the input's mean and the tap voltage, in percent of vdd. It is the part of the difference that the kickback and the averagers add. |
| kick_peak_pct | The largest excursion of the difference at the comparator's inputs from its period average in that period, kickback and ripple together. |
| tau_out_ns | Slow time constant of the output side at the comparator, from a step at the end of the bench. |
| tau_tap_ns | The same for the tap side, with all four tap averagers stepped. |

The step run moves the pulse 2% above the last flip and starts the output's averager a further 2% of vdd above
its new mean and the four tap averagers 2% below theirs. No decision changes, so the kickback repeats every
period, and the ratio of the changes between the period averages of the second to fourth periods gives each
side's slow time constant. The run adds four reference periods to the some 30 to 50 of a sample.

## Fit

The model keeps two equal stages on each side. Their time constant is the one whose period averages fall from
the second to the fourth reference period as the bench's did, which for the output side is 2.91 ns against the
bench's 3.52 ns and for the tap side 10.85 ns against 25.1 ns. The threshold takes the ladder's error at the 50%
tap, the buffer's edge asymmetry and the kickback offset, and the residual is what the bench's threshold error
leaves of those three. The four channels take the offsets before the swap of samples 1 to 4, one each.

| Model parameter | Value | Bench figure at tt, mean of 8 samples (range) |
|---|---|---|
| TAU_OUT | 2.91 ns | tau_out_ns 3.52 (3.47 to 3.57) |
| TAU_TAP | 10.85 ns | tau_tap_ns 25.1 (24.6 to 25.5) |
| LADDER | -0.475% | ladder_pct at the 50% tap less 50 (-0.479 to -0.470) |
| ASYMMETRY | -0.551% | edge_pct 0.551 (0.523 to 0.610) |
| KICKBACK | 0.084% | kick_offset_pct at the 50% tap (0.072 to 0.092) |
| RESIDUAL | 0.158% | remainder of threshold_err_pct -0.166 (-0.206 to -0.096) |
| OFFSET_I, _Q, _I2, _Q2 | 1.179, -0.107, -1.110, -0.846% | offset_raw_pct of samples 1 to 4, sign turned |
| DECIDE | 100 ps | not measured, the plan's figure |
| RIPPLE | 0.05% | not measured apart from the kickback, the plan's budget |

All from `signoff sim signoff/pll.toml monitor --corner tt -j 2 --out build/me/mon_old_tt` (schematic, the
landed ladder with 6 um multiplexer gates). The model's threshold error at the 50% tap is then -0.166%, the
bench's mean. The bench's offset before the swap is the comparator's flip with the swap off less the one with it
on, halved, and the model's offset has the other sign because the model adds it to the decision's margin.

With these figures the logic bench met logic_bench and logic_reset (`signoff sim signoff/pll.toml logic --out
build/me/logic_tap`), and the model bench at tt met its rows with model_assertions 0 (`signoff sim
signoff/pll.toml model --corner tt --out build/me/model_tap`, model fitted to the schematic blocks). The model's
own test waits 12 reference periods after a tap change, since the slower tap side left a 0.5% step 0.03% short
after the 6 it waited before, enough to move a flip by one tap at a duty that sits on a tap's edge.

## Over corners

The model has one set of figures. The bench's spread over the corners, with eight samples each:

| Figure | tt | slow | fast |
|---|---|---|---|
| tau_out_ns | 3.47 to 3.57 | 4.40 to 4.58 | 2.65 to 2.79 |
| tau_tap_ns | 24.6 to 25.5 | 33.5 to 36.1 | 17.1 to 17.3 |
| edge_pct | 0.52 to 0.61 | 0.69 to 0.81 | 0.23 to 0.32 |
| kick_offset_pct, 50% tap | 0.072 to 0.092 | 0.070 to 0.119 | 0.017 to 0.040 |
| threshold_err_pct, 50% tap | -0.206 to -0.096 | 0.079 to 0.258 | -0.438 to -0.345 |
| offset_raw_pct, all taps | -1.33 to 1.49 | -1.48 to 1.60 | -1.26 to 1.43 |

(build/me/mon_old_tt, build/me/mon_old_slow, build/me/mon_old_fast, schematic.) The output side's slow time
constant exceeds the plan's 4 ns at slow, and the 48 ns between a code change and the comparison that bq_duty
decides on still span 10 of its longest. The tap side is slowest at slow, 36 ns, and bq_duty holds the tap at 50% through
the whole start-up trim.

## The fit with the wider multiplexer

A first fit was made with the ladder's multiplexer at 36 um nMOS and 18 um pMOS, which did not land (see
`monitor-ladder-slow-cold.md`). Its bench at tt (build/h_mon/monitor_tt) gave tau_tap_ns 19.1 to 19.5 and
kick_offset_pct 0.025 to 0.046, so TAU_TAP was 9.56 ns and KICKBACK 0.037%. At ss, 1.14 V and -40 C that ladder
gave tau_tap_ns 20.8 to 25.2 and a kickback offset that moved with the decision of the last settled period
(build/h_mon/slow_cold). TAU_OUT and the offsets came out the same with both ladders, since the averager, the
swap and the comparator are the same.
