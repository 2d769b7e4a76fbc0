* bq_pll: the loop and its outputs, with the coil and the 200 fF loads of the link
.subckt bq_pll vdd vss en ref div n0 n1 n2 n3 n4 b0 b1 b2 icp0 icp1 icp2 icp3 preset pt0 pt1
+ ti0 ti1 ti2 ti3 ti4 tq0 tq1 tq2 tq3 tq4 clk_i clk_q vtune
+ pair2 ti2_0 ti2_1 ti2_2 ti2_3 ti2_4 tq2_0 tq2_1 tq2_2 tq2_3 tq2_4 clk_i2 clk_q2

* bias
xbias vdd vss en ib_cp ib_vco ib_div2 ib_mmd ib_obi ib_obq ib_obi2 ib_obq2 bq_bias

* phase detector and pump; Kvco is negative, so up drives the sink pair
xpfd vdd vss ref div up upb dn dnb bq_pfd
xcp vdd vss dn dnb up upb ib_cp icp0 icp1 icp2 icp3 preset pt0 pt1 cp_out bq_cp
xlpf cp_out vtune vss bq_lpf
cw_cp cp_out vss 10f      $ wire estimate, pump to filter
cw_vtune vtune vss 20f    $ wire estimate, filter to varactor

* oscillator
xvco vdd vss vco_p vco_n vtune b0 b1 b2 ib_vco bq_vco
xcoil vco_p vco_n vss bq_coil

* dividers
xdiv2 vdd vss vco_p vco_n ip in qp qn ib_div2 bq_div2
xmmd vdd vss ip in n0 n1 n2 n3 n4 ib_mmd div bq_mmd
cw_div div vss 15f        $ wire estimate, MMD to PFD and logic

* outputs into the link
xobi vdd vss ip in ti0 ti1 ti2 ti3 ti4 ib_obi vdd clk_i bq_obuf
xobq vdd vss qp qn tq0 tq1 tq2 tq3 tq4 ib_obq vdd clk_q bq_obuf
xload_i clk_i vss cap_cmim w=11.5u l=11.5u    $ 200 fF link input
xload_q clk_q vss cap_cmim w=11.5u l=11.5u    $ 200 fF link input

* second pair for wider links
* pair2 low stops only the output stages, so the divider sees the same load in both modes.
xobi2 vdd vss ip in ti2_0 ti2_1 ti2_2 ti2_3 ti2_4 ib_obi2 pair2 clk_i2 bq_obuf
xobq2 vdd vss qp qn tq2_0 tq2_1 tq2_2 tq2_3 tq2_4 ib_obq2 pair2 clk_q2 bq_obuf
xload_i2 clk_i2 vss cap_cmim w=11.5u l=11.5u  $ 200 fF link input
xload_q2 clk_q2 vss cap_cmim w=11.5u l=11.5u  $ 200 fF link input
.ends bq_pll
