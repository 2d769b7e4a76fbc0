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
