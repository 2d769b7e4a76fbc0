# Duty trim settle rule: SETTLE 8 and a settle check over whole output periods

bq_duty decides every SETTLE reference cycles, and its decision register takes dec one edge after the
comparator resolves, so a decision rests on the comparison two edges back. With SETTLE 6 that comparison came
4 cycles (32 ns) after the code change, before the buffer's overshoot (some 6 ns) and the averagers had
settled (doc/notes/duty-trim-decisions-unsettled.md). SETTLE is now 8, so the comparison comes 6 cycles (48 ns)
after the change. The timer is sized from SETTLE and still has 3 bits.

The duty bench's search now takes ten decisions at 88 + 64 d ns (d = 0 to 9), the last at 664 ns, and the
deck flags any decision off that grid. The untrimmed outputs are read from 76 ns and the trimmed ones from 30 ns
and 36 ns after the last decision, and the run ends at 706 ns.

The settle check compares the mean of avg_out - avg_tap over four whole 1.84 GHz periods (2.17 ns) ending at the
comparison edge with the same mean ending at the deciding edge. Whole periods cancel the output ripple, the
windows hold no reference edge, and they lag the averager by only about 1 ns. A decision counts as unsettled
when the two means differ by more than 0.05% of vdd.

| Run | Averager | Unsettled decisions | settle_pct (worst) | trimmed_pct |
|---|---|---|---|---|
| tt, nominal | 25 kohm/200 fF, 50 kohm/97 fF | 16 of 40 | 0.134 | not printed |
| tt, 5 samples | 4.2 kohm/603 fF, 38 kohm/14 fF | 0 of 200 | 0.018 to 0.022 | 49.53 to 50.20 |

The nominal run used `signoff sim benches/duty.toml duty --corner tt --samples 0 -j 1 --out
build/duty/tt_nominal` (extracted divider and buffers, monitor in schematic, bq_duty in Icarus). With the old
averager the decisions after the 8-code and 16-code steps (1, 2, 6 and 7) moved by 0.08 to 0.134%, and every
code ended at 16. Read from its raw file, the 10 ns averager's difference carried 0.033 to 0.041% of vdd of
ripple peak to peak, and the move between two instants differed from the four-period figure by up to 0.03%.

The runs with samples used `signoff sim benches/duty.toml duty --corner tt -j 4 --out build/duty/tt_samples`
on the new averager (cells copied at the start to build/duty/cells_at_tt_samples). Every decision was settled,
the trimmed outputs stood still, and duty_trimmed was met at tt with 20 values from 49.53 to 50.20% (untrimmed
47.52 to 51.40%, codes 13 to 20).

| Sample | trimmed_pct clk_i, clk_q, clk_i2, clk_q2 | settle_pct |
|---|---|---|
| 1 | 49.68, 49.65, 49.70, 49.95 | 0.022 |
| 2 | 49.99, 49.75, 49.81, 49.91 | 0.020 |
| 3 | 49.73, 49.78, 49.91, 50.10 | 0.019 |
| 4 | 49.53, 50.20, 49.97, 49.88 | 0.022 |
| 5 | 50.15, 49.96, 49.99, 50.00 | 0.018 |

The slow and fast corners have not been run with SETTLE 8.

The bench then moved into signoff/pll.toml (benches/duty.toml, its earlier configuration outside CI, is gone), so
`.ci/run` runs it at every corner with its five samples.
