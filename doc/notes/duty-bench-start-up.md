# Duty bench: the start-up pulled the averagers 3% low

With the search started at the second reference edge (8 ns), the first decision used the comparison at 40 ns,
and in all four channels the averagers' difference still moved by just over 0.05%, at most 0.051%, between
that comparison and the deciding edge (nominal run at tt, extracted divider and buffers). The outputs averaged 42% over the first 8 ns, while the
divider started from its kick and the buffers' coupled gates reached their bias, and that pulled the averagers,
precharged to mid-supply, down to 46.9%. The two-stage averager's slow pole is near 10 ns (25 kohm and 200 fF,
then 50 kohm and 97 fF, which load each other), so 3% takes some 45 ns to fall under 0.05%.

In the product the sequencer starts the duty trim long after the outputs have settled. The bench wrapper now
starts the search at the fourth reference edge (24 ns), which adds 16 ns to a run of 515 ns.
