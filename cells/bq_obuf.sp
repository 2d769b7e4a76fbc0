* bq_obuf: CML-to-CMOS output buffer with duty trim
.subckt bq_obuf vdd vss inp inn t0 t1 t2 t3 t4 ib en out

* bias
xmb ib ib vss vss sg13_lv_nmos w=5u l=1u                 $ diode for 20 uA, long for mirror accuracy
xmt tail ib vss vss sg13_lv_nmos w=110u l=1u ng=22       $ x22 mirror in the diode's 5 um fingers, 420 uA of tail

* preamp
* The chain takes pan, so out follows inp.
xm1 pan inp tail vss sg13_lv_nmos w=6u l=0.13u ng=3      $ wide for gain on the 0.3 V input at ss and -40 C, 10 fF a side
xm2 pap inn tail vss sg13_lv_nmos w=6u l=0.13u ng=3      $ matches xm1, so inn loads the divider as inp
xr1 vdd pan vss rppd w=0.5u l=3.9u                       $ 2 kohm, 0.5 V of swing at 1.84 GHz
xr2 vdd pap vss rppd w=0.5u l=3.9u                       $ matches xr1

* coupling and self-bias
* The first inverter's input is coupled in and biased from a replica of that
* inverter, so it slices at its own threshold at every corner.
xc1 pan gp cap_cmim w=12u l=12u                          $ 218 fF, passes 0.75 of the swing
xc2 pap gn cap_cmim w=12u l=12u                          $ matches xc1
xrtp vm gp vss rppd w=0.5u l=5u                          $ 2.6 kohm, 0.7 ns with the coupling cap
xrtn vm gn vss rppd w=0.5u l=5u                          $ matches xrtp
xcd gn vss cap_cmim w=5u l=5u                            $ 38 fF, stands for the first inverter on pap's side
xnr vm vm vss vss sg13_lv_nmos w=4u l=0.13u ng=2         $ replica, same fingers as the first inverter
xpr vm vm vr vdd sg13_lv_pmos w=8u l=0.13u ng=2          $ replica of xp1
xhr vr vss vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4       $ always on, copies the first inverter's enable header
xcv vm vss cap_cmim w=12u l=12u                          $ 218 fF, keeps gp and gn apart

* trim reference
* The trim current adds a copy of ib to a copy of the replica current. The
* replica part grows where the chain is fast and the duty moves less a mV, so
* the sum holds the step near 0.45% over the corners.
xmib pa ib vss vss sg13_lv_nmos w=3.7u l=1u              $ 0.7 of ib
xmsense pa vm vss vss sg13_lv_nmos w=0.28u l=0.13u       $ 5% of the replica current, 4.5 uA at tt
xmpa pa pa vdd vdd sg13_lv_pmos w=2.5u l=1u              $ diode
xmpb nb pa vdd vdd sg13_lv_pmos w=1.5u l=1u              $ 0.6 copy, 11.3 uA into the trim diode at tt
xmnb nb nb vss vss sg13_lv_nmos w=4.8u l=4u              $ trim diode, 16 units
xmq pd nb sq vss sg13_lv_nmos w=4.8u l=4u                $ copy of the MSB sink
xmqs sq vdd vss vss sg13_lv_nmos w=0.3u l=0.13u          $ copy of the MSB switch
xmpd pd pd vdd vdd sg13_lv_pmos w=8u l=2u ng=2           $ wide enough that pd sits at gp, as the MSB drain
xmps gp pd vdd vdd sg13_lv_pmos w=8u l=2u ng=2           $ 16 units into gp, cancels the MSB at code 16

* trim sinks, binary, all off at code 0
xmd0 gp nb s0 vss sg13_lv_nmos w=0.3u l=4u               $ unit, 0.7 uA at tt
xms0 s0 t0 vss vss sg13_lv_nmos w=0.3u l=0.13u           $ switch
xmd1 gp nb s1 vss sg13_lv_nmos w=0.6u l=4u               $ 2 units
xms1 s1 t1 vss vss sg13_lv_nmos w=0.3u l=0.13u           $ switch
xmd2 gp nb s2 vss sg13_lv_nmos w=1.2u l=4u               $ 4 units
xms2 s2 t2 vss vss sg13_lv_nmos w=0.3u l=0.13u           $ switch
xmd3 gp nb s3 vss sg13_lv_nmos w=2.4u l=4u               $ 8 units
xms3 s3 t3 vss vss sg13_lv_nmos w=0.3u l=0.13u           $ switch
xmd4 gp nb s4 vss sg13_lv_nmos w=4.8u l=4u               $ 16 units
xms4 s4 t4 vss vss sg13_lv_nmos w=0.3u l=0.13u           $ switch

* enable
* en low opens the first inverter's header and holds x1 low, so out stays low
* and the chain draws no current. The preamp keeps running, so the divider
* sees the same load either way.
xnen enb en vss vss sg13_lv_nmos w=0.5u l=0.13u          $ logic inverter
xpen enb en vdd vdd sg13_lv_pmos w=1u l=0.13u            $ logic inverter
xh1 v1 enb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4       $ twice xp1, drops a few mV
xnoff x1 enb vss vss sg13_lv_nmos w=0.3u l=0.13u         $ holds x1 low when disabled, small on x1

* converter and driver
xn1 x1 gp vss vss sg13_lv_nmos w=4u l=0.13u ng=2         $ 2 um fingers for matching with the replica
xp1 x1 gp v1 vdd sg13_lv_pmos w=8u l=0.13u ng=2          $ 4 um fingers as the replica, twice xn1
xn2 x2 x1 vss vss sg13_lv_nmos w=1u l=0.13u              $ small, keeps x1 fast
xp2 x2 x1 vdd vdd sg13_lv_pmos w=2u l=0.13u              $ twice xn2
xn3 x3 x2 vss vss sg13_lv_nmos w=2.5u l=0.13u            $ fan-out 2.5
xp3 x3 x2 vdd vdd sg13_lv_pmos w=5u l=0.13u              $ twice xn3
xn4 x4 x3 vss vss sg13_lv_nmos w=5u l=0.13u ng=2         $ fan-out 2
xp4 x4 x3 vdd vdd sg13_lv_pmos w=8.6u l=0.13u ng=2       $ sets the untrimmed duty, 51% here so that the drawn buffer sits near 50%
xn5 out x4 vss vss sg13_lv_nmos w=12u l=0.13u ng=4       $ 45 ps edges into 200 fF at tt
xp5 out x4 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4       $ twice xn5, equal edges
.ends bq_obuf
