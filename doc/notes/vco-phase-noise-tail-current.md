# VCO phase noise set by the tail current's low-frequency noise

The first vco_pn run at slow (band 4, vtune 0.62 V, 3.607 GHz, schematic) gave -88.4 dBc/Hz at 1 MHz against the
specification's -104 dBc/Hz. The tank's own devices and the coil give only -110.5 dBc/Hz there. The rest comes from
noise near dc in the tail current. About 82% of L(1 MHz) is bq_bias (thermal and flicker noise of its core and
VDD-over-rppd leg at 1 MHz, mostly white), and 17% is the flicker of the tail mirror's diode xmd, which the 44 to 1
mirror passes with its full gain.

The tail current moves the frequency by -78 MHz/mA at slow (-105 MHz/mA at tt). The swing follows the tail current,
and the varactor's mean capacitance follows the swing, mostly through the self-biased gates of the coupled half.
The kicks into the tail node give this figure as the mean of its impulse sensitivity, -0.49 rad/pC. A static check
agreed with it: 20 uA more into the tail node moved the frequency by -1.54 MHz over a 40 ns run, against -1.56 MHz
from the sensitivity.

## Fix

The tail device's gate now reaches the diode through 200 kohm of rppd, with 40 pF of cap_cmim from the gate to
vdd, a low-pass at 20 kHz. At 1 MHz it removes the bias noise and the diode's flicker, and the capacitor to vdd keeps
supply noise out of the gate-source voltage. The dc current is unchanged, since the gate draws none.

| Attempt | Change | L(1 MHz) at slow (dBc/Hz) | Core current (mA) | Largest shares |
|---|---|---|---|---|
| 0 | none (first vco_pn run) | -88.4 | 1.807 | bq_bias 82%, xmd flicker 17% |
| 1 | 200 kohm and 40 pF between xmd and xmt | -109.96 | 1.825 | xmt flicker 59%, xrtg 10%, coil 6% |
| 2 | attempt 1 with xmd and xmt at twice the length and width (0.6 um) | -111.74 | 1.854 | xmt white 41%, xrtg 13%, pair 25%, coil 9% |

The rows are the vco_pn bench at slow on the schematic (`signoff sim signoff/pll.toml vco_pn --corner slow`),
band 4 at vtune 0.56 V (0.48 V in attempt 2). The cell keeps attempt 1. After it, the largest part is the flicker
noise of the 616 um tail device itself. A tail device four times the area (attempt 2) turns that part white and gains
only 1.8 dB, while it moved the carrier's vtune at slow from 0.56 to 0.48 V (some 20 MHz of band), so the gain was
not worth a second pass over the vco bench rows.

With the nMOS low varactor half of vco-kvco-linearity.md the cell gives -110.19 dBc/Hz and 1.827 mA at slow (band 4,
vtune 0.69 V, same bench), with the same shares.
