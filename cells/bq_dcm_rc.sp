* bq_dcm_rc: two-stage RC averager of the duty-cycle monitor
.subckt bq_dcm_rc in out vss
xr1 in mid vss rppd w=0.5u l=49u          $ 25 kohm, 250 times the buffer's output resistance, so unequal pull-up and pull-down move the mean under 0.02%
xc1 mid vss cap_cmim w=11.5u l=11.5u      $ 200 fF, 5 ns
xr2 mid out vss rppd w=0.5u l=98u         $ 50 kohm, twice r1 so the second stage loads the first lightly
xc2 out vss cap_cmim w=8u l=8u            $ 97 fF, 5 ns, takes the comparator's kickback
.ends bq_dcm_rc
