# Pump noise in lock over its jitter budget

The plan gives the pump and the filter resistors 0.3 ps of the jitter budget. The first pump alone gave 1.70 ps at
slow in `make phase-noise` (code 8, 87.7 uA, schematic). The jitter row is 1.5 ps, so the pump was cut to 0.5 ps or
less at every corner.

## Cause

In lock the source pair conducts for the bleed's 800 ps dn pulse and the PFD's reset, and the sink pair for the reset
alone. With the source pair on, the output carried 36 to 41 pA/rtHz at 1 MHz, with both pairs on about 21 pA/rtHz, and
the bleed alone 4.5 pA/rtHz. The source pulse gave most of the time average. A per-device .noise at slow showed that
97% of the source's noise came from the DAC's mirror chain, which runs at 10 to 27 uA and is multiplied some nine
times to the output: bq_bias (about 45%), the reference diode, the fine and coarse stages and the pbn diode. The output
device's own noise was 2.4%.

## Fix

The output mirrors now take their gates from pbf and nbf, which sit behind RC low-passes of 6.5 Mohm (rhigh, 2 mm by
0.5 um) and 15 pF or 9.6 pF (cap_cmim), with corners at 1.6 and 2.5 kHz. The chain's noise is then gone from the
loop band. A thin-oxide cap would have needed a seventh of the area, but its gate leakage (5 to 9 pA/um2 at 0.6 V in
the kit's models) through 6.5 Mohm would have moved the currents by tens of percent. With MIM caps only the mirrors'
own gates leak. pbf sits 2.2 to 3.4 mV above pbn over the corners, which with the longer units below lowers code 8
by 2.0 to 3.5% against the first pump, and the sink's reference follows it. The two caps take 16,400 um2 of MIM,
which can be placed over the pump's devices. A transmission gate shorts each resistor while preset is high, so that
after a step from code 0 to code 15 pbf is within 0.2 mV of pbn 1 us later, rather than after the 100 us time
constant. The switch is a transmission gate because pbn moves from 0.43 V at slow and code 15 to 0.77 V at fast and
code 0. A single pMOS switch left pbf 60 mV off 2 us after the step at slow.

With the chain filtered, the sink's cascode bias became the largest source. The sink devices sit at 0.1 to 0.16 V,
near the edge of saturation, so their current follows vcn. The bias now mirrors from pbf and runs at four units
with a four times wider diode, which keeps vcn where it was and lowers its noise voltage. The pMOS units are now
2u/2u instead of 4u/1u, with the same ratios, so that the output device has a lower gm/ID and less noise per ampere.

## Attempts

The pump's jitter below comes from `scripts/pump_noise.py` at each corner (schematic of bq_bias and bq_cp, .noise
with the pump on) and `noise_budget.budget` through the plan's filter with 1 pF of varactor, at the pump code
nearest bq_gain's target for a Kvco of -220 (tt), -242 (slow) and -205 MHz/V (fast) and the pfd bench's reset of
250, 350 and 182 ps. These were one-off runs outside the benches. With the built pump, the model bench (`signoff sim
signoff/pll.toml model`, blocks fitted to their schematics at the corner, loop after the gain trim) gives
`jitter_pump_ps` of 0.32 ps at tt (code 6), 0.34 ps at slow (code 7) and 0.29 ps at fast (code 7).

| Step | Change | tt (ps) | slow (ps) | fast (ps) |
|---|---|---|---|---|
| 0 | first pump | 1.51 | 1.69 | 1.35 |
| 1 | RC on the output gates, 3.2 Mohm and 9.6 pF each |  | 0.63 |  |
| 2 | step 1 and an RC on vcn (0.65 Mohm, thin-oxide cap) |  | 1.04 |  |
| 3 | step 1 and 2u/2u pMOS units |  | 0.50 |  |
| 4 | step 3 with the cascode bias from pbf | 0.42 | 0.44 | 0.43 |
| 5 | step 4 and 5.4 pF of MIM on vcn |  | 0.43 |  |
| 6 | step 4 with the cascode bias at four units |  | 0.42 |  |
| 7 | step 6 with 6.5 Mohm and 15 pF on pbf, 6.5 Mohm and 9.6 pF on nbf (built) | 0.31 | 0.33 | 0.30 |

Step 2 was worse because the resistor's noise below the corner and the leakage noise of the thin-oxide cap reached the
sink through its cascode. Step 5 was dropped as not worth its area. A smaller filter on nbf (3.2 Mohm and 3.8 pF, with 6.5 Mohm and 15 pF on
pbf) gave 0.49 ps at slow, so the sink's filter needs its size as well.

In the built pump the output devices' own noise, the sink's cascode bias and the two filter resistors below
100 kHz are what is left. With the source pair on, the output carries 4.5 pA/rtHz at 1 MHz, with both pairs on
6.8 pA/rtHz and with the bleed alone 1.3 pA/rtHz (slow).

## Bench figures

The cp bench (schematic) keeps every row met.

| Figure | tt | slow | fast |
|---|---|---|---|
| cp.compliance_err_pct | 2.81 | 3.61 | 2.89 |
| cp.mismatch_pct | 0.38 | -1.04 | 1.03 |
| cp.bleed_pct | 10.10 | 10.09 | 10.13 |
| cp.geo_err_pct | 1.20 | 1.41 | 1.18 |
| code 0, 8, 15 source (uA) | 59.8, 100.2, 155.7 | 51.2, 85.9, 132.8 | 70.8, 118.5, 184.2 |
| cp.lock_net_pct | -0.02 | 0.42 | -0.33 |

The crossings keep them met as well: at slow and -40 C the mismatch is 0.31% and the compliance error 2.70%, and at
fast, 125 C and 1.14 V they are 1.42% and 4.68% (`signoff sim ... cp --at`, schematic).

The pulse response is unchanged, since the gates only got stiffer. In a one-off transient of lock-like pulses (the
source for 800 ps plus the corner's reset, the sink for the reset, the bleed on, out held at mid), the net charge
over four cycles was 3.4, 1.6 and 2.6 fC at tt, slow and fast, under 1% of the source pulses' charge, against 0.6,
7.2 and -7.4 fC for the first pump.
