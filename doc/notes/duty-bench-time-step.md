# Duty bench time step and solver

The duty bench keeps its 10.8 ps largest step (25 steps a VCO cycle) and the default sparse solver. A 154 ns
slice of the deck (the untrimmed read, the first two decisions and a read 30 and 36 ns after the first 8-code
step) was run at tt without mismatch with each setting, on the averager of 25 kohm/200 fF and 50 kohm/97 fF.
The slice decks are scratch copies in build/duty/slice, run by `signoff sim build/duty/slice/slice.toml
slice_NAME --corner tt --samples 0 -j 1 --out build/duty/slice_NAME`. The check is the duties within 0.1% and the
averagers' voltages within 0.01% of vdd against the 10.8 ps sparse run.

| Run | Step, solver | Points | ms a point | Seconds | Worst duty change | Worst averager change |
|---|---|---|---|---|---|---|
| slice_ref | 10.8 ps, sparse | 14552 | 12.10 | 176 | reference | reference |
| slice_klu | 10.8 ps, KLU | 14552 | 11.37 | 165 | 0.0000% | 0.0000% |
| slice_s16 | 16.2 ps, sparse | 10150 | 13.96 | 142 | 0.069% | 0.047% |
| slice_klu16 | 16.2 ps, KLU | 10150 | 12.45 | 126 | 0.069% | 0.047% |
| slice_s21 | 21.6 ps, sparse | 8147 | 14.46 | 118 | 0.364% | 0.196% |

A coarser step moves the outputs' duty itself, and the averagers follow it, so 16.2 ps fails the averager check
and 21.6 ps fails both. KLU gave the same figures to every printed digit. A repeat of the pair (build/duty/slice_ref_b,
build/duty/slice_klu_b) gave 12.18 and 11.54 ms a point, so KLU saves 5 to 6% at this step. The whole deck at
three corners later saved 5 to 9% with the same figures, and the deck now uses KLU (doc/notes/duty-bench-cost.md).
