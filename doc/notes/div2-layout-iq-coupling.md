# Drawn divider: I/Q spacing pulled by the output lines

The first drawn bq_div2 ran its four outputs on Metal4 side by side from edge to edge, in the order in, ip, qp, qn. In
a scratch deck on the extracted netlist (signoff sim at tt), driven by a 3.68 GHz sine with the tank's swing through
110 ohm and loaded by four bq_obuf inputs and the MMD input stage, the spacing was 88.67 degrees at tt, and the Q pair
swung 0.70 V against 0.75 V on I. The schematic in the same deck gave 89.93 degrees, and the extracted netlist with
its wiring capacitors removed 89.77 degrees. Dropping only the couplings between the MMD copy and qp/qn left 88.58
degrees, so the copy was not the cause.

The cause was the 7.6 fF between the ip and qp lines. The four outputs form a four-phase ring, and a coupling only
balances when each output couples equally to the phase before it and the phase after it. Here ip coupled to qp alone
and qp to ip alone, so one latch was pulled early and the other held back. The within-pair couplings (ip to in, qp to
qn) are the same on both pairs and do no harm.

We now run grounded Metal4 lines outside and between the pairs (ground, qn, qp, ground, ip, in, ground), which keeps
each I-to-Q coupling under 1 fF and gives each output 24.5 to 25.5 fF of wiring. The same deck on the new extraction
then gave 89.82 degrees at tt, 89.82 at slow and 89.84 at fast, with the two pairs' swings within 2 mV of each other.

## The MMD's input wire

bq_mmd puts 8 fF of wire estimate on each of ip and in, for the 80 um from bq_div2 to its clock buffer, and
the divider bench carries the same 8 fF on I. The copy of that buffer on Q sat inside the cell with about
3 um of riser, so Q carried 8 fF less than I, and the divider bench (div2 in the drawn blocks'
configuration, extracted netlist) read 88.98, 89.12 and 88.94 degrees at tt, slow and fast.

The copy now sits in its own cell at the end of an 80 um Q line. qp and qn run on Metal4 lines 0.4 um wide,
each between grounded Metal4 lines at a 1.6 um pitch, and qn runs 4.8 um on past the copy to make up for
qp's step and longer riser. The shields make the line's capacitance independent of whatever the level above
routes beside it. The MMD's route on I must be drawn the same way for bq_mmd's 8 fF to hold. The cell grows
from 41 um to 130 um wide (6264 um2).

We tried four lines. Each was extracted by signoff from the drawn layout, and the table gives the wire that
the line adds to ground over the core's own (ip 9.76 fF, in 8.91 fF) and the spacing from the divider bench.
The 1.5 um row ran in a scratch configuration with the same corners, deck and buffer layout, and the last
row, which is the drawn design, in the drawn blocks' own configuration.

| Q line | qp, qn to ground (fF) | qp to qn (fF) | tt (deg) | slow (deg) | fast (deg) |
|---|---|---|---|---|---|
| copy inside the cell (before) | +0.3, +0.2 | 8.17 | 88.98 | 89.12 | 88.94 |
| lone lines 3 um apart, no shields | +3.9, +3.6 | 9.50 | not run | not run | not run |
| shielded, 1.9 um pitch | +7.0, +6.4 | 8.36 | not run | not run | not run |
| shielded, 1.5 um pitch | +8.5, +8.0 | 8.37 | 89.95 | 89.95 | 89.96 |
| shielded, 1.6 um pitch, qn 4.8 um past the copy | +8.0, +7.7 | 8.37 | 89.92 | 89.92 | 89.92 |

A lone Metal4 line carries only 0.05 fF/um to the substrate, half of what bq_mmd's estimate assumes, and the
two lines coupled to each other, so the grounded lines were needed. With the copy's devices removed from the
final netlist and their wire kept (the bench's copy=0 variant at tt), the spacing reads 89.62 degrees.
