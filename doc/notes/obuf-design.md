# Output buffer bq_obuf

bq_obuf turns a CML clock from bq_div2 into a CMOS clock for a 200 fF link input, with a 5-bit duty trim and an enable. bq_pll holds four: xobi and xobq, always enabled, and the second pair xobi2 and xobq2, enabled by pair2. Each has its own 20 uA reference from bq_bias.

## Operation

A CML preamp (6u pair, 420 uA tail mirrored x22 from the 20 uA ib diode, 2 kohm rppd loads) buffers the divider and keeps its load at about 10 fF a side. Its inverting output is coupled through 218 fF into the first inverter, whose input is biased through 2.6 kohm from a replica of that inverter with input and output tied. The first inverter therefore slices at its own threshold at every corner. Four more inverters with fan-out 2 to 2.5 drive the load. The other preamp output sees the same coupling capacitor and a 38 fF stand-in for the first inverter, so both sides load the preamp alike.

The first inverter draws its pMOS current through a header. With en low the header is off and a small nMOS holds x1 low, so out stays low and the chain draws no current. The replica has the same header, always on, so both still slice at the same threshold. The preamp runs with en high or low, which keeps the load on bq_div2 the same.

The trim sinks a binary current from the first inverter's input and a fixed pMOS source returns 16 units, so code 16 leaves the bias at the replica's threshold. A code above 16 lowers the bias and lengthens the high time of out. The unit current (1 uA at tt) is the sum of a copy of ib and 5% of the replica's current. The replica part grows where the chain is fast, which holds the step within 0.46 to 0.55% over the corners on the schematic.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.2 V |
| inp, inn | in | CML clock from bq_div2, out follows inp |
| t4..t0 | in | trim code, t0 LSB, CMOS levels, 16 is the middle |
| ib | in | 20 uA sourced by bq_bias into an nMOS diode |
| en | in | high runs the converter and driver, low holds out low |
| out | out | CMOS clock into 200 fF |

## Results

The obuf bench drives the buffer from bq_div2, clocked at 3.68 GHz through about 110 ohm, with bq_bias supplying ib. All four buffers hang on the divider as in bq_pll, enabled, the one under test trimmed by code and the others at code 16, and a copy of the MMD input stage loads ip and in. The figures below are from the schematic (`signoff sim signoff/pll.toml obuf`).

| Figure | tt | slow | fast |
|---|---|---|---|
| Duty at code 16 (%) | 51.06 | 51.08 | 50.91 |
| Duty at code 0 (%) | 43.70 | 42.64 | 42.35 |
| Duty at code 8 (%) | 47.74 | 47.39 | 47.21 |
| Duty at code 24 (%) | 54.64 | 55.22 | 55.06 |
| Duty at code 31 (%) | 58.03 | 59.11 | 59.33 |
| Mean step (% a code) | 0.46 | 0.53 | 0.55 |
| Rise, 20-80% (ps) | 47.6 | 72.5 | 31.1 |
| Fall, 20-80% (ps) | 43.6 | 67.4 | 30.1 |
| Supply current with the load (mA) | 1.43 | 1.40 | 1.56 |
| Q duty at code 16 (%) | 51.12 | 51.10 | 50.96 |

The input capacitance was 10 fF a side for a differential signal and 5 fF for a common-mode one (small-signal at 1.84 GHz, inputs at 1.0 V). Under the kit's mismatch models, 8 fixed seeds at each of tt, slow and fast put the untrimmed duty of all 48 I and Q outputs between 48.2% and 52.1%. These figures and the crossings below come from private copies of the bench, run once outside CI on the cell before it had the enable and before the estimated wire loads were dropped, and were not repeated.

| Crossing | Duty at code 16 (%) | Duty at codes 0 and 31 (%) |
|---|---|---|
| ss, 1.14 V, -40 C, rppd and MIM at wcs | 52.02 | no clean output |
| ff, 1.14 V, 125 C, rppd and MIM at bcs | 52.24 | 45.75, 58.90 |
| ss, 1.14 V, 125 C, rppd and MIM at bcs | 50.54 | 43.58, 57.27 |
| ff, 1.26 V, -40 C, rppd and MIM at wcs | 50.33 | 38.85, 60.77 |

## Layout

layout/bq_obuf.py draws the cell into build/layout/bq_obuf.gds (121.9 x 44.2 um, doc/plots/layout_obuf.png) from the kit's PCells and its own wiring. The preamp's pair and tail, the bias diode and the trim reference sit in a bottom row, and the caps, the loads, the trim sinks and the inverter chain in a top row, with Metal4 tracks between the rows. The two halves of the input pair are drawn alike and reach the channel on tracks of equal length, so inp and inn carry 3.9 fF of wiring each, and the loads and coupling caps lie in mirror image about the pair. The chain is drawn as one row of shared-gate inverters. Where an inverter's nMOS and pMOS differ in length or finger count, each drain is led on Metal1 to the middle line that joins them, so the script takes any pair of sizes. The trim sinks stand in one column beside the coupling cap, so gp stays within the top row. The cell is DRC clean in the kit's deck and matches the schematic in signoff's LVS, and its extraction carries 233 fF of wiring capacitance in all, of which gp has 15 fF, pan and pap 9 and 10 fF, x1 to x4 2 to 4 fF and out 9 fF.

The row obuf_duty_untrimmed of signoff/iq.toml, whose iq bench drives the extracted divider from a sine at the tank's swing and loads it with four extracted buffers, reads 49.98% at tt, 49.33% at slow and 50.33% at fast (`signoff sim signoff/iq.toml obuf`). It reads about 1% lower than the obuf bench at tt and 1.7% lower at slow, which is why the schematic sits above 50%. With the extracted buffer in all four places of the obuf bench (private scratch configuration, bq_div2 and bq_bias as schematics), the figures are these.

| Figure | tt | slow | fast |
|---|---|---|---|
| Duty at code 16 (%) | 50.37 | 50.38 | 50.48 |
| Duty at code 0 (%) | 41.00 | 39.87 | 39.67 |
| Duty at code 31 (%) | 59.21 | 60.50 | 60.68 |
| Mean step (% a code) | 0.59 | 0.67 | 0.68 |
| Supply current with the load (mA) | 1.41 | 1.40 | 1.53 |

The extracted step is larger than the schematic's, because the wiring on gp, pan and pap slows the preamp (see the layout note). With en low on the second pair (same configuration, tt, run with xp4 at 9.2 um and xmpb at 2.15 um) its buffer's output stays below 4 uV and its current falls from 1.41 mA to 0.57 mA, which the preamp, the replica and the trim reference keep drawing. The divider's I/Q spacing, taken from the zero crossings of ip - in and qp - qn, moves by 0.02 degrees between en high and low, and its swing by 1.4 mV.
