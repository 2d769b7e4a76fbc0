# VCO drift over temperature eats the vtune window

The band search picks the bank code at the temperature of calibration, and the loop then follows any drift with vtune
alone. `signoff sim signoff/pll.toml vco_drift --corner tt` (schematic, tt models at 1.2 V, code 3) holds vtune and
moves the junction from -40 to 125 C.

| vtune | -40 C | 125 C | Drift |
|---|---|---|---|
| 0.45 V | 3.6674 GHz | 3.6336 GHz | -33.8 MHz |
| 0.60 V | 3.6318 GHz | 3.6021 GHz | -29.6 MHz |
| 0.75 V | 3.6005 GHz | 3.5689 GHz | -31.6 MHz |

At the hot Kvco of -216 MHz/V the worst drift takes 157 mV of vtune. A code step is about 55 MHz, or 0.25 V, so the
search can leave the lock point up to 0.13 V from mid-window. Calibrated cold on the low side, the hot loop then
needs 0.29 V of vtune below mid, past the 0.3 V edge at 1.2 V and further past it at 1.14 V, where the window is only
0.27 V each side.

The drift has not been split by source yet. The varactor's turn-on follows the pMOS threshold, which falls about
1 mV/K, and that alone would account for most of it at this Kvco.

The fix is not built. The candidates are a gate bias for the varactor that tracks the pMOS threshold, so that its
curve stays put in vtune, or a band search that centres vtune with the drift budgeted and a window check that moves
the code when vtune nears an edge. The case stays in `signoff/pending` as vco_temperature_drift_case.
