# ABC mapped bq_ctrl without a period

The stock flow takes the period for ABC from the SDC's text, from the first `set clk_period` or `-period`
value. Our SDC gives the reference period as a Tcl variable (`-period $ref_period`), which that search reads
as 0, so ABC ran with `-D 0` and on the typical Liberty (build/flow/run1, `1_2_yosys.log`). On that mapping
the MASH's 16-bit accumulator met the MMD clock's 7 ns by only 0.53 ns at slow after routing, and the gain
trim's product missed the reference clock by 1.30 ns (run1's layout, the flow's OpenRCX rules, 5% derate).

Fix: flow/config.mk sets ABC_CLOCK_PERIOD_IN_PS to 6000, the MMD clock's 7 ns less the clock tree, set-up,
uncertainty and derate, and LIB_FILES to the slow Liberty, so that ABC maps against the corner that sets the
setup slack. The MASH then met its clock by 0.56 ns (build/flow/run2). The reference-clock misses remain, see
flow-setup-at-slow.md.
