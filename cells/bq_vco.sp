* bq_vco: complementary LC core, pMOS tail, inversion-mode varactor and 3-bit bank
.subckt bq_vco vdd vss outp outn vtune b0 b1 b2 ib

* tail mirror, 44 to 1
xmd ib ib vdd vdd sg13_lv_pmos w=14u l=0.3u ng=2              $ two 7 um fingers take the 50 uA reference
xmt top tg vdd vdd sg13_lv_pmos w=616u l=0.3u ng=88           $ 88 fingers of the diode's, 2.1 mA at tt, 1.8 mA at slow

* tail gate low-pass
* The frequency follows the tail current (about -75 MHz/mA at slow), so the reference's noise
* and the diode's flicker would set the phase noise at 1 MHz. They are filtered at 20 kHz, so
* the tail current settles with a time constant of 8 us after the bias turns on.
xrtg ib tg vss rppd w=0.5u l=380u                             $ 200 kohm
xctg1 tg vdd cap_cmim w=114u l=114u                           $ 20 pF, to vdd so the supply stays across the gate
xctg2 tg vdd cap_cmim w=114u l=114u                           $ 20 pF

* cross-coupled pairs, sized by scripts/gmid.py at slow
* Each device is m parallel RF cells of 4 fingers. The kit's RF model puts a fixed gate resistance
* on every instance, so one wide instance would add about 2 mS of loss to the tank. The kit passes
* m to the model's own multiplier, which matches repeated instances exactly.
xmn1 outp outn vss vss sg13_lv_nmos w=10u l=0.13u ng=4 m=15 rfmode=1   $ 150 um, gm/ID 13 at 0.91 mA, alpha 3 at slow
xmn2 outn outp vss vss sg13_lv_nmos w=10u l=0.13u ng=4 m=15 rfmode=1   $ 150 um, gm/ID 13 at 0.91 mA, alpha 3 at slow
xmp1 outp outn top top sg13_lv_pmos w=10u l=0.13u ng=4 m=30 rfmode=1   $ 300 um, same gm/ID and gm, own well at top
xmp2 outn outp top top sg13_lv_pmos w=10u l=0.13u ng=4 m=30 rfmode=1   $ 300 um, same gm/ID and gm, own well at top

* varactor bias
* Each half turns on at a vtune set by its bias node plus a threshold that falls by about
* 0.75 mV/K. Both bias nodes therefore come from nMOS followers at low current density, whose
* gate-source drop falls with temperature and with the process corner as the thresholds do, so
* that each half's curve stays put in vtune. The follower inputs are a flat ladder voltage, 5 uA
* of the reference on rppd, so they follow the supply but not temperature.
xma va_hi ib vdd vdd sg13_lv_pmos w=1.4u l=0.3u                 $ 5 uA, a tenth of the diode
xr1 va_hi va_lo vss rppd w=0.5u l=145u                          $ 76 kohm, puts ghi near 0.37 V at tt
xr2 va_lo vss vss rppd w=0.5u l=61u                             $ 32 kohm, puts glo near 20 mV at tt
xcva_hi va_hi vss cap_cmim w=57u l=57u                          $ 5 pF, filters the ladder and mirror noise
xcva_lo va_lo vss cap_cmim w=57u l=57u                          $ 5 pF
xsflo vdd va_lo glo vss sg13_lv_nmos w=32u l=1u ng=8            $ 0.06 uA a square, gate-source drop near -0.9 mV/K
xrlo glo vss vss rppd w=0.5u l=28.5u                            $ 15 kohm load
xsfhi vdd va_hi ghi vss sg13_lv_nmos w=80u l=1u ng=16           $ same density at 5 uA
xrhi ghi vss vss rppd w=0.5u l=148u                             $ 78 kohm load
xcglo glo vss cap_cmim w=81.6u l=81.6u                          $ 10 pF, so the followers' noise is filtered below 1 MHz
xcghi ghi vss cap_cmim w=81.6u l=81.6u                          $ 10 pF
* glo cannot go below ground. Below about 0 C at tt and 70 C at ss the low half's follower runs
* out of current and that half is left untracked, which the drift rows of the vco_drift bench
* include.

