* bq_mmd: extended-range 2/3 multi-modulus divider, 8 to 31
.subckt bq_mmd vdd vss ckp ckn n0 n1 n2 n3 n4 ib out

* bias
xmb ib ib vss vss sg13_lv_nmos w=1u l=0.5u                     $ diode for 20 uA, long for mirror accuracy

* clock gate bias
* The cell 1 clock gates sit one load drop below vdd, as the data levels do, and not at
* a fixed step above the diode. The tails then keep their headroom when ib falls at ss
* and -40 C, and the clock pairs stay out of triode when ib rises at ss with bcs passives.
xcbr vdd cb vss rppd w=0.5u l=31.1u                            $ 16k, 0.32 V below vdd at 20 uA
xcbm cb ib vss vss sg13_lv_nmos w=1u l=0.5u                    $ copy of the diode, 20 uA
xcbc cb vss cap_cmim w=5u l=5u                                 $ 37 fF, holds cb against the clock feed-through

* clock buffer
* This pair is the only load on I, and bq_div2 carries a copy of it on Q.
cw_ckp ckp vss 8f                                              $ wire estimate, 80 um of Metal4 between grounded lines from bq_div2, as drawn for the copy on Q
cw_ckn ckn vss 8f                                              $ wire estimate
xkt kt ib vss vss sg13_lv_nmos w=12u l=0.5u ng=2               $ x12 mirror, 240 uA
xkp kn ckp kt vss sg13_lv_nmos w=4u l=0.13u ng=2               $ small pair keeps the load on I near 5 fF
xkn kp ckn kt vss sg13_lv_nmos w=4u l=0.13u ng=2               $ matches the line above
xrkp vdd kp vss rppd w=1u l=6.4u                               $ 1.67k, 0.4 V swing
xrkn vdd kn vss rppd w=1u l=6.4u                               $ matches the line above
xckcp kp cp cap_cmim w=12u l=12u                               $ 218 fF into about 30 fF of clock gates
xckcn kn cn cap_cmim w=12u l=12u                               $ matches the line above
xrcp cb cp vss rppd w=0.5u l=16u                               $ 8.2k, light against the coupling cap
xrcn cb cn vss rppd w=0.5u l=16u                               $ matches the line above
cw_cp cp vss 5f                                                $ wire estimate
cw_cn cn vss 5f                                                $ wire estimate

* cell 1, t flip-flop master: y = t or (mod and p0 and not q), sampled while cp is low
* The second branch carries twice the current of the t branch, so y is right in every
* state. It runs only while mod (m2) and p0 are both high.
xt1tm tma ib vss vss sg13_lv_nmos w=5u l=0.5u                  $ x5 mirror, 100 uA
xt1ms tms cn tma vss sg13_lv_nmos w=4u l=0.13u                 $ clock pair
xt1mh tmh cp tma vss sg13_lv_nmos w=4u l=0.13u                 $ matches the line above
xt1a1 yb t1p tms vss sg13_lv_nmos w=4u l=0.13u                 $ sample pair
xt1a2 ya t1n tms vss sg13_lv_nmos w=4u l=0.13u                 $ matches the line above
xt1h1 yb ya tmh vss sg13_lv_nmos w=3u l=0.13u                  $ hold pair
xt1h2 ya yb tmh vss sg13_lv_nmos w=3u l=0.13u                  $ matches the line above
xt1bt tbt ib vss vss sg13_lv_nmos w=10u l=0.5u ng=2            $ x10 mirror, 200 uA
xt1bp tbp p0 tbt vss sg13_lv_nmos w=4u l=0.13u                 $ p0 switch
xt1bm tbs m2x tbp vss sg13_lv_nmos w=4u l=0.13u                $ mod switch
xt1bc tbc cn tbs vss sg13_lv_nmos w=8u l=0.13u                 $ clock pair for the swallow branch
xt1bh vdd cp tbs vss sg13_lv_nmos w=8u l=0.13u                 $ matches the line above
xt1b1 yb q1n tbc vss sg13_lv_nmos w=8u l=0.13u                 $ swallow branch, on until q is set
xt1b2 vdd q1p tbc vss sg13_lv_nmos w=8u l=0.13u                $ matches the line above
xrya vdd ya vss rppd w=0.5u l=6.8u                             $ 3.5k, 0.35 V swing
xryb vdd yb vss rppd w=0.5u l=6.8u                             $ matches the line above

