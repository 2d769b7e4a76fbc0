# VCO bench measured before the oscillator settled

The first vco bench measured 16 cycles after a 6 ns settle from a 40 mV kick. Longer runs at tt showed the frequency
still moving: at code 3 the gain read -232 MHz/V after 6 ns and -254 MHz/V after 20 ns, and the core current fell by
3% over the same time. Two things were slow. The gates of the coupled varactor half, then on 4 kohm and 2.4 pF, moved
by up to 28 mV when the swing built up and relaxed with about 16 ns. The tail node and the output common mode started
from their rest values (0.99 V and 0.5 V at tt) and fell to their running values (0.77 V and 0.39 V) in about 4 ns.

The gate resistors are now 2 kohm on 0.45 pF, which settles within a few ns, and the bench's .ic sets the tail node
and the common mode near their running values (0.83 V and 0.41 V). Measured from 4 ns on, the frequency then stays
within 4.2 MHz and the gain within 2% of a 12 ns settle at tt, slow and fast (private runs of the final cell, codes 0
and 3), against steps of 47 to 66 MHz.

To save time the bench now reads the band ends over three cycles from 2 ns and the gain over six cycles from 4.5 ns
(`doc/notes/block-bench-cost.md`). The varactor gate bias ghi still rises for some 200 ns after start-up (time
constant near 75 ns, 9 MHz at tt in the loop bench's warm-up), so these frequencies are those of a fresh start,
several MHz below the settled oscillator. The coverage rows keep margins of 134 MHz (low end, slow) and 87 MHz
(high end, fast) in the `.ci/run` at 5fda064.