* varactor halves, each reaching the tank through cap_cmim
* The low half is an nMOS with its gate on vtune and its source and drain on the coupled node,
* held at glo. Its threshold lies some 0.13 V below the pMOS one, so its curve reaches the bottom
* of the window, which a pMOS half would only do with its gates below ground. The high half is a
* pMOS with source and drain on vtune, its gates on the coupled node held at ghi, and its well on
* vdd, whose body effect sharpens its turn-on as vtune rises.
xcclp outp glp cap_cmim w=18.7u l=18.7u                                 $ 0.54 pF, near the low half's own capacitance
xccln outn gln cap_cmim w=18.7u l=18.7u                                 $ 0.54 pF
xvlp glp vtune glp vss sg13_lv_nmos w=10u l=0.26u ng=2 m=14 rfmode=1    $ low half, lower part of the window
xvln gln vtune gln vss sg13_lv_nmos w=10u l=0.26u ng=2 m=14 rfmode=1    $ low half
xrlp glp glo vss rppd w=0.5u l=3.8u                                     $ 2 kohm, see below
xrln gln glo vss rppd w=0.5u l=3.8u                                     $ 2 kohm
xcchp outp ghp cap_cmim w=36.9u l=36.9u                                 $ 2.1 pF, passes most of the swing
xcchn outn ghn cap_cmim w=36.9u l=36.9u                                 $ 2.1 pF
xvhp vtune ghp vtune vdd sg13_lv_pmos w=10u l=0.26u ng=2 m=10 rfmode=1    $ high half, upper part of the window
xvhn vtune ghn vtune vdd sg13_lv_pmos w=10u l=0.26u ng=2 m=10 rfmode=1    $ high half
xrhp ghp ghi vss rppd w=0.5u l=3.8u                                     $ 2 kohm
xrhn ghn ghi vss rppd w=0.5u l=3.8u                                     $ 2 kohm
* The resistors to glo and ghi stay small. Their noise at the coupled nodes is then 4kTR, their
* corner with the nodes' capacitance lies far above the loop bandwidth, and the nodes settle
* within a few ns of an amplitude change.

* bit inverters
xi0n b0n b0 vss vss sg13_lv_nmos w=0.5u l=0.13u       $ logic
xi0p b0n b0 vdd vdd sg13_lv_pmos w=1u l=0.13u         $ logic
xi1n b1n b1 vss vss sg13_lv_nmos w=0.5u l=0.13u       $ logic
xi1p b1n b1 vdd vdd sg13_lv_pmos w=1u l=0.13u         $ logic
xi2n b2n b2 vss vss sg13_lv_nmos w=0.5u l=0.13u       $ logic
xi2p b2n b2 vdd vdd sg13_lv_pmos w=1u l=0.13u         $ logic

* bank bit 0, one unit a side
xc0p outp a0 cap_cmim w=7.85u l=7.85u                  $ 94 fF unit, 47 fF differential, 47 to 66 MHz a step
xc0n outn c0 cap_cmim w=7.85u l=7.85u                  $ unit
xs0 a0 b0 c0 vss sg13_lv_nmos w=10u l=0.13u ng=4 m=2 rfmode=1   $ 20 um, 45 ohm at slow, Q near 20 with the unit
xr0a a0 b0n vss rppd w=0.5u l=100u                     $ 50 kohm, holds the plates at vdd when off
xr0c c0 b0n vss rppd w=0.5u l=100u                     $ 50 kohm

* bank bit 1, two units a side
xc1p1 outp a1 cap_cmim w=7.85u l=7.85u                 $ unit
xc1p2 outp a1 cap_cmim w=7.85u l=7.85u                 $ unit
xc1n1 outn c1 cap_cmim w=7.85u l=7.85u                 $ unit
xc1n2 outn c1 cap_cmim w=7.85u l=7.85u                 $ unit
xs1 a1 b1 c1 vss sg13_lv_nmos w=10u l=0.13u ng=4 m=4 rfmode=1   $ twice bit 0
xr1a a1 b1n vss rppd w=0.5u l=100u                     $ 50 kohm
xr1c c1 b1n vss rppd w=0.5u l=100u                     $ 50 kohm

* bank bit 2, four units a side
xc2p1 outp a2 cap_cmim w=7.85u l=7.85u                 $ unit
xc2p2 outp a2 cap_cmim w=7.85u l=7.85u                 $ unit
xc2p3 outp a2 cap_cmim w=7.85u l=7.85u                 $ unit
xc2p4 outp a2 cap_cmim w=7.85u l=7.85u                 $ unit
xc2n1 outn c2 cap_cmim w=7.85u l=7.85u                 $ unit
xc2n2 outn c2 cap_cmim w=7.85u l=7.85u                 $ unit
xc2n3 outn c2 cap_cmim w=7.85u l=7.85u                 $ unit
xc2n4 outn c2 cap_cmim w=7.85u l=7.85u                 $ unit
xs2 a2 b2 c2 vss sg13_lv_nmos w=10u l=0.13u ng=4 m=8 rfmode=1   $ four times bit 0
xr2a a2 b2n vss rppd w=0.5u l=100u                     $ 50 kohm
xr2c c2 b2n vss rppd w=0.5u l=100u                     $ 50 kohm

* wire estimates
cw_outp outp vss 10f     $ wire estimate, tank to coil and divider
cw_outn outn vss 10f     $ wire estimate, tank to coil and divider
cw_top top vss 5f        $ wire estimate
.ends bq_vco
