# Duty bench: the trimmed outputs were read before they settled

The duty bench first read the trimmed outputs over eight cycles from 6 ns after the last decision, and then
from 12 ns and again from 18 ns. In the runs at tt with five mismatch samples (build/duty/tt) the two later
reads differed by more than 0.05% on 0 to 2 of the four outputs of a sample, by up to 0.16% (sample 2,
clk_i2). A code change reaches the duty with an overshoot: at the last step of that output, 13 to 19, the duty
rose from 46.9% to 50.64% within 6 ns and then fell towards 49.85% by some 30% every 2.2 ns, a decay near 6 ns
(bq_obuf's trim sinks, the coupled gate and its self-bias, extracted).

The deck now reads the trimmed outputs from 30 ns and from 36 ns after the last decision and runs to 546 ns.
It prints trimmed_pct only when both reads agree within 0.05%. This version has not been run yet.
