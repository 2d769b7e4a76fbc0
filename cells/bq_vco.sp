* bq_vco: complementary LC core, pMOS tail, inversion-mode varactor and 3-bit bank
.subckt bq_vco vdd vss outp outn vtune b0 b1 b2 ib

* tail mirror, 44 to 1
xmd ib ib vdd vdd sg13_lv_pmos w=14u l=0.3u ng=2              $ two 7 um fingers take the 50 uA reference
xmt top ib vdd vdd sg13_lv_pmos w=616u l=0.3u ng=88           $ 88 fingers of the diode's, 2.1 mA at tt, 1.8 mA at slow

* cross-coupled pairs, sized by scripts/gmid.py at slow
* Each device is m parallel RF cells of 4 fingers. The kit's RF model puts a fixed gate resistance
* on every instance, so one wide instance would add about 2 mS of loss to the tank. The kit passes
* m to the model's own multiplier, which matches repeated instances exactly.
xmn1 outp outn vss vss sg13_lv_nmos w=10u l=0.13u ng=4 m=15 rfmode=1   $ 150 um, gm/ID 13 at 0.91 mA, alpha 3 at slow
xmn2 outn outp vss vss sg13_lv_nmos w=10u l=0.13u ng=4 m=15 rfmode=1   $ 150 um, gm/ID 13 at 0.91 mA, alpha 3 at slow
xmp1 outp outn top top sg13_lv_pmos w=10u l=0.13u ng=4 m=30 rfmode=1   $ 300 um, same gm/ID and gm, own well at top
xmp2 outn outp top top sg13_lv_pmos w=10u l=0.13u ng=4 m=30 rfmode=1   $ 300 um, same gm/ID and gm, own well at top

* varactor in two halves, gates on the tank
* The coupled half has its gates at 0 V through rg and its well on vtune, so it turns on about
* 0.4 V lower in vtune than the direct half. Its coupling capacitor passes about half of the swing,
* which narrows its tuning curve. The two curves overlap into a Kvco that stays within 4% over
* mid-window +-0.15 V at tt and within 12% at slow and fast.
xvap vtune outp vtune vdd sg13_lv_pmos w=10u l=0.26u ng=2 m=10 rfmode=1    $ direct half, upper part of the window
xvan vtune outn vtune vdd sg13_lv_pmos w=10u l=0.26u ng=2 m=10 rfmode=1    $ direct half
xccp outp gp cap_cmim w=17.2u l=17.2u                                      $ 0.45 pF, near the coupled half's own capacitance
xccn outn gn cap_cmim w=17.2u l=17.2u                                      $ 0.45 pF
xvbp vtune gp vtune vtune sg13_lv_pmos w=10u l=0.26u ng=2 m=21 rfmode=1  $ coupled half, lower part of the window
xvbn vtune gn vtune vtune sg13_lv_pmos w=10u l=0.26u ng=2 m=21 rfmode=1  $ coupled half
xrgp gp vss vss rppd w=0.5u l=3.8u                                         $ 2 kohm, see below
xrgn gn vss vss rppd w=0.5u l=3.8u                                         $ 2 kohm
* The gate resistors stay small. Their noise at the gate is then 4kTR, some 17 dB under the core's
* at 1 MHz, their corner with the gate capacitance lies near 80 MHz, far above the loop bandwidth,
* and the gate settles within a few ns of an amplitude change. They cost about 2% of the tank
* conductance.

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
