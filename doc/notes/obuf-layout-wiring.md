# Output buffer layout: wiring on the fast nodes

The first drawing of bq_obuf gave every device its own slot in two rows and joined all nets on Metal4 tracks in one channel between the rows. It was DRC clean and matched the schematic, but the extraction put 12 to 19 fF on x1 to x4 and 47 to 52 fF on gp, where the schematic had carried 0 to 3 fF of estimates. The obuf bench with the extracted buffer (private scratch configuration, divider and bias as schematics, tt) gave 46.4% at code 16 and no output at code 0. With the chain's wiring capacitors deleted from that netlist the duty was 49.7%, and with gp's deleted it was 47.7%, so the chain's wiring was the main cause.

We drew the replica, the enable inverter, the header and the five inverters as one slot in the manner of a standard-cell row, with shared gates and the drains joined straight through the middle. This cut x1 to x4 to 2 to 4 fF and gave 49.3% at code 16, but the trim step grew to 0.76% a code. gp's load reaches pan through the 218 fF coupling cap, and with the 2 kohm preamp load the pole at pan fell to about 1.2 GHz, below the 1.84 GHz clock. The swing at gp dropped, so each trim code moved the duty further.

We then kept gp, gn, pan and pap on tracks with 1.2 um of space on either side and with room around their leads (gp 30 fF, step 0.63% at tt), and finally drew the five trim sinks as one column whose drains share a single line, placed with xmps, xrtp, the coupling cap and the chain in one row (gp 15 fF, pan 9 fF). Deleting the wiring capacitors of gp, gn, pan and pap from an earlier extraction brought the step to 0.40% at tt, so what remains of the difference from the schematic comes from those four nodes.

| Attempt on the extracted trim step (obuf bench, extracted buffer) | tt | slow | fast |
|---|---|---|---|
| Chain as one slot | 0.76 | not run | not run |
| Quiet spacing for gp, gn, pan and pap | 0.63 | not run | not run |
| Trim column, gp within the top row | 0.54 | 0.61 | 0.63 |
| Same drawing, xp4 8.6 um and xmpb 2.35 um (final) | 0.59 | 0.67 | 0.68 |

The first two rows were run with xp4 at 9.5 um, xmpb at 2 um and bq_div2 still carrying its estimated wire loads, the third with xp4 at 9.2 um and xmpb at 2.15 um.

The extracted step is 1.24 to 1.27 times the schematic's and rises by 13 to 15% from tt to slow and fast (15 to 19% on the schematic). obuf_trim_low needs about 0.45% at tt on the schematic for the trim to reach 44%, so the trim current cannot come down while the obuf rows are judged on the schematic, and the extracted step stays above 0.6% at slow and fast. Once they are judged on the extracted buffer, the trim current can come down. A private copy with xmpb at 1.95 um and xp4 at 9.2 um gave, with the extracted buffer, 0.50, 0.56 and 0.57% a code, 41.9, 40.8 and 40.9% at code 0, 57.3, 58.1 and 58.7% at code 31 and 49.9, 49.7 and 50.1% at code 16 at tt, slow and fast.

The kit's ntap1 brings its own nBuLay, which left slivers under 1 um (NBL.a) against the buried layer that the deck derives from a large NWell. The layout script therefore draws its well ties from Activ, Cont and Metal1 inside the NWell.
