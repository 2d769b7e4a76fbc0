* bq_cp: current-steering charge pump with a geometric current code
.subckt bq_cp vdd vss src srcb snk snkb ib icp0 icp1 icp2 icp3 preset pt0 pt1 out
* switch drive, preset parks both currents on the dump node
xiprn presetb preset vss vss sg13_lv_nmos w=0.3u l=0.13u    $ logic inverter
xiprp presetb preset vdd vdd sg13_lv_pmos w=0.6u l=0.13u    $ logic inverter
* Each switch turns on faster than its partner turns off, so the pair makes before it
* breaks and the current never stops for a short pulse.
xgsnn0 gsns presetb vss vss sg13_lv_nmos w=2u l=0.13u       $ source switch drive, fast fall
xgsnn1 srcoffb src gsns vss sg13_lv_nmos w=2u l=0.13u       $ source switch drive, fast fall
xgsnp0 srcoffb src vdd vdd sg13_lv_pmos w=0.5u l=0.13u      $ source switch drive, fast fall
xgsnp1 srcoffb presetb vdd vdd sg13_lv_pmos w=0.5u l=0.13u  $ source switch drive, fast fall
xgsfn0 srcon srcb vss vss sg13_lv_nmos w=1u l=0.13u         $ source dump drive, slow rise
xgsfn1 srcon preset vss vss sg13_lv_nmos w=1u l=0.13u       $ source dump drive, slow rise
xgsfp0 gsfs preset vdd vdd sg13_lv_pmos w=1u l=0.13u        $ source dump drive, slow rise
xgsfp1 srcon srcb gsfs vdd sg13_lv_pmos w=1u l=0.13u        $ source dump drive, slow rise
xgknn0 snkon snkb vss vss sg13_lv_nmos w=0.3u l=0.13u       $ sink switch drive, fast rise
xgknn1 snkon preset vss vss sg13_lv_nmos w=0.3u l=0.13u     $ sink switch drive, fast rise
xgknp0 gkns preset vdd vdd sg13_lv_pmos w=4u l=0.13u        $ sink switch drive, fast rise
xgknp1 snkon snkb gkns vdd sg13_lv_pmos w=4u l=0.13u        $ sink switch drive, fast rise
xgkfn0 gkfs presetb vss vss sg13_lv_nmos w=0.5u l=0.13u     $ sink dump drive, slow fall
xgkfn1 snkoffb snk gkfs vss sg13_lv_nmos w=0.5u l=0.13u     $ sink dump drive, slow fall
xgkfp0 snkoffb snk vdd vdd sg13_lv_pmos w=2u l=0.13u        $ sink dump drive, slow fall
xgkfp1 snkoffb presetb vdd vdd sg13_lv_pmos w=2u l=0.13u    $ sink dump drive, slow fall

