# MMD set-up allowance of the ratio word

bq_mmd loads its 5-bit ratio word into a static register on the rising edge of out, which is also the
logic's clk_div. The flow bounds the path from the MMD clock to the ratio ports with a max-delay constraint:
the word has to settle within 6 I periods (3.26 ns at 1.84 GHz) of the clk_div edge, less a set-up allowance
for the register. That allowance was an estimate of 0.26 ns. The mmd bench now measures it.

## Measurement

After the nine periods of its sequence the bench runs two set-up trials. The sequencer predicts the next out
edge from the last period of 16 and changes every bit of the word at its own lead before that edge, from 16 to
15 at edge 11 and back to 16 at edge 13, so that each bit is tried rising and falling. The period after a trial
edge holds the word that the register took, and its count tells which bits were taken. The lead of each bit is
measured from the pin's crossing of vdd/2 to out's crossing of vdd/2. The leads are spread so that every word
the register can take on the way is a ratio from 8 to 31. The figure mmd.setup_ns is the shortest lead taken
above the longest lead missed, and mmd.setup_bounded is 1 when a lead was missed and every longer one taken.
The trials add four periods and 44 ns to the run (142 ns in all).

At slow (`signoff sim signoff/pll.toml mmd --corner slow --out build/h_mmd/row_slow -j 1`, schematic MMD with
the extracted bq_div2), mmd_periods stayed at 0 and the trials read:

| Trial | Bit | Change | Lead (ps) | Taken |
|---|---|---|---|---|
| 16 to 15 | n3 | falling | 96.9 | yes |
| 16 to 15 | n4 | falling | 46.9 | yes |
| 16 to 15 | n2 | rising | -3.9 | yes |
| 16 to 15 | n1 | rising | -54.0 | yes |
| 16 to 15 | n0 | rising | -103.3 | no |
| 15 to 16 | n4 | rising | 56.1 | yes |
| 15 to 16 | n3 | falling | 6.2 | yes |
| 15 to 16 | n2 | falling | -44.3 | no |
| 15 to 16 | n1 | falling | -93.6 | no |
| 15 to 16 | n0 | falling | -144.2 | no |

The periods after the two trial edges held 14 and 23 I periods. mmd.setup_ns is -0.004 with setup_bounded 1.
The register's clock follows out through two inverters, so it closes some 4 to 44 ps after out's edge, and a
rising bit is taken even later than a falling one. The same bench gives 0.0007 ns at tt
(build/h_mmd/row_tt) and -0.0012 ns at fast (build/h_mmd/row_fast), each bounded and each with mmd_periods 0.
At every corner the boundary lies within the same ladder step around out's edge, so the ladder's spacing of
some 40 ps, not the corner, limits the figure.

## Flow constraint

We take no credit for a negative figure and round the largest one up to 0.01 ns, so the max-delay to
ratio[*] is 3.25 ns (flow/constraints.sdc, with the run named beside it). The constraint moved from 3.0 to
3.25 ns, so it is looser than before. The flow was not rerun after this change. In its last recorded run
(build/rtltiming/flow1 in the note on setup misses at the slow corner) the ratio word reached its ports 2.0 ns
inside the 3.0 ns bound.

The same trials show a hold side: a rising bit that changed 54 ps after out's edge was still taken. The MASH
is clocked by clk_div itself, so its word changes a clock-tree delay and a clock-to-output delay after the
edge, which the flow does not constrain as a minimum. Its last run was not read for that margin.
