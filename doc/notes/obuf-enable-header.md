# Output buffer: enable header and the untrimmed duty

The enable turns the first inverter off through a pMOS header (xh1, 16 um) between vdd and the inverter's pMOS, and holds x1 low with a small nMOS, so out stays low and the chain draws nothing. The replica got an identical header with its gate tied low, so the two still slice at the same DC threshold. The preamp is untouched, so the divider sees the same load with en high or low.

With the header in place, the estimated wire loads gone from the cell and four buffers on the divider, the obuf bench (schematic, tt) gave 49.34% at code 16 and 55.86% at code 31, below the 56% that the trim must reach. The header slows the first inverter's rising edge during a transient, which the replica's DC copy does not cancel.

We narrowed xp4 from 10.5 um to 9.5 um, which gave 50.10% at tt, 49.68% at slow and 50.26% at fast. The extracted buffer then sat about 0.6% lower (see the layout note), and xp4 went to 9.2 um.

The iq bench of signoff/iq.toml, where a sine from the tank drives the extracted divider and the extracted buffers, then gave 49.49% at tt, 48.64% at slow and 49.99% at fast, so the drawn buffer missed its 49% at slow. The obuf bench, with its trapezoid drive and the schematic divider, reads about 1% higher at tt and 1.7% higher at slow. We narrowed xp4 to 8.6 um, which gives 49.98, 49.33 and 50.33% in the iq bench and 51.06, 51.08 and 50.91% in the obuf bench (schematic), and raised the trim current so that code 0 still reaches 44% (see the note on the trim step).
