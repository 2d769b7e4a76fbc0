# Monitor averager's slow pole

The first bq_dcm_rc was 25 kohm into 200 fF, then 50 kohm into 97 fF. Each stage was 5 ns on its own, but the
second stage loaded the first and the swap's 30 fF reservoirs hung on the output, so the slow pole sat near
10 ns. Driven by an ideal step through the swap into the comparator, the difference at the comparator reached
63% of its final value only 16.5 ns after the step at tt (schematic, scratch deck build/avg/avgac.sp,
`signoff sim build/avg/avg.toml avgac --corner tt -j 1 --out build/avg/ac_tt`). The duty trim compares four
reference cycles after a code change, so it decided on averages that were still moving (see
duty-trim-decisions-unsettled.md).

## New sizes

| Device | Size | Value at tt | Reason |
|---|---|---|---|
| r1 | rppd 0.5 x 8 um | 4.2 kohm | every capacitance behind it adds r1 times itself to the slow pole |
| c1 | cap_cmim 20 x 20 um | 603 fF | first stage 2.5 ns |
| r2 | rppd 0.5 x 75 um | 38 kohm | nine times r1, so the second stage hardly loads c1 |
| c2 | cap_cmim 3 x 3 um | 14 fF | smallest useful plate, some 55 fF with the swap and comparator |

The textbook two-pole estimate (0.637 vdd over w^2 times the product of the poles) asks for a product of at
least 10.4 ns^2 at the output of the averager. That holds only with r1 near 2 kohm. The ripple that matters is
the one at the comparator's input, and the swap's transmission gate with its 30 fF reservoir is a third pole
near 0.5 ns at tt (1 ns at slow, 0.27 ns at fast). It takes the 1.76 GHz fundamental down a further six times
at tt, so the averager itself carries some 0.23% of ripple and still meets 0.05% at the comparator. An r1 of
4.2 kohm keeps the buffer's unequal pull-up and pull-down resistance and the load on the ladder tap lower than
the 2 kohm would.

Four first-stage capacitors (2.4 pF) now hang on the ladder tap. Through the old ladder (22 kohm string, 2 um
multiplexer gates, a source of 20.7 kohm at the 50% tap) the tap side's kickback offset decayed by only 0.88 a
reference period, some 62 ns (the same scratch deck below on the old ladder, build/avg/ch_tt). The string's resistors are now 20 um wide (11 kohm, 108 uA, with the same end
ratios) and the multiplexer's gates 6 um, which brings the tap's source to 6.8 kohm and the decay to 0.71 a
period.

| Tap source (50% tap) | tt | slow | fast |
|---|---|---|---|
| 10 um string, 2 um gates | 20.7 kohm | 30.1 kohm | 13.5 kohm |
| 20 um string, 6 um gates | 6.8 kohm | 9.4 kohm | 4.9 kohm |

(.ac of the ladder alone, `signoff sim build/avg/avg.toml ladrs --corner CORNER -j 1 --out build/avg/ladrs_CORNER`)

## Measured

A scratch deck (build/avg/avgch_d.sp) puts one channel on the ladder at the 50% tap, driven at 1.76 GHz
through the last four stages of bq_obuf into 200 fF as the monitor bench drives it, with three more channels
whose comparators kick the same tap. A first run without reference steps the output's averager 12 mV from its
mean, and a second run with the reference continues from the settled state. Averages are taken over whole
output periods (`signoff sim build/avg/avg.toml avgch_d --corner CORNER -j 1 --out build/avg/chd_CORNER`, then
`python3 build/avg/analyze.py build/avg/chd_CORNER/spec/avgch_d/CORNER VDD`, schematic).

| Figure | tt | slow | fast |
|---|---|---|---|
| Slow time constant of the difference at the comparator | 3.55 ns | 4.49 ns | 2.79 ns |
| Ripple at the comparator's input, fundamental at 1.76 GHz | 0.040% | 0.016% | 0.096% |
| Ripple at the averager's output | 0.23% | 0.16% | 0.29% |
| Kickback peak on the difference | 0.15% | 0.22% | 0.13% |
| Kickback within 0.01%, after the reference edge | 5.2 ns | 4.4 ns | 7.7 ns |
| Tap side's decay a reference period | 0.71 | 0.82 | 0.58 |

The passives move every RC by about 20% and the swap's gate moves its pole by two to one, so the slow pole
exceeds 4 ns at slow and the ripple exceeds 0.05% at fast. Meeting both at every corner would take a third
stage. At fast the kickback's tail stays above 0.01% of vdd for longer because of the comparator's reset edge
at half the reference period.

## Monitor bench

The bench now models the other three channels as whole bq_dcm instances with their outputs held 0.5% above the
tap, since their swaps, reservoirs and comparators load and kick the shared tap, which the small c2 no longer
hides. The first decision gets two extra reference periods in place of three, a change of tap none in place of
one, and the precharge's ripple estimate uses the 2.5 ns first stage.

