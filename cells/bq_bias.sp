* bq_bias: constant-gm core, a supply-over-rppd leg and a pump leg
.subckt bq_bias vdd vss en ib_cp ib_vco ib_div2 ib_mmd ib_obi ib_obq ib_obi2 ib_obq2

* enable
xmeni enb en vss vss sg13_lv_nmos w=0.5u l=0.13u        $ logic inverter
xmepi enb en vdd vdd sg13_lv_pmos w=1u l=0.13u          $ logic inverter

* constant-gm core, 20 uA a branch at tt
xmn1 nb nb vss vss sg13_lv_nmos w=4u l=1u               $ moderate inversion, long for low mismatch
xmn2 pb nb deg vss sg13_lv_nmos w=16u l=1u ng=4         $ four times mn1 sets the gm ratio
xrs deg vss vss rppd w=1u l=19.2u                       $ sets gm = 1/rs
xmp1 pa1 pb vdd vdd sg13_lv_pmos w=16u l=1u ng=4        $ same size as every sourced output
xmp1c nb pc pa1 vdd sg13_lv_pmos w=16u l=1u ng=4        $ cascode, matches output headroom
xmp2 pa2 pb vdd vdd sg13_lv_pmos w=16u l=1u ng=4        $ same size as every sourced output
xmp2c pb pc pa2 vdd sg13_lv_pmos w=16u l=1u ng=4        $ low-voltage cascode diode

* pMOS cascode bias, 10 uA
* pc drives nine 16 um cascode gates, and at 5 uA it came up too late for start-up at slow.
xmpcb pc pc vdd vdd sg13_lv_pmos w=1.4u l=1u            $ five times the core current density
xmncb pc nb vss vss sg13_lv_nmos w=2u l=1u              $ half copy of mn1

* start-up
xms1 nb st vdd vdd sg13_lv_pmos w=0.3u l=2u             $ injects a few uA into nb while st is low
xms2 sa pb vdd vdd sg13_lv_pmos w=4u l=1u               $ 5 uA copy lifts st once the core runs
xms2c st pc sa vdd sg13_lv_pmos w=4u l=1u               $ cascode, so st stays low until pc is right
xms3 st en vss vss sg13_lv_nmos w=0.15u l=20u           $ weak pull-down, under 1 uA
xms4 st en vdd vdd sg13_lv_pmos w=0.5u l=0.13u          $ holds the injector off when disabled

* disable
xmd1 pb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u          $ switch
xmd2 nb enb vss vss sg13_lv_nmos w=0.5u l=0.13u         $ switch
xmd3 pc en vdd vdd sg13_lv_pmos w=0.5u l=0.13u          $ switch

* sourced outputs, 20 uA each
xmo1 po1 pb vdd vdd sg13_lv_pmos w=16u l=1u ng=4        $ mirror of mp2
xmo1c ib_div2 pc po1 vdd sg13_lv_pmos w=16u l=1u ng=4   $ cascode
xmo2 po2 pb vdd vdd sg13_lv_pmos w=16u l=1u ng=4        $ mirror of mp2
xmo2c ib_mmd pc po2 vdd sg13_lv_pmos w=16u l=1u ng=4    $ cascode
xmo3 po3 pb vdd vdd sg13_lv_pmos w=16u l=1u ng=4        $ mirror of mp2
xmo3c ib_obi pc po3 vdd sg13_lv_pmos w=16u l=1u ng=4    $ cascode
xmo4 po4 pb vdd vdd sg13_lv_pmos w=16u l=1u ng=4        $ mirror of mp2
xmo4c ib_obq pc po4 vdd sg13_lv_pmos w=16u l=1u ng=4    $ cascode
* Each buffer of the second pair gets its own copy, because two buffers on one
* reference would split it and widen their trim step.
xmo6 po6 pb vdd vdd sg13_lv_pmos w=16u l=1u ng=4        $ mirror of mp2
xmo6c ib_obi2 pc po6 vdd sg13_lv_pmos w=16u l=1u ng=4   $ cascode
xmo7 po7 pb vdd vdd sg13_lv_pmos w=16u l=1u ng=4        $ mirror of mp2
xmo7c ib_obq2 pc po7 vdd sg13_lv_pmos w=16u l=1u ng=4   $ cascode

* supply-over-resistor leg, vdd/4 across rleg
xrd1 vdd dv1 vss rppd w=0.5u l=58u                      $ unit of the divider, only the ratio matters
xrd2 dv1 dv2 vss rppd w=0.5u l=58u                      $ unit
xrd3 dv2 tap vss rppd w=0.5u l=58u                      $ unit
xrd4 tap dsw vss rppd w=0.5u l=58u                      $ unit
xmdsw dsw en vss vss sg13_lv_nmos w=8u l=0.13u ng=2     $ 60 ohm, 0.2% of the tap
xrl s vss vss rppd w=1u l=117u                          $ 30 kohm, 10 uA at tt