* cell 1, t flip-flop slave, t = not y
xt1ts tsa ib vss vss sg13_lv_nmos w=5u l=0.5u                  $ x5 mirror, 100 uA
xt1ss tss cp tsa vss sg13_lv_nmos w=4u l=0.13u                 $ as the master
xt1sh tsh cn tsa vss sg13_lv_nmos w=4u l=0.13u                 $ matches the line above
xt1s1 t1n yb tss vss sg13_lv_nmos w=4u l=0.13u                 $ matches the line above
xt1s2 t1p ya tss vss sg13_lv_nmos w=4u l=0.13u                 $ matches the line above
xt1k1 t1n t1p tsh vss sg13_lv_nmos w=3u l=0.13u                $ matches the line above
xt1k2 t1p t1n tsh vss sg13_lv_nmos w=3u l=0.13u                $ matches the line above
* The loads differ by 2% so that the toggle loop leaves its balanced DC point in
* simulation. The few mV of offset it adds do not matter in cell 1.
xrtp vdd t1p vss rppd w=0.5u l=6.8u                            $ 3.5k
xrtn vdd t1n vss rppd w=0.5u l=6.94u                           $ 3.57k
cw_t1p t1p vss 3f                                              $ wire estimate
cw_t1n t1n vss 3f                                              $ wire estimate

* cell 1, q flip-flop master: z = (not t) and mod, steered by mod at CMOS levels
* Cell 1 reads mod only at edges where t is low, so m2 has two I periods to arrive
* through the converter and cell 2.
xq1tm qma ib vss vss sg13_lv_nmos w=5u l=0.5u                  $ x5 mirror, 100 uA
xq1ms qms cn qma vss sg13_lv_nmos w=4u l=0.13u                 $ clock pair
xq1mh qmh cp qma vss sg13_lv_nmos w=4u l=0.13u                 $ matches the line above
xq1e1 qme m2x qms vss sg13_lv_nmos w=4u l=0.13u                $ switch, low drop
xq1e0 za m2b qms vss sg13_lv_nmos w=2.6u l=0.13u               $ forces z low while m2 is low
xq1a1 zb t1n qme vss sg13_lv_nmos w=4u l=0.13u                 $ sample pair
xq1a2 za t1p qme vss sg13_lv_nmos w=4u l=0.13u                 $ matches the line above
xq1h1 zb za qmh vss sg13_lv_nmos w=3u l=0.13u                  $ hold pair
xq1h2 za zb qmh vss sg13_lv_nmos w=3u l=0.13u                  $ matches the line above
xrza vdd za vss rppd w=0.5u l=6.8u                             $ 3.5k
xrzb vdd zb vss rppd w=0.5u l=6.8u                             $ matches the line above

* cell 1, q flip-flop slave
xq1ts qsa ib vss vss sg13_lv_nmos w=5u l=0.5u                  $ x5 mirror, 100 uA
xq1ss qss cp qsa vss sg13_lv_nmos w=4u l=0.13u                 $ as the master
xq1sh qsh cn qsa vss sg13_lv_nmos w=4u l=0.13u                 $ matches the line above
xq1s1 q1n za qss vss sg13_lv_nmos w=4u l=0.13u                 $ matches the line above
xq1s2 q1p zb qss vss sg13_lv_nmos w=4u l=0.13u                 $ matches the line above
xq1k1 q1n q1p qsh vss sg13_lv_nmos w=3u l=0.13u                $ matches the line above
xq1k2 q1p q1n qsh vss sg13_lv_nmos w=3u l=0.13u                $ matches the line above
xrqp vdd q1p vss rppd w=0.5u l=6.8u                            $ 3.5k
xrqn vdd q1n vss rppd w=0.5u l=6.8u                            $ matches the line above

* CML to CMOS
* A differential pair with a mirror load takes t1 whole, so the CMOS edge does not
* hang on one inverter's threshold, which leaves almost no overdrive at ss and -40 C.
* It sits in the loop through cell 2 back to cell 1, which must close within two
* I periods.
xcvt cvs ib vss vss sg13_lv_nmos w=4u l=0.5u                   $ x4 mirror, 80 uA
xcv1 cvd t1p cvs vss sg13_lv_nmos w=2u l=0.13u                 $ input pair, small load on t1
xcv2 cg t1n cvs vss sg13_lv_nmos w=2u l=0.13u                  $ matches the line above
xcv3 cvd cvd vdd vdd sg13_lv_pmos w=2u l=0.13u                 $ mirror load, short for speed
xcv4 cg cvd vdd vdd sg13_lv_pmos w=2u l=0.13u                  $ matches the line above
xci1p ckb2 cg vdd vdd sg13_lv_pmos w=1.2u l=0.13u              $ squares the pair's output
xci1n ckb2 cg vss vss sg13_lv_nmos w=0.6u l=0.13u              $ squares the pair's output
xci2p ck2 ckb2 vdd vdd sg13_lv_pmos w=2.4u l=0.13u             $ drives the cell 2 clock
xci2n ck2 ckb2 vss vss sg13_lv_nmos w=1.2u l=0.13u             $ drives the cell 2 clock
cw_ck2 ck2 vss 2f                                              $ wire estimate

