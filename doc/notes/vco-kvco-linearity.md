# Kvco tenfold across the vtune window with one varactor

With a single inversion-mode varactor, gates on the tank and well at vdd, the first cut had the right Kvco at
mid-window (-222 MHz/V at code 3, tt, from 0.5 and 0.7 V) but its slope ran from about -40 MHz/V at 0.45 V to
-400 MHz/V at 0.75 V (private transients of bq_vco with bq_coil and bq_bias, code 3, vtune in 0.05 V steps). The
gates sit at the tank common mode, 0.39 V, and the channel needs about 0.45 V under the source, so the capacitance
step lies near 1 V of vtune, past the top of the window.

The varactor is now split as the plan proposed. The direct half keeps its gates on the tank. The coupled half reaches
the tank through 0.45 pF of cap_cmim, has its gates held at 0 V by 2 kohm and its well on vtune, and so turns on about
0.4 V lower. The coupling capacitor passes about half of the swing, which narrows that half's curve so that the two
meet without a bump. A first version of the split, tuned while the pair still carried the excess gate loss of
vco-rf-gate-resistance.md, peaked by 25% in the middle once the swing grew, and had to be retuned.

Kvco slopes over 0.1 V at code 3, with bq_div2 as the load (private runs, same deck as the bench):

| Corner | 0.45 V | 0.6 V | 0.75 V | Worst against 0.6 V |
|---|---|---|---|---|
| tt | -223 | -216 | -224 | +4% |
| slow | -238 | -240 | -267 | +11% |
| fast | -207 | -185 | -191 | +12% |

The spread between corners follows the swing, which the bias current sets (0.77 V at slow, 0.92 V at fast), because
the width of each half's curve scales with it. The split does not reach 10% at slow and fast.

## Over mid +-0.25 V

The loop may sit 0.25 V from mid-window after drift, so the vco bench takes the local Kvco over 0.1 V centred on
mid +-0.05, +-0.15 and +-0.25 V at the code that holds 3.6 GHz and reports the largest deviation from Kvco over mid
+-0.1 V. The row asks for 10% at every corner.

With a pMOS low half the bottom of the window is the hard end. A coupled pMOS half turns on about 0.45 V above its
gate voltage, so a flat gain down to 0.3 V needs its gates near or below ground, while tracking needs that gate to
fall by some 70 mV from 27 to -40 C. The pMOS attempts left the gain at mid - 0.25 V 10 to 23% under that at
mid. The cell now makes the low half of nMOS devices with their gates on vtune and their source and drain on the
coupled node at glo. The nMOS threshold lies some 0.13 V below the pMOS one (sg13_lv at 10/0.26 um and 3.5 uA), so
the low half's curve reaches the bottom of the window with its bias node above ground, where the follower can track.
Its source and drain junctions face the substrate, and the coupled node swings to -0.18 V at slow and -0.22 V at
fast (a 15 ns run of the cell with coil and bias at vtune 0.3 V, the code that holds 3.6 GHz), which keeps them well
short of conduction.

Flatness in the attempts (schematic). Rows marked bench are the vco bench (`signoff sim signoff/pll.toml vco --corner
C`). The others are its mid-window sweep alone as a separate deck at a fixed code (3 at tt, 4 at slow, 2 at fast),
which gives the same slopes as the bench at the same code:

