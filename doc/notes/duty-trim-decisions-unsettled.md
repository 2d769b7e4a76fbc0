# Duty trim decides on averagers that are still moving

The duty bench runs bq_duty's start-up search against the monitor on the extracted divider and buffers, and
checks each decision against the averagers. At tt with five mismatch samples (`signoff sim signoff/pll.toml
duty --corner tt --out build/duty/tt -j 2`, monitor cells as of that run, before the swap's kickback
reservoirs) 30 to 35 of the 40 channel decisions of each sample were taken on an average that moved by more
than 0.05% between the comparison that the decision used and the deciding edge, by up to 0.30 to 0.38%. A
nominal run at slow (build/duty/slow_first) had all 40 unsettled, by up to 0.71%. The largest moves followed
the 8-code steps of the search (16 to 8 or 24, and again after the swap), and the swap's return to code 16
came next. The decisions went wrong where it mattered: in sample 4 clk_q2 went from 49.93% untrimmed to
48.54% after the trim.

Three delays add up. The comparator resolves some 280 ps after the reference edge, after the register has
sampled dec, so a decision uses the comparison of two edges earlier, four cycles (32 ns) after the last code
change instead of six. The two averager stages load each other, so their slow pole is near 10 ns (the
difference shrinks by 0.45 a reference cycle), not 5 ns. The buffer itself takes some 10 ns to carry a code
change to its duty. An 8-code step moves the average by about 4%, and 32 ns later 0.3 to 0.4% of it is left.

Nothing is changed in bq_duty or the monitor cells by the bench. Either bq_duty waits longer (from the measured
decay, the comparison must come at least seven cycles after a code change, so SETTLE of 9 to 10 and a 4-bit
timer, since the 3-bit one stops at 8), or the averager gets a faster slow pole within its ripple budget. A
bench that started the search near the predicted code would skip the 8-code steps and hide the problem, so the
bench keeps the full search from code 16. It prints trimmed_pct only when unsettled_decisions is 0.
