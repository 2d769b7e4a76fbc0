# Icarus ran ahead of rejected time steps

The first settling run, with the behavioural divider and the MASH in Icarus and the PFD, pump and bias as transistors,
logged 47 "time reversal in Icarus Shim VPI" errors and 22 "XSPICE time is behind vtime" messages in 480 ns. When
ngspice rejects a time step after d_cosim has advanced Icarus, Icarus can't go back, and an output that it produced is
placed late. d_cosim truncates the step to its output delay over three after an output, so with the 1 ps delay that
the first decks used, the truncation landed inside the rejected step.

With an output delay of 100 ps the same 480 ns gave no error at all (30 ps still gave one). Every d_cosim model of the
loop bench now has delay=100p, and the bench's logic takes the delay into account where timing matters. The loop
bench stops on either message.
