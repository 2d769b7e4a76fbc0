# Out edge moved with the ratio word

With the clock bias from vdd and the differential converter in bq_mmd, the mmd bench at slow counted every
period right but gave setup_ns 0.0127 ns against the limit of 0.01 ns (scratch run of the bench deck,
build/h_mmd2/dbg/F1_slow, schematic MMD and extracted bq_div2). The register itself had not changed.

Out's delay after the latest ip edge was 41.4 ps after a period of 16 and 48.5 to 49.2 ps after a period of 13,
14 or 15. About 5 ps of it lay between m3x and out and 2 ps between t2 and m3x. The sequencer predicts each
set-up trial's edge from the period of 16 before it, and the period before that ended with a swallow, so the
trial bits of 16 to 15 came 7 ps earlier against out's edge than planned. Bit 2, rising, was then taken with a
lead of 12.7 ps, and bit 2, falling, missed at -17 ps in the other trial, which made 12.7 ps the figure.

The m3x inverter (0.8/0.4 um) drives the mod gates of cells 2 and 3 and the output inverter. Their gate charge
depends on their other inputs, and so on the word. We widened the inverter to 1.6/0.8 um (predriver 1.2/0.6 um),
and then to 2.4/1.2 um with the output inverters at 2.4/1.2 and 4.8/2.4 um. The difference fell to 4 ps and then
2.6 ps, and setup_ns at slow to 0.0093 and 0.0090 ns (scratch runs dbg/F3_slow and dbg/A3_slow, the second one
repeated by `signoff sim` in the note on the MMD at the slow crossings).

In every run at ss the boundary lay between bit 2 falling, missed at about -22 ps, and bit 2 rising, taken at
9 to 13 ps. A few ps of out delay therefore move the figure across the limit, and the margin left is about 1 ps.
