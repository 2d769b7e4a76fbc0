# Output buffer bq_obuf

bq_obuf turns a CML clock from bq_div2 into a CMOS clock for a 200 fF link input, with a 5-bit duty trim. One instance serves I and one serves Q.

## Operation

A CML preamp (6u pair, 420 uA tail mirrored x22 from the 20 uA ib diode, 2 kohm rppd loads) buffers the divider and keeps its load at about 10 fF a side. Its inverting output is coupled through 218 fF into the first inverter, whose input is biased through 2.6 kohm from a replica of that inverter with input and output tied. The first inverter therefore slices at its own threshold at every corner. Four more inverters with fan-out 2 to 2.5 drive the load. The other preamp output sees the same coupling capacitor and a 38 fF stand-in for the first inverter, so both sides load the preamp alike.

The trim sinks a binary current from the first inverter's input and a fixed pMOS source returns 16 units, so code 16 leaves the bias at the replica's threshold. A code above 16 lowers the bias and lengthens the high time of out. The unit current (0.85 uA at tt) is the sum of a copy of ib and 5% of the replica's current. The replica part grows where the chain is fast, which holds the step near 0.45% over the corners.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.2 V |
| inp, inn | in | CML clock from bq_div2; out follows inp |
| t4..t0 | in | trim code, t0 LSB, CMOS levels, 16 is the middle |
| ib | in | 20 uA sourced by bq_bias into an nMOS diode |
| out | out | CMOS clock into 200 fF |

## Results

The obuf bench drives the buffer from bq_div2, clocked at 3.68 GHz through about 110 ohm, with bq_bias supplying ib. The Q buffer sits on the other divider output at code 16, and a copy of the MMD input stage loads ip and in. Figures are from the schematic with estimated wire loads.

| Figure | tt | slow | fast |
|---|---|---|---|
| Duty at code 16 (%) | 50.35 | 50.36 | 50.25 |
| Duty at code 0 (%) | 43.85 | 43.12 | 42.63 |
| Duty at code 8 (%) | 47.35 | 47.11 | 46.86 |
| Duty at code 24 (%) | 53.51 | 53.92 | 53.97 |
| Duty at code 31 (%) | 56.45 | 57.17 | 57.70 |
| Mean step (% a code) | 0.41 | 0.45 | 0.49 |
| Rise, 20-80% (ps) | 48.7 | 74.2 | 31.9 |
| Fall, 20-80% (ps) | 43.0 | 66.8 | 29.7 |
| Supply current with the load (mA) | 1.46 | 1.43 | 1.60 |
| Q duty at code 16 (%) | 50.41 | 50.36 | 50.31 |

Both buffers draw 2.9 mA at tt. The input capacitance is 10 fF a side for a differential signal and 5 fF for a common-mode one (small-signal at 1.84 GHz, inputs at 1.0 V). Under the kit's mismatch models, 8 fixed seeds at each of tt, slow and fast put the untrimmed duty of all 48 I and Q outputs between 48.2% and 52.1%. The mismatch runs and the crossings below come from private copies of the bench, run once outside CI.

| Crossing | Duty at code 16 (%) | Duty at codes 0 and 31 (%) |
|---|---|---|
| ss, 1.14 V, -40 C, rppd and MIM at wcs | 52.02 | no clean output |
| ff, 1.14 V, 125 C, rppd and MIM at bcs | 52.24 | 45.75, 58.90 |
| ss, 1.14 V, 125 C, rppd and MIM at bcs | 50.54 | 43.58, 57.27 |
| ff, 1.26 V, -40 C, rppd and MIM at wcs | 50.33 | 38.85, 60.77 |