| Corner | Before: threshold error | Before: runs, seconds a sample | After: threshold error | After: runs, seconds a sample |
|---|---|---|---|---|
| tt | -0.16 to -0.01% | 26 to 48, 73 to 123 s | -0.23 to -0.05% | 28 to 45, 118 to 186 s |
| slow | +0.15 to +0.39% | 34 to 72, 86 to 175 s | +0.08 to +0.35% | 36 to 78, 144 to 298 s |
| fast | -0.49 to -0.24% | 27 to 46, 74 to 119 s | -0.45 to -0.33% | 35 to 48, 138 to 188 s |

Eight mismatch samples a corner, schematic, `signoff sim signoff/pll.toml monitor --corner CORNER -j 4 --out
build/avg/monitor_CORNER` (before: build/avg/monitor_tt_before, -j 3, and build/avg/monitor_sf_before, slow and
fast together, -j 3). The three added channels cost 3.6 to 3.8 ms a point against 2.2 to 2.3, so the bench
takes longer in spite of fewer repeated runs.

The mean of the output lies 0.52 to 0.61% of vdd below its duty at tt, against 0.43 to 0.50% before (slow 0.69
to 0.81% against 0.62 to 0.72%, fast 0.23 to 0.32% against 0.16 to 0.23%), because
r1 is a sixth of what it was and the buffer's pull-up and pull-down resistances differ. The threshold moved by
some -0.08% at tt. The ladder's end resistors were left at 89.06 and 90.94 units, since every corner stays
inside the 0.75% limit with margin.

The ladder's multiplexer gates were later widened to 36 um nMOS and 18 um pMOS for the slow and cold crossing
(Monitor tap settled slowly at slow and cold), and the table below was run with them. The duty bench then failed
at slow, so the gates are back at 6 um and the figures below are not those of the landed ladder. The bench now also closes a cycle of alternating decisions as
the flip, and prints the kickback offset, the kickback peak and each side's slow time constant for the monitor
model (Monitor model fitted to the monitor bench).

| Corner | Threshold error | Runs, seconds a sample | tau_out_ns | tau_tap_ns |
|---|---|---|---|---|
| tt | -0.157 to -0.023% | 28 to 45, 146 to 226 s | 3.47 to 3.58 | 19.1 to 19.5 |
| slow | +0.139 to +0.426% | 40 to 78, 217 to 386 s | 4.40 to 4.58 | 20.4 to 21.2 |
| fast, 3 of 8 samples | -0.363 to -0.314% | 38 to 48, 219 to 281 s | 2.76 to 2.80 | 17.8 to 18.0 |

Eight mismatch samples a corner, schematic, `signoff sim signoff/pll.toml monitor --corner CORNER -j 1 --out
build/h_mon/monitor_CORNER`. The run at fast was stopped after three samples for lack of time, so the fast row
is not shown to hold on the new multiplexer. The run at tt used the bench before the cycle rule. Its logs show no two
alternations in a row, which the rule needs, so the final bench takes the same decisions there.

The duty bench, on the same cells, gave a trimmed duty of 49.53 to 50.20% at tt with its five samples, with no
decision taken on an unsettled average (`signoff sim signoff/pll.toml duty --corner tt -j 1 --out
build/h_mon/duty_tt`, extracted divider and buffers, monitor in schematic). It was not run again at slow and
fast.

## Crossings

Without mismatch the monitor bench first ran once at each crossing, before the ladder's multiplexer was widened
(`signoff sim crossings/pll_crossings.toml monitor --corner CROSSING --samples 0 -j 1`, into
build/signoff/crossings/CROSSING/monitor, schematic, with --corner slow --at temp=-40 for slow_cold). The threshold
error was -0.52 to -0.39% at fast_hot_low, -0.01 to +0.05% at slow_passives_bcs and -0.36 to -0.29% at
fast_passives_wcs, and at slow_cold the bench stopped at the 50% tap. The cause was the multiplexer's resistance
at ss, 1.14 V and -40 C, and once that was mended, a cycle of alternating decisions near the flip that the bench
did not know (Monitor tap settled slowly at slow and cold).

With the 36 um multiplexer and the bench's cycle rule the monitor bench ran at slow_cold with its eight mismatch
samples (schematic, `signoff sim crossings/pll_crossings.toml monitor --corner slow --at temp=-40 -j 1 --out
build/h_mon/slow_cold`).

| Figure at slow_cold, 8 samples, 45 to 55% taps | Value |
|---|---|
| Threshold error | -0.06 to +0.23% |
| Offset before the swap | -1.15 to +1.73% |
| Largest drift of a counted decision (settle_pct) | 0.0073 to 0.0098% |
| Flips taken from a cycle of alternating decisions | 14 of 48, the difference back within 0.0062% after two periods |
| Runs, seconds a sample | 40 to 68, 194 to 332 s |
| tau_out_ns, tau_tap_ns | 5.29 to 6.36, 20.8 to 25.2 |

The other three crossings were not run again in full after the multiplexer and the bench changed, since the
runs of record at tt, slow and fast and the duty bench took the time first. At fast_hot_low one sample of eight
completed, with a threshold error of -0.44 to -0.37% (`signoff sim crossings/pll_crossings.toml monitor --corner
fast --at vdd=1.14 --at temp=125 -j 1 --out build/h_mon/fast_hot_low`, stopped in its second sample).
slow_passives_bcs and fast_passives_wcs were not run. The figures without mismatch above stand for them, on the
6 um multiplexer, and crossing_monitor_samples stays open for these three crossings.