* cell 2 (TSPC), clocked by ck2
xg2tpa1 g2tx m2l vdd vdd sg13_lv_pmos w=1.2u l=0.13u           $ not (t or m p)
xg2tpa2 g2tx p1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u            $ logic gate
xg2tpb e2t t2x g2tx vdd sg13_lv_pmos w=1.2u l=0.13u            $ logic gate
xg2tna1 e2t m2l g2ty vss sg13_lv_nmos w=0.6u l=0.13u           $ logic gate
xg2tna2 g2ty p1 vss vss sg13_lv_nmos w=0.6u l=0.13u            $ logic gate
xg2tnb e2t t2x vss vss sg13_lv_nmos w=0.4u l=0.13u             $ logic gate
xg2ip d2t e2t vdd vdd sg13_lv_pmos w=0.8u l=0.13u              $ logic inverter
xg2in d2t e2t vss vss sg13_lv_nmos w=0.4u l=0.13u              $ logic inverter
xf2t1 f2ta d2t vdd vdd sg13_lv_pmos w=0.8u l=0.13u             $ q = next t
xf2t2 f2tx ck2 f2ta vdd sg13_lv_pmos w=0.8u l=0.13u            $ TSPC flip-flop
xf2t3 f2tx d2t vss vss sg13_lv_nmos w=0.4u l=0.13u             $ TSPC flip-flop
xf2t4 f2ty ck2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u             $ TSPC flip-flop
xf2t5 f2ty f2tx f2tb vss sg13_lv_nmos w=0.6u l=0.13u           $ TSPC flip-flop
xf2t6 f2tb ck2 vss vss sg13_lv_nmos w=0.6u l=0.13u             $ TSPC flip-flop
xf2t7 t2 f2ty vdd vdd sg13_lv_pmos w=0.8u l=0.13u              $ TSPC flip-flop
xf2t8 t2 ck2 f2tc vss sg13_lv_nmos w=0.6u l=0.13u              $ TSPC flip-flop
xf2t9 f2tc f2ty vss vss sg13_lv_nmos w=0.6u l=0.13u            $ TSPC flip-flop
xb2t1p t2b t2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u              $ logic inverter
xb2t1n t2b t2 vss vss sg13_lv_nmos w=0.4u l=0.13u              $ logic inverter
xb2t2p t2x t2b vdd vdd sg13_lv_pmos w=1.2u l=0.13u             $ logic inverter
xb2t2n t2x t2b vss vss sg13_lv_nmos w=0.6u l=0.13u             $ logic inverter
xg2mpa d2m t2x vdd vdd sg13_lv_pmos w=0.8u l=0.13u             $ not (t and mod)
xg2mpb d2m m3x vdd vdd sg13_lv_pmos w=0.8u l=0.13u             $ logic gate
xg2mna d2m t2x g2mx vss sg13_lv_nmos w=0.6u l=0.13u            $ logic gate
xg2mnb g2mx m3x vss vss sg13_lv_nmos w=0.6u l=0.13u            $ logic gate
xf2m1 f2ma d2m vdd vdd sg13_lv_pmos w=1.2u l=0.13u             $ q = next m, wider for the loop into cell 1
xf2m2 f2mx ck2 f2ma vdd sg13_lv_pmos w=1.2u l=0.13u            $ TSPC flip-flop
xf2m3 f2mx d2m vss vss sg13_lv_nmos w=0.6u l=0.13u             $ TSPC flip-flop
xf2m4 f2my ck2 vdd vdd sg13_lv_pmos w=0.9u l=0.13u             $ TSPC flip-flop
xf2m5 f2my f2mx f2mb vss sg13_lv_nmos w=0.9u l=0.13u           $ TSPC flip-flop
xf2m6 f2mb ck2 vss vss sg13_lv_nmos w=0.9u l=0.13u             $ TSPC flip-flop
xf2m7 m2 f2my vdd vdd sg13_lv_pmos w=1.2u l=0.13u              $ TSPC flip-flop
xf2m8 m2 ck2 f2mc vss sg13_lv_nmos w=0.9u l=0.13u              $ TSPC flip-flop
xf2m9 f2mc f2my vss vss sg13_lv_nmos w=0.9u l=0.13u            $ TSPC flip-flop
xb2m1p m2b m2 vdd vdd sg13_lv_pmos w=2.4u l=0.13u              $ drives the cell 1 switches first
xb2m1n m2b m2 vss vss sg13_lv_nmos w=1.2u l=0.13u              $ drives the cell 1 switches first
xb2m2p m2x m2b vdd vdd sg13_lv_pmos w=2.4u l=0.13u             $ logic inverter
xb2m2n m2x m2b vss vss sg13_lv_nmos w=1.2u l=0.13u             $ logic inverter
xb2m3p m2l m2b vdd vdd sg13_lv_pmos w=1.2u l=0.13u             $ cell 2 logic, off the loop into cell 1
xb2m3n m2l m2b vss vss sg13_lv_nmos w=0.6u l=0.13u             $ cell 2 logic, off the loop into cell 1
cw_m2x m2x vss 3f                                              $ wire estimate