* leg amplifier, two stages
xmat tail pb vdd vdd sg13_lv_pmos w=4u l=1u             $ 5 uA tail
xmai1 ad tap tail tail sg13_lv_pmos w=4u l=1u           $ pMOS pair for the 0.3 V input
xmai2 o1 s tail tail sg13_lv_pmos w=4u l=1u             $ pMOS pair
xmal1 ad ad vss vss sg13_lv_nmos w=1u l=2u              $ load
xmal2 o1 ad vss vss sg13_lv_nmos w=1u l=2u              $ load
xma2n gv o1 vss vss sg13_lv_nmos w=4u l=2u              $ four loads at twice the load current
xma2p gv pb vdd vdd sg13_lv_pmos w=8u l=1u ng=2         $ 10 uA
xrz gv cz vss rppd w=0.5u l=20u                         $ moves the Miller zero
xcc cz o1 cap_cmim w=30u l=30u                          $ Miller
xmf s gv vdd vdd sg13_lv_pmos w=4u l=2u                 $ leg device, long for the copies
xmd4 gv en vdd vdd sg13_lv_pmos w=0.5u l=0.13u          $ switch
xmd7 o1 enb vss vss sg13_lv_nmos w=0.5u l=0.13u         $ switch

* sink reference, low-voltage cascode
xmr1 ng gv vdd vdd sg13_lv_pmos w=4u l=2u               $ 10 uA copy of mf
xmrc ng nc nx vss sg13_lv_nmos w=4u l=2u                $ cascode
xmr nx ng vss vss sg13_lv_nmos w=4u l=2u                $ reference of the sunk outputs
xmnb nc gv vdd vdd sg13_lv_pmos w=2u l=2u               $ 5 uA copy of mf
xmnc nc nc vss vss sg13_lv_nmos w=1u l=5u               $ five times the mirror current density
xmd5 ng enb vss vss sg13_lv_nmos w=0.5u l=0.13u         $ switch

* pump leg, vdd/4 across rhigh and rppd in series
* The rhigh share sets how fast ib_cp rises with temperature, against the fall of
* Kvco. Move it by resizing xrh_cp and xrp_cp together, keeping 30 kohm at 27 C.
xrh_cp s_cp rm_cp vss rhigh w=1u l=12.56u               $ 18.6 kohm, a 62% share gives x1.26 from -40 to 125 C
xrp_cp rm_cp vss vss rppd w=1u l=44.39u                 $ 11.4 kohm, 30 kohm in all at 27 C

* pump leg amplifier, a copy of the leg amplifier
xmat_cp tail_cp pb vdd vdd sg13_lv_pmos w=4u l=1u       $ 5 uA tail
xmai1_cp ad_cp tap tail_cp tail_cp sg13_lv_pmos w=4u l=1u $ pMOS pair for the 0.3 V input
xmai2_cp o1_cp s_cp tail_cp tail_cp sg13_lv_pmos w=4u l=1u $ pMOS pair
xmal1_cp ad_cp ad_cp vss vss sg13_lv_nmos w=1u l=2u     $ load
xmal2_cp o1_cp ad_cp vss vss sg13_lv_nmos w=1u l=2u     $ load
xma2n_cp gv_cp o1_cp vss vss sg13_lv_nmos w=4u l=2u     $ four loads at twice the load current
xma2p_cp gv_cp pb vdd vdd sg13_lv_pmos w=8u l=1u ng=2   $ 10 uA
xrz_cp gv_cp cz_cp vss rppd w=0.5u l=20u                $ moves the Miller zero
xcc_cp cz_cp o1_cp cap_cmim w=30u l=30u                 $ Miller
xmf_cp s_cp gv_cp vdd vdd sg13_lv_pmos w=4u l=2u        $ leg device, long for the copies
xmd8 gv_cp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u       $ switch
xmd9 o1_cp enb vss vss sg13_lv_nmos w=0.5u l=0.13u      $ switch

* pump sink reference, low-voltage cascode
xmr1_cp ng_cp gv_cp vdd vdd sg13_lv_pmos w=4u l=2u      $ 10 uA copy of mf_cp
xmrc_cp ng_cp nc_cp nx_cp vss sg13_lv_nmos w=4u l=2u    $ cascode
xmr_cp nx_cp ng_cp vss vss sg13_lv_nmos w=4u l=2u       $ reference of xmocp
xmnb_cp nc_cp gv_cp vdd vdd sg13_lv_pmos w=2u l=2u      $ 5 uA copy of mf_cp
xmnc_cp nc_cp nc_cp vss vss sg13_lv_nmos w=1u l=5u      $ five times the mirror current density
xmd10 ng_cp enb vss vss sg13_lv_nmos w=0.5u l=0.13u     $ switch

* sunk outputs
xmocp ny1 ng_cp vss vss sg13_lv_nmos w=4u l=2u          $ 10 uA
xmocpc ib_cp nc_cp ny1 vss sg13_lv_nmos w=4u l=2u       $ cascode
xmovco ny2 ng vss vss sg13_lv_nmos w=20u l=2u ng=5      $ 50 uA, five units
xmovcoc ib_vco nc ny2 vss sg13_lv_nmos w=20u l=2u ng=5  $ cascode

* wire estimates
cw_pb pb vss 20f                                        $ wire estimate
cw_pc pc vss 20f                                        $ wire estimate
cw_ng ng vss 10f                                        $ wire estimate
cw_nc nc vss 10f                                        $ wire estimate
cw_ng_cp ng_cp vss 10f                                  $ wire estimate
cw_nc_cp nc_cp vss 10f                                  $ wire estimate
.ends bq_bias
