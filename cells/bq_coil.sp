* bq_coil: pi model of the tank coil
.subckt bq_coil p n sub
* The elements model the coil's own parasitics, for which the kit has no device, so they are
* plain R, L and C. Values from scripts/gmid.py: Q 10 at 3.6 GHz with the end capacitances.
l1 p mid 1.64n            $ least core current at slow with the phase-noise target
r1 mid n 3.658            $ series loss for Q 10 at 3.6 GHz
c1 p sub 32.8f            $ underpass and spiral to substrate, p end
c2 n sub 32.8f            $ underpass and spiral to substrate, n end
.ends bq_coil
