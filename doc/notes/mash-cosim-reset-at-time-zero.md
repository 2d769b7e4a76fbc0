# MASH reset missed at time zero under d_cosim

In the first closed check of the MASH and the behavioural divider, the deck held rst_n low from time zero and released
it at 3 ns. The ratio word never left 0, and the divider reported "ratio 0 below 8 at 7650 ps" on its first edge and
then stopped. The d_cosim shim sets every input to 0 before any Verilog process waits on it, so the asynchronous reset
saw no negedge, the MASH state stayed X, and the word's bridges held their initial low level.

bq_mash11_cosim now drives one reset edge of its own at 1 ps, as a power-on reset would, and then follows rst_n. The
same deck then gave the reset word 14 about 1 ns after the start and counted every divider period right. The RTL itself
is unchanged, and its bench asserts the reset after time zero.
