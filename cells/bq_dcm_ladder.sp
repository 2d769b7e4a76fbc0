* bq_dcm_ladder: 45 to 55% reference ladder with a decoded one-of-21 tap selection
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
xni0 sb0 s0 vss vss sg13_lv_nmos w=0.5u l=0.13u      $ drives two to four predecoder gates
xpi0 sb0 s0 vdd vdd sg13_lv_pmos w=1u l=0.13u      $ twice the nMOS for even rise and fall
xni1 sb1 s1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpi1 sb1 s1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xni2 sb2 s2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpi2 sb2 s2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xni3 sb3 s3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpi3 sb3 s3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xni4 sb4 s4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpi4 sb4 s4 vdd vdd sg13_lv_pmos w=1u l=0.13u

* predecode of s1 and s0
xplo0_a vdd s1 plo0 vdd sg13_lv_pmos w=2u l=0.13u      $ series pair, four times the nMOS width
xplo0_b plo0 s0 lo0 vdd sg13_lv_pmos w=2u l=0.13u
xnlo0_a lo0 s1 vss vss sg13_lv_nmos w=0.5u l=0.13u      $ each line drives up to six enable gates
xnlo0_b lo0 s0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xplo1_a vdd s1 plo1 vdd sg13_lv_pmos w=2u l=0.13u
xplo1_b plo1 sb0 lo1 vdd sg13_lv_pmos w=2u l=0.13u
xnlo1_a lo1 s1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xnlo1_b lo1 sb0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xplo2_a vdd sb1 plo2 vdd sg13_lv_pmos w=2u l=0.13u
xplo2_b plo2 s0 lo2 vdd sg13_lv_pmos w=2u l=0.13u
xnlo2_a lo2 sb1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xnlo2_b lo2 s0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xplo3_a vdd sb1 plo3 vdd sg13_lv_pmos w=2u l=0.13u
xplo3_b plo3 sb0 lo3 vdd sg13_lv_pmos w=2u l=0.13u
xnlo3_a lo3 sb1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xnlo3_b lo3 sb0 vss vss sg13_lv_nmos w=0.5u l=0.13u

* predecode of s4, s3 and s2, six groups of four taps, the last holding only the 55% tap
xphi0_a vdd s4 phi0_1 vdd sg13_lv_pmos w=1.5u l=0.13u      $ series triple, three times the nMOS width
xphi0_b phi0_1 s3 phi0_2 vdd sg13_lv_pmos w=1.5u l=0.13u
xphi0_c phi0_2 s2 hi0 vdd sg13_lv_pmos w=1.5u l=0.13u
xnhi0_a hi0 s4 vss vss sg13_lv_nmos w=0.5u l=0.13u      $ each line drives four enable gates
xnhi0_b hi0 s3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xnhi0_c hi0 s2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xphi1_a vdd s4 phi1_1 vdd sg13_lv_pmos w=1.5u l=0.13u
xphi1_b phi1_1 s3 phi1_2 vdd sg13_lv_pmos w=1.5u l=0.13u
xphi1_c phi1_2 sb2 hi1 vdd sg13_lv_pmos w=1.5u l=0.13u
xnhi1_a hi1 s4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xnhi1_b hi1 s3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xnhi1_c hi1 sb2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xphi2_a vdd s4 phi2_1 vdd sg13_lv_pmos w=1.5u l=0.13u
xphi2_b phi2_1 sb3 phi2_2 vdd sg13_lv_pmos w=1.5u l=0.13u
xphi2_c phi2_2 s2 hi2 vdd sg13_lv_pmos w=1.5u l=0.13u
xnhi2_a hi2 s4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xnhi2_b hi2 sb3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xnhi2_c hi2 s2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xphi3_a vdd s4 phi3_1 vdd sg13_lv_pmos w=1.5u l=0.13u
xphi3_b phi3_1 sb3 phi3_2 vdd sg13_lv_pmos w=1.5u l=0.13u
xphi3_c phi3_2 sb2 hi3 vdd sg13_lv_pmos w=1.5u l=0.13u
xnhi3_a hi3 s4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xnhi3_b hi3 sb3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xnhi3_c hi3 sb2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xphi4_a vdd sb4 phi4_1 vdd sg13_lv_pmos w=1.5u l=0.13u
xphi4_b phi4_1 s3 phi4_2 vdd sg13_lv_pmos w=1.5u l=0.13u
xphi4_c phi4_2 s2 hi4 vdd sg13_lv_pmos w=1.5u l=0.13u
xnhi4_a hi4 sb4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xnhi4_b hi4 s3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xnhi4_c hi4 s2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xphi5_a vdd sb4 phi5_1 vdd sg13_lv_pmos w=1.5u l=0.13u
xphi5_b phi5_1 s3 phi5_2 vdd sg13_lv_pmos w=1.5u l=0.13u
xphi5_c phi5_2 sb2 hi5 vdd sg13_lv_pmos w=1.5u l=0.13u
xnhi5_a hi5 sb4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xnhi5_b hi5 s3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xnhi5_c hi5 sb2 vss vss sg13_lv_nmos w=0.5u l=0.13u