* code decode
xic0n icpb0 icp0 vss vss sg13_lv_nmos w=0.3u l=0.13u        $ logic inverter
xic0p icpb0 icp0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u        $ logic inverter
xic1n icpb1 icp1 vss vss sg13_lv_nmos w=0.3u l=0.13u        $ logic inverter
xic1p icpb1 icp1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u        $ logic inverter
xic2n icpb2 icp2 vss vss sg13_lv_nmos w=0.3u l=0.13u        $ logic inverter
xic2p icpb2 icp2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u        $ logic inverter
xic3n icpb3 icp3 vss vss sg13_lv_nmos w=0.3u l=0.13u        $ logic inverter
xic3p icpb3 icp3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u        $ logic inverter
xsa0n0 sa0s icpb0 vss vss sg13_lv_nmos w=0.5u l=0.13u       $ one-hot, active low
xsa0n1 sela0b icpb1 sa0s vss sg13_lv_nmos w=0.5u l=0.13u    $ one-hot, active low
xsa0p0 sela0b icpb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u     $ one-hot, active low
xsa0p1 sela0b icpb0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u     $ one-hot, active low
xsa1n0 sa1s icp0 vss vss sg13_lv_nmos w=0.5u l=0.13u        $ one-hot, active low
xsa1n1 sela1b icpb1 sa1s vss sg13_lv_nmos w=0.5u l=0.13u    $ one-hot, active low
xsa1p0 sela1b icpb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u     $ one-hot, active low
xsa1p1 sela1b icp0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u      $ one-hot, active low
xsa2n0 sa2s icpb0 vss vss sg13_lv_nmos w=0.5u l=0.13u       $ one-hot, active low
xsa2n1 sela2b icp1 sa2s vss sg13_lv_nmos w=0.5u l=0.13u     $ one-hot, active low
xsa2p0 sela2b icp1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u      $ one-hot, active low
xsa2p1 sela2b icpb0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u     $ one-hot, active low
xsa3n0 sa3s icp0 vss vss sg13_lv_nmos w=0.5u l=0.13u        $ one-hot, active low
xsa3n1 sela3b icp1 sa3s vss sg13_lv_nmos w=0.5u l=0.13u     $ one-hot, active low
xsa3p0 sela3b icp1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u      $ one-hot, active low
xsa3p1 sela3b icp0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u      $ one-hot, active low
xsb0n0 selb0 icp3 vss vss sg13_lv_nmos w=0.3u l=0.13u       $ one-hot
xsb0n1 selb0 icp2 vss vss sg13_lv_nmos w=0.3u l=0.13u       $ one-hot
xsb0p0 sb0s icp2 vdd vdd sg13_lv_pmos w=1u l=0.13u          $ one-hot
xsb0p1 selb0 icp3 sb0s vdd sg13_lv_pmos w=1u l=0.13u        $ one-hot
xsb1n0 selb1 icp3 vss vss sg13_lv_nmos w=0.3u l=0.13u       $ one-hot
xsb1n1 selb1 icpb2 vss vss sg13_lv_nmos w=0.3u l=0.13u      $ one-hot
xsb1p0 sb1s icpb2 vdd vdd sg13_lv_pmos w=1u l=0.13u         $ one-hot
xsb1p1 selb1 icp3 sb1s vdd sg13_lv_pmos w=1u l=0.13u        $ one-hot
xsb2n0 selb2 icpb3 vss vss sg13_lv_nmos w=0.3u l=0.13u      $ one-hot
xsb2n1 selb2 icp2 vss vss sg13_lv_nmos w=0.3u l=0.13u       $ one-hot
xsb2p0 sb2s icp2 vdd vdd sg13_lv_pmos w=1u l=0.13u          $ one-hot
xsb2p1 selb2 icpb3 sb2s vdd sg13_lv_pmos w=1u l=0.13u       $ one-hot
xsb3n0 selb3 icpb3 vss vss sg13_lv_nmos w=0.3u l=0.13u      $ one-hot
xsb3n1 selb3 icpb2 vss vss sg13_lv_nmos w=0.3u l=0.13u      $ one-hot
xsb3p0 sb3s icpb2 vdd vdd sg13_lv_pmos w=1u l=0.13u         $ one-hot
xsb3p1 selb3 icpb3 sb3s vdd sg13_lv_pmos w=1u l=0.13u       $ one-hot

* reference diode, 10 uA from the bias
xmin ib ib vdd vdd sg13_lv_pmos w=14u l=2u ng=14            $ fourteen 1u fingers, the fine stage's unit

* fine stage, icp1 icp0 select about 1, r, r^2 or r^3 with r = 1.0676
xma0 ad0 ib vdd vdd sg13_lv_pmos w=14u l=2u ng=14           $ 14 fingers, 1.0000 against r^0 = 1.0000
xmsa0 na sela0b ad0 vdd sg13_lv_pmos w=1u l=0.13u           $ drain switch, 10 mV drop
xma1 ad1 ib vdd vdd sg13_lv_pmos w=15u l=2u ng=15           $ 15 fingers, 1.0714 against r^1 = 1.0676
xmsa1 na sela1b ad1 vdd sg13_lv_pmos w=1u l=0.13u           $ drain switch, 10 mV drop
xma2 ad2 ib vdd vdd sg13_lv_pmos w=16u l=2u ng=16           $ 16 fingers, 1.1429 against r^2 = 1.1397
xmsa2 na sela2b ad2 vdd sg13_lv_pmos w=1u l=0.13u           $ drain switch, 10 mV drop
xma3 ad3 ib vdd vdd sg13_lv_pmos w=17u l=2u ng=17           $ 17 fingers, 1.2143 against r^3 = 1.2167
xmsa3 na sela3b ad3 vdd sg13_lv_pmos w=1u l=0.13u           $ drain switch, 10 mV drop
xmnac na vcb nac vss sg13_lv_nmos w=13u l=0.5u ng=26        $ cascode, same fingers as the coarse stage's
xmna nac na vss vss sg13_lv_nmos w=13u l=2u ng=26           $ 26 fingers of 0.5u, the coarse stage's unit

