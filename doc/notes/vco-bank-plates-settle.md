# VCO frequency still moving 40 ns after start-up

The loop bench's first oscillator fit measured the transistor VCO over 9 ns runs, and the transistor loop started
from those figures ran 2% fast. Longer runs of bq_vco with bq_div2 at tt (band 2, vtune 0.6 V) showed the frequency
rising from 3.612 GHz at 2 ns to 3.646 at 10 ns and 3.660 at 55 ns. The off bank plates start below vdd, since the
switch's junction clamps their first negative swings, and they recharge through the 50 kohm plate resistors over some
40 ns. The bias mirrors into bq_div2 settle over a similar time.

This is start-up behaviour, not a fault of the running VCO, so the cell is unchanged. The loop bench now measures its
curve over the last 10 ns of 40 ns runs, holds the whole loop open for 45 ns before the transistor run, and starts
that run from the warm-up's node means. The vco bench measures earlier (from 4 ns on), so its absolute frequencies
can read up to about 20 MHz low. Its coverage and overlap rows have far more margin than that.
