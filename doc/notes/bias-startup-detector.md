# Bias start-up released before the cascodes were biased

In the first bq_bias the start-up detector was a plain pMOS copy of the core's mirror gate. On the 1 us supply ramp of the bias bench the detector raised its node at about 1 us while the cascode bias pc was still near the supply. The injector turned off, the cascodes stayed off and the core only came up at 2.4 us, so start_ok read 0 at tt, slow and fast.

We put a cascode on the detector copy with its gate on pc. The detector now conducts only once current flows through biased cascodes, so injection continues until the core really runs. In the same bench ib_div2 passes 10 uA at 0.76 us (fast), 0.88 us (tt) and 0.97 us (slow), and start_ok is 1 at all three corners and at the crossings (ss at -40 C, ff at 125 C and 1.14 V, ss with low resistors, ff with high resistors). With 10 ns and 100 us ramps it is also 1 at tt, slow, fast and the two temperature crossings.