* coarse stage, icp3 icp2 select about 1, r^4, r^8 or r^12
xmb0 bd0 na vss vss sg13_lv_nmos w=13u l=2u ng=26           $ 26 fingers, 1.0000 against r^0 = 1.0000
xmbc0 bs0 vcb bd0 vss sg13_lv_nmos w=13u l=0.5u ng=26       $ cascode at the reference's current density
xmsb0 pbn selb0 bs0 vss sg13_lv_nmos w=2u l=0.13u           $ drain switch
xmb1 bd1 na vss vss sg13_lv_nmos w=17u l=2u ng=34           $ 34 fingers, 1.3077 against r^4 = 1.2989
xmbc1 bs1 vcb bd1 vss sg13_lv_nmos w=17u l=0.5u ng=34       $ cascode at the reference's current density
xmsb1 pbn selb1 bs1 vss sg13_lv_nmos w=2u l=0.13u           $ drain switch
xmb2 bd2 na vss vss sg13_lv_nmos w=22u l=2u ng=44           $ 44 fingers, 1.6923 against r^8 = 1.6873
xmbc2 bs2 vcb bd2 vss sg13_lv_nmos w=22u l=0.5u ng=44       $ cascode at the reference's current density
xmsb2 pbn selb2 bs2 vss sg13_lv_nmos w=2u l=0.13u           $ drain switch
xmb3 bd3 na vss vss sg13_lv_nmos w=28.5u l=2u ng=57         $ 57 fingers, 2.1923 against r^12 = 2.1917
xmbc3 bs3 vcb bd3 vss sg13_lv_nmos w=28.5u l=0.5u ng=57     $ cascode at the reference's current density
xmsb3 pbn selb3 bs3 vss sg13_lv_nmos w=2u l=0.13u           $ drain switch
xmpb pbn pbn vdd vdd sg13_lv_pmos w=10u l=2u ng=5           $ five pump units, 10 to 27 uA, 2u long for a low gm/ID
xmvb vcb ib vdd vdd sg13_lv_pmos w=4u l=2u                  $ 5 uA for the cascode bias
xmnvb vcb vcb vss vss sg13_lv_nmos w=1u l=8u                $ sets about 0.2 V under the cascodes

* gate filters of the output mirrors
* The DAC chain puts nearly all of the pump's noise in lock on pbn and nbn, so the output mirrors take their
* gates through RC low-passes at 1.6 and 2.5 kHz. The caps are MIM because a thin-oxide cap this size would leak
* enough through the 6.5 Mohm to move the currents by tens of percent. Preset shorts the resistors, so a new
* code settles during the trim.
xrpf pbn pbf vss rhigh w=0.5u l=2000u                       $ about 6.5 Mohm, meandered
xcpf vdd pbf cap_cmim w=100u l=100u                         $ 15 pF, over the pump
xspfn pbn preset pbf vss sg13_lv_nmos w=2u l=0.13u          $ bypass in preset, pbn is 0.43 to 0.77 V
xspfp pbn presetb pbf vdd sg13_lv_pmos w=2u l=0.13u         $ bypass in preset, pbn is 0.43 to 0.77 V
xrnf nbn nbf vss rhigh w=0.5u l=2000u                       $ about 6.5 Mohm, meandered
xcnf nbf vss cap_cmim w=80u l=80u                           $ 9.6 pF, over the pump
xsnfn nbn preset nbf vss sg13_lv_nmos w=2u l=0.13u          $ bypass in preset
xsnfp nbn presetb nbf vdd sg13_lv_pmos w=2u l=0.13u         $ bypass in preset

