# Setup misses at the slow corner after routing

bq_ctrl routes clean through the stock flow (no routing or antenna violation, every net routed), and its hold
holds at fast, but four groups of reference-clock paths miss setup at slow (1.08 V, 125 C, 5% derate) after
routing, extracted with the flow's OpenRCX rules (build/flow/run2):

| Endpoints | Worst slack (ns) | Logic in one reference cycle |
|---|---|---|
| gain_trim.product | -1.558 | 28-bit slope (spread plus or minus the quotient), then a 27-bit product with the ratio word |
| gain_trim.dividend | -1.069 | 4 \|bend\| times \|offset\| at the division's first step |
| band_search.fail | -0.833 | errors of the three counts, the best one, its step to a neighbour, and the rail test |
| lock_detect.history, windows, good_run, lock, lost | -0.407 | window count (edges less the boundary), its step, and the sums over the history |

The MMD domain meets its 7 ns with 0.56 ns to spare, and the ratio word reaches its ports 2.0 ns inside its
3.0 ns bound. The resizer could not repair these paths at any step (worst slack -1.08 ns after the clock tree,
in the flow's own two-corner view), and on the product path it left a chain of seventeen sg13g2_buf_1 (run1).
bq_gain, with both products, makes up about 3,990 of bq_ctrl's 8,150 generic cells (Yosys, hierarchy
kept), so they also set most of the flow's run time. Mapping against the slow Liberty instead of the typical one
moved slack between the groups (product -1.30 to -1.56 ns, lock_detect -0.56 to -0.41 ns, run1 against run2)
and closed none of them.

Fix: spread these steps over more reference cycles. The product can be a
shift-and-add over the 13 bits of the ratio word with the slope registered on the first cycle of MULTIPLY, as
DIVIDE already does for the quotient, and the dividend's product can go the same way. That adds some thirty
cycles to a trim of three 4096-cycle counts. bq_band and bq_lock need one register stage between the count
differences and the decisions. A multicycle exception on the present RTL would be false, because the quotient
settles on the edge that enters MULTIPLY and the product is taken on the next one.

## After the change

The steps are now spread as proposed. bq_gain forms both products by shift-and-add, one bit of a 13-bit
multiplier a cycle into a 27-bit sum that wraps as the full multiply did, so no multiplier is left. DIVIDE
registers 4 |bend| and |offset| and adds for 13 cycles before the division, and MULTIPLY registers the
positive slope and the ratio word on its first cycle (where the one-cycle multiply sampled them) and adds for
13 more. A trim therefore ends 26 cycles later, with the same product, quotient, code and fail. bq_band now ranks
each count as it arrives, so DECIDE only does the rail test, and bq_lock keeps its history sums in registers and
its boundary with the window length added. The history only moves at a window's end, so neither change adds
latency.

An Icarus comparison against the previous RTL gave the same code, fail, product and quotient in 1,500 random
trims of bq_gain, the same outputs every cycle over 300 band searches and 2,000,000 cycles of bq_lock
(scratch testbenches in build/rtltiming/equiv). The logic bench reads the same checks, codes and verdicts as on
the previous RTL, and only some ready times and mean ratios move a little (build/rtltiming/logic0 before,
build/rtltiming/logic1 after).

The stock flow on the new RTL (build/rtltiming/flow1, routed layout, the flow's OpenRCX rules, 5% derate):

| Figure | run2 | flow1 |
|---|---|---|
| Worst setup slack at slow (ns) | -1.558 | +0.459 |
| Worst hold slack at fast (ns) | +0.100 | +0.105 |
| Routing violations, unrouted nets, antenna violations | 0 | 0 |
| Placed cells (no fillers) | 12,861 | 7,882 |
| Cell area (um2) | 159,444 | 116,479 |
| Yosys generic cells, hierarchy kept | 8,152 | 6,106 |
| bq_gain generic cells | 3,991 | 2,096 |
| CPU time (min) | 51.3 | 24.0 |

The worst setup path is now the register read from the addr port to rdata. A scratch report on the same routed
layout and parasitics (build/rtltiming/internal.tcl), restricted to register-to-register paths, gives +1.17 ns for
band_search.fail, +1.26 ns for lock_detect.history and +1.60 ns for gain_trim.multiplicand on the reference clock,
and +1.87 ns for the MASH on the MMD clock. bq_duty (1,431 generic cells) is now the largest block after bq_gain.
