# Latch rings that never leave their balanced point

Both bq_div2 latches and the t flip-flop of the MMD's first cell are symmetric rings. ngspice finds the balanced DC
point, where every output pair sits at the same voltage, and a perfectly symmetric netlist keeps it there for ever.
The first transient of bq_div2 at tt showed ip and in moving together by 70 mV, with no division at all.

An `.ic` on ip and in started the divider alone, but with bq_mmd attached the constrained operating point no longer
converged at slow (gmin and source stepping both failed). The benches therefore give ip a 100 uA kick for 100 ps at
the start, which picks the divider's phase without touching the operating point. Decks that hold bq_div2 need the
same kick or an `.ic`. Inside bq_mmd, where the phase of cell 1 does not matter, the two loads of the t slave differ
by 2% so that the ring starts by itself.
