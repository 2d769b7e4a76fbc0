# Monitor tap settled slowly at slow and cold

At ss, 1.14 V and -40 C the monitor bench stopped without mismatch. After the change from the 45% tap to the
50% tap the averagers' difference fell only some 0.89 a reference period, and after eight repeated runs at code
10, swap off, the bench gave up.

## Cause

The tap reaches the four channels' tap averagers through five transmission gates of the ladder's multiplexer.
At the taps the gates' channels sit at 0.51 to 0.62 V, so with a 1.14 V supply the nMOS has only 0.52 to 0.63 V
of gate drive, less still with its body effect, and at -40 C and ss its threshold is at its highest. The pMOS
adds little there. The gates then set the tap's source resistance, which rose to 26 kohm at the 50% tap and
36 kohm at the 55% tap, three times its value at slow (125 C). The four first-stage capacitors of 0.6 pF each
settle through it, and the tap side's time constant grew to 61 ns at the 50% tap and 122 ns at the 55% tap,
against the 8.15 ns reference period of the bench.

| Tap source resistance, kohm (45, 50, 55% tap) | 6 um gates | 36 um nMOS, 18 um pMOS |
|---|---|---|
| tt | 5.6, 6.8, 8.0 | 3.1, 3.3, 3.6 |
| slow | 7.4, 9.4, 11.1 | 3.6, 3.9, 4.3 |
| ss, 1.14 V, -40 C, wcs | 11.4, 26.0, 35.6 | 3.7, 4.7, 8.1 |
| ff, 1.14 V, 125 C, bcs | 4.5, 4.9, 5.3 | 2.8, 2.9, 3.0 |

(.ac at 1 kHz of the ladder alone, schematic, scratch deck build/h_mon/scratch/ladac2.sp, `signoff sim
build/h_mon/scratch/scratch.toml ladac2 --corner CORNER -j 1 --out build/h_mon/scratch/l2_CORNER`.)

A scan of widths at ss, 1.14 V and -40 C showed that the nMOS sets the resistance: with 24 um nMOS, a pMOS of
24 um in place of 12 um left the 45 and 50% taps unchanged and raised the 55% tap from 10.5 to 14.6 kohm
(build/h_mon/scratch/ladac_sc). The operating points of ladac2 put the tap within 0.002% of vdd of its
string node at every corner, with the old gates as with the new, so the wider gates' leakage does not move the
taps.

## Fix

The multiplexer's gates are now 36 um nMOS and 18 um pMOS, and the select inverters 2 um and 4 um, since each
select line carries some 0.9 pF of gates. A step of 24 mV on the four tap averagers, with the ladder behind
them, gives the tap side's time constant in the table below (period averages of the second to fourth reference
periods, schematic, scratch deck build/h_mon/scratch/tapstep5.sp, runs build/h_mon/scratch/ts5_CORNER).

| Tap side's time constant, ns (50, 55% tap) | 6 um gates | 36 um nMOS, 18 um pMOS |
|---|---|---|
| tt | 22.7, 25.7 | 20.9, 19.8 |
| slow | 31.4, 36.9 | 23.1, 21.8 |
| ss, 1.14 V, -40 C, wcs | 60.6, 121.6 | 22.9, 26.0 |
| fast | 16.3, 17.5 | 18.8, 18.1 |

At tt the wider gates gain little, and at fast they lose 1 to 2 ns, because the string's own resistance and the
capacitance of the string and of the multiplexer's junctions set the time constant there. The spread over the
corners fell from 16 to 122 ns to 18 to 26 ns.

## Monitor bench

With the new gates the monitor bench completed at ss, 1.14 V and -40 C without mismatch: threshold error +0.11
to +0.12%, 43 runs, 227 s (`signoff sim crossings/pll_crossings.toml monitor --corner slow --at temp=-40
--samples 0 -j 1 --out build/h_mon/slow_cold0`, schematic). After the change to the 50% tap the drift over a
period was 0.053, 0.059, 0.016 and 0.007% of vdd in the four runs that followed, where before it stayed above
0.01% for eight.

## Alternating decisions

With mismatch the bench then stopped in two of the first three samples at ss, 1.14 V and -40 C, at the 45% tap
with the swap off (build/h_mon/slow_cold_cycle, samples 1 and 2, stopped after the third). Close to the flip the
decisions alternated from run to run at one pulse duty, and the averagers' difference moved by 0.027 to 0.041% of
vdd every period, each time the other way. The comparator's kickback depends on its decision, and at this corner
one decision's kickback carries the averagers across the flip, so that the next decision is the other one. The
averagers were settled in a cycle of two periods, and the input lay within that cycle's few hundredths of a
percent of the flip. The bench only knew a settled single period, repeated the run eight times and gave up.

The bench now takes such a cycle as the flip. When the decision has alternated at one pulse duty twice running,
and each time the difference has returned within 0.01% of vdd to its value two periods earlier, the flip is set
at that pulse's duty. One return alone is not taken, since right after a change of tap or swap a settling step
can be undone by a single kickback. The return enters settle_pct like any other decision's drift, and a run that
neither settles nor closes a cycle is still repeated and still stops the bench after eight tries.

