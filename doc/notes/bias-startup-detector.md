# Bias start-up released before the cascodes were biased

In the first bq_bias the start-up detector was a plain pMOS copy of the core's mirror gate. On the 1 us supply ramp of the bias bench the detector raised its node at about 1 us while the cascode bias pc was still near the supply. The injector turned off, the cascodes stayed off and the core only came up at 2.4 us, so start_ok read 0 at tt, slow and fast.

We put a cascode on the detector copy with its gate on pc. The detector now conducts only once current flows through biased cascodes, so injection continues until the core really runs. In the same bench ib_div2 passes 10 uA at 0.76 us (fast), 0.88 us (tt) and 0.97 us (slow), and start_ok is 1 at all three corners and at the crossings (ss at -40 C, ff at 125 C and 1.14 V, ss with low resistors, ff with high resistors). With 10 ns and 100 us ramps it is also 1 at tt, slow, fast and the two temperature crossings.

## Cascode bias too slow with seven sourced outputs

Adding ib_obi2 and ib_obq2 put two more 16 um cascode gates on pc and two more mirror gates on pb. In the bias bench (schematic) at slow the core then came up about 0.1 us later, at 1.2 us, and the supply leg's amplifier was still recovering at the early sample: ib_cp read 12.0 uA against 8.5 uA final and ib_vco 60.6 against 42.6 uA, so start_ok was 0 (tt and fast still passed). The slow node was pc, which only the 5 uA cascode bias branch pulls down.

We doubled that branch to 10 uA (xmncb 2 um, xmpcb 1.4 um, the same current density). In the bias bench every output is now within 0.1% of its final value at 1.2 us at tt, slow and fast, and start_ok is 1 at all three. It is also 1 at slow at -40 C, at fast at 125 C and 1.14 V, and at the two passive crossings. pc settles 24 mV lower at slow, and the 20 uA outputs move by less than 0.1%.
