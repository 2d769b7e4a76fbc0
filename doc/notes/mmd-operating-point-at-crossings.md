# MMD at the slow crossings: no operating point, then no count

At ss, 1.14 V and -40 C, and at ss with bcs passives at 125 C, the mmd bench stopped before its first time
step (gmin stepping, source stepping and the transient operating point all failed), so mmd_periods was not
measured there (build/h_mmd/slow_cold0 shows it at ss and -40 C). Once the operating point was found, the MMD still gave no count at ss and -40 C. The first
failure lies in the bench and is mended. The second lies in the circuit and is not mended yet.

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

## Count at the corners and crossings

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
shunt 1e12), so the MMD stops there too, and its cause is not yet isolated. The lever we see for both is a
converter that takes t1 differentially, or cell 1 clock gates biased with more headroom than ib gives at
ss and -40 C, with the mod loop timed again at slow. mmd_periods stays missed at these crossings.