| Attempt | Varactor | tt | slow | fast | Run |
|---|---|---|---|---|---|
| 1 | first cell, pMOS halves at fixed gate levels | 20.5% | 18.9% | not run | bench |
| 2 | temperature-tracking bias (vco-temperature-drift.md): pMOS low half 2 x 230 um on 0.45 pF at glo, high half 2 x 120 um on 2.4 pF at ghi (0.42 V at tt), well on vdd | 21.5% | 29.6% | 35.3% | bench; 22.5%, 31.8% and 31.0% with the tail gate filter |
| 3 | pMOS low half 2 x 110 um on 1.75 pF, high half 2 x 140 um on 1.13 pF with its well on vtune at ghi 0.6 V | 23.6% | not run | not run | bench; drift 125 mV at tt |
| 4 | attempt 2 with the low half at 2 x 280 um on 0.55 pF | 14.1% | 22.3% | 30.8% | sweep |
| 5 | attempt 2 with the high half at 2 x 150 um on 3.0 pF | 34.9% | 47.7% | 44.1% | sweep |
| 6 | attempt 2 with an nMOS low half | 47.2% | 48.6% | not run | sweep |
| 7 | 6 with glo at 94 mV, high half 2 x 100 um on 2.1 pF | 13.6% | 24.5% | not run | sweep |
| 8 | 7 with glo at 44 mV and ghi at 0.37 V | 26.4% | 12.2% | not run | sweep |
| 9 | 8 with the low half on 0.9 pF | 24.7% | 21.4% | not run | sweep |
| 10 | 9 with the low half at 2 x 150 um on 0.58 pF, glo at 36 mV | 11.9% | 17.4% | not run | sweep |
| 11 | 10 with the low half at 2 x 140 um on 0.54 pF, glo at 20 mV (the cell) | 7.9% | 10.6% | 23.8% | bench; the sweep gave 8.6% and 12.1% at tt and slow |
| 12 | 11 with the low half at 2 x 120 um on 0.66 pF | 16.8% | not run | not run | sweep |

Attempt 6 put the nMOS half's peak at the bottom of the window (-232 MHz/V at mid - 0.25 V at tt) and left a dip at
mid, and attempts 7 to 12 moved and sized the two halves to fill it. Measured from 20 ns rather than 4 ns, the sweep
of attempt 2 gave slopes within 1 MHz/V of the bench's, so the bench reads a settled oscillator. Attempt 11 also
moved the band up by about one code at tt and slow (code 4 holds 3.6 GHz at tt and 5 at slow; fast stays at 2).

Local slopes of the cell (MHz/V, vco bench, centred on mid -0.25 to mid +0.25 V):

| Corner | Code | -0.25 | -0.15 | -0.05 | +0.05 | +0.15 | +0.25 | Kvco over mid +-0.1 V |
|---|---|---|---|---|---|---|---|---|
| tt | 4 | -213 | -238 | -243 | -207 | -217 | -233 | -225 |
| slow | 5 | -213 | -238 | -245 | -231 | -242 | -258 | -238 |
| fast | 2 | -211 | -238 | -207 | -178 | -194 | -211 | -192 |

The row is met at tt and missed at slow by 0.6% and at fast by 14%. At fast the gain peaks at mid - 0.15 V and dips
at mid + 0.05 V, the shape that attempt 2 had there. The window's centre moves up by 30 mV with the fast supply while
glo stays near 15 mV, which would leave the low half's peak lower against mid than at tt, but this was not checked
apart. Both bias nodes follow the same ladder, so moving one half against the other moves it at all three corners.
A third half, or bias nodes that follow the supply by different amounts, would be the next step.

## Records of the three best attempts

The locked row names three records of attempts as out of reach: doc/runs/vco_kvco_attempt_2.log, _4.log and
_11.log, written by `make kvco-attempts` (scripts/kvco_attempts.py) at 9c8f867. Each is the vco bench at tt, slow
and fast, schematic: attempt 2 on the tree at 68c33de, which held its cell; attempt 4 on that tree with the low
half's two devices at m = 28 and its coupling capacitors at 19 x 19 um, which is how 0.55 pF is read here, since
the sweep's deck was not kept; attempt 11 on the tree as it stands. Each tree runs its own vco bench of the time.

| Attempt | tt | slow | fast |
|---|---|---|---|
| 2 | 21.49% | 29.57% | 35.31% |
| 4 | 13.59% | 16.05% | 35.35% |
| 11 (the cell) | 8.17% | 12.34% | 23.71% |

Attempt 2 reads the table's bench figures above to 0.1%. Attempt 4 on the bench differs from its sweep (14.1, 22.3
and 30.8%), since the bench takes the code that holds 3.6 GHz at each corner where the sweep held codes 3, 4 and 2,
and its capacitors are sized here from the note's words. Attempt 11 is the same as in the `.ci/run` at 97ef392.
