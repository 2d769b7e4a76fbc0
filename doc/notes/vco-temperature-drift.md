# VCO drift over temperature ate the vtune window

The band search picks the bank code at the temperature of calibration, and the loop then follows any drift with vtune
alone. In the first cell the varactor gates sat at fixed levels (the tank common mode for one half, ground for the
other), so the turn-on of both halves followed the pMOS threshold, which falls by about 0.75 mV/K. At code 3 and
mid-window the tank moved -29.6 MHz from -40 to 125 C at tt, which took 142 mV of vtune at the hot Kvco (vco_drift
bench at tt on that cell; the older bench at vtune 0.45, 0.6 and 0.75 V gave a worst of -33.8 MHz and 157 mV).

A code step is about 55 MHz, or 0.25 V, so the search can leave the lock point up to 0.13 V from mid-window. At 1.2 V
the window is 0.3 V each side, and 0.13 + 0.157 V leaves only 13 mV. At 1.14 V the window is 0.27 V each side, and
the hot loop then runs 17 mV past its edge. The drift must therefore take at most 100 mV of vtune at a held code.

## Fix

Both varactor halves now reach the tank through cap_cmim, and the coupled nodes take their bias from nMOS source
followers at about 0.06 uA a square, whose gate-source drop falls with temperature nearly as fast as the varactors'
thresholds. The high half's gates sit at ghi. The low half, nMOS in the cell (vco-kvco-linearity.md), has its gate on
vtune and its source and drain at glo. The
follower inputs come from 5 uA of the VCO reference on an rppd ladder, which does not move with temperature. An earlier
run with ideal gate sources had shown that a gate bias rising by 1 mV/K takes out the whole drift at every vtune, so
the drift is the varactor's and not the core's. The followers also track the process corner, since an ss nMOS drop
rises about as much as the ss pMOS threshold. Each follower node has 10 pF to keep its noise below 1 MHz.

The low half's bias (glo) sits near 20 mV at tt and cannot go below ground. At tt below about 0 C, and at ss
below about 70 C, its follower runs out of current and that half is not tracked, which is most of the remaining
drift. A higher glo would track over the whole range but moves the low half's curve up in vtune and costs gain at the
bottom of the window (vco-kvco-linearity.md).

Drift at the code that holds 3.6 GHz and mid-window, schematic, `signoff sim signoff/pll.toml vco_drift --corner C`.
The tracking-bias rows include the tail gate filter of vco-phase-noise-tail-current.md. The last three are the cell,
whose low varactor half is nMOS (vco-kvco-linearity.md) with its source and drain held at glo:

| Corner | Cell | Code | -40 C (GHz) | 125 C (GHz) | Drift (MHz) | Hot Kvco (MHz/V) | vtune (mV) |
|---|---|---|---|---|---|---|---|
| tt | first | 3 | 3.6317 | 3.6021 | -29.6 | -213 | 142 |
| tt | tracking bias, pMOS low half | 3 | 3.6203 | 3.6111 | -9.2 | -175 | 55 |
| slow | tracking bias, pMOS low half | 4 | 3.6206 | 3.6103 | -10.3 | -212 | 49 |
| fast | tracking bias, pMOS low half | 2 | 3.5783 | 3.5685 | -9.8 | -136 | 80 |
| tt | tracking bias, nMOS low half | 4 | 3.5871 | 3.5779 | -9.2 | -196 | 46 |
| slow | tracking bias, nMOS low half | 5 | 3.5867 | 3.5762 | -10.6 | -235 | 44 |
| fast | tracking bias, nMOS low half | 2 | 3.6006 | 3.5917 | -8.9 | -165 | 54 |

The drift in frequency is about 10 MHz at every corner. What it takes in vtune follows the hot gain at mid-window,
which at fast was only -136 MHz/V with the pMOS low half and is -165 MHz/V with the nMOS one.
