# PFD width difference stepped with the order of the edges

In the PFD bench the difference between the up and dn widths was 13 ps further from the phase offset when div led than when ref led. The flip-flop that fired second drove the reset gate while that gate switched, and the Miller charge slowed its own state node and its output.

Each state node now reaches the reset NOR through its own small inverter, which is loaded the same way whichever side fires first. The width difference now tracks the offset at the pins within 0.5 to 0.75 ps from -1 ns to +1 ns at tt, slow and fast. A constant 4 to 16 ps remains between ref's 100 ps edge through 50 ohm and the CMOS divider edge.