At ss, 1.14 V and -40 C with eight samples, 14 of the 48 flips came from such cycles, with the difference back
within 0.0062% after two periods, and the threshold error was -0.06 to +0.23% (build/h_mon/slow_cold, schematic;
Monitor averager's slow pole, section Crossings). At slow one flip of 48 came from a cycle, and at tt none.

## Not landed

The wider multiplexer did not survive the duty bench. In the `.ci/run` at d257b96 (5 samples a corner, extracted
divider and buffers, monitor on its schematic) every slow sample found 4 decisions taken on an unsettled average,
and fast sample 2 ended with a failed search, so duty_trimmed gave no figure in 6 of 15 runs. At tt all five
samples trimmed to 49.19 to 50.49%. The larger gates load the tap and the select lines, and the duty trim's
8-cycle decisions come before the tap side has settled at slow. The ladder is therefore back at 6 um gates, and
the slow-cold crossing stays open. The cycle rule of the bench stays, since it does not depend on the gates. A
mend must settle the tap at ss, 1.14 V, -40 C without slowing it at slow and fast, for example by gates sized per
level of the tree, and must be run on the duty bench at every corner before it lands.

With the 6 um gates back and the cycle rule kept, the monitor bench meets its row at every corner with 8 samples:
-0.227 to -0.049% at tt, +0.079 to +0.351% at slow and -0.450 to -0.329% at fast (schematic, `signoff sim
signoff/pll.toml monitor --corner CORNER --out build/me/mon_old_CORNER`, from 0ba28fe's cells and bench).

## Cause of the duty failure with the wider gates

Every unsettled decision of the `.ci/run` at d257b96 was the first one, at 88 ns, and it was unsettled in all
four channels at once. At slow the first decision moved by 0.052 to 0.053%, at tt by 0.041 to 0.046% and at fast
by 0.031 to 0.035%, while no later decision moved by more than 0.015% at any corner (logs of that run, copied to
build/h_mon3/ci_duty_attempt2). With the 6 um gates the first decision at slow moved by 0.024% (samples 1 and 2,
`signoff sim signoff/pll.toml duty --corner slow --samples 2 -j 2 --out build/h_mon3/duty_slow_base6u`, both
trimmed, 49.89 to 50.49%). The decisions after a code step settled as well with the wide gates as with the narrow
ones, so the slow tap side was not the cause.

The first decision reads the start of the bench. The trim logic drives the tap select only after its reset at the
first reference edge, so the ladder starts at code 0 and moves to code 10, the 50% tap, about 1 ns in, with s1
and s3 rising. In the tree each select line drives half the gates of a level, and a change turns one gate of a
level on and its neighbour off. Their channel and overlap charge lands on the selected path and so on the tap. With
36 um gates the tap node jumped from 0.555 to 0.588 V within 1 ns and then decayed through the four averagers
with some 23 ns, which left 0.052% for the first decision (nominal slow, start-up only, scratch deck
build/h_mon3/scratch/dstart_w36_0.sp, run build/h_mon3/scratch/dstart_w36_0_slow). Held at code 10 from the start,
the same ladder left 0.013% (dstart_w36_1_slow), and the 6 um ladder so held 0.018% (dstart_w6_1_slow). Gates of
36 um on both sides, which balance the nMOS and pMOS charge, made it worse, 0.074% (dstart_t36b_0_slow), so the
charge grows with the width and does not cancel in the tree.

The failed search of fast sample 2 was the bench's count of decisions, not the ladder (Duty bench miscounted
its decisions, section Cause).

## Third attempt: one switch a tap

The tree is replaced by a decoded one-of-21 selection. Each tap reaches the tap node through a single
transmission gate of 24 um nMOS and 12 um pMOS, enabled by a NAND2 of a predecoded line of s1 and s0 (four lines)
and one of s4, s3 and s2 (six lines) and an inverter. A tap's source passes one switch instead of five, and a code
change turns one switch off and another on, both at the tap node, so that their charges cancel there. The string
and its taps are unchanged. Codes 21 to 31 still select no switch.

| Tap source resistance, kohm (45, 50, 55% tap) | 36 um nMOS, 18 um pMOS tree | one 24 um nMOS, 12 um pMOS switch |
|---|---|---|
| tt | 3.1, 3.3, 3.6 | 2.85, 2.94, 3.01 |
| slow | 3.6, 3.9, 4.3 | 3.24, 3.35, 3.46 |
| ss, 1.14 V, -40 C, wcs | 3.74, 4.68, 8.07 | 3.24, 3.60, 4.51 |
| fast | not measured | 2.52, 2.58, 2.61 |
| ff, 1.14 V, 125 C, bcs | 2.8, 2.9, 3.0 | 2.61, 2.66, 2.67 |

(.ac at 1 kHz of the ladder alone, schematic, scratch deck build/h_mon3/scratch/chk_d24.sp, `signoff sim
build/h_mon3/scratch/scratch.toml chk_d24 --corner CORNER --samples 0 -j 1`, runs chk_d24_tt, _slow, _sc, _fast
and _fh in build/h_mon3/scratch. The tree's figures at ss, 1.14 V, -40 C are from chk_w36_sc, the others from
the first table above.) Every code 0 to 20 selected its own tap, within 0.0005% of vdd of its string node
at all five corners.

In the start-up deck at nominal slow the first decision moved by 0.011% with the new selection and the bench's
code change left in (dstart_d24_0_slow), less than the 6 um tree with the select held.

### Duty bench

The duty bench held at slow, fast and tt with five samples each. Every run trimmed, with no unsettled decision
(extracted divider and buffers, monitor in schematic, bq_duty in Icarus).

| Corner | trimmed_pct | untrimmed_pct | settle_pct | Run |
|---|---|---|---|---|
| slow | 49.81 to 50.76 | 47.37 to 50.98 | 0.0117 to 0.0124 | build/h_mon3/duty_slow |
| fast | 49.01 to 50.12 | 47.59 to 52.23 | 0.0107 to 0.0145 | build/h_mon3/duty_fast |
| tt | 49.60 to 50.20 | 47.56 to 51.48 | 0.0075 to 0.0128 | build/h_mon3/duty_tt |

The runs were `signoff sim signoff/pll.toml duty --corner CORNER --out build/h_mon3/duty_CORNER -j 5`. The
worst decision at slow moved by 0.012%, half the 0.024% of the 6 um tree.

### Monitor bench

At ss, 1.14 V and -40 C the monitor bench completed all eight samples and met monitor_threshold, with threshold
errors of +0.033 to +0.271% over the 24 values, settle_pct 0.0080 to 0.0100, 35 to 67 runs a sample and tau_tap_ns
18.9 to 25.7 (`signoff sim crossings/pll_crossings.toml monitor --corner slow --at temp=-40 -j 3 --out
build/h_mon3/mon_slow_cold`, monitor in schematic).

At tt all eight samples met the row, -0.150 to -0.044%, with tau_tap_ns 15.06 to 15.20 and tau_out_ns 3.49 to
3.57. At slow seven samples met it, +0.177 to +0.329%, with tau_tap_ns 18.23 to 18.52, against
33.5 to 36.1 ns for the 6 um tree (build/me/mon_old_slow). Slow sample 3 gave no figure. Its comparator put the
flip at the 45% tap with the swap off at 42.94%, 2.06% below the tap, where the 6 um tree's samples at slow had
raw offsets of -1.48 to +1.60%. The search widened its bracket nine times, each pulse took two or three runs to
settle, and it closed its bracket on the 21st run, one past the bench's limit of 20 search runs, so the bench
stopped with "no flip found". The decoder adds devices ahead of the comparators in the netlist, which probably
changes their mismatch draws, so sample 3 here need not be the comparator of sample 3 before (tt sample 3 now
has a raw offset of -2.18 to -2.26%).

The bound of 20 counted every run of a search, repeats on an unsettled average among them, while repeats have
their own bound of eight. At slow each pulse takes two or three runs to settle, and sample 1 also used exactly
20. The bound now counts settled decisions only, 20 of them, which no search at tt, slow or fast had reached
(`benches/monitor.sp`). With it slow sample 3 closed its searches and met the row (see Over the corners below).
At fast all eight samples met the row, -0.411 to -0.341%, with tau_tap_ns
12.40 to 12.44 (`signoff sim signoff/pll.toml monitor --corner tt,slow,fast -j 5 --out
build/h_mon3/mon_corners`, monitor in schematic).

### Over the corners

With the search bound on settled decisions, slow sample 3 met the row, and so did the other seven:
+0.177 to +0.379% over the 24 values at slow (`signoff sim signoff/pll.toml monitor --corner slow -j 3 --out
build/me/mon_dec_slow`). The decoded ladder then meets monitor_threshold with 8 samples at tt, slow, fast and at
the four crossings (schematic monitor).

| Corner | threshold_err_pct over 24 values | Run |
|---|---|---|
| tt | -0.150 to -0.044 | build/h_mon3/mon_corners |
| slow | +0.177 to +0.379 | build/me/mon_dec_slow |
| fast | -0.411 to -0.341 | build/h_mon3/mon_corners |
| ss, 1.14 V, -40 C, wcs | +0.033 to +0.271 | build/h_mon3/mon_slow_cold |
| ff, 1.14 V, 125 C | -0.522 to -0.342 | build/signoff/crossings/fast_hot_low/monitor |
| ss, 1.14 V, 125 C, bcs | -0.051 to +0.185 | build/signoff/crossings/slow_passives_bcs/monitor |
| ff, 1.26 V, -40 C, wcs | -0.365 to -0.242 | build/signoff/crossings/fast_passives_wcs/monitor |

The three crossing runs in build/signoff/crossings are `signoff sim crossings/pll_crossings.toml monitor` at the
crossing's corner (doc/runs/crossings.md). The ladder's netlist test in tests/test_monitor_cells.py now settles
the decoder's switch levels for each code and checks that exactly one tap reaches the tap node. No layout of the
ladder exists.