* cell 3 (TSPC), clocked by t2, mod from cell 4 or held high when cell 4 is off
xg3tpa1 g3tx m3x vdd vdd sg13_lv_pmos w=1.2u l=0.13u           $ logic gate
xg3tpa2 g3tx p2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u            $ logic gate
xg3tpb e3t t3x g3tx vdd sg13_lv_pmos w=1.2u l=0.13u            $ logic gate
xg3tna1 e3t m3x g3ty vss sg13_lv_nmos w=0.6u l=0.13u           $ logic gate
xg3tna2 g3ty p2 vss vss sg13_lv_nmos w=0.6u l=0.13u            $ logic gate
xg3tnb e3t t3x vss vss sg13_lv_nmos w=0.4u l=0.13u             $ logic gate
xg3ip d3t e3t vdd vdd sg13_lv_pmos w=0.8u l=0.13u              $ logic inverter
xg3in d3t e3t vss vss sg13_lv_nmos w=0.4u l=0.13u              $ logic inverter
xf3t1 f3ta d3t vdd vdd sg13_lv_pmos w=0.8u l=0.13u             $ TSPC flip-flop
xf3t2 f3tx t2x f3ta vdd sg13_lv_pmos w=0.8u l=0.13u            $ TSPC flip-flop
xf3t3 f3tx d3t vss vss sg13_lv_nmos w=0.4u l=0.13u             $ TSPC flip-flop
xf3t4 f3ty t2x vdd vdd sg13_lv_pmos w=0.6u l=0.13u             $ TSPC flip-flop
xf3t5 f3ty f3tx f3tb vss sg13_lv_nmos w=0.6u l=0.13u           $ TSPC flip-flop
xf3t6 f3tb t2x vss vss sg13_lv_nmos w=0.6u l=0.13u             $ TSPC flip-flop
xf3t7 t3 f3ty vdd vdd sg13_lv_pmos w=0.8u l=0.13u              $ TSPC flip-flop
xf3t8 t3 t2x f3tc vss sg13_lv_nmos w=0.6u l=0.13u              $ TSPC flip-flop
xf3t9 f3tc f3ty vss vss sg13_lv_nmos w=0.6u l=0.13u            $ TSPC flip-flop
xb3t1p t3b t3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u              $ logic inverter
xb3t1n t3b t3 vss vss sg13_lv_nmos w=0.4u l=0.13u              $ logic inverter
xb3t2p t3x t3b vdd vdd sg13_lv_pmos w=1.2u l=0.13u             $ logic inverter
xb3t2n t3x t3b vss vss sg13_lv_nmos w=0.6u l=0.13u             $ logic inverter
xg3mpa1 g3mx m4x vdd vdd sg13_lv_pmos w=1.2u l=0.13u           $ not (t and (m4 or not run))
xg3mpa2 d3m runb g3mx vdd sg13_lv_pmos w=1.2u l=0.13u          $ logic gate
xg3mpb d3m t3x vdd vdd sg13_lv_pmos w=0.8u l=0.13u             $ logic gate
xg3mna1 d3m m4x g3my vss sg13_lv_nmos w=0.6u l=0.13u           $ logic gate
xg3mna2 d3m runb g3my vss sg13_lv_nmos w=0.6u l=0.13u          $ logic gate
xg3mnb g3my t3x vss vss sg13_lv_nmos w=0.6u l=0.13u            $ logic gate
xf3m1 f3ma d3m vdd vdd sg13_lv_pmos w=0.8u l=0.13u             $ TSPC flip-flop
xf3m2 f3mx t2x f3ma vdd sg13_lv_pmos w=0.8u l=0.13u            $ TSPC flip-flop
xf3m3 f3mx d3m vss vss sg13_lv_nmos w=0.4u l=0.13u             $ TSPC flip-flop
xf3m4 f3my t2x vdd vdd sg13_lv_pmos w=0.6u l=0.13u             $ TSPC flip-flop
xf3m5 f3my f3mx f3mb vss sg13_lv_nmos w=0.6u l=0.13u           $ TSPC flip-flop
xf3m6 f3mb t2x vss vss sg13_lv_nmos w=0.6u l=0.13u             $ TSPC flip-flop
xf3m7 m3 f3my vdd vdd sg13_lv_pmos w=0.8u l=0.13u              $ TSPC flip-flop
xf3m8 m3 t2x f3mc vss sg13_lv_nmos w=0.6u l=0.13u              $ TSPC flip-flop
xf3m9 f3mc f3my vss vss sg13_lv_nmos w=0.6u l=0.13u            $ TSPC flip-flop
xb3m1p m3b m3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u              $ drives the wider inverter below
xb3m1n m3b m3 vss vss sg13_lv_nmos w=0.6u l=0.13u              $ drives the wider inverter below
xb3m2p m3x m3b vdd vdd sg13_lv_pmos w=2.4u l=0.13u             $ wide, so the out edge hardly depends on the word
xb3m2n m3x m3b vss vss sg13_lv_nmos w=1.2u l=0.13u             $ wide, so the out edge hardly depends on the word

