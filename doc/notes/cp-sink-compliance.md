# Pump sink current moved with out

The first pump used plain long-channel mirrors. The sink current at code 8 fell by 9.8% (tt) and 11.8% (fast) between out at mid and out at 0.3 V, and the sink sat 6 to 12% above the source at mid. A DC sweep of single devices showed the cause: sg13_lv nMOS keep a low output resistance even when long, and an 8u/4u device still moves 12% between 0.3 and 0.9 V of drain voltage.

We cascoded the sink, its 10% bleed and the sink reference. The cascode gate holds the sink devices at about 0.1 to 0.2 V, which leaves room for the switch at out = 0.3 V, and the reference is a low-voltage cascode at the same current density. The pMOS source has no room for a cascode at the slow corner's 0.84 V and stays within 3.8%.

The first cascoded version met the mismatch target at tt, slow and fast but not at the crossings. At ss and -40 C the copy feeding the sink reference sat behind a diode-connected level shifter and was left with 0.2 V, so the sink came out 3.6% low. At ff and 125 C with 1.14 V the sink units (4u/1u fingers, deep in weak inversion) had only 0.2 V of gate voltage, the reference's cascode fell into triode and the sink came out 3.9% high. The level shifter is now a cascode with its gate on the reference's lower node, and the sink units are 2u/2u fingers, which raise the gate voltage by about 0.1 V. The pump bench now gives a mismatch at mid of -1.5% (tt), -0.9% (slow), -2.2% (fast), -0.8% (ss, -40 C) and -1.4% (ff, 125 C, 1.14 V), and the sink stays within 2.7% over the out window.
