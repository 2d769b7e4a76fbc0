# VCO band a tenth too high in the first cut

The first bq_vco, with the pair and coil from scripts/gmid.py and a bank and varactor sized for 60 MHz steps and
-225 MHz/V, ran from 3.76 to 4.47 GHz at tt (`signoff sim ... vco --corner tt`), against 3.40 to 3.82 GHz. The script
leaves 535 fF of the tank for the varactor and bank at the carrier, but those two, sized for their steps and gain,
held far less. An .ac of the cell without the coil showed 866 fF across the tank at code 0.

We first filled the difference with a fixed cap_cmim across the tank and made the bank unit 94 fF for 60 MHz steps.
The script now prints how much of its budget the bank and varactor need for the coverage and how much is left over.
In the final cell the larger varactor of the two-half design took up the rest, so the fixed capacitor went again.