* cell 4 (TSPC), clocked by t3
* While run is low it is held at t = 0, m = 1, its state just after the mod edge,
* so that it restarts in step with the cycle when run rises.
xg4tpa1 g4tx m4x vdd vdd sg13_lv_pmos w=1.6u l=0.13u           $ logic gate
xg4tpa2 g4tx p3 vdd vdd sg13_lv_pmos w=1.6u l=0.13u            $ logic gate
xg4tpb g4tz t4x g4tx vdd sg13_lv_pmos w=1.6u l=0.13u           $ logic gate
xg4tpc e4t runb g4tz vdd sg13_lv_pmos w=1.6u l=0.13u           $ logic gate
xg4tna1 e4t m4x g4ty vss sg13_lv_nmos w=0.6u l=0.13u           $ logic gate
xg4tna2 g4ty p3 vss vss sg13_lv_nmos w=0.6u l=0.13u            $ logic gate
xg4tnb e4t t4x vss vss sg13_lv_nmos w=0.4u l=0.13u             $ logic gate
xg4tnc e4t runb vss vss sg13_lv_nmos w=0.4u l=0.13u            $ logic gate
xg4ip d4t e4t vdd vdd sg13_lv_pmos w=0.8u l=0.13u              $ logic inverter
xg4in d4t e4t vss vss sg13_lv_nmos w=0.4u l=0.13u              $ logic inverter
xf4t1 f4ta d4t vdd vdd sg13_lv_pmos w=0.8u l=0.13u             $ TSPC flip-flop
xf4t2 f4tx t3x f4ta vdd sg13_lv_pmos w=0.8u l=0.13u            $ TSPC flip-flop
xf4t3 f4tx d4t vss vss sg13_lv_nmos w=0.4u l=0.13u             $ TSPC flip-flop
xf4t4 f4ty t3x vdd vdd sg13_lv_pmos w=0.6u l=0.13u             $ TSPC flip-flop
xf4t5 f4ty f4tx f4tb vss sg13_lv_nmos w=0.6u l=0.13u           $ TSPC flip-flop
xf4t6 f4tb t3x vss vss sg13_lv_nmos w=0.6u l=0.13u             $ TSPC flip-flop
xf4t7 t4 f4ty vdd vdd sg13_lv_pmos w=0.8u l=0.13u              $ TSPC flip-flop
xf4t8 t4 t3x f4tc vss sg13_lv_nmos w=0.6u l=0.13u              $ TSPC flip-flop
xf4t9 f4tc f4ty vss vss sg13_lv_nmos w=0.6u l=0.13u            $ TSPC flip-flop
xb4t1p t4b t4 vdd vdd sg13_lv_pmos w=0.8u l=0.13u              $ logic inverter
xb4t1n t4b t4 vss vss sg13_lv_nmos w=0.4u l=0.13u              $ logic inverter
xb4t2p t4x t4b vdd vdd sg13_lv_pmos w=0.8u l=0.13u             $ logic inverter
xb4t2n t4x t4b vss vss sg13_lv_nmos w=0.4u l=0.13u             $ logic inverter
xg4mpa g4mx t4x vdd vdd sg13_lv_pmos w=1.2u l=0.13u            $ not (t or not run)
xg4mpb d4m runb g4mx vdd sg13_lv_pmos w=1.2u l=0.13u           $ logic gate
xg4mna d4m t4x vss vss sg13_lv_nmos w=0.4u l=0.13u             $ logic gate
xg4mnb d4m runb vss vss sg13_lv_nmos w=0.4u l=0.13u            $ logic gate
xf4m1 f4ma d4m vdd vdd sg13_lv_pmos w=0.8u l=0.13u             $ TSPC flip-flop
xf4m2 f4mx t3x f4ma vdd sg13_lv_pmos w=0.8u l=0.13u            $ TSPC flip-flop
xf4m3 f4mx d4m vss vss sg13_lv_nmos w=0.4u l=0.13u             $ TSPC flip-flop
xf4m4 f4my t3x vdd vdd sg13_lv_pmos w=0.6u l=0.13u             $ TSPC flip-flop
xf4m5 f4my f4mx f4mb vss sg13_lv_nmos w=0.6u l=0.13u           $ TSPC flip-flop
xf4m6 f4mb t3x vss vss sg13_lv_nmos w=0.6u l=0.13u             $ TSPC flip-flop
xf4m7 m4 f4my vdd vdd sg13_lv_pmos w=0.8u l=0.13u              $ TSPC flip-flop
xf4m8 m4 t3x f4mc vss sg13_lv_nmos w=0.6u l=0.13u              $ TSPC flip-flop
xf4m9 f4mc f4my vss vss sg13_lv_nmos w=0.6u l=0.13u            $ TSPC flip-flop
xb4m1p m4b m4 vdd vdd sg13_lv_pmos w=0.8u l=0.13u              $ logic inverter
xb4m1n m4b m4 vss vss sg13_lv_nmos w=0.4u l=0.13u              $ logic inverter
xb4m2p m4x m4b vdd vdd sg13_lv_pmos w=0.8u l=0.13u             $ logic inverter
xb4m2n m4x m4b vss vss sg13_lv_nmos w=0.4u l=0.13u             $ logic inverter

