* bq_dcm_ladder: 45 to 55% reference ladder with a 21-way tap multiplexer
.subckt bq_dcm_ladder vdd vss s0 s1 s2 s3 s4 tap

* string
* The comparator matches the outputs' mean voltage to the tap, while duty is read at vdd/2. The buffer's edges
* put the mean 0.16 to 0.72% of vdd below the duty over the corners, 0.47% at tt, so every tap sits 0.47% low.
* The end resistors are one strip each, lengthened for the contact resistance of the 89 units they replace.
* They track each other over corners, so the taps at 45 and 55% move by at most 0.07%. The string is low in
* resistance because its tap carries the first-stage capacitors of four averagers, 2.4 pF, and their kickback
* must settle within a few reference periods.
xrb vss t0 vss rppd w=20u l=380.00u       $ 89.06 units, 44.53% of the string
xru0 t0 t1 vss rppd w=20u l=4u       $ unit, 55 ohm, 0.5% a tap
xru1 t1 t2 vss rppd w=20u l=4u
xru2 t2 t3 vss rppd w=20u l=4u
xru3 t3 t4 vss rppd w=20u l=4u
xru4 t4 t5 vss rppd w=20u l=4u
xru5 t5 t6 vss rppd w=20u l=4u
xru6 t6 t7 vss rppd w=20u l=4u
xru7 t7 t8 vss rppd w=20u l=4u
xru8 t8 t9 vss rppd w=20u l=4u
xru9 t9 t10 vss rppd w=20u l=4u
xru10 t10 t11 vss rppd w=20u l=4u
xru11 t11 t12 vss rppd w=20u l=4u
xru12 t12 t13 vss rppd w=20u l=4u
xru13 t13 t14 vss rppd w=20u l=4u
xru14 t14 t15 vss rppd w=20u l=4u
xru15 t15 t16 vss rppd w=20u l=4u
xru16 t16 t17 vss rppd w=20u l=4u
xru17 t17 t18 vss rppd w=20u l=4u
xru18 t18 t19 vss rppd w=20u l=4u
xru19 t19 t20 vss rppd w=20u l=4u
xrt t20 vdd vss rppd w=20u l=388.02u      $ 90.94 units, 108 uA through the string

