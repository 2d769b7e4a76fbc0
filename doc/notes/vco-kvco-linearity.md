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