* output, rising with the mod edge of cell 3
* Every swallow of a cycle comes after this edge, so the word registered here sets
* the next period, and the register has four I periods before cell 1 reads p0.
xo1p outa m3x vdd vdd sg13_lv_pmos w=2.4u l=0.13u              $ drives the wide inverter below
xo1n outa m3x vss vss sg13_lv_nmos w=1.2u l=0.13u              $ drives the wide inverter below
xo2p out outa vdd vdd sg13_lv_pmos w=4.8u l=0.13u              $ drives the PFD, the MASH and the ratio register, wide so their state hardly moves the edge
xo2n out outa vss vss sg13_lv_nmos w=2.4u l=0.13u              $ drives the PFD, the MASH and the ratio register, wide so their state hardly moves the edge
xo3p outb out vdd vdd sg13_lv_pmos w=1.2u l=0.13u              $ logic inverter
xo3n outb out vss vss sg13_lv_nmos w=0.6u l=0.13u              $ logic inverter
xo4p outc outb vdd vdd sg13_lv_pmos w=1.2u l=0.13u             $ logic inverter
xo4n outc outb vss vss sg13_lv_nmos w=0.6u l=0.13u             $ logic inverter
cw_out out vss 5f                                              $ wire estimate, to the PFD and the MASH

* ratio register, loaded on the rising edge of out
xr0in r0a outb n0 vss sg13_lv_nmos w=0.3u l=0.13u              $ minimum transmission gate
xr0ip r0a outc n0 vdd sg13_lv_pmos w=0.3u l=0.13u              $ minimum transmission gate
xr0mp r0b r0a vdd vdd sg13_lv_pmos w=0.3u l=0.13u              $ static, holds for a whole cycle
xr0mn r0b r0a vss vss sg13_lv_nmos w=0.3u l=0.13u              $ static, holds for a whole cycle
xr0fp r0c r0b vdd vdd sg13_lv_pmos w=0.3u l=0.13u              $ static latch, minimum
xr0fn r0c r0b vss vss sg13_lv_nmos w=0.3u l=0.13u              $ static latch, minimum
xr0kn r0a outc r0c vss sg13_lv_nmos w=0.3u l=0.13u             $ minimum transmission gate
xr0kp r0a outb r0c vdd sg13_lv_pmos w=0.3u l=0.13u             $ minimum transmission gate
xr0on r0d outc r0b vss sg13_lv_nmos w=0.3u l=0.13u             $ minimum transmission gate
xr0op r0d outb r0b vdd sg13_lv_pmos w=0.3u l=0.13u             $ minimum transmission gate
xr0sp p0 r0d vdd vdd sg13_lv_pmos w=0.6u l=0.13u               $ drives the register output
xr0sn p0 r0d vss vss sg13_lv_nmos w=0.3u l=0.13u               $ drives the register output
xr0gp r0e p0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u               $ static latch, minimum
xr0gn r0e p0 vss vss sg13_lv_nmos w=0.3u l=0.13u               $ static latch, minimum
xr0hn r0d outb r0e vss sg13_lv_nmos w=0.3u l=0.13u             $ minimum transmission gate
xr0hp r0d outc r0e vdd sg13_lv_pmos w=0.3u l=0.13u             $ minimum transmission gate
xr1in r1a outb n1 vss sg13_lv_nmos w=0.3u l=0.13u              $ minimum transmission gate
xr1ip r1a outc n1 vdd sg13_lv_pmos w=0.3u l=0.13u              $ minimum transmission gate
xr1mp r1b r1a vdd vdd sg13_lv_pmos w=0.3u l=0.13u              $ static latch, minimum
xr1mn r1b r1a vss vss sg13_lv_nmos w=0.3u l=0.13u              $ static latch, minimum
xr1fp r1c r1b vdd vdd sg13_lv_pmos w=0.3u l=0.13u              $ static latch, minimum
xr1fn r1c r1b vss vss sg13_lv_nmos w=0.3u l=0.13u              $ static latch, minimum
xr1kn r1a outc r1c vss sg13_lv_nmos w=0.3u l=0.13u             $ minimum transmission gate
xr1kp r1a outb r1c vdd sg13_lv_pmos w=0.3u l=0.13u             $ minimum transmission gate
xr1on r1d outc r1b vss sg13_lv_nmos w=0.3u l=0.13u             $ minimum transmission gate
xr1op r1d outb r1b vdd sg13_lv_pmos w=0.3u l=0.13u             $ minimum transmission gate
xr1sp p1 r1d vdd vdd sg13_lv_pmos w=0.6u l=0.13u               $ drives the register output
xr1sn p1 r1d vss vss sg13_lv_nmos w=0.3u l=0.13u               $ drives the register output
xr1gp r1e p1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u               $ static latch, minimum
xr1gn r1e p1 vss vss sg13_lv_nmos w=0.3u l=0.13u               $ static latch, minimum
xr1hn r1d outb r1e vss sg13_lv_nmos w=0.3u l=0.13u             $ minimum transmission gate
xr1hp r1d outc r1e vdd sg13_lv_pmos w=0.3u l=0.13u             $ minimum transmission gate
xr2in r2a outb n2 vss sg13_lv_nmos w=0.3u l=0.13u              $ minimum transmission gate
xr2ip r2a outc n2 vdd sg13_lv_pmos w=0.3u l=0.13u              $ minimum transmission gate
xr2mp r2b r2a vdd vdd sg13_lv_pmos w=0.3u l=0.13u              $ static latch, minimum
xr2mn r2b r2a vss vss sg13_lv_nmos w=0.3u l=0.13u              $ static latch, minimum
xr2fp r2c r2b vdd vdd sg13_lv_pmos w=0.3u l=0.13u              $ static latch, minimum
xr2fn r2c r2b vss vss sg13_lv_nmos w=0.3u l=0.13u              $ static latch, minimum
xr2kn r2a outc r2c vss sg13_lv_nmos w=0.3u l=0.13u             $ minimum transmission gate
xr2kp r2a outb r2c vdd sg13_lv_pmos w=0.3u l=0.13u             $ minimum transmission gate
xr2on r2d outc r2b vss sg13_lv_nmos w=0.3u l=0.13u             $ minimum transmission gate
xr2op r2d outb r2b vdd sg13_lv_pmos w=0.3u l=0.13u             $ minimum transmission gate
xr2sp p2 r2d vdd vdd sg13_lv_pmos w=0.6u l=0.13u               $ drives the register output
xr2sn p2 r2d vss vss sg13_lv_nmos w=0.3u l=0.13u               $ drives the register output
xr2gp r2e p2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u               $ static latch, minimum
xr2gn r2e p2 vss vss sg13_lv_nmos w=0.3u l=0.13u               $ static latch, minimum
xr2hn r2d outb r2e vss sg13_lv_nmos w=0.3u l=0.13u             $ minimum transmission gate
xr2hp r2d outc r2e vdd sg13_lv_pmos w=0.3u l=0.13u             $ minimum transmission gate
xr3in r3a outb n3 vss sg13_lv_nmos w=0.3u l=0.13u              $ minimum transmission gate
xr3ip r3a outc n3 vdd sg13_lv_pmos w=0.3u l=0.13u              $ minimum transmission gate
xr3mp r3b r3a vdd vdd sg13_lv_pmos w=0.3u l=0.13u              $ static latch, minimum
xr3mn r3b r3a vss vss sg13_lv_nmos w=0.3u l=0.13u              $ static latch, minimum
xr3fp r3c r3b vdd vdd sg13_lv_pmos w=0.3u l=0.13u              $ static latch, minimum
xr3fn r3c r3b vss vss sg13_lv_nmos w=0.3u l=0.13u              $ static latch, minimum
xr3kn r3a outc r3c vss sg13_lv_nmos w=0.3u l=0.13u             $ minimum transmission gate
xr3kp r3a outb r3c vdd sg13_lv_pmos w=0.3u l=0.13u             $ minimum transmission gate
xr3on r3d outc r3b vss sg13_lv_nmos w=0.3u l=0.13u             $ minimum transmission gate
xr3op r3d outb r3b vdd sg13_lv_pmos w=0.3u l=0.13u             $ minimum transmission gate
xr3sp p3 r3d vdd vdd sg13_lv_pmos w=0.6u l=0.13u               $ drives the register output
xr3sn p3 r3d vss vss sg13_lv_nmos w=0.3u l=0.13u               $ drives the register output
xr3gp r3e p3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u               $ static latch, minimum
xr3gn r3e p3 vss vss sg13_lv_nmos w=0.3u l=0.13u               $ static latch, minimum
xr3hn r3d outb r3e vss sg13_lv_nmos w=0.3u l=0.13u             $ minimum transmission gate
xr3hp r3d outc r3e vdd sg13_lv_pmos w=0.3u l=0.13u             $ minimum transmission gate
xr4in r4a outb n4 vss sg13_lv_nmos w=0.3u l=0.13u              $ minimum transmission gate
xr4ip r4a outc n4 vdd sg13_lv_pmos w=0.3u l=0.13u              $ minimum transmission gate
xr4mp r4b r4a vdd vdd sg13_lv_pmos w=0.3u l=0.13u              $ static latch, minimum
xr4mn r4b r4a vss vss sg13_lv_nmos w=0.3u l=0.13u              $ static latch, minimum
xr4fp r4c r4b vdd vdd sg13_lv_pmos w=0.3u l=0.13u              $ static latch, minimum
xr4fn r4c r4b vss vss sg13_lv_nmos w=0.3u l=0.13u              $ static latch, minimum
xr4kn r4a outc r4c vss sg13_lv_nmos w=0.3u l=0.13u             $ minimum transmission gate
xr4kp r4a outb r4c vdd sg13_lv_pmos w=0.3u l=0.13u             $ minimum transmission gate
xr4on r4d outc r4b vss sg13_lv_nmos w=0.3u l=0.13u             $ minimum transmission gate
xr4op r4d outb r4b vdd sg13_lv_pmos w=0.3u l=0.13u             $ minimum transmission gate
xr4sp run r4d vdd vdd sg13_lv_pmos w=0.6u l=0.13u              $ drives the register output
xr4sn run r4d vss vss sg13_lv_nmos w=0.3u l=0.13u              $ drives the register output
xr4gp r4e run vdd vdd sg13_lv_pmos w=0.3u l=0.13u              $ static latch, minimum
xr4gn r4e run vss vss sg13_lv_nmos w=0.3u l=0.13u              $ static latch, minimum
xr4hn r4d outb r4e vss sg13_lv_nmos w=0.3u l=0.13u             $ minimum transmission gate
xr4hp r4d outc r4e vdd sg13_lv_pmos w=0.3u l=0.13u             $ minimum transmission gate
xrrp runb run vdd vdd sg13_lv_pmos w=0.8u l=0.13u              $ logic inverter
xrrn runb run vss vss sg13_lv_nmos w=0.4u l=0.13u              $ logic inverter

