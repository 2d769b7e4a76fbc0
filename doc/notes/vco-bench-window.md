# VCO bench read the bands outside the slow window

The first vco bench swept vtune from 0.3 to 0.9 V at every corner. At slow the supply is 1.14 V and the window ends
at 0.84 V, so the bottom of every band was read 60 mV past the window, about 16 MHz low. That made the overlap of
adjacent codes look like 1.08 steps where the window gives 0.84 (first cell, `signoff sim signoff/pll.toml vco
--corner slow`).

The bench now drives vtune as vdd/2 + side (vdd/2 - 0.3 V) + dv, so the band ends follow the corner's own window.
Kvco is taken over vdd/2 +-0.1 V at the code that holds 3.6 GHz, and the gain flatness from seven points at
mid +-0.3 V in 0.1 V steps. At slow the two outer points lie 30 mV outside the window, so that the slopes centred
on mid +-0.25 V span 0.1 V like the others.