* tap enables
xpe0_a enb0 hi0 vdd vdd sg13_lv_pmos w=1u l=0.13u      $ drives a 12 um pMOS switch and its inverter
xpe0_b enb0 lo0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xne0_a enb0 hi0 ne0 vss sg13_lv_nmos w=1u l=0.13u      $ series pair at the pMOS width
xne0_b ne0 lo0 vss vss sg13_lv_nmos w=1u l=0.13u
xni_e0 en0 enb0 vss vss sg13_lv_nmos w=1u l=0.13u      $ drives one 24 um nMOS switch
xpi_e0 en0 enb0 vdd vdd sg13_lv_pmos w=2u l=0.13u
xpe1_a enb1 hi0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xpe1_b enb1 lo1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xne1_a enb1 hi0 ne1 vss sg13_lv_nmos w=1u l=0.13u
xne1_b ne1 lo1 vss vss sg13_lv_nmos w=1u l=0.13u
xni_e1 en1 enb1 vss vss sg13_lv_nmos w=1u l=0.13u
xpi_e1 en1 enb1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xpe2_a enb2 hi0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xpe2_b enb2 lo2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xne2_a enb2 hi0 ne2 vss sg13_lv_nmos w=1u l=0.13u
xne2_b ne2 lo2 vss vss sg13_lv_nmos w=1u l=0.13u
xni_e2 en2 enb2 vss vss sg13_lv_nmos w=1u l=0.13u
xpi_e2 en2 enb2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xpe3_a enb3 hi0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xpe3_b enb3 lo3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xne3_a enb3 hi0 ne3 vss sg13_lv_nmos w=1u l=0.13u
xne3_b ne3 lo3 vss vss sg13_lv_nmos w=1u l=0.13u
xni_e3 en3 enb3 vss vss sg13_lv_nmos w=1u l=0.13u
xpi_e3 en3 enb3 vdd vdd sg13_lv_pmos w=2u l=0.13u
xpe4_a enb4 hi1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xpe4_b enb4 lo0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xne4_a enb4 hi1 ne4 vss sg13_lv_nmos w=1u l=0.13u
xne4_b ne4 lo0 vss vss sg13_lv_nmos w=1u l=0.13u
xni_e4 en4 enb4 vss vss sg13_lv_nmos w=1u l=0.13u
xpi_e4 en4 enb4 vdd vdd sg13_lv_pmos w=2u l=0.13u
xpe5_a enb5 hi1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xpe5_b enb5 lo1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xne5_a enb5 hi1 ne5 vss sg13_lv_nmos w=1u l=0.13u
xne5_b ne5 lo1 vss vss sg13_lv_nmos w=1u l=0.13u
xni_e5 en5 enb5 vss vss sg13_lv_nmos w=1u l=0.13u
xpi_e5 en5 enb5 vdd vdd sg13_lv_pmos w=2u l=0.13u
xpe6_a enb6 hi1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xpe6_b enb6 lo2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xne6_a enb6 hi1 ne6 vss sg13_lv_nmos w=1u l=0.13u
xne6_b ne6 lo2 vss vss sg13_lv_nmos w=1u l=0.13u
xni_e6 en6 enb6 vss vss sg13_lv_nmos w=1u l=0.13u
xpi_e6 en6 enb6 vdd vdd sg13_lv_pmos w=2u l=0.13u
xpe7_a enb7 hi1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xpe7_b enb7 lo3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xne7_a enb7 hi1 ne7 vss sg13_lv_nmos w=1u l=0.13u
xne7_b ne7 lo3 vss vss sg13_lv_nmos w=1u l=0.13u
xni_e7 en7 enb7 vss vss sg13_lv_nmos w=1u l=0.13u
xpi_e7 en7 enb7 vdd vdd sg13_lv_pmos w=2u l=0.13u
xpe8_a enb8 hi2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xpe8_b enb8 lo0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xne8_a enb8 hi2 ne8 vss sg13_lv_nmos w=1u l=0.13u
xne8_b ne8 lo0 vss vss sg13_lv_nmos w=1u l=0.13u
xni_e8 en8 enb8 vss vss sg13_lv_nmos w=1u l=0.13u
xpi_e8 en8 enb8 vdd vdd sg13_lv_pmos w=2u l=0.13u
xpe9_a enb9 hi2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xpe9_b enb9 lo1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xne9_a enb9 hi2 ne9 vss sg13_lv_nmos w=1u l=0.13u
xne9_b ne9 lo1 vss vss sg13_lv_nmos w=1u l=0.13u
xni_e9 en9 enb9 vss vss sg13_lv_nmos w=1u l=0.13u
xpi_e9 en9 enb9 vdd vdd sg13_lv_pmos w=2u l=0.13u
xpe10_a enb10 hi2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xpe10_b enb10 lo2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xne10_a enb10 hi2 ne10 vss sg13_lv_nmos w=1u l=0.13u
xne10_b ne10 lo2 vss vss sg13_lv_nmos w=1u l=0.13u
xni_e10 en10 enb10 vss vss sg13_lv_nmos w=1u l=0.13u
xpi_e10 en10 enb10 vdd vdd sg13_lv_pmos w=2u l=0.13u
xpe11_a enb11 hi2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xpe11_b enb11 lo3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xne11_a enb11 hi2 ne11 vss sg13_lv_nmos w=1u l=0.13u
xne11_b ne11 lo3 vss vss sg13_lv_nmos w=1u l=0.13u
xni_e11 en11 enb11 vss vss sg13_lv_nmos w=1u l=0.13u
xpi_e11 en11 enb11 vdd vdd sg13_lv_pmos w=2u l=0.13u
xpe12_a enb12 hi3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xpe12_b enb12 lo0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xne12_a enb12 hi3 ne12 vss sg13_lv_nmos w=1u l=0.13u
xne12_b ne12 lo0 vss vss sg13_lv_nmos w=1u l=0.13u
xni_e12 en12 enb12 vss vss sg13_lv_nmos w=1u l=0.13u
xpi_e12 en12 enb12 vdd vdd sg13_lv_pmos w=2u l=0.13u
xpe13_a enb13 hi3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xpe13_b enb13 lo1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xne13_a enb13 hi3 ne13 vss sg13_lv_nmos w=1u l=0.13u
xne13_b ne13 lo1 vss vss sg13_lv_nmos w=1u l=0.13u
xni_e13 en13 enb13 vss vss sg13_lv_nmos w=1u l=0.13u
xpi_e13 en13 enb13 vdd vdd sg13_lv_pmos w=2u l=0.13u
xpe14_a enb14 hi3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xpe14_b enb14 lo2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xne14_a enb14 hi3 ne14 vss sg13_lv_nmos w=1u l=0.13u
xne14_b ne14 lo2 vss vss sg13_lv_nmos w=1u l=0.13u
xni_e14 en14 enb14 vss vss sg13_lv_nmos w=1u l=0.13u
xpi_e14 en14 enb14 vdd vdd sg13_lv_pmos w=2u l=0.13u
xpe15_a enb15 hi3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xpe15_b enb15 lo3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xne15_a enb15 hi3 ne15 vss sg13_lv_nmos w=1u l=0.13u
xne15_b ne15 lo3 vss vss sg13_lv_nmos w=1u l=0.13u
xni_e15 en15 enb15 vss vss sg13_lv_nmos w=1u l=0.13u
xpi_e15 en15 enb15 vdd vdd sg13_lv_pmos w=2u l=0.13u
xpe16_a enb16 hi4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xpe16_b enb16 lo0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xne16_a enb16 hi4 ne16 vss sg13_lv_nmos w=1u l=0.13u
xne16_b ne16 lo0 vss vss sg13_lv_nmos w=1u l=0.13u
xni_e16 en16 enb16 vss vss sg13_lv_nmos w=1u l=0.13u
xpi_e16 en16 enb16 vdd vdd sg13_lv_pmos w=2u l=0.13u
xpe17_a enb17 hi4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xpe17_b enb17 lo1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xne17_a enb17 hi4 ne17 vss sg13_lv_nmos w=1u l=0.13u
xne17_b ne17 lo1 vss vss sg13_lv_nmos w=1u l=0.13u
xni_e17 en17 enb17 vss vss sg13_lv_nmos w=1u l=0.13u
xpi_e17 en17 enb17 vdd vdd sg13_lv_pmos w=2u l=0.13u
xpe18_a enb18 hi4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xpe18_b enb18 lo2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xne18_a enb18 hi4 ne18 vss sg13_lv_nmos w=1u l=0.13u
xne18_b ne18 lo2 vss vss sg13_lv_nmos w=1u l=0.13u
xni_e18 en18 enb18 vss vss sg13_lv_nmos w=1u l=0.13u
xpi_e18 en18 enb18 vdd vdd sg13_lv_pmos w=2u l=0.13u
xpe19_a enb19 hi4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xpe19_b enb19 lo3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xne19_a enb19 hi4 ne19 vss sg13_lv_nmos w=1u l=0.13u
xne19_b ne19 lo3 vss vss sg13_lv_nmos w=1u l=0.13u
xni_e19 en19 enb19 vss vss sg13_lv_nmos w=1u l=0.13u
xpi_e19 en19 enb19 vdd vdd sg13_lv_pmos w=2u l=0.13u
xpe20_a enb20 hi5 vdd vdd sg13_lv_pmos w=1u l=0.13u
xpe20_b enb20 lo0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xne20_a enb20 hi5 ne20 vss sg13_lv_nmos w=1u l=0.13u
xne20_b ne20 lo0 vss vss sg13_lv_nmos w=1u l=0.13u
xni_e20 en20 enb20 vss vss sg13_lv_nmos w=1u l=0.13u
xpi_e20 en20 enb20 vdd vdd sg13_lv_pmos w=2u l=0.13u

