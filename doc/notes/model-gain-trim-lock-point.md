# Loop-gain error at slow from the slope between the taps

The model bench's gain_error row read +14.66% at slow (model fitted to the schematic blocks, VCO cell of
commit 68c33de; band 4, pump code 8, lock point 0.625 V), against the limit of 13%. We traced it with the
fitted parameters of that run. The error is the product of four parts:

| Part | Figure at slow |
|---|---|
| Kvco at the lock point against its mean between the taps (236 against 223 MHz/V) | +5.6% |
| Pump current times R2 against the code table scaled by the tap span | +3.7% |
| Pump code step of 6.6%, code 8 where the product asked for 7.6 | +3.0% |
| Whole counts (35 against 35.6 between the taps) | +1.6% |

The fixed TAP_SPAN of 0.3 V is not itself an error, even though the taps span vdd/4 (0.280 V in the slow
fit). The pump's reference is vdd/4 across an rppd, and R2 is an rppd too, so Icp R2 scales with vdd/4 just as
the count difference does for a given Kvco. The count difference times the code's mirror ratio is then
proportional to Icp R2 |Kvco| at every corner, and the table and span only need their values at 1.2 V and
typical resistors. What the trim did not measure is the curve's slope where the loop will lock. At slow the
lock point sits 0.42 of a tap above mid-window, where the varactor's curve is 5.6% steeper than its mean
between the taps.

## Attempts

1. bq_gain now counts at the mid tap as well, over 4096 reference cycles at each of the three taps. A
   parabola through the three counts gives the lock point, where the count equals its value in lock, and the
   slope there (the outer taps' difference corrected by 4 bend offset / spread, from a serial divider). The
   lock point is held within one tap of mid-window. The trim takes 128 us instead of 53 us. With the cells of
   commit 68c33de the model bench (schematic fits) gave +0.20% at tt (code 5), +8.13% at slow (code 7, lock
   0.619 V) and +0.65% at fast (code 7). With the pump and VCO cells of commit 4d86b79 (make model-cases,
   schematic fits) it gave -1.83% at tt (code 6), +2.07% at slow (code 7) and +4.49% at fast (code 8).

What is left is mostly the code step (up to 3.3% either way) and the pump's tracking of the tap ladder, which
the logic cannot see without a measurement of the pump itself.
