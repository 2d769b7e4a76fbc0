# MMD at the slow crossings: no operating point, then no count

At ss, 1.14 V and -40 C, and at ss with bcs passives at 125 C, the mmd bench stopped before its first time
step (gmin stepping, source stepping and the transient operating point all failed), so mmd_periods was not
measured there (build/h_mmd/slow_cold0 shows it at ss and -40 C). Once the operating point was found, the MMD
still gave no count at either crossing. The first failure lies in the bench and is mended there. The second lies
in cell 1's clock bias and in the CML-to-CMOS converter, and the third attempt below mends it.

## Operating point

Cells 2 to 4 of bq_mmd are TSPC flip-flops, and with a stopped clock some of their nodes are held by nothing
but leakage. At the bench's operating point the divider sits at its balanced DC point, so bq_mmd's clock buffer
and cell 1 are balanced, the converter rests at its replica threshold and ck2 sits near 0.49 V. Cell 2's t then
rests low, cell 3's clock t2x is low, and cell 3's output stages are both off, leaving t3 and m3 floating. The
kit's OSDI transistors take no gmin, so such a node has no conductance at all at -40 C.

We traced this in scratch decks (build/h_mmd/dbg, operating point only, schematic MMD with the extracted
bq_div2). The MMD alone, with an ideal 20 uA into ib and static clock inputs, failed at ss and -40 C as the
whole bench did. It converged with cell 3 removed, or with t2x or t3x held low by a source, and did not with
ck2 or the cell 1 clocks held at either rail. `.option gmin=1e-10` did not help. `.option rshunt=1e12` found the
operating point directly at ss and -40 C.

The bench now carries `.option rshunt=1e13`, a 10 Tohm shunt on every node, which stands in for the leakage
that the models leave out. It carries 0.1 pA at 1 V and forces no node. It leaves the MMD to start from a
stopped clock as before, with nothing set by hand. In the same scratch decks 1e12 failed at fast and at ff with
wcs passives, and 1e14 failed at ss and -40 C and at ff with wcs passives. 1e13 found an operating point at tt,
fast, ss at -40 C, ss with bcs passives and ff with wcs passives in those decks, and the bench with it found one
at every corner and crossing in the table below. The PFD's nodeset on xpfd.da stays.

## Count with the first cell

All runs use `signoff sim` with `-j 1`, the schematic bq_mmd, bq_pfd and bq_bias, and the extracted bq_div2.

| Corner | Run folder | mmd_periods | Periods checked | delay_ps | idd_mmd_ma | setup_ns |
|---|---|---|---|---|---|---|
| tt | build/h_mmd/row_tt | 0 | 9 | 351.5 | 0.755 | 0.0007 |
| slow | build/h_mmd/row_slow | 0 | 9 | 43.3 | 0.811 | -0.0039 |
| fast | build/h_mmd/row_fast | 0 | 9 | 161.1 | 0.734 | -0.0012 |
| ss, 1.14 V, -40 C | build/h_mmd/slow_cold | 9 | 1 | | 0.403 | not bounded |
| ss, 1.14 V, 125 C, bcs passives | build/h_mmd/slow_passives_bcs | 9 | 1 | | 0.878 | not bounded |
| ff, 1.14 V, 125 C | build/h_mmd/fast_hot | 0 | 9 | 178.3 | 1.106 | -0.0069 |
| ff, 1.26 V, -40 C, wcs passives | build/h_mmd/fast_passives_wcs | 0 | 9 | 210.3 | 0.595 | -0.0049 |

The crossings ran with `crossings/pll_crossings.toml` (ss at -40 C as `--corner slow --at temp=-40`, ff at
1.14 V and 125 C as `--corner fast --at vdd=1.14 --at temp=125`).

## Cell 1 without swing at ss and -40 C

bq_bias's constant-gm core gives ib_mmd 12.6 uA at ss, -40 C with wcs resistors, against 19.8 uA at tt, 23.2
at slow, 29.2 at ss with bcs passives and 31.9 at ff, 1.14 V and 125 C (operating points with the shunt,
scratch). Cell 1's clock gates are biased from ib, only some 0.1 V above the mirror diode there, and its 4 um
clock pairs need more Vgs than the diode at ss and -40 C. At the operating point the tails sit at 64 mV, in
triode. In a 30 ns scratch run cell 1 toggled with 0.13 V of swing on t1 instead of about 0.35 V, so cg moved
only 65 mV about the replica threshold. At ss and -40 C an inverter at its threshold has almost no overdrive,
and ck2 never switched, so cells 2 to 4 and out stood still.

