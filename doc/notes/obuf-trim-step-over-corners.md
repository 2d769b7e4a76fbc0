# Output buffer: trim step over the corners

The trim moves the bias of the first inverter's input by a binary current into the 2.6 kohm bias resistor. Taken from ib alone, that current gave 0.36% of duty a code at slow and 0.14% at fast with the stand-in CML driver and an ideal 20 uA reference (private transients). The duty change a mV follows how fast the inverter chain is, and ib does not.

We then took the current from a copy of the replica inverter's own current, which tracks the chain. With the stand-in driver the step held within 0.38 to 0.50%, but with bq_div2 driving the buffer the chain's gain barely moved over the corners and the replica copy over-corrected: 0.36% at slow and 0.87% at fast in the obuf bench. The real driver's rounder edges keep the duty change a mV within 8% over the corners, so the step needs a nearly constant offset in mV.

The trim reference now sums 0.7 of ib with 5% of the replica current. The obuf bench (schematic) gives 0.41% a code at tt, 0.45% at slow and 0.49% at fast, and the trim reaches at least 6% either side of 50% at all three.