* select inverses
xni0 sb0 s0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpi0 sb0 s0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xni1 sb1 s1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpi1 sb1 s1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xni2 sb2 s2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpi2 sb2 s2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xni3 sb3 s3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpi3 sb3 s3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xni4 sb4 s4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpi4 sb4 s4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* binary tree, s0 at the taps
* Codes 21 to 31 leave tap floating. bq_duty never sets them.
xn0_0 t0 sb0 a0 vss sg13_lv_nmos w=6u l=0.13u      $ 0.8 kohm at mid-rail, so the tap's source is 6.8 kohm
xp0_0 t0 s0 a0 vdd sg13_lv_pmos w=6u l=0.13u
xn0_1 t1 s0 a0 vss sg13_lv_nmos w=6u l=0.13u
xp0_1 t1 sb0 a0 vdd sg13_lv_pmos w=6u l=0.13u
xn0_2 t2 sb0 a1 vss sg13_lv_nmos w=6u l=0.13u
xp0_2 t2 s0 a1 vdd sg13_lv_pmos w=6u l=0.13u
xn0_3 t3 s0 a1 vss sg13_lv_nmos w=6u l=0.13u
xp0_3 t3 sb0 a1 vdd sg13_lv_pmos w=6u l=0.13u
xn0_4 t4 sb0 a2 vss sg13_lv_nmos w=6u l=0.13u
xp0_4 t4 s0 a2 vdd sg13_lv_pmos w=6u l=0.13u
xn0_5 t5 s0 a2 vss sg13_lv_nmos w=6u l=0.13u
xp0_5 t5 sb0 a2 vdd sg13_lv_pmos w=6u l=0.13u
xn0_6 t6 sb0 a3 vss sg13_lv_nmos w=6u l=0.13u
xp0_6 t6 s0 a3 vdd sg13_lv_pmos w=6u l=0.13u
xn0_7 t7 s0 a3 vss sg13_lv_nmos w=6u l=0.13u
xp0_7 t7 sb0 a3 vdd sg13_lv_pmos w=6u l=0.13u
xn0_8 t8 sb0 a4 vss sg13_lv_nmos w=6u l=0.13u
xp0_8 t8 s0 a4 vdd sg13_lv_pmos w=6u l=0.13u
xn0_9 t9 s0 a4 vss sg13_lv_nmos w=6u l=0.13u
xp0_9 t9 sb0 a4 vdd sg13_lv_pmos w=6u l=0.13u
xn0_10 t10 sb0 a5 vss sg13_lv_nmos w=6u l=0.13u
xp0_10 t10 s0 a5 vdd sg13_lv_pmos w=6u l=0.13u
xn0_11 t11 s0 a5 vss sg13_lv_nmos w=6u l=0.13u
xp0_11 t11 sb0 a5 vdd sg13_lv_pmos w=6u l=0.13u
xn0_12 t12 sb0 a6 vss sg13_lv_nmos w=6u l=0.13u
xp0_12 t12 s0 a6 vdd sg13_lv_pmos w=6u l=0.13u
xn0_13 t13 s0 a6 vss sg13_lv_nmos w=6u l=0.13u
xp0_13 t13 sb0 a6 vdd sg13_lv_pmos w=6u l=0.13u
xn0_14 t14 sb0 a7 vss sg13_lv_nmos w=6u l=0.13u
xp0_14 t14 s0 a7 vdd sg13_lv_pmos w=6u l=0.13u
xn0_15 t15 s0 a7 vss sg13_lv_nmos w=6u l=0.13u
xp0_15 t15 sb0 a7 vdd sg13_lv_pmos w=6u l=0.13u
xn0_16 t16 sb0 a8 vss sg13_lv_nmos w=6u l=0.13u
xp0_16 t16 s0 a8 vdd sg13_lv_pmos w=6u l=0.13u
xn0_17 t17 s0 a8 vss sg13_lv_nmos w=6u l=0.13u
xp0_17 t17 sb0 a8 vdd sg13_lv_pmos w=6u l=0.13u
xn0_18 t18 sb0 a9 vss sg13_lv_nmos w=6u l=0.13u
xp0_18 t18 s0 a9 vdd sg13_lv_pmos w=6u l=0.13u
xn0_19 t19 s0 a9 vss sg13_lv_nmos w=6u l=0.13u
xp0_19 t19 sb0 a9 vdd sg13_lv_pmos w=6u l=0.13u
xn0_20 t20 sb0 a10 vss sg13_lv_nmos w=6u l=0.13u
xp0_20 t20 s0 a10 vdd sg13_lv_pmos w=6u l=0.13u
xn1_0 a0 sb1 b0 vss sg13_lv_nmos w=6u l=0.13u
xp1_0 a0 s1 b0 vdd sg13_lv_pmos w=6u l=0.13u
xn1_1 a1 s1 b0 vss sg13_lv_nmos w=6u l=0.13u
xp1_1 a1 sb1 b0 vdd sg13_lv_pmos w=6u l=0.13u
xn1_2 a2 sb1 b1 vss sg13_lv_nmos w=6u l=0.13u
xp1_2 a2 s1 b1 vdd sg13_lv_pmos w=6u l=0.13u
xn1_3 a3 s1 b1 vss sg13_lv_nmos w=6u l=0.13u
xp1_3 a3 sb1 b1 vdd sg13_lv_pmos w=6u l=0.13u
xn1_4 a4 sb1 b2 vss sg13_lv_nmos w=6u l=0.13u
xp1_4 a4 s1 b2 vdd sg13_lv_pmos w=6u l=0.13u
xn1_5 a5 s1 b2 vss sg13_lv_nmos w=6u l=0.13u
xp1_5 a5 sb1 b2 vdd sg13_lv_pmos w=6u l=0.13u
xn1_6 a6 sb1 b3 vss sg13_lv_nmos w=6u l=0.13u
xp1_6 a6 s1 b3 vdd sg13_lv_pmos w=6u l=0.13u
xn1_7 a7 s1 b3 vss sg13_lv_nmos w=6u l=0.13u
xp1_7 a7 sb1 b3 vdd sg13_lv_pmos w=6u l=0.13u
xn1_8 a8 sb1 b4 vss sg13_lv_nmos w=6u l=0.13u
xp1_8 a8 s1 b4 vdd sg13_lv_pmos w=6u l=0.13u
xn1_9 a9 s1 b4 vss sg13_lv_nmos w=6u l=0.13u
xp1_9 a9 sb1 b4 vdd sg13_lv_pmos w=6u l=0.13u
xn1_10 a10 sb1 b5 vss sg13_lv_nmos w=6u l=0.13u
xp1_10 a10 s1 b5 vdd sg13_lv_pmos w=6u l=0.13u
xn2_0 b0 sb2 c0 vss sg13_lv_nmos w=6u l=0.13u
xp2_0 b0 s2 c0 vdd sg13_lv_pmos w=6u l=0.13u
xn2_1 b1 s2 c0 vss sg13_lv_nmos w=6u l=0.13u
xp2_1 b1 sb2 c0 vdd sg13_lv_pmos w=6u l=0.13u
xn2_2 b2 sb2 c1 vss sg13_lv_nmos w=6u l=0.13u
xp2_2 b2 s2 c1 vdd sg13_lv_pmos w=6u l=0.13u
xn2_3 b3 s2 c1 vss sg13_lv_nmos w=6u l=0.13u
xp2_3 b3 sb2 c1 vdd sg13_lv_pmos w=6u l=0.13u
xn2_4 b4 sb2 c2 vss sg13_lv_nmos w=6u l=0.13u
xp2_4 b4 s2 c2 vdd sg13_lv_pmos w=6u l=0.13u
xn2_5 b5 s2 c2 vss sg13_lv_nmos w=6u l=0.13u
xp2_5 b5 sb2 c2 vdd sg13_lv_pmos w=6u l=0.13u
xn3_0 c0 sb3 d0 vss sg13_lv_nmos w=6u l=0.13u
xp3_0 c0 s3 d0 vdd sg13_lv_pmos w=6u l=0.13u
xn3_1 c1 s3 d0 vss sg13_lv_nmos w=6u l=0.13u
xp3_1 c1 sb3 d0 vdd sg13_lv_pmos w=6u l=0.13u
xn3_2 c2 sb3 d1 vss sg13_lv_nmos w=6u l=0.13u
xp3_2 c2 s3 d1 vdd sg13_lv_pmos w=6u l=0.13u
xn4_0 d0 sb4 tap vss sg13_lv_nmos w=6u l=0.13u
xp4_0 d0 s4 tap vdd sg13_lv_pmos w=6u l=0.13u
xn4_1 d1 s4 tap vss sg13_lv_nmos w=6u l=0.13u
xp4_1 d1 sb4 tap vdd sg13_lv_pmos w=6u l=0.13u
.ends bq_dcm_ladder
