# Divide-by-two clock pair out of headroom at slow

The first bq_div2 drove its clock pairs straight from the VCO, whose common mode sits near vdd/2. A transient of the
cell alone at tt showed the tail node at 30 mV and 0.36 mA in each latch instead of 0.8 mA, and the outputs hardly
moved. With 0.6 V on the gates there is no room for a tail mirror under the clock pair. We now couple the clock in
through 218 fF of cap_cmim and bias the gates from ib, 0.15 V above the tail diode, so the gate bias follows the
diode's Vgs over the corners.

With coupling in place the cell divided at tt and fast, but at slow (ss, 1.14 V, 125 C) the outputs stayed within
30 mV of each other at 3.3 and 3.9 GHz. The DC point showed why: 0.8 mA through 16 um clock devices at 125 C needed
0.68 V of Vgs, so the clock pair sat in triode with 0.14 V across it and steered too little current for the latches
to regenerate. Lowering the tail to 0.6 mA and widening the clock pair to 24 um and the sample pair to 16 um put the
clock pair back in saturation. The same transient, with a 0.15 V and a 0.3 V clock amplitude, then divided at 3.3
and 3.9 GHz at tt, slow and fast with 0.27 to 0.42 V of output swing.