* sink reference, cascoded like the sink
xmpc pcs pbf vdd vdd sg13_lv_pmos w=10u l=2u ng=5           $ copy of mpb
xmpcs nbn nck pcs vdd sg13_lv_pmos w=20u l=1u ng=5          $ cascode on nck, holds mpc near the drain voltage of mpb
xmncc nbn vcn nck vss sg13_lv_nmos w=20u l=0.5u ng=5        $ five cascode units
xmnc nck nbn vss vss sg13_lv_nmos w=10u l=2u ng=5           $ five sink units
xmpv vcn pbf vdd vdd sg13_lv_pmos w=8u l=2u ng=4            $ four units, so that vcn is quieter
xmnv vcn vcn vss vss sg13_lv_nmos w=4u l=2u ng=4            $ sets 0.1 to 0.2 V under the sink cascodes

* source
xmsrc xp pbf vdd vdd sg13_lv_pmos w=60u l=2u ng=30          $ thirty units, 60 to 160 uA
xmso out srcoffb xp vdd sg13_lv_pmos w=12u l=0.13u          $ switch to out, wide for a small drop at 190 uA
xmsd dump srcon xp vdd sg13_lv_pmos w=12u l=0.13u           $ switch to the dump node, same as the one to out

* sink
xmsnk xk nbf vss vss sg13_lv_nmos w=60u l=2u ng=30          $ thirty units
xmsnkc xn vcn xk vss sg13_lv_nmos w=120u l=0.5u ng=30       $ cascode, the sink would move 10% over the out range without it
xmko out snkon xn vss sg13_lv_nmos w=8u l=0.13u             $ switch from out, wide for a small drop at 190 uA
xmkd dump snkoffb xn vss sg13_lv_nmos w=8u l=0.13u          $ switch from the dump node, same as the one from out

* bleed, a tenth of the pump current
* The dump node gets the same tenth back, which is its average loss in lock, so the
* buffer's output sits at its quiescent current in lock.
xmbl xbk nbf vss vss sg13_lv_nmos w=6u l=2u ng=3            $ three sink units
xmblc xb vcn xbk vss sg13_lv_nmos w=12u l=0.5u ng=3         $ cascode
xmbs out presetb xb vss sg13_lv_nmos w=1u l=0.13u           $ off in preset
xmdb xdb pbn vdd vdd sg13_lv_pmos w=6u l=2u ng=3            $ three source units
xmdbs dump preset xdb vdd sg13_lv_pmos w=2u l=0.13u         $ off in preset

