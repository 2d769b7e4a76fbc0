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

Fix (in rtl/, not made yet): spread these steps over more reference cycles. The product can be a
shift-and-add over the 13 bits of the ratio word with the slope registered on the first cycle of MULTIPLY, as
DIVIDE already does for the quotient, and the dividend's product can go the same way. That adds some thirty
cycles to a trim of three 4096-cycle counts. bq_band and bq_lock need one register stage between the count
differences and the decisions. A multicycle exception on the present RTL would be false, because the quotient
settles on the edge that enters MULTIPLY and the product is taken on the next one.
