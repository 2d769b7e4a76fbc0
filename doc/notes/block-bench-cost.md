# Block benches over their time budget

The eight block benches (bias, pfd, cp, lpf, vco, vco_drift, mmd, obuf) took 78.9 core-minutes over the three
corners in the CI run at 5fda064, against a budget of 30. The bank-capacitor fault reruns the vco bench at every
corner, so that bench counts twice. Most of the time went into settling that the slow nodes did not need, measuring
more cycles than the figures need, codes and passes that no row reads, and maximum steps finer than the figures
need. The cuts below keep every row's measurement, and every row's figure at tt moved by a few percent of its window
at most.

## What was cut

| Bench | Before | After | Why it holds |
|---|---|---|---|
| vco | 23 runs of 9.6 ns, 16 cycles from 4 ns | band ends: 16 runs of 3.5 ns, 3 cycles from 2 ns. Gain: 7 runs of 6.7 ns, 6 cycles from 4.5 ns | see below |
| vco_drift | pick runs 15 ns, 10 cycles from 10 ns. Drift runs 35 ns, 16 cycles from 30 ns | pick runs 3.7 ns, 4 cycles from 2 ns. Drift runs 15 ns, 16 cycles from 10 ns | see below |
| mmd | the ratio sequence twice, 168 ns at 5 ps steps | the sequence once, 98 ns at up to 10 ps steps | the second pass repeated the first one's transitions from the same state |
| obuf | trim codes 16, 0, 31, 8 and 24, ten cycles after 5 ns | codes 16, 0 and 31, five cycles after 5 ns | codes 8 and 24 fed no row |
| pfd | five offset runs of 21 ns at 5 ps steps | the same runs at up to 20 ps steps, as the narrow-pulse run already had | the widths moved by 3 ps at most |
| cp | lock-like switching over 50 ns, five cycles measured | 26 ns, two cycles measured | the switching is periodic from 10 ns on |

The bias and lpf benches were left as they were. The cp bench is bound by its 66 operating points, each of which
falls back to dynamic gmin stepping, so its transient cut saves little. We tried three ways to make those points
cheaper, and none is in the deck:

- Skipping the direct iterations (`.option noopiter`) gave the same currents within 0.1 nA and saved only 2%.
- Nodesets on every node from a first operating point did not let the direct iterations converge.
- Source stepping in place of gmin stepping (`.option gminsteps=0`) cut the time of an operating point by 45% at tt,
  but at fast one point failed source stepping and fell back to a transient operating point, the failure described
  in the note "Pump bench held three of the 16 codes".

### VCO

Long runs of the bench's own deck (every run extended to 12 ns, scratch copies of `signoff sim` decks at tt, slow
and fast) showed how the frequency moves after the .ic. Within 2 ns of the start the band ends are within 3 MHz of
their value at 4 ns, against code steps of 46 to 67 MHz. The gain keeps creeping by about 1 MHz/V a ns over the
first few ns, so a measurement window that starts early reads Kvco high. Six cycles from 4.5 ns read Kvco within
0.25 MHz/V of the old 16 cycles from 4 ns at every corner.

Stepping vtune inside one run does not save anything here. After a 0.6 V step the frequency took some 6 ns to come
within 1 MHz, and it then settled 3 MHz away from a fresh start at the same vtune, because the varactor's coupled
nodes keep part of their history. A fresh start at the final vtune is flat within 0.1 MHz from 2.4 ns on. A larger
differential .ic (0.82 V) made the start slower, not faster.

At slow and fast the new deck gives the figures below (`signoff sim signoff/pll.toml vco --corner slow` and
`--corner fast`, schematic with bq_div2 extracted). The figures before are the old windows on the long runs, which
equal those of the CI run at 5fda064.

| Figure | Slow before | Slow after | Fast before | Fast after |
|---|---|---|---|---|
| vco.fmin_ghz | 3.38590 | 3.38469 | 3.31286 | 3.31368 |
| vco.fmax_ghz | 3.99232 | 3.99374 | 3.76669 | 3.76979 |
| vco.overlap_steps | 0.9343 | 0.9550 | 1.6567 | 1.6730 |
| vco.kvco_mhz_per_v | -248.148 | -248.389 | -190.515 | -190.631 |
| vco.kvco_flatness_pct | 11.893 | 12.016 | 24.114 | 24.302 |

The flatness row is open at slow and fast already.

The bank-capacitor fault still fails vco_band_overlap with the new deck. The patched copy gave an overlap of
-0.526 steps at tt against at least 0.25 (`signoff sim signoff/pll.toml vco --corner tt` in a copy of the tree with
tests/faults/bank_capacitor.patch applied).

### Output buffer