* dump buffer, parallel nMOS and pMOS pairs for the full out range into a class-A output stage
* While one current drives out, its partner stays parked on the dump node, so the buffer must give or take the
* whole pump current for up to half a period. The pMOS pair works into diode loads and reaches ag through
* mirrors, so that its drains stay low with out at 0.3 V.
xmab nab ib vdd vdd sg13_lv_pmos w=14u l=2u                 $ 10 uA for the nMOS tail
xman nab nab vss vss sg13_lv_nmos w=4u l=2u                 $ tail reference
xmtn tn nab vss vss sg13_lv_nmos w=8u l=2u                  $ nMOS pair tail, 20 uA for the slew of ag
xmn1 an1 dump tn vss sg13_lv_nmos w=4u l=0.5u               $ nMOS pair, dump input
xmn2 ag out tn vss sg13_lv_nmos w=4u l=0.5u                 $ nMOS pair, out input
xmln1 an1 an1 vdd vdd sg13_lv_pmos w=4u l=1u                $ mirror load
xmln2 ag an1 vdd vdd sg13_lv_pmos w=4u l=1u                 $ mirror load
xmtp tp ib vdd vdd sg13_lv_pmos w=28u l=2u                  $ pMOS pair tail, 20 uA
xmp1 ap1 dump tp tp sg13_lv_pmos w=8u l=0.5u                $ pMOS pair, dump input
xmp2 ap2 out tp tp sg13_lv_pmos w=8u l=0.5u                 $ pMOS pair, out input
xmlp1 ap1 ap1 vss vss sg13_lv_nmos w=2u l=1u                $ diode load
xmlp2 ap2 ap2 vss vss sg13_lv_nmos w=2u l=1u                $ diode load
xmq1 ag ap1 vss vss sg13_lv_nmos w=2u l=1u                  $ pulls ag down with the dump input
xmq2 aq ap2 vss vss sg13_lv_nmos w=2u l=1u                  $ folds the out input's current up
xmq3 aq aq vdd vdd sg13_lv_pmos w=4u l=1u                   $ folds the out input's current up
xmq4 ag aq vdd vdd sg13_lv_pmos w=4u l=1u                   $ pushes ag up with the out input
xmo dump ag vdd vdd sg13_lv_pmos w=80u l=0.2u ng=8          $ gives up to 2.4 times the pump current with 0.3 V across it at slow
xmos dump nbf vss vss sg13_lv_nmos w=90u l=2u ng=45         $ 45 sink units, 1.5 times the pump current against the 1.1 the dump node must lose
xrz ag az vss rppd w=1u l=3u                                $ about 1 kohm against the Miller zero
xcc az dump cap_cmim w=26u l=26u                            $ 1 pF Miller cap, a step of out overshoots 9% at most
xcd dump vss cap_cmim w=51u l=51u                           $ holds the dump node through each switch edge

* preset taps
* Mid is half the supply from its own divider. Low and high sit Is Rt below and above it, with Is a copy of ib and
* Rt an rppd like R2, so that the span follows the pump reference and the trim measures Icp R2 |Kvco|.
xmlt ht presetb vdd vdd sg13_lv_pmos w=128u l=0.13u         $ top switch, wide so that its drop tracks the bottom one's
xrht half ht vss rppd w=2u l=15u                            $ 2 kohm, half sits behind 1 kohm
xrhb hb half vss rppd w=2u l=15u                            $ 2 kohm
xmlb hb preset vss vss sg13_lv_nmos w=20u l=0.13u           $ bottom switch
xrmid tapmid half vss rppd w=2u l=24u                       $ Rt and 130 ohm, gives mid the outer taps' source resistance
xrhigh taphigh half vss rppd w=2u l=23u                     $ Rt, 3 kohm, 2 Is Rt = 0.3 V at 10 uA
xrlow half taplow vss rppd w=2u l=23u                       $ Rt

* gates of the copies of ib
* The copies take their gates from ib through a transmission gate in preset and sit off at vdd outside it. Wired
* to ib directly, their gates kicked ib by 32 mV as preset fell, just when the pump's gate filters close.
xmibn ib preset ibtap vss sg13_lv_nmos w=0.5u l=0.13u       $ carries no current, only charges the gates
xmibp ib presetb ibtap vdd sg13_lv_pmos w=0.5u l=0.13u      $ carries no current, only charges the gates
xmiboff ibtap preset vdd vdd sg13_lv_pmos w=0.3u l=2u       $ weak, so that ibtap rises after the gate has opened

* source into high and its match into low
* The sink takes 2 Is from low and a copy of the high source returns Is to it. The span then rests on the sink
* and on the match of the two sources, and the sources' own error only moves half.
xmsh hs ibtap vdd vdd sg13_lv_pmos w=73u l=2u ng=73         $ 73 of xmin's fingers, 5 ib at 0.2 V under vdd
xmshc taphigh pcas hs vdd sg13_lv_pmos w=40u l=1u ng=20     $ cascode, wide for room under a high tap near 0.8 V
xmsl ls ibtap vdd vdd sg13_lv_pmos w=73u l=2u ng=73         $ same as xmsh
xmslc taplow pcas ls vdd sg13_lv_pmos w=40u l=1u ng=20      $ same as xmshc, holds ls where hs is
xmpcb pcb pcb vdd vdd sg13_lv_pmos w=8u l=1u ng=4           $ the cascodes' density
xrpc pcb pcas vss rppd w=0.5u l=48u                         $ 25 kohm at 10 uA, the sources' drain voltage
xmpcn pcas sg vss vss sg13_lv_nmos w=4u l=2u ng=2           $ one reference unit, 10 uA

