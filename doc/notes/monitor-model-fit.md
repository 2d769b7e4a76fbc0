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
bench's 3.52 ns and for the tap side 9.56 ns against 19.3 ns. The threshold takes the ladder's error at the 50%
tap, the buffer's edge asymmetry and the kickback offset, and the residual is what the bench's threshold error
leaves of those three. The four channels take the offsets before the swap of samples 1 to 4, one each.

| Model parameter | Value | Bench figure at tt, mean of 8 samples (range) |
|---|---|---|
| TAU_OUT | 2.91 ns | tau_out_ns 3.52 (3.47 to 3.58) |
| TAU_TAP | 9.56 ns | tau_tap_ns 19.3 (19.1 to 19.5) |
| LADDER | -0.475% | ladder_pct at the 50% tap less 50 (-0.479 to -0.470) |
| ASYMMETRY | -0.551% | edge_pct 0.551 (0.523 to 0.610) |
| KICKBACK | 0.037% | kick_offset_pct at the 50% tap (0.025 to 0.046) |
| RESIDUAL | 0.155% | remainder of threshold_err_pct -0.116 (-0.157 to -0.046) |
| OFFSET_I, _Q, _I2, _Q2 | 1.177, -0.108, -1.102, -0.847% | offset_raw_pct of samples 1 to 4, sign turned |
| DECIDE | 100 ps | not measured, the plan's figure |
| RIPPLE | 0.05% | not measured apart from the kickback, the plan's budget |

All from `signoff sim signoff/pll.toml monitor --corner tt -j 1 --out build/h_mon/monitor_tt` (schematic). The
model's threshold error at the 50% tap is then -0.116%, the bench's mean. The bench's offset before the swap is
the comparator's flip with the swap off less the one with it on, halved, and the model's offset has the other
sign because the model adds it to the decision's margin.

## Over corners

The model has one set of figures. The bench's spread over the corners, with eight samples each:

| Figure | tt | slow | ss, 1.14 V, -40 C |
|---|---|---|---|
| tau_out_ns | 3.47 to 3.58 | 4.40 to 4.58 | 5.29 to 6.36 |
| tau_tap_ns | 19.1 to 19.5 | 20.4 to 21.2 | 20.8 to 25.2 |
| edge_pct | 0.52 to 0.61 | 0.69 to 0.81 | 0.68 to 0.74 |
| kick_offset_pct, 50% tap | 0.025 to 0.046 | 0.010 to 0.061 | -0.087 to 0.494 |
| threshold_err_pct, 50% tap | -0.157 to -0.046 | 0.153 to 0.333 | -0.048 to 0.228 |
| offset_raw_pct, all taps | -1.33 to 1.51 | -1.46 to 1.58 | -1.15 to 1.73 |

(build/h_mon/monitor_tt, build/h_mon/monitor_slow, build/h_mon/slow_cold, schematic.) At ss, 1.14 V and -40 C
the kickback offset moves with the decision of the last settled period, since one decision's kickback there
carries the averagers by a few hundredths of a percent (Monitor tap settled slowly at slow and cold), while the
kickback offset and the residual together stay near 0.19%, as at tt. The output side's slow time constant
exceeds the plan's 4 ns at slow and further at slow and cold, and the 48 ns between a code change and the
comparison that bq_duty decides on still span 7.5 of its longest.

## Ladder of the fit

The runs above were made with the ladder multiplexer at 36 um nMOS and 18 um pMOS, which did not land (see
`monitor-ladder-slow-cold.md`). The landed ladder has 6 um gates, with a tap source of some 6.8 kohm at tt
against the wider gates' smaller one, so TAU_TAP is likely low for it. The averager, the swap and the comparator
are the same in both, so TAU_OUT, KICKBACK and the offsets hold. A refit on the landed ladder has not been run.

The bench on the landed ladder at tt (8 samples, schematic, `signoff sim signoff/pll.toml monitor --corner tt -j 2
--out build/me/mon_old_tt`) prints tau_out_ns 3.47 to 3.52, as with the wider gates, and tau_tap_ns 24.6 to 25.5
against 19.1 to 19.5, so the model's TAU_TAP is some 30% short for it.
