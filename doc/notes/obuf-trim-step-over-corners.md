# Output buffer: trim step over the corners

The trim moves the bias of the first inverter's input by a binary current into the 2.6 kohm bias resistor. Taken from ib alone, that current gave 0.36% of duty a code at slow and 0.14% at fast with the stand-in CML driver and an ideal 20 uA reference (private transients). The duty change a mV follows how fast the inverter chain is, and ib does not.

We then took the current from a copy of the replica inverter's own current, which tracks the chain. With the stand-in driver the step held within 0.38 to 0.50%, but with bq_div2 driving the buffer the chain's gain barely moved over the corners and the replica copy over-corrected: 0.36% at slow and 0.87% at fast in the obuf bench. The real driver's rounder edges keep the duty change a mV within 8% over the corners, so the step needs a nearly constant offset in mV.

The trim reference now sums 0.7 of ib with 5% of the replica current. The obuf bench (schematic) gives 0.41% a code at tt, 0.45% at slow and 0.49% at fast, and the trim reaches at least 6% either side of 50% at all three.

When bq_div2 dropped its estimated wire loads and the obuf bench its 8 fF on the MMD input, the divider's swing at tt grew from 412 to 429 mV and the step fell to 0.40%, so the trim reached only 44.26% at code 0 (obuf bench, schematic). We raised the trim current by 7.5% (xmpb from 2 um to 2.15 um), which gave 0.43% at tt, 0.49% at slow and 0.50% at fast, and 43.69% at code 0 at tt. When xp4 later went to 8.6 um to centre the drawn buffer's duty, code 16 moved to 51.06% and code 0 with it, so xmpb went to 2.35 um: 0.46% at tt, 0.53% at slow and 0.55% at fast, and 43.70% at code 0 at tt.

## On the extracted buffer behind the extracted divider

With both drawn cells extracted in every bench of signoff/pll.toml, the obuf bench gave a step of 0.60, 0.69 and 0.73% a code at tt, slow and fast with the trim diode fed from a 1.95 um copy (a scratch run with the schematic divider had given 0.50 to 0.57%). The trim current now comes from a 1.5 um copy, 0.6 of the reference leg, and the same bench gives 0.48 to 0.58% a code, code 0 at 40.5 to 42.2% and code 31 at 57.0 to 58.7% (extracted, `signoff sim signoff/pll.toml obuf --corner tt,slow,fast` before the CI run).
