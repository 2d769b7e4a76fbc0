* bq_div2: CML divide-by-two, I and Q
.subckt bq_div2 vdd vss ckp ckn ip in qp qn ib

* bias
xrb ib bn vss rppd w=0.5u l=14u                        $ 7.2k, puts ib 0.15 V above the diode to bias the clock gates
xmb bn bn vss vss sg13_lv_nmos w=1u l=0.5u             $ diode for 20 uA, long for mirror accuracy

* clock coupling
* The VCO sits near vdd/2, too low to drive a clock pair over a tail, so we
* couple it in and bias the gates from ib, which tracks the tail's Vgs.
xccp ckp gp cap_cmim w=12u l=12u                       $ 218 fF, 0.9 of the swing reaches the gates
xccn ckn gn cap_cmim w=12u l=12u                       $ matches the line above
xrgp ib gp vss rppd w=0.5u l=16u                       $ 8.2k, high-pass corner near 90 MHz, settles in 2 ns
xrgn ib gn vss rppd w=0.5u l=16u                       $ matches the line above

* latch I, transparent while ckp is high, takes Q inverted
xta ta bn vss vss sg13_lv_nmos w=30u l=0.5u ng=6       $ x30 mirror, 0.6 mA tail
xca sa gp ta vss sg13_lv_nmos w=24u l=0.13u ng=4       $ clock pair, saturated at the crossing at slow
xcah ha gn ta vss sg13_lv_nmos w=24u l=0.13u ng=4      $ matches the line above
xsa1 in qn sa vss sg13_lv_nmos w=16u l=0.13u ng=4      $ sample pair, low Vgs leaves the clock pair headroom at 1.14 V
xsa2 ip qp sa vss sg13_lv_nmos w=16u l=0.13u ng=4      $ matches the line above
xha1 in ip ha vss sg13_lv_nmos w=10u l=0.13u ng=4      $ hold pair, loop gain above 1 with margin
xha2 ip in ha vss sg13_lv_nmos w=10u l=0.13u ng=4      $ matches the line above
xrip vdd ip vss rppd w=2u l=4.9u                       $ 655 ohm, 0.4 V swing at 0.6 mA
xrin vdd in vss rppd w=2u l=4.9u                       $ matches the line above

* latch Q, transparent while ckn is high, takes I
xtb tb bn vss vss sg13_lv_nmos w=30u l=0.5u ng=6       $ x30 mirror, 0.6 mA tail
xcb sb gn tb vss sg13_lv_nmos w=24u l=0.13u ng=4       $ as latch I
xcbh hb gp tb vss sg13_lv_nmos w=24u l=0.13u ng=4      $ matches the line above
xsb1 qn ip sb vss sg13_lv_nmos w=16u l=0.13u ng=4      $ sample pair, as latch I
xsb2 qp in sb vss sg13_lv_nmos w=16u l=0.13u ng=4      $ matches the line above
xhb1 qn qp hb vss sg13_lv_nmos w=10u l=0.13u ng=4      $ hold pair, as latch I
xhb2 qp qn hb vss sg13_lv_nmos w=10u l=0.13u ng=4      $ matches the line above
xrqp vdd qp vss rppd w=2u l=4.9u                       $ as latch I
xrqn vdd qn vss rppd w=2u l=4.9u                       $ matches the line above

* copy of the MMD input stage on Q
* Q gets the same load as I, where bq_mmd's clock buffer hangs.
xtd td bn vss vss sg13_lv_nmos w=12u l=0.5u ng=2       $ x12 mirror, 240 uA as in bq_mmd
xdp dn qp td vss sg13_lv_nmos w=4u l=0.13u ng=2        $ bq_mmd input pair
xdn dp qn td vss sg13_lv_nmos w=4u l=0.13u ng=2        $ matches the line above
xrdp vdd dp vss rppd w=1u l=6.4u                       $ bq_mmd buffer loads, 1.67k
xrdn vdd dn vss rppd w=1u l=6.4u                       $ matches the line above
xcdp dp vss cap_cmim w=4u l=4u                         $ 25 fF, stands for the coupled cell clock gates
xcdn dn vss cap_cmim w=4u l=4u                         $ matches the line above
.ends bq_div2
