* bq_dcm_swap: comparator input swap of the duty-cycle monitor
* vdd and vss feed the swap inverter and bias the gates' wells.
.subckt bq_dcm_swap vdd vss a b swap inp inn

* swap inverse
xni swapb swap vss vss sg13_lv_nmos w=0.3u l=0.13u
xpi swapb swap vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* straight, swap low
xna a swapb inp vss sg13_lv_nmos w=0.5u l=0.13u     $ small, its charge lands on the reservoir and c2 at each swap
xpa a swap inp vdd sg13_lv_pmos w=0.5u l=0.13u
xnb b swapb inn vss sg13_lv_nmos w=0.5u l=0.13u
xpb b swap inn vdd sg13_lv_pmos w=0.5u l=0.13u

* crossed, swap high
xnc a swap inn vss sg13_lv_nmos w=0.5u l=0.13u
xpc a swapb inn vdd sg13_lv_pmos w=0.5u l=0.13u
xnd b swap inp vss sg13_lv_nmos w=0.5u l=0.13u
xpd b swapb inp vdd sg13_lv_pmos w=0.5u l=0.13u

* kickback reservoirs
* The comparator's evaluation edge draws its kickback from these rather than through the gates, whose
* mismatched resistance turned the kickback into an offset that the swap does not cancel.
xca inp vss cap_cmim w=4.5u l=4.5u       $ 30 fF, ten times the input pair's gate
xcb inn vss cap_cmim w=4.5u l=4.5u
.ends bq_dcm_swap
