# Loop-gain target centred for temperature drift

bq_gain trims the pump code so that Icp times |Kvco| meets its target at the temperature where calibration runs. The tank's Kvco falls as it warms and rises as it cools, and the pump code is held once the loop is ready, so the loop gain follows Kvco after a drift. The model bench therefore judges bandwidth and jitter at the lock point and at four moved points: the lock point moved to -40 C and to 125 C in the same band at the same frequency, and mid-window plus and minus 0.25 V. Every bandwidth is judged by the loop_bandwidth row (0.7 to 1.3 MHz), every phase margin by phase_margin and every jitter by the jitter row (at most 1.5 ps).

## The spread

With the target at 20320 uA MHz/V (0.9 MHz on the plan's filter) the model bench (build/h_gain/model_CORNER_before, model fitted to the schematic blocks) put the loop 1.4% above the bandwidth floor at tt after a drift to 125 C and 1.7% above it at fast, while the largest jitter at fast kept 10.1%. At slow the drift to -40 C raised Kvco from -255 to -318 MHz/V and the bandwidth to 1.166 MHz, with 1.12 ps from the MASH alone and 1.28 ps in all. The slow corner's least bandwidth was at mid - 0.25 V, 5.8% above the floor.

## Arithmetic

A pump code step is 6.6% of loop gain, so the target does not move the bandwidth smoothly. It moves the product thresholds between codes, and each corner changes code where its measured product crosses one. The crossings come from the calibration alone: benches/model_ctrl.sv in Icarus, bq_ctrl RTL with the target replaced around the loop model with each corner's parameters from the runs before the change, one run a target and corner from 20320 to 23000 (build/h_gain/codes, model). At 20320 these runs pick exactly the codes of the model bench.

| Target (uA MHz/V) | tt | slow | fast |
|---|---|---|---|
| 20320 to 20600 | 6 | 6 | 7 |
| 20900 to 21150 | 7 | 6 | 8 |
| 21175 to 21900 | 7 | 7 | 8 |
| 22000 to 22100 | 8 | 7 | 8 |
| 22400 | 8 | 7 | 9 |
| 22700 and 23000 | 8 | 8 | 9 |

Code 7 at tt and at slow and code 8 at fast keep both margins near 7% or more at every point. At code 6 slow keeps only 5.8% on the floor at mid - 0.25 V, and at code 9 fast would keep about 4% on jitter (an estimate from the fast run's own noise shares, not a bench run). These codes hold from 21175 to 21900 (slow changes code between 21150 and 21175, tt between 21900 and 22000), and the window's geometric centre, 21550, was the first choice.

## The low-Kvco end

With 21550 the logic bench's two Kvco 150 MHz/V cases never reached ready (build/h_gain/logic, RTL around the model of tests/cases/model_tt.txt). That case locks where Kvco is about 122 MHz/V, so the target asks for some 176 uA, beyond code 15 (160 uA in the code table, 154 uA fitted), and bq_gain fails the trim once even code 15 leaves the product more than its 8% tolerance short. The same case at 20320 passed at code 15 with -7.1% of gain error. Runs of logic_tb alone with the target replaced (build/h_gain/kvco, model) passed at 21350 (-11.6%, table product -8.2% of the target) and failed at 21400. The tolerance is the plan's and stays. The target is therefore 21270 uA MHz/V, the geometric centre of 21175 to 21350, where the drift margins and the Kvco 150 case both hold. That is 4.7% above the old target and 0.94 MHz on the plan's filter. It leaves only about 0.5% of product either way, at this channel, before slow falls back to code 6 or the Kvco 150 case runs out of pump.

## Results

Model bench, `BQ_WORKERS=1 signoff sim signoff/pll.toml model --corner CORNER -j 1`, model fitted to the schematic blocks at the corner with bq_ctrl RTL. Runs before the change are in build/h_gain/model_CORNER_before, runs after it in build/h_gain/model_tt_21270 and build/h_gain/model_slow_21270. The model bench was not run at fast with 21270 for lack of time. Its after figures are those of the run at 21550 (build/h_gain/model_fast), where the calibration picks the same code 8 as at 21270 (build/h_gain/codes). At tt and slow the runs at 21550 (build/h_gain/model_tt, build/h_gain/model_slow) and at 21270 picked the same codes and gave the same bandwidth and jitter at every point. Margins are above 0.7 MHz and below 1.5 ps. At slow the corner's temperature is 125 C and at fast it is -40 C, so one drifted point is the lock point itself.

| Corner, point | Bandwidth before (MHz) | Margin (%) | Jitter before (ps) | Margin (%) | Bandwidth after (MHz) | Margin (%) | Jitter after (ps) | Margin (%) |
|---|---|---|---|---|---|---|---|---|
| tt, lock | 0.8663 | 23.8 | 1.1919 | 20.5 | 0.9184 | 31.2 | 1.2161 | 18.9 |
| tt, -40 C | 0.9550 | 36.4 | 1.2414 | 17.2 | 1.0113 | 44.5 | 1.2746 | 15.0 |
| tt, 125 C | 0.7099 | 1.4 | 1.1373 | 24.2 | 0.7532 | 7.6 | 1.1440 | 23.7 |
| tt, mid - 0.25 V | 0.7799 | 11.4 | 1.1574 | 22.8 | 0.8276 | 18.2 | 1.1724 | 21.8 |
| tt, mid + 0.25 V | 0.7945 | 13.5 | 1.1553 | 23.0 | 0.8419 | 20.3 | 1.1704 | 22.0 |
| slow, lock and 125 C | 0.9601 | 37.2 | 1.1047 | 26.4 | 1.0115 | 44.5 | 1.1382 | 24.1 |
| slow, -40 C | 1.1660 | 66.6 | 1.2808 | 14.6 | 1.2232 | 74.7 | 1.3309 | 11.3 |
| slow, mid - 0.25 V | 0.7404 | 5.8 | 0.9760 | 34.9 | 0.7840 | 12.0 | 0.9918 | 33.9 |
| slow, mid + 0.25 V | 0.8835 | 26.2 | 1.0501 | 30.0 | 0.9313 | 33.0 | 1.0766 | 28.2 |
| fast, lock and -40 C | 0.8877 | 26.8 | 1.3482 | 10.1 | 0.9458 | 35.1 | 1.3778 | 8.1 |
| fast, 125 C | 0.7116 | 1.7 | 1.2930 | 13.8 | 0.7574 | 8.2 | 1.2979 | 13.5 |
| fast, mid - 0.25 V | 0.8646 | 23.5 | 1.3414 | 10.6 | 0.9215 | 31.6 | 1.3687 | 8.8 |
| fast, mid + 0.25 V | 0.8130 | 16.1 | 1.3089 | 12.7 | 0.8655 | 23.6 | 1.3266 | 11.6 |

| Corner | Pump code before, after | gain_error before, after (%) | Least phase margin after (deg) |
|---|---|---|---|
| tt | 6, 7 | -3.78, -2.56 | 59.69 |
| slow | 6, 7 | +7.56, +8.75 | 54.00 |
| fast | 7, 8 | -1.33, +0.33 | 61.43 |

The gain error at fast after the change is the run at 21550 (-0.97%) taken to the new target, not a bench figure. The least margins after the change are 7.6% on the bandwidth floor (tt at 125 C) and 8.1% on jitter (fast at its lock point). The largest bandwidth, 1.2232 MHz at slow and -40 C, stays 5.9% under the 1.3 MHz ceiling. The target alone keeps both margins at this channel, but only inside a window some 1% wide. A pump reference whose temperature coefficient offsets Kvco's would narrow the spread itself, and so widen that window at both ends, since a lower target would then keep the floor hot and leave room at the low-Kvco end.

## Limits of these figures

The jitter at a moved point keeps the VCO's and the pump's noise as measured at the corner's own temperature and moves only the loop's transfer, so it carries the MASH's share exactly and the VCO's share at the corner's phase noise. The MASH alone gives 1.18 ps at slow and -40 C after the change. All points are at the 3.6 GHz channel (ratio 14.4). The other ends of the ratio, the corner crossings and the transistor loop were not run with the new target, and a channel whose product sits more than 1.8% from this one at some corner can take the neighbouring code there. The logic bench passes with the new target (`signoff sim signoff/pll.toml logic`, build/h_gain/logic_21270, RTL around the model): the Kvco 150 MHz/V cases trim to code 15 with -11.3% of loop gain and the 250 MHz/V case to code 8 with -2.5%, against 13%. The Kvco 150 case keeps 1.7% of that budget, where it kept 5.9% at the old target.

## In the CI run

The `.ci/run` at d257b96 picked code 7 at tt, 6 at slow and 8 at fast, with gain errors of -2.58, +2.58 and
+0.40%. At slow that is one code below the run above, and the least bandwidth there is 0.748 MHz at mid-window
-0.25 V, 6.9% above the floor. The largest jitter is 1.37 ps at fast, 8.7% below 1.5 ps. We have not traced why
slow took code 6 in CI.
