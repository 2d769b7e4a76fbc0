# Loop calibrated cold and run hot

bq_seq runs the loop-gain trim only in its start sequence and holds the band and pump code while lock holds. A die
that calibrates at -40 C and then warms to 125 C keeps the pump code that bq_gain picked cold, while |Kvco| at the
lock point falls as the lock point moves down the held band's curve and the curve flattens. With a pump reference
of vdd over an rppd, Icp R2 stayed put over temperature, so the loop gain fell with Kvco.

The model bench did not show it. It moved the lock point only from each corner's own calibration temperature (tt
to both ends, slow down to -40 C, fast up to 125 C), so a loop calibrated at -40 C and judged at 125 C was never run
at tt or slow, and its drifted points moved only the VCO's curve, with the pump and filter at the calibration
temperature.

## The bench

The cold_calibration bench (`scripts/model_cold.py`, rows loop_bandwidth_cold_calibration and
phase_margin_cold_calibration at tt and slow) fits the loop model to the schematic blocks at -40 C at the corner's
process and supply, lets the bq_ctrl RTL calibrate it from a cold start, and judges the band and pump code it holds
on the held band's curve, the pump at that code and the filter, all measured at 125 C. The output buffer is not
measured at -40 C, because at ss, 1.14 V and -40 C it gives no edge at the end codes, and the duty trim that runs
after the codes are set takes a straight 0.5% a code instead. The model bench's drifted points now take the pump's
current at code 8 and the filter measured at -40 and 125 C as well.

On the cells of d8cb56f (`signoff sim signoff/pll.toml cold_calibration --corner tt`, and slow, build/cold/before_tt
and before_slow, model fitted to the schematic blocks):

| Corner | Held at -40 C | At -40 C | At 125 C | Loop gain change | Bandwidth at 125 C |
|---|---|---|---|---|---|
| tt | band 4, code 5 | 0.486 V, -246.2 MHz/V, 83.5 uA, 0.903 MHz | 0.415 V, -191.7 MHz/V, 85.9 uA | -17.6% | 0.743 MHz |
| slow | band 5, code 3 | 0.477 V, -306.2 MHz/V, 61.6 uA, 0.907 MHz | 0.403 V, -215.0 MHz/V, 62.1 uA | -27.1% | 0.662 MHz |

Slow missed the 0.7 MHz floor by 5.4% and tt kept 6.1%. The phase margin stayed near 62 degrees.

## Fix

ib_cp now comes from a leg of its own in bq_bias that holds vdd/4 across rhigh and rppd in series, so it rises with
temperature against Kvco's fall (`doc/notes/bias-pump-reference-temperature.md`). A reference with its own slope
and rhigh's process spread would have broken the trim's product, which relied on taps that span vdd/4 and a pump
reference of vdd/4 over an rppd. bq_cp's low and high preset taps therefore sit twice a copy of ib_cp across an rppd
apart, so the trim still sets Icp R2 |Kvco| at every corner and temperature
(`doc/notes/cp-preset-taps-follow-reference.md`).

The first share, 78% rhigh (x1.35 from -40 to 125 C at tt), over-corrected. The cold calibration bench gave +10.7%
of loop gain and 0.994 MHz at tt and -0.5% and 0.884 MHz at slow, and the model bench at fast put the loop at 1.103
MHz with 1.470 ps of jitter after its drift to 125 C (scratch work tree, cells as committed but for the share). The
gain changes after a drift at the three corners scale as 0.80, 0.72 and 0.83 times the pump's own ratio at tt, slow
and fast, so a pump ratio near 1.3 centres them. 62% rhigh gives x1.26 in the bias bench at tt, and the pump's current at code 8 rises
x1.30 to x1.31 from -40 to 125 C in the model bench at tt, slow and fast.

## Results

Cells as committed, schematic, model fitted to the blocks, bq_ctrl RTL (`signoff sim signoff/pll.toml
cold_calibration --corner tt`, and slow, build/fix/cold_calibration_CORNER):

| Corner | Held at -40 C | Pump at -40 C and 125 C | Loop gain change | Bandwidth at -40 C | Bandwidth at 125 C | Phase margin at 125 C |
|---|---|---|---|---|---|---|
| tt | band 4, code 6 | 80.4 and 104.7 uA | +4.2% | 0.870 MHz | 0.905 MHz | 60.6 deg |
| slow | band 5, code 5 | 59.1 and 76.8 uA | -6.1% | 0.872 MHz | 0.819 MHz | 60.0 deg |

The model bench (`signoff sim signoff/pll.toml model --corner CORNER`, build/fix/model_CORNER) with the pump and
filter moved at its drifted points:

| Corner, point | Bandwidth (MHz) | Jitter (ps) |
|---|---|---|
| tt, lock | 0.976 | 1.248 |
| tt, -40 C | 0.972 | 1.258 |
| tt, 125 C | 0.966 | 1.222 |
| tt, mid -+0.25 V | 0.881, 0.893 | 1.195, 1.191 |
| slow, lock and 125 C | 0.966 | 1.108 |
| slow, -40 C | 0.902 | 1.126 |
| slow, mid -+0.25 V | 0.754, 0.892 | 0.981, 1.055 |
| fast, lock and -40 C | 0.954 | 1.407 |
| fast, 125 C | 1.031 | 1.430 |
| fast, mid -+0.25 V | 0.930, 0.872 | 1.399, 1.359 |

Pump codes 8, 5 and 8 with gain errors of +3.58, +3.42 and +1.21%, the least phase margin 57.8 degrees (slow), the
spur -56.1, -59.1 and -55.1 dBc. The least bandwidth is 0.754 MHz at slow and mid-window -0.25 V, a point that no
temperature moves, and the largest jitter 1.430 ps at fast after the drift to 125 C, 4.7% under 1.5 ps. On the cells
of d8cb56f the same bench at tt gave 0.918, 1.006 and 0.794 MHz at the lock point, -40 C and 125 C
(build/cold/model_before_tt).

## Left as it is

The drifted points of the model bench still move the VCO by its three-point drift in the channel's band and keep the
VCO's and the pump's noise at the corner's temperature. The cold calibration bench runs at tt and slow only, since
fast calibrates at -40 C, and neither bench moves the ratio from 14.4.
