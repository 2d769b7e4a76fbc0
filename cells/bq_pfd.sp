* bq_pfd: tri-state phase-frequency detector
.subckt bq_pfd vdd vss ref div up upb dn dnb

* Each stack disarms itself once its state is set, and the set state then rests on uqb or dqb until the
* reset, whatever the input does. Nothing holds those nodes low in a steady state, since the reset pull-up
* leaks more than the disarmed stack, so the operating point is the reset state.

* up flip-flop, set on the rising edge of ref
xup1 um uq vdd vdd sg13_lv_pmos w=1u l=0.13u            $ re-arm path, off while set
xup2 ua ref um vdd sg13_lv_pmos w=1u l=0.13u            $ re-arm while ref is low
xun1 ua uq vss vss sg13_lv_nmos w=0.5u l=0.13u          $ disarms the stack once set
xun2 uqb ref uk vss sg13_lv_nmos w=1u l=0.13u           $ evaluate on the edge, stacked
xun3 uk ua vss vss sg13_lv_nmos w=1u l=0.13u            $ evaluate when armed, stacked
xup4 uqb rstb vdd vdd sg13_lv_pmos w=3u l=0.13u         $ reset pull-up, outleaks the disarmed stack
xupk uqb uq vdd vdd sg13_lv_pmos w=0.2u l=2u            $ weak keeper, loses to the evaluate stack
xuqn uq uqb vss vss sg13_lv_nmos w=1u l=0.13u           $ state, drives the reset gate
xuqp uq uqb vdd vdd sg13_lv_pmos w=2u l=0.13u           $ state, drives the reset gate

* dn flip-flop, set on the rising edge of div
xdp1 dm dq vdd vdd sg13_lv_pmos w=1u l=0.13u            $ re-arm path, off while set
xdp2 da div dm vdd sg13_lv_pmos w=1u l=0.13u            $ re-arm while div is low
xdn1 da dq vss vss sg13_lv_nmos w=0.5u l=0.13u          $ disarms the stack once set
xdn2 dqb div dk vss sg13_lv_nmos w=1u l=0.13u           $ evaluate on the edge, stacked
xdn3 dk da vss vss sg13_lv_nmos w=1u l=0.13u            $ evaluate when armed, stacked
xdp4 dqb rstb vdd vdd sg13_lv_pmos w=3u l=0.13u         $ reset pull-up, outleaks the disarmed stack
xdpk dqb dq vdd vdd sg13_lv_pmos w=0.2u l=2u            $ weak keeper, loses to the evaluate stack
xdqn dq dqb vss vss sg13_lv_nmos w=1u l=0.13u           $ state, drives the reset gate
xdqp dq dqb vdd vdd sg13_lv_pmos w=2u l=0.13u           $ state, drives the reset gate

* reset, held long enough for the pump switches to settle
xurn ur uq vss vss sg13_lv_nmos w=0.5u l=0.13u          $ keeps the reset gate's Miller kick off the up state
xurp ur uq vdd vdd sg13_lv_pmos w=1u l=0.13u            $ keeps the reset gate's Miller kick off the up state
xdrn dr dq vss vss sg13_lv_nmos w=0.5u l=0.13u          $ keeps the reset gate's Miller kick off the dn state
xdrp dr dq vdd vdd sg13_lv_pmos w=1u l=0.13u            $ keeps the reset gate's Miller kick off the dn state
xrsn0 rst ur vss vss sg13_lv_nmos w=0.5u l=0.13u        $ nor2 pull-down, disarms both flip-flops
xrsn1 rst dr vss vss sg13_lv_nmos w=0.5u l=0.13u        $ nor2 pull-down, disarms both flip-flops
xrsp0 rss dr vdd vdd sg13_lv_pmos w=2u l=0.13u          $ nor2, stacked pull-up
xrsp1 rst ur rss vdd sg13_lv_pmos w=2u l=0.13u          $ nor2, stacked pull-up
xrs1n rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u      $ slow fall stretches the reset for the pump switches
xrs1p rstb rst vdd vdd sg13_lv_pmos w=2u l=0.13u        $ drives both reset pull-ups

* up and upb drivers
xua2n ua2 uq vss vss sg13_lv_nmos w=0.5u l=0.13u        $ second stage
xua2p ua2 uq vdd vdd sg13_lv_pmos w=1u l=0.13u          $ second stage
xua3n up ua2 vss vss sg13_lv_nmos w=1u l=0.13u          $ drives the pump inputs
xua3p up ua2 vdd vdd sg13_lv_pmos w=2u l=0.13u          $ drives the pump inputs
xub1n ub1 uq vss vss sg13_lv_nmos w=0.8u l=0.13u        $ drives the pump inputs
xub1p ub1 uq vdd vdd sg13_lv_pmos w=1.6u l=0.13u        $ drives the pump inputs
xutn upb vdd ub1 vss sg13_lv_nmos w=0.5u l=0.13u        $ always-on pass gate stands in for the second inverter
xutp upb vss ub1 vdd sg13_lv_pmos w=1u l=0.13u          $ always-on pass gate

* dn and dnb drivers
xda2n da2 dq vss vss sg13_lv_nmos w=0.5u l=0.13u        $ second stage
xda2p da2 dq vdd vdd sg13_lv_pmos w=1u l=0.13u          $ second stage
xda3n dn da2 vss vss sg13_lv_nmos w=1u l=0.13u          $ drives the pump inputs
xda3p dn da2 vdd vdd sg13_lv_pmos w=2u l=0.13u          $ drives the pump inputs
xdb1n db1 dq vss vss sg13_lv_nmos w=0.6u l=0.13u        $ drives the pump inputs
xdb1p db1 dq vdd vdd sg13_lv_pmos w=1u l=0.13u          $ drives the pump inputs
xdtn dnb vdd db1 vss sg13_lv_nmos w=0.35u l=0.13u       $ always-on pass gate stands in for the second inverter
xdtp dnb vss db1 vdd sg13_lv_pmos w=0.7u l=0.13u        $ always-on pass gate

* wire estimates
cw_up up vss 5f
cw_upb upb vss 5f
cw_dn dn vss 5f
cw_dnb dnb vss 5f
cw_rstb rstb vss 3f
.ends bq_pfd
