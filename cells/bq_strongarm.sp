* bq_strongarm: StrongARM comparator with an SR latch, dec high when inp is above inn
.subckt bq_strongarm vdd vss clk inp inn dec

* input pair and tail
* The pair is small to keep kickback off the averagers. Its offset, up to some 20 mV under mismatch, is
* cancelled by the swap.
xmt tail clk vss vss sg13_lv_nmos w=2u l=0.13u        $ twice the pair, so the pair and not the tail sets the evaluation
xm1 p inp tail vss sg13_lv_nmos w=1u l=0.3u         $ longer than minimum against offset, still a small gate for kickback
xm2 q inn tail vss sg13_lv_nmos w=1u l=0.3u

* regenerative pair
xm3 outm outp p vss sg13_lv_nmos w=1u l=0.13u       $ minimum length for fast regeneration, as wide as the pair
xm4 outp outm q vss sg13_lv_nmos w=1u l=0.13u
xm5 outm outp vdd vdd sg13_lv_pmos w=1u l=0.13u     $ pMOS as wide as the nMOS, decisions resolve in some 280 ps
xm6 outp outm vdd vdd sg13_lv_pmos w=1u l=0.13u

* reset while clk is low
xr1 outm clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u    $ small, a reference half-period is ample to reset
xr2 outp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xr3 p clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u       $ resets the pair's drains too, so no charge is left from the last decision
xr4 q clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* output inverters
* They give both regeneration nodes the same load at every decision. With the latch's gates on them directly,
* the held decision loaded one side more and repeated itself up to some 40 mV against the input.
xi1 dset outm vss vss sg13_lv_nmos w=0.3u l=0.13u
xi2 dset outm vdd vdd sg13_lv_pmos w=0.6u l=0.13u   $ twice the nMOS for a middle threshold, light load on outm
xi3 dreset outp vss vss sg13_lv_nmos w=0.3u l=0.13u
xi4 dreset outp vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* SR latch of two NOR gates, holds the decision through the reset
xl1 dec dreset vss vss sg13_lv_nmos w=0.5u l=0.13u
xl2 dec decb vss vss sg13_lv_nmos w=0.5u l=0.13u
xl3 na dreset vdd vdd sg13_lv_pmos w=1u l=0.13u     $ stacked pMOS twice the nMOS, a NOR gate's usual ratio
xl4 dec decb na vdd sg13_lv_pmos w=1u l=0.13u
xl5 decb dset vss vss sg13_lv_nmos w=0.5u l=0.13u
xl6 decb dec vss vss sg13_lv_nmos w=0.5u l=0.13u
xl7 nb dset vdd vdd sg13_lv_pmos w=1u l=0.13u
xl8 decb dec nb vdd sg13_lv_pmos w=1u l=0.13u
.ends bq_strongarm
