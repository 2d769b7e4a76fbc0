# Monitor comparator repeated its last decision

The first bq_strongarm drove the gates of its NAND latch straight from the regeneration nodes outm and outp.
The monitor bench, on the schematic at tt without mismatch, found the flip at the 50% tap with the swap off
at an input duty of 47.3%, some 40 mV below the tap, and the decision stayed high over the whole run while the
output's average sat 7.7 mV under the tap's.

The latch holds the last decision, so one of its input transistors is on with its channel at ground and the
other is off. The gate capacitance on outm and outp then differed by about 1 fF out of 5 fF, and the side with
less load won the race at the next evaluation, which repeated the held decision.

Two small inverters now take outm and outp, and a NOR latch follows them. Both inverters start every evaluation
in the same state, so the regeneration nodes see equal loads whatever the latch holds.