One attempt is recorded (cell kept as build/h_mmd/bq_mmd.sp.attempt1, scratch and `signoff sim` runs). Clock
pairs twice as wide, cell 1 loads of 5.2 kohm, an x8 tail on the t slave and a converter twice as wide gave
t1 0.35 V and full ck2 swing at ss and -40 C, where the bench then counted with one wrong period. The same cell
lost the swallow at slow (a 15 counted as 14 and a 13 as 12, three wrong periods), since the larger loads slow
cell 1 and the mod loop through cell 2 no longer closes within two I periods, it gave no count at fast, and at
ss with bcs passives ck2 took runt pulses from the clock feed-through on t1 and the bench counted 20 for 16.
The cell went back to its previous sizes, which hold every row at tt, slow and fast above.

With the previous sizes, ss with bcs passives gave two out edges in 98 ns in a scratch run (build/h_mmd/dbg2,
shunt 1e12), so the MMD stopped there too.

## Cell 1 stuck at ss with bcs passives

At ss with bcs passives ib_mmd is 29 uA, and the 7.2 kohm resistor put ib and the clock gates 0.19 V above the
diode, at 0.856 V against 0.662 V. That is within 70 mV of t1's common level of 0.925 V. The clock pairs' drains,
which are the data pairs' sources, sat at 0.39 V and their sources at 0.22 V, so with 0.63 V across gate and
source the clock pairs were in triode and no longer steered the tail current. The sample and hold pairs of master
and slave then conducted together, and the toggle loop stayed at its balanced point. t1p and t1n stayed between
0.91 and 0.95 V with 37 mV of clock feed-through at the I rate, ck2 between 0.32 and 0.50 V, and out had no edge
in 40 ns (build/h_mmd2/dbg/spb0, scratch, 40 ns of the bench deck at that crossing, schematic MMD and extracted
bq_div2, as for every scratch run below).

With the clock gates held by a source 0.15 V above the diode (0.811 V) cell 1 toggled and out counted there, and
with 0.22 V (0.881 V) it stayed stuck (dv0.15_spb, dv0.22_spb). At ss and -40 C the same two settings (0.705 and
0.775 V) lifted the tails to 107 and 158 mV, but t1 swung only 0.18 and 0.21 V and ck2 reached 0.47 and 0.63 V,
so cells 2 to 4 still stood (dv0.15_sc, dv0.22_sc). A step above the diode cannot serve both crossings, since the
cold one needs more than 0.2 V and the hot one less than 0.19 V, and at ss and -40 C the coupled inverter does not
square the swing that cell 1 gives.

## Second attempt

The second attempt changed four things in bq_mmd and left bq_bias and the clock buffer's input pair as they were.

- The clock gates are biased from cb, 16 kohm below vdd carrying a 20 uA copy of the diode current, so they sit
  some 0.32 V below vdd, as t1's levels hang from vdd. The 7.2 kohm resistor is gone and ib is the diode itself.
  The clock buffer's tail mirrors the same diode, so its current and the load on I are unchanged.
- The coupled inverter and its replica gave way to a differential pair on t1p and t1n with a pMOS mirror load and
  an 80 uA tail (x4 of the diode), followed by the two inverters that were there. This also takes the two 97 fF
  coupling caps off t1.
- With that converter the operating point failed again at ss and -40 C (dbg/cv1_sc), and with keepers on cell 3
  alone at ss with bcs passives (dbg/cv1k_spb). Weak keepers (0.15/0.5 um) on the six TSPC outputs t2, m2, t3,
  m3, t4 and m4 make them static, and the operating point has converged in every run since.
- The m3x inverter went from 0.8/0.4 to 1.6/0.8 um and its predriver from 0.8/0.4 to 1.2/0.6 um. Without this, the
  scratch run at slow (dbg/F1_slow) counted every period right but gave setup_ns 0.0127 (see the note on the out
  edge and the ratio word).

In the scratch runs of the same cell 1 (dbg/F1_*), cb and the tail of cell 1 read:

| Corner | ib (V) | cb (V) | Tail (mV) | t1, differential (V pp) |
|---|---|---|---|---|
| ss, 1.14 V, -40 C | 0.555 | 0.895 | 250 | 0.53 |
| ss, 1.14 V, 125 C, bcs passives | 0.676 | 0.682 | 141 | 0.57 |
| slow | 0.622 | 0.709 | 167 | 0.68 |

ck2 swung from rail to rail at each. The mod loop from an ip edge through cell 1, the converter and cell 2 to
m2x took 623 to 695 ps at ss and -40 C (dbg/F1_sc), and with the third attempt 595 to 664 ps at slow and 586 to
650 ps at ss with bcs passives (dbg/A3_slow, dbg/A3_spb), against the two I periods of 1,087 ps that it has.