Stepping the trim code inside one run was slower than fresh starts. After a step from code 16 to code 0 at
8.4 ns the duty took more than 5 ns to come within 0.5% of its final value, while a fresh start at code 0 is
within 0.5% of its value at 13 ns by 5 ns (scratch runs of the bench's deck at tt). The three codes keep runs of
their own, and five cycles from 5 ns read the duty within 0.15% of the old ten cycles.

### VCO drift

The cold run is within 0.06 MHz of its value at 30 ns by 10 ns. The hot runs still creep up by some 0.3 MHz between
10 and 30 ns as the off bank plates settle, so the drift now reads about 2 mV higher at tt (43.5 against 41.6 mV,
row at most 100 mV). The pick runs only choose the code nearest 3.6 GHz, which 4 cycles from 2 ns do within
0.7 MHz.

### MMD

The sequencer now steps through 15, 16, 13, 16, 14, 16, 16, 15, 16 once. Both passes started from a period at 16 and
loaded the same words, so the second pass only repeated the first one's transitions. At up to 10 ps steps the out
delay moved by 0.7 ps and the I/Q spacing by 0.01 deg against 5 ps steps at tt, with 40% fewer points. At slow,
where out lands closest to an ip edge, the bench counted 9 right periods of 9 at both step limits, with the out
delay at 43.3 ps against 42.6 ps (build/benchcost/after_mmd_slow, and the same deck at 5 ps steps by hand). Steps of
up to 20 ps saved another 20% of the points but moved the out delay by 1.9 ps at tt and 2.1 ps at slow, so the bench
stays at 10 ps.

## Figures before and after at tt

Schematic blocks with the drawn bq_div2 and bq_obuf extracted (capacitance only), `signoff sim signoff/pll.toml
BENCH --corner tt`. Runs before are in build/benchcost/before_BENCH_tt and after in build/benchcost/after_BENCH_tt.

| Figure | Row window | Before | After |
|---|---|---|---|
| vco.fmin_ghz | at most 3.52 (3.40 at tt) | 3.36299 | 3.36278 |
| vco.fmax_ghz | at least 3.68 (3.82 at tt) | 3.89581 | 3.89831 |
| vco.overlap_steps | at least 0.25 | 1.30467 | 1.32578 |
| vco.kvco_mhz_per_v | -250 to -200 | -222.965 | -223.176 |
| vco.kvco_flatness_pct | at most 10 | 7.999 | 7.729 |
| vco_drift.drift_vtune_mv | at most 100 | 41.61 | 43.51 |
| mmd.period_errors | at most 0 | 0 (18 periods) | 0 (9 periods) |
| obuf.duty_mid_pct | 48.5 to 51.5 | 49.841 | 49.884 |
| obuf.duty_low_pct | at most 44 | 42.151 | 42.296 |
| obuf.duty_high_pct | at least 56 | 57.044 | 57.023 |
| obuf.step_pct | 0.3 to 0.6 | 0.4804 | 0.4750 |
| obuf.idd_ma | at most 1.5 | 1.3993 | 1.3958 |
| pfd.lin_err_ps | at most 10 | 0.395 | 0.481 |
| pfd.reset_ps | 120 to 400 | 249.2 | 250.9 |
| pfd.narrow_err_ps | at most 30 | 13.59 | 13.59 |
| pfd.freq_ok | at least 1 | 1 | 1 |
| cp rows (compliance, mismatch, bleed, geometric code) | | 2.807, -0.224, 10.001, 1.202% | unchanged |
| bias and lpf rows | | | unchanged |

The printed figures without rows moved as little: the VCO core current from 2.1444 to 2.1452 mA, the MMD's I/Q
spacing from 89.553 to 89.561 deg and its out delay from 350.3 to 351.5 ps, the pump's lock_net_pct from 0.044 to
0.039% and its dump ripple from 12.5 to 12.2 mV.

## Time

The machine was shared with other runs, so wall minutes in the run folders moved with its load. The table gives
user CPU seconds of each bench's ngspice deck at tt, before and after, run side by side in pairs on the same
machine state (build/benchcost/timing), and the ngspice points.

| Bench | CPU s before | CPU s after | Points before | Points after | ms a point before | ms a point after |
|---|---|---|---|---|---|---|
| vco | 274.0 | 150.2 | 65228 | 30075 | 4.2 | 5.0 |
| mmd | 385.4 | 169.0 | 41161 | 14653 | 9.4 | 11.5 |
| obuf | 209.8 | 101.0 | 23895 | 11232 | 8.8 | 9.0 |
| pfd | 100.5 | 44.7 | 24861 | 9116 | 4.0 | 4.9 |
| cp | 102.5 | 91.6 | 5180 | 2726 | (operating points) | (operating points) |
| vco_drift | 190.9 | 85.7 | 44692 | 17656 | 4.3 | 4.9 |
| bias | 2.6 | 2.9 | 3520 | 3520 | 0.8 | 0.8 |
| lpf | 0.3 | 0.2 | 3003 | 3003 | 0.1 | 0.1 |
| all eight | 1266 | 645 | | | | |

The short VCO runs cost more a point, since every run starts with an operating point by gmin stepping and the
small first steps of a transient. Scaled by these ratios, the 78.9 core-minutes that the eight benches took over
the three corners in the CI run at 5fda064 come to about 41, and the fault's rerun of the vco bench from 22.7 to
about 12.4. That is still over the budget of 30. The largest parts left are the vco bench (about 12.4
core-minutes over the corners), the mmd bench (9.0), the obuf bench (6.5) and the pump bench's operating points
(6.2).
