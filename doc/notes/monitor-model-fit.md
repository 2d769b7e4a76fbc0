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
bench's 3.52 ns and for the tap side 8.39 ns against 15.15 ns. The threshold takes the ladder's error at the 50%
tap, the buffer's edge asymmetry and the kickback offset, and the residual is what the bench's threshold error
leaves of those three. The four channels take the offsets before the swap of samples 1 to 4, one each.

| Model parameter | Value | Bench figure at tt, mean of 8 samples (range) |
|---|---|---|
| TAU_OUT | 2.91 ns | tau_out_ns 3.52 (3.49 to 3.57) |
| TAU_TAP | 8.39 ns | tau_tap_ns 15.15 (15.06 to 15.20) |
| LADDER | -0.475% | ladder_pct at the 50% tap less 50 (-0.479 to -0.470) |
| ASYMMETRY | -0.551% | edge_pct 0.551 (0.523 to 0.609) |
| KICKBACK | 0.055% | kick_offset_pct at the 50% tap (0.042 to 0.063) |
| RESIDUAL | 0.144% | remainder of threshold_err_pct -0.122 (-0.149 to -0.092) |
| OFFSET_I, _Q, _I2, _Q2 | -1.251, -0.054, 2.179, 0.946% | offset_raw_pct of samples 1 to 4, sign turned |
| DECIDE | 100 ps | not measured, the plan's figure |
| RIPPLE | 0.05% | not measured apart from the kickback, the plan's budget |

All from `signoff sim signoff/pll.toml monitor --corner tt,slow,fast -j 5 --out build/h_mon3/mon_corners`
(schematic, the ladder with one decoded switch a tap), its tt samples. The model's threshold error at the 50% tap
is then -0.122%, the bench's mean. The bench's offset before the swap is the comparator's flip with the swap off
less the one with it on, halved, and the model's offset has the other sign because the model adds it to the
decision's margin.

With these figures the logic bench met logic_bench and logic_reset (`signoff sim signoff/pll.toml logic --out
build/me/logic_dec`), and the model bench at tt met its rows with model_assertions 0 (`signoff sim
signoff/pll.toml model --corner tt --out build/me/model_dec`, model fitted to the schematic blocks). The model's
own test waits 12 reference periods after a tap change, since a slower tap side of 10.85 ns (the fit to the 6 um
tree below) left a 0.5% step 0.03% short after the 6 it waited before, enough to move a flip by one tap at a duty
that sits on a tap's edge.

## Over corners

The model has one set of figures. The bench's spread over the corners, with eight samples each:

| Figure | tt | slow | fast |
|---|---|---|---|
| tau_out_ns | 3.49 to 3.57 | 4.43 to 4.57 | 2.64 to 2.78 |
| tau_tap_ns | 15.06 to 15.20 | 18.23 to 18.52 | 12.41 to 12.44 |
| edge_pct | 0.52 to 0.61 | 0.69 to 0.81 | 0.23 to 0.32 |
| kick_offset_pct, 50% tap | 0.042 to 0.063 | 0.006 to 0.059 | 0.006 to 0.036 |
| threshold_err_pct, 50% tap | -0.149 to -0.092 | 0.187 to 0.318 | -0.407 to -0.358 |
| offset_raw_pct, all taps | -2.26 to 1.33 | -2.41 to 1.36 | -2.18 to 1.25 |

(tt and fast from build/h_mon3/mon_corners, slow from `signoff sim signoff/pll.toml monitor --corner slow -j 3
--out build/me/mon_dec_slow` after the bench's search bound counted settled decisions only, schematic.) The
output side's slow time constant exceeds the plan's 4 ns at slow, and the 48 ns between a code change and the
comparison that bq_duty decides on still span 10 of its longest. bq_duty holds the tap at 50% through the whole
start-up trim.

## Earlier fits

The first fit was made with a tree multiplexer of 36 um nMOS and 18 um pMOS gates, which did not land (see
`monitor-ladder-slow-cold.md`). Its bench at tt (build/h_mon/monitor_tt) gave tau_tap_ns 19.1 to 19.5 and
kick_offset_pct 0.025 to 0.046, so TAU_TAP was 9.56 ns and KICKBACK 0.037%. The tree of 6 um gates that stood
until the decoded ladder gave tau_tap_ns 24.6 to 25.5, kick_offset_pct 0.072 to 0.092 and a residual of 0.158%
at tt (build/me/mon_old_tt), so TAU_TAP 10.85 ns and KICKBACK 0.084%, and at slow tau_tap_ns 33.5 to 36.1
(build/me/mon_old_slow). TAU_OUT came out the same with every ladder, since the averager, the swap and the
comparator are the same. With the decoded ladder samples 1 to 4 gave other offsets than before, likely because
the decoder's added devices change the order of the mismatch draws, which we have not checked.
