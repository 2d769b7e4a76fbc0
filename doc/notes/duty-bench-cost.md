# Duty bench cost

The duty bench is the largest part of CI, some 66 thousand points a run over 15 runs. We looked at what sets
its points and at the simulated time that its figures read. The search now starts at the second reference edge
in place of the fourth, so the run is 16 ns shorter, and the largest step stays at 10.8 ps.

## Runs

All runs are sample 1 (seed 1) with the divider and buffers extracted from build/layout and the monitor in
schematic. `signoff sim` takes `--samples` 0 or at least 2, so each deck was run by ngspice alone in the run
folder that `signoff sim build/h_duty/cfg/duty1.toml duty_before --corner tt --samples 2 -j 1` (and `--corner
slow`) had written, with the same header, cells and .spiceinit (build/h_duty/launch.sh). The folders are under
build/h_duty/runs. The machine carried other runs at the same time, so ms a point moved with its load.

| Run | Deck | Step | End | Points | Wall s | ms a point |
|---|---|---|---|---|---|---|
| before_tt_s1 | start at edge 4 | 10.8 ps | 706 ns | 66641 | 1318 | 19.7 |
| cut8p1_tt_s1 | start at edge 2 | 8.1 ps | 690 ns | 86166 | 1625 | 18.8 |
| cut16p2_tt_s1 | start at edge 2 | 16.2 ps | 690 ns | 45792 | 1039 | 22.6 |
| cut10p8_tt_s1 | start at edge 2 (the deck now) | 10.8 ps | 690 ns | 65130 | 1109 | 17.0 |
| cut16p2_slow_s1 | start at edge 2 | 16.2 ps | 690 ns | 43897 | 857 | 19.5 |
| cut10p8_slow_s1 | start at edge 2 (the deck now) | 10.8 ps | 690 ns | 64961 | 985 | 15.1 |

| Run | trimmed_pct clk_i, clk_q, clk_i2, clk_q2 | untrimmed_pct | Codes | Unsettled | settle_pct |
|---|---|---|---|---|---|
| before_tt_s1 | 49.834, 50.082, 50.107, 49.967 | 51.446, 50.077, 48.256, 49.962 | 13, 16, 19, 16 | 0 of 40 | 0.0121 |
| cut8p1_tt_s1 | 49.832, 50.090, 50.107, 49.972 | 51.451, 50.087, 48.269, 49.970 | 13, 16, 19, 16 | 0 of 40 | 0.0169 |
| cut16p2_tt_s1 | 49.811, 49.969, 50.082, 49.849 | 51.489, 49.998, 48.204, 49.874 | 13, 16, 19, 16 | 0 of 40 | 0.0264 |
| cut10p8_tt_s1 | 49.814, 50.075, 50.086, 49.959 | 51.446, 50.076, 48.255, 49.962 | 13, 16, 19, 16 | 0 of 40 | 0.0176 |
| cut16p2_slow_s1 | 50.099, 50.059, 49.872, 49.963 | 50.973, 50.065, 47.923, 49.324 | 14, 16, 19, 17 | 0 of 40 | 0.0243 |
| cut10p8_slow_s1 | 50.110, 50.079, 49.882, 49.983 | 50.980, 50.081, 47.950, 49.336 | 14, 16, 19, 17 | 0 of 40 | 0.0219 |

## Points a cycle

At 10.8 ps, 61734 of the 66641 steps are at the largest step. About 2000 of the shorter ones fall in the
quarter nanosecond after each reference edge, where the reference pulse's corners are breakpoints and
d_cosim's outputs come 100 ps after its input event, and about 34 more a reference cycle are spread over the
cycle. The largest step therefore sets the points, and a coarser one does cut them. At 16.2 ps, 29% of the
steps are shorter than the largest, so the points fall by 30% rather than a third, and each point costs more.

16.2 ps was checked once against 8.1 ps at tt. The codes agree and trimmed_pct moves by 0.123% at most (clk_q2),
inside the 0.15% allowed. The averagers' settle moves do not hold, though. Decision by decision they differ by
up to 0.019% of vdd, and the worst one rises from 0.017 to 0.026% against the 0.05% threshold, so a third of
the margin is step noise. A decision that failed the settle check for that reason would leave the run without
a trimmed figure. The step stays at 10.8 ps, which reads every move within 0.004% of vdd and trimmed_pct within
0.021% of 8.1 ps (cut10p8_tt_s1 against cut8p1_tt_s1). We did not compare 10.8 ps with 5.4 ps.

## Simulated time

bq_duty_cosim now starts the search at the second reference edge (8 ns), the earliest after the reset that it
holds over the first reference pulse. The first decision comes at 72 ns and the last at 648 ns, the untrimmed
outputs are read from 60 ns, and the run ends at 690 ns, just after the second trimmed read. The averagers'
start-up dip still shows at the first decision, which moves by 0.015 to 0.018% at tt and 0.020 to 0.022% at slow
against 0.009 to 0.012% with the start at the fourth edge, all under 0.05%. Codes and trimmed_pct at tt agree
with the run before within 0.021%.

## Solver

The KLU solver was checked on a slice at tt before (doc/notes/duty-bench-time-step.md). The whole deck was now
run at sample 1 at all three corners with the default sparse solver and with `.option klu`, all six runs at once
by ngspice alone in build/h_duty/runs/klu_sparse_CORNER_s1 and klu_klu_CORNER_s1 (build/h_duty/klu_launch.sh,
the same cells and headers as the runs above, with a fast header of the same form).

| Corner | Points | Sparse s (ms a point) | KLU s (ms a point) | Saved |
|---|---|---|---|---|
| tt | 65130 | 1267.9 (19.43) | 1199.1 (18.36) | 5.4% |
| slow | 64961 | 1206.7 (18.53) | 1093.1 (16.79) | 9.4% |
| fast | 66312 and 66314 | 1444.2 (21.74) | 1318.6 (19.83) | 8.7% |

Codes, trimmed_pct, decisions and settle_pct are the same to every printed digit at tt and slow. At fast the
codes (12, 14, 17, 13) and trimmed_pct (49.18, 49.38, 49.14, 49.13%) are the same, untrimmed_pct moves by 0.003%
at most and settle_pct by 0.00004% of vdd. The deck now uses KLU. These runs are also the first at fast with
the search from the second reference edge: ten decisions, none unsettled, and a worst settle move of 0.018% of
vdd against 0.05%.

## Left open

The start cut saves 2.3% of the points. A step of 16.2 ps
would save about 30% of the points if the settle check were made less sensitive to step noise, for example by
averaging over more output periods, but that changes the check and was left out.
