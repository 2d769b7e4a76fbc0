* bq_pll: the loop and its outputs, with the coil and the 200 fF loads of the link
.subckt bq_pll vdd vss en ref div n0 n1 n2 n3 n4 b0 b1 b2 icp0 icp1 icp2 icp3 preset pt0 pt1
+ ti0 ti1 ti2 ti3 ti4 tq0 tq1 tq2 tq3 tq4 clk_i clk_q vtune

* bias
xbias vdd vss en ib_cp ib_vco ib_div2 ib_mmd ib_obi ib_obq ib_mon bq_bias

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
xobi vdd vss ip in ti0 ti1 ti2 ti3 ti4 ib_obi clk_i bq_obuf
xobq vdd vss qp qn tq0 tq1 tq2 tq3 tq4 ib_obq clk_q bq_obuf
xload_i clk_i vss cap_cmim w=11.5u l=11.5u    $ 200 fF link input
xload_q clk_q vss cap_cmim w=11.5u l=11.5u    $ 200 fF link input

* ib_mon feeds the duty-cycle monitor, which is not in this netlist
.ends bq_pll