* copy of the reference with its drain at ib
* A pMOS copy of xmin still moves about 0.5% for 100 mV of drain voltage. xmrep and xmlev put cg one cascode gate
* voltage below ib, and xmcpc then holds cd at ib, where xmin's drain is.
xmcp cd ibtap vdd vdd sg13_lv_pmos w=14u l=2u ng=14         $ same as xmin, 10 uA
xmcpc rd cg cd cd sg13_lv_pmos w=32u l=1u ng=4              $ wide, so that it stays saturated with rd at low
xmrep rep rep vdd vdd sg13_lv_pmos w=14u l=2u ng=14         $ same as xmin, puts rep at ib
xmlev cg cg rep rep sg13_lv_pmos w=32u l=1u ng=4            $ same as xmcpc
xmlevn cg sg vss vss sg13_lv_nmos w=4u l=2u ng=2            $ one reference unit

* sink, 2 Is from low
* The nMOS current moves about 1% for 10 mV of drain voltage near 0.2 V, more than a cascode holds here. The
* amplifier instead sets the gate at which xmref's drain sits at low, where xmsink's drain is.
xmref rd sg vss vss sg13_lv_nmos w=4u l=2u ng=2             $ reference unit, 10 uA
xmsink taplow sg vss vss sg13_lv_nmos w=40u l=2u ng=20      $ ten reference units, 2 Is
xcsg sz rd cap_cmim w=26u l=26u                             $ 1 pF Miller cap around xmref
xrsz sg sz vss rppd w=0.5u l=19u                            $ 10 kohm, moves the Miller zero into the left half plane
xmrdon rd preset vdd vdd sg13_lv_pmos w=1u l=0.13u          $ rd starts above low, so that the amplifier starts up
xmsgoff sg presetb vss vss sg13_lv_nmos w=1u l=0.13u        $ sink off outside preset
xmat at ibtap vdd vdd sg13_lv_pmos w=7u l=2u ng=7           $ tail, 5 uA
xmai ad rd at at sg13_lv_pmos w=8u l=1u                     $ pMOS pair for inputs near 0.4 V
xmao sg lowf at at sg13_lv_pmos w=8u l=1u                   $ pMOS pair
xmal ad ad vss vss sg13_lv_nmos w=2u l=2u                   $ mirror load
xmalo sg ad vss vss sg13_lv_nmos w=2u l=2u                  $ mirror load
* xmsink also moves low, a positive feedback path with a fast pole while no tap gate loads low. The amplifier
* therefore sees low through a 200 ns low-pass.
xrlf taplow lowf vss rhigh w=0.5u l=74u                     $ about 220 kohm, carries no current
xclf lowf vss cap_cmim w=26u l=26u                          $ 1 pF