* keepers on the TSPC outputs
* A stopped clock leaves these outputs held by nothing, and the kit's transistors add no
* conductance there, so the operating point was lost at some corners. Weak keepers make
* each output static. They are some twenty times weaker than the stages that drive them.
xkt2p t2 t2b vdd vdd sg13_lv_pmos w=0.15u l=0.5u               $ minimum, long and weak
xkt2n t2 t2b vss vss sg13_lv_nmos w=0.15u l=0.5u               $ minimum, long and weak
xkm2p m2 m2b vdd vdd sg13_lv_pmos w=0.15u l=0.5u               $ minimum, long and weak
xkm2n m2 m2b vss vss sg13_lv_nmos w=0.15u l=0.5u               $ minimum, long and weak
xkt3p t3 t3b vdd vdd sg13_lv_pmos w=0.15u l=0.5u               $ minimum, long and weak
xkt3n t3 t3b vss vss sg13_lv_nmos w=0.15u l=0.5u               $ minimum, long and weak
xkm3p m3 m3b vdd vdd sg13_lv_pmos w=0.15u l=0.5u               $ minimum, long and weak
xkm3n m3 m3b vss vss sg13_lv_nmos w=0.15u l=0.5u               $ minimum, long and weak
xkt4p t4 t4b vdd vdd sg13_lv_pmos w=0.15u l=0.5u               $ minimum, long and weak
xkt4n t4 t4b vss vss sg13_lv_nmos w=0.15u l=0.5u               $ minimum, long and weak
xkm4p m4 m4b vdd vdd sg13_lv_pmos w=0.15u l=0.5u               $ minimum, long and weak
xkm4n m4 m4b vss vss sg13_lv_nmos w=0.15u l=0.5u               $ minimum, long and weak
.ends bq_mmd
