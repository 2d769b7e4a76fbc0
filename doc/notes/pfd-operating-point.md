# PFD operating point at mid-supply with a static set state

The first edge-triggered PFD kept its set state with a weak nMOS keeper, so each state node formed a static latch. In the pfd bench at tt its operating point had both state nodes near 0.62 V, up and dn at 1.07 V and the reset gate at 0.61 V. The transient took 3.8 ns to fall to the reset state, and the widths measured in the sweep were wrong. The loop benches start from the operating point as well, and a PFD that started set would pair each reference edge with the wrong divider edge.

With both inputs low a static latch has three operating points, and the solver found the symmetric one. No input level can tell the set state from the reset state, since a short input pulse leaves the PFD set with its input low.

The nMOS keeper is gone, and the set state rests on the node's capacitance. The reset pull-up, a 3 um pMOS that is off, leaks more than the disarmed stack of two nMOS, so the reset state is the only operating point. A DC sweep that forced the up state node from 0 to 0.6 V showed that the node sources current at every point in tt, ss, ff, fs and sf at -40 and 125 C, with the least margin at fs and -40 C. The net leakage is at most 36 nA (ff, 125 C), which moves the held node by a few millivolts a nanosecond. The pfd bench at tt, slow and fast now starts with both outputs low.