* one switch a tap
* Each tap reaches the tap node through a single switch rather than five in series. A change of code turns
* one switch off and another on at the tap node, so their channel charges cancel there instead of landing
* on the four averagers. Codes 21 to 31 select no switch and leave the tap floating. bq_duty never sets them.
xns0 t0 en0 tap vss sg13_lv_nmos w=24u l=0.13u      $ the 50% tap comes to 3.6 kohm at ss, 1.14 V, -40 C
xps0 t0 enb0 tap vdd sg13_lv_pmos w=12u l=0.13u      $ helps little at mid-rail, kept small for the tap's load
xns1 t1 en1 tap vss sg13_lv_nmos w=24u l=0.13u
xps1 t1 enb1 tap vdd sg13_lv_pmos w=12u l=0.13u
xns2 t2 en2 tap vss sg13_lv_nmos w=24u l=0.13u
xps2 t2 enb2 tap vdd sg13_lv_pmos w=12u l=0.13u
xns3 t3 en3 tap vss sg13_lv_nmos w=24u l=0.13u
xps3 t3 enb3 tap vdd sg13_lv_pmos w=12u l=0.13u
xns4 t4 en4 tap vss sg13_lv_nmos w=24u l=0.13u
xps4 t4 enb4 tap vdd sg13_lv_pmos w=12u l=0.13u
xns5 t5 en5 tap vss sg13_lv_nmos w=24u l=0.13u
xps5 t5 enb5 tap vdd sg13_lv_pmos w=12u l=0.13u
xns6 t6 en6 tap vss sg13_lv_nmos w=24u l=0.13u
xps6 t6 enb6 tap vdd sg13_lv_pmos w=12u l=0.13u
xns7 t7 en7 tap vss sg13_lv_nmos w=24u l=0.13u
xps7 t7 enb7 tap vdd sg13_lv_pmos w=12u l=0.13u
xns8 t8 en8 tap vss sg13_lv_nmos w=24u l=0.13u
xps8 t8 enb8 tap vdd sg13_lv_pmos w=12u l=0.13u
xns9 t9 en9 tap vss sg13_lv_nmos w=24u l=0.13u
xps9 t9 enb9 tap vdd sg13_lv_pmos w=12u l=0.13u
xns10 t10 en10 tap vss sg13_lv_nmos w=24u l=0.13u
xps10 t10 enb10 tap vdd sg13_lv_pmos w=12u l=0.13u
xns11 t11 en11 tap vss sg13_lv_nmos w=24u l=0.13u
xps11 t11 enb11 tap vdd sg13_lv_pmos w=12u l=0.13u
xns12 t12 en12 tap vss sg13_lv_nmos w=24u l=0.13u
xps12 t12 enb12 tap vdd sg13_lv_pmos w=12u l=0.13u
xns13 t13 en13 tap vss sg13_lv_nmos w=24u l=0.13u
xps13 t13 enb13 tap vdd sg13_lv_pmos w=12u l=0.13u
xns14 t14 en14 tap vss sg13_lv_nmos w=24u l=0.13u
xps14 t14 enb14 tap vdd sg13_lv_pmos w=12u l=0.13u
xns15 t15 en15 tap vss sg13_lv_nmos w=24u l=0.13u
xps15 t15 enb15 tap vdd sg13_lv_pmos w=12u l=0.13u
xns16 t16 en16 tap vss sg13_lv_nmos w=24u l=0.13u
xps16 t16 enb16 tap vdd sg13_lv_pmos w=12u l=0.13u
xns17 t17 en17 tap vss sg13_lv_nmos w=24u l=0.13u
xps17 t17 enb17 tap vdd sg13_lv_pmos w=12u l=0.13u
xns18 t18 en18 tap vss sg13_lv_nmos w=24u l=0.13u
xps18 t18 enb18 tap vdd sg13_lv_pmos w=12u l=0.13u
xns19 t19 en19 tap vss sg13_lv_nmos w=24u l=0.13u
xps19 t19 enb19 tap vdd sg13_lv_pmos w=12u l=0.13u
xns20 t20 en20 tap vss sg13_lv_nmos w=24u l=0.13u
xps20 t20 enb20 tap vdd sg13_lv_pmos w=12u l=0.13u
.ends bq_dcm_ladder
