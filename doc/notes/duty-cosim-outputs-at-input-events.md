# Duty bench: the logic's reset values reached the buffers one reference cycle late

The first duty deck gave bq_duty a reset edge of its own at 1 ps, as bq_mash11_cosim does. The trims, the tap
and the swap stayed at the bridges' initial 0 until 8.2 ns, the second reference edge, so the buffers started
at trim code 0 and the ladder at the 45% tap, and the tap averagers were pulled off their precharge. d_cosim
hands an output of Icarus to ngspice only while it processes an input event. The reset values were set at
2 ps, between events, and went out only with the busy change at the second clock edge.

The wrapper (bq_duty_cosim) now holds reset from the first rising reference edge to the first falling one, so
the reset values change at an input event. In the same deck they then reached the buffers and the ladder at
0.24 ns.

The same deck also wrote a file named vh and measured every trim bit as 28.8. In the control language a `>`
inside `let` is an output redirection, so the comparisons there are written with gt and lt. A name built as duty_{$out}_2 works on the left of `let`, but
inside an expression the braces stay and ngspice finds no such vector, which voided every run at tt, so the
deck names those vectors in full.
