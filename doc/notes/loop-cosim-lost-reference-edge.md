# Reference edges lost in the settling deck

To give the settling run the same reference step as the transistor run, we first moved its reference into the logic,
as a third output of the d_cosim instance that already held the behavioural divider and the MASH. The behavioural run
at tt then missed 18 of its 800 reference edges (16 ns between two rising edges at v(ref)), more of them as the loop
settled. A $display in the Verilog printed all 801 rising edges, so the logic made them and the edge went missing on
the way out of d_cosim. Every lost edge had another output of the same instance (the divider's edge or its new word)
change within about 450 ps of it. In this deck ngspice takes time steps of up to 100 ps and the XSPICE blocks see few
breakpoints, and a second output change in the same step was dropped. A rerun of the same deck lost different edges.

The settling deck now makes its reference with two pulse sources in series, one for the cycles before the step
(ngspice's pulse count) and one that starts after them, late by the step. The first edge is placed at the
behavioural divider's predicted first edge plus the lock offset, and the bench prints the error it measures before
the step. The transistor deck keeps the logic's reference, because its real MMD's first edge can't be predicted. It
runs at 5 ps steps, where no edge was lost, and the bench now fails if the reference edges after the step are not one
period apart.
