# Icarus counted every clock edge twice

A first d_cosim check, a 2-bit counter in Icarus clocked through an adc_bridge with in_low = 0.5 V and in_high =
0.7 V, counted right with 1 ns time steps and never toggled its second bit with 10 ps steps. A $display on the clock
showed two rising edges 10 ps apart for every edge of the source. Between in_low and in_high the bridge outputs X, and
Icarus takes both 0 to X and X to 1 as a posedge, so at fine steps each edge counted twice.

Every adc_bridge that clocks logic now has in_low equal to in_high (vdd/2), and the cosim wrappers print an error if
their clock is ever unknown.
