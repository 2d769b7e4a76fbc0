* bq_dcm_rc: two-stage RC averager of the duty-cycle monitor
.subckt bq_dcm_rc in out vss

* first stage
* r1 is kept low because everything behind it (c2, the swap's reservoir behind its gate, the comparator)
* adds r1 times its capacitance to the slow pole.
xr1 in mid vss rppd w=0.5u l=8u           $ 4.2 kohm, 60 times the buffer's output resistance
xc1 mid vss cap_cmim w=20u l=20u          $ 603 fF, 2.5 ns

* second stage
* The swap's gate and its 30 fF reservoir form a third pole near 0.5 ns, which takes the fundamental at the
* comparator down a further four to ten times, so c2 is the smallest useful plate.
xr2 mid out vss rppd w=0.5u l=75u         $ 38 kohm, nine times r1 so the second stage barely loads c1
xc2 out vss cap_cmim w=3u l=3u            $ 14 fF, with the swap and comparator some 55 fF on out
.ends bq_dcm_rc