Runs of `signoff sim` with `-j 1`, schematic bq_mmd, bq_pfd and bq_bias, and
the extracted bq_div2:

| Corner | Run folder | mmd_periods | Periods checked | delay_ps | idd_mmd_ma | setup_ns |
|---|---|---|---|---|---|---|
| ss, 1.14 V, 125 C, bcs passives | build/h_mmd2/a2_spb | 0 | 9 | 2.2 | 0.976 | 0.0103 |
| ss, 1.14 V, -40 C | build/h_mmd2/a2_sc | 0 | 9 | 42.9 | 0.664 | 0.0085 |
| tt | build/h_mmd2/a2_tt | 0 | 9 | 295.9 | 0.916 | 0.0101 |
| slow | build/h_mmd2/a2_slow | 0 | 9 | 16.8 | 0.865 | 0.0093 |
| fast | build/h_mmd2/a2_fast | 0 | 9 | 118.0 | 0.915 | -0.0066 |
| ff, 1.14 V, 125 C | build/h_mmd2/a2_fh | 0 | 9 | 206.0 | 1.159 | -0.0052 |
| ff, 1.26 V, -40 C, wcs passives | build/h_mmd2/a2_fpw | 0 | 9 | 155.7 | 0.750 | -0.0037 |

Every period counted right at all seven, and setup_bounded was 1 at all seven. setup_ns missed 0.01 ns at tt and
at ss with bcs passives.

## Third attempt

The third attempt kept the second and widened the path from cell 3's mod output to out: the m3x inverter to
2.4/1.2 um, the first output inverter from 1.2/0.6 to 2.4/1.2 um and the out driver from 2.4/1.2 to 4.8/2.4 um.
In the scratch run at slow (dbg/A3_slow) out's delay after a period with a swallow exceeded that after a period
of 16 by 2.6 ps, against 7.4 ps in dbg/F1_slow.

Runs of `signoff sim` as above:

| Corner | Run folder | mmd_periods | Periods checked | delay_ps | idd_mmd_ma | setup_ns |
|---|---|---|---|---|---|---|
| ss, 1.14 V, 125 C, bcs passives | build/h_mmd2/a3_spb | 0 | 9 | 525.1 | 0.979 | 0.0092 |
| ss, 1.14 V, -40 C | build/h_mmd2/a3_sc | 0 | 9 | 23.5 | 0.667 | 0.0051 |
| tt | build/h_mmd2/a3_tt | 0 | 9 | 281.3 | 0.920 | -0.0041 |
| slow | build/h_mmd2/a3_slow | 0 | 9 | 539.7 | 0.868 | 0.0090 |
| fast | build/h_mmd2/a3_fast | 0 | 9 | 108.8 | 0.918 | -0.0054 |
| ff, 1.14 V, 125 C | build/h_mmd2/a3_fh | 0 | 9 | 194.0 | 1.162 | 0.0096 |
| ff, 1.26 V, -40 C, wcs passives | build/h_mmd2/a3_fpw | 0 | 9 | 146.4 | 0.752 | -0.0013 |

Every period counted right, setup_bounded was 1 and setup_ns stayed within 0.01 ns at all seven, so
mmd_periods, mmd_setup and mmd_setup_bounded are met at tt, slow and fast and at the four crossings. At slow
and at ss with bcs passives out now comes 4 and 18 ps before an ip edge rather than after one, which the bench's
span count takes in its stride. setup_ns keeps only about 1 ps of margin at slow, at ss with bcs passives and at
ff, 1.14 V and 125 C (see the note on the out edge and the ratio word). The MMD draws 0.92 mA at tt against
0.755 mA before, mostly the converter's 80 uA tail and the 20 uA of cb. The I/Q spacing that the bench reads at
the divider was 89.556 degrees at tt against 89.561 before (build/h_mmd/row_tt), and the iq bench was not run.

## Status

The third attempt is the cell in bq_mmd now. Its cell 1 core, sizes and mod loop are those of the first cell,
and only its clock bias and what follows t1 changed.

The loop bench ran once at slow with it (`signoff sim signoff/pll.toml loop --corner slow --out
build/h_mmd2/loop_slow -j 1`, schematic blocks and the extracted bq_div2). The settling run locked (locked 1,
mean PFD error 790.4 ps, drift -2.1 ps, offset -9.6 ps), the ten transistor cycles counted every MMD period right
(count_errors 0) with a correction of the right sign (sign_ok 1), model_match read 11.01% and power 11.95 mW.
The loop bench was not run at tt or fast with this cell, and the bias bench was not run, since bq_bias did not
change.