* tap select, 11 falls back to mid
xipt0n pt0b pt0 vss vss sg13_lv_nmos w=0.3u l=0.13u         $ logic inverter
xipt0p pt0b pt0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u         $ logic inverter
xipt1n pt1b pt1 vss vss sg13_lv_nmos w=0.3u l=0.13u         $ logic inverter
xipt1p pt1b pt1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u         $ logic inverter
xtsln0 sellow pt1 vss vss sg13_lv_nmos w=0.3u l=0.13u       $ tap decode
xtsln1 sellow pt0b vss vss sg13_lv_nmos w=0.3u l=0.13u      $ tap decode
xtslp0 tsls pt0b vdd vdd sg13_lv_pmos w=1u l=0.13u          $ tap decode
xtslp1 sellow pt1 tsls vdd sg13_lv_pmos w=1u l=0.13u        $ tap decode
xtshn0 selhigh pt0 vss vss sg13_lv_nmos w=0.3u l=0.13u      $ tap decode
xtshn1 selhigh pt1b vss vss sg13_lv_nmos w=0.3u l=0.13u     $ tap decode
xtshp0 tshs pt1b vdd vdd sg13_lv_pmos w=1u l=0.13u          $ tap decode
xtshp1 selhigh pt0 tshs vdd sg13_lv_pmos w=1u l=0.13u       $ tap decode
xtsmn0 selmid sellow vss vss sg13_lv_nmos w=0.3u l=0.13u    $ tap decode
xtsmn1 selmid selhigh vss vss sg13_lv_nmos w=0.3u l=0.13u   $ tap decode
xtsmp0 tsms selhigh vdd vdd sg13_lv_pmos w=1u l=0.13u       $ tap decode
xtsmp1 selmid sellow tsms vdd sg13_lv_pmos w=1u l=0.13u     $ tap decode
xtelown0 telows sellow vss vss sg13_lv_nmos w=0.5u l=0.13u  $ tap enable
xtelown1 enlowb preset telows vss sg13_lv_nmos w=0.5u l=0.13u $ tap enable
xtelowp0 enlowb preset vdd vdd sg13_lv_pmos w=0.6u l=0.13u  $ tap enable
xtelowp1 enlowb sellow vdd vdd sg13_lv_pmos w=0.6u l=0.13u  $ tap enable
xitelown enlow enlowb vss vss sg13_lv_nmos w=0.3u l=0.13u   $ logic inverter
xitelowp enlow enlowb vdd vdd sg13_lv_pmos w=0.6u l=0.13u   $ logic inverter
xmtnlow out enlow taplow vss sg13_lv_nmos w=4u l=0.13u      $ tap gate, small against Rt
xmtplow out enlowb taplow vdd sg13_lv_pmos w=8u l=0.13u     $ tap gate
xtemidn0 temids selmid vss vss sg13_lv_nmos w=0.5u l=0.13u  $ tap enable
xtemidn1 enmidb preset temids vss sg13_lv_nmos w=0.5u l=0.13u $ tap enable
xtemidp0 enmidb preset vdd vdd sg13_lv_pmos w=0.6u l=0.13u  $ tap enable
xtemidp1 enmidb selmid vdd vdd sg13_lv_pmos w=0.6u l=0.13u  $ tap enable
xitemidn enmid enmidb vss vss sg13_lv_nmos w=0.3u l=0.13u   $ logic inverter
xitemidp enmid enmidb vdd vdd sg13_lv_pmos w=0.6u l=0.13u   $ logic inverter
xmtnmid out enmid tapmid vss sg13_lv_nmos w=8u l=0.13u      $ tap gate, twice the outer ones for mid's lower gate drive
xmtpmid out enmidb tapmid vdd sg13_lv_pmos w=16u l=0.13u    $ tap gate
xtehighn0 tehighs selhigh vss vss sg13_lv_nmos w=0.5u l=0.13u $ tap enable
xtehighn1 enhighb preset tehighs vss sg13_lv_nmos w=0.5u l=0.13u $ tap enable
xtehighp0 enhighb preset vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ tap enable
xtehighp1 enhighb selhigh vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ tap enable
xitehighn enhigh enhighb vss vss sg13_lv_nmos w=0.3u l=0.13u $ logic inverter
xitehighp enhigh enhighb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ logic inverter
xmtnhigh out enhigh taphigh vss sg13_lv_nmos w=4u l=0.13u   $ tap gate, small against Rt
xmtphigh out enhighb taphigh vdd sg13_lv_pmos w=8u l=0.13u  $ tap gate

* wire estimates
cw_out out vss 20f
cw_dump dump vss 10f
cw_ag ag vss 5f
cw_xp xp vss 5f
cw_xn xn vss 5f
cw_pbn pbn vss 10f
cw_nbn nbn vss 10f
cw_pbf pbf vss 10f
cw_nbf nbf vss 10f
cw_srcoffb srcoffb vss 3f
cw_srcon srcon vss 3f
cw_snkon snkon vss 3f
cw_snkoffb snkoffb vss 3f
.ends bq_cp
