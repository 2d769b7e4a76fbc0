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

The loop may sit 0.25 V from mid-window after drift, so the vco bench now takes the local Kvco over 0.1 V centred on
mid +-0.05, +-0.15 and +-0.25 V at the code that holds 3.6 GHz and reports the largest deviation from Kvco over mid
+-0.1 V. The first cell gave 20.5% at tt and 18.9% at slow. With the temperature-tracking gate bias of
vco-temperature-drift.md it gives 21.5% at tt, 29.6% at slow and 35.3% at fast, against 10% (schematic, `signoff sim
signoff/pll.toml vco --corner C`). At every corner the gain at mid - 0.25 V is some 20% low, and at slow and fast the
high half's well on vdd also steepens the top of the window.

The bottom of the window is the hard end. A coupled half turns on about 0.45 V above its gate voltage, so a flat
gain down to 0.3 V needs a half with its gate near or below ground, while tracking needs that gate to fall by some
70 mV from 27 to -40 C. In private runs with ideal gate sources a wide half (2.4 pF of coupling) at 0 V and a second at
0.575 V, added as separate curves, came within about 5% at tt, and the same pair with the low gate at 70 mV only within
16%. The row stays open: it needs a varactor bias that can go below ground, a varactor with a lower threshold, or a
finer split in three or more halves.
