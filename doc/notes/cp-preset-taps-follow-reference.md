# Preset taps that follow the pump reference

While preset is high, bq_cp ties out through a tap gate to one of three taps. Mid is half the supply, taken from a divider of two 2 kohm rppd with a pMOS switch above and an nMOS switch below, both on only in preset. High and low hang from that mid node on two rppd of Rt = 3 kohm (2 um wide, like R2), and a current Is of about 5 ib flows through each. The outer taps therefore sit Is Rt above and below mid. At tt with an ideal 10.0 uA into ib the span is 300.2 mV (schematic, build/scratch/ratio.py, run final_tt).

## Why the span follows ib

bq_gain counts at the low, mid and high taps and thereby measures |Kvco| times the span. It then picks the code whose ratio times that product meets its target. The pump current is that code ratio times ib. With a span of 2 Is Rt and Is a fixed multiple of ib, the trim therefore holds Icp Rt |Kvco|, which is Icp R2 |Kvco| up to a constant, whatever ib does. For example, if ib comes out 10% high at some corner, the span is 10% wider, the measured product 10% larger, and the trim picks a code ratio 10% lower, so Icp lands where it would have with the nominal ib.

The old taps were l3, l4 and l5 of an 8 x 2 kohm ladder, a span of vdd/4. That matched a reference of vdd/4 across an rppd but will not follow a reference with its own temperature coefficient.

## Currents

A copy of ib that is accurate to a fraction of a percent over the corners takes more than two mirrors in this kit. A pMOS copy of xmin moves about 0.5% for 100 mV of drain voltage, and an nMOS of 2u/2u moves about 1% for 10 mV near 0.2 V. Plain long-channel mirrors for the source and the sink gave a span over ib R that spread by 4.8% over the 27 points of the table below, and cascoded mirrors still by about 3% (build/scratch/mirror.py and taps.py, schematic). The cell now uses the scheme below.

| Part | Devices | Sizes | What it does |
|---|---|---|---|
| Reference copy | xmcp, xmcpc, xmrep, xmlev, xmlevn | xmcp is xmin (14 fingers of 1u/2u), xmcpc and xmlev 4 x 8u/1u | xmcp gives 10 uA into rd. xmrep and xmlev put cg one cascode gate voltage below ib, and xmcpc then holds xmcp's drain at ib, where xmin's own drain is. |
| Sink | xmref, xmsink, amplifier xmat to xmalo | 2 and 20 fingers of 2u/2u | xmsink takes 2 Is = 100 uA from low. The amplifier sets sg so that xmref, which carries xmcp's current, has its drain at low, where xmsink's drain is. |
| Sources | xmsh, xmsl with cascodes xmshc, xmslc | 73 of xmin's fingers each, cascodes 20 x 2u/1u | xmsh gives Is into high and xmsl returns Is into low. The cascodes keep both drains at about 0.2 V under vdd. |
| Cascode bias | xmpcb, xrpc, xmpcn | 4 x 2u/1u, 25 kohm, 10 uA | Sets the sources' drain voltage. |
| Gate switch | xmibn, xmibp, xmiboff | 0.5 um gates, 0.3u/2u pull-up | Gives the copies ib's voltage in preset and holds their gates at vdd outside it. |

The span is Rt times the current through the two Rt, that is Is from xmsh plus 2 Is from xmsink less Is from xmsl. It rests on xmsink and on the match of xmsh and xmsl, not on the sources' own accuracy. Their error, and any difference between the sink and the sources, flows into the mid node, which sits behind 1 kohm, and moves it by a millivolt or two. The cascodes are 40 um wide because the high tap reaches 0.74 V at slow, which leaves only 0.4 V for a source and its cascode.

The amplifier loop has a second path, because xmsink's gate also moves low, and while no tap gate loads low that positive path has a fast pole. The amplifier therefore sees low through 220 kohm of rhigh and 1 pF. Without that low-pass the loop crossed unity at 11 to 28 MHz with no phase margin left. A 10 kohm rppd in series with the 1 pF Miller cap moves the Miller zero into the left half plane. Broken at both amplifier inputs with the mid tap selected, the loop has 58 to 62 dB of gain, crosses unity at 3.6 to 6.7 MHz and has 66 to 87 degrees of phase margin and 16 to 38 dB of gain margin at tt, slow, fast, ss at -40 C and 1.14 V, and ff at 125 C and 1.26 V (build/scratch/loopac.py, runs final_mid_ac_mid, schematic). With the low tap selected the figures are much the same. With out unloaded, low settles within 1 mV of its final value 0.7 to 1.9 us after preset rises over the same five corners (build/scratch/stab.py, run finaln_stab, schematic), long before the trim leaves the mid tap.

Wired straight to ib, the 167 fingers of the copies kicked ib by 32 mV as preset fell, just when the pump's gate filters close. Through the transmission gate the kick is 0.24 mV (build/scratch/presetfall.py, tt, schematic). Outside preset the cell draws what it drew before, 400.05 uA at tt with 10 uA into ib, and in preset it draws 843 uA against 484 uA (build/scratch/lockcur.py, schematic).

## Source resistance and settling

The source resistance of a tap is measured from out through the tap gate, with out forced 5 mV either side of the tap (build/scratch/tapcheck.py, ideal 10 uA into ib, schematic). The loop model uses one preset resistance for all three taps. On the old ladder the mid tap was 27% above the low one at tt, because its gate has the least drive. The mid gate is now 8u/16u and the outer ones 4u/8u (all three were 2u/4u), and xrmid (Rt and 130 ohm) puts mid level with the outer taps.

| Corner | Old mid (kohm) | Old low | Old high | New mid | New low | New high |
|---|---|---|---|---|---|---|
| tt | 6.35 | 5.02 | 5.30 | 4.64 | 4.55 | 4.75 |
| slow | 8.16 | 6.09 | 6.48 | 5.40 | 5.16 | 5.40 |
| fast | 4.90 | 4.23 | 4.34 | 3.99 | 4.00 | 4.10 |

The trim waits 10 us after each tap change. The table gives vtune's distance from its final value at that time, in percent of the step, for the steps mid to low, low to high and high to mid into bq_lpf with 1 pF of varactor (same script, transient).

| Corner | Old, to low (%) | Old, to high | Old, to mid | New, to low | New, to high | New, to mid |
|---|---|---|---|---|---|---|
| tt | -2.27 | -2.65 | -3.47 | -1.79 | -2.02 | -1.85 |
| slow | -4.79 | -5.69 | -7.31 | -3.44 | -3.92 | -3.67 |
| fast | -0.90 | -0.98 | -1.24 | -0.76 | -0.82 | -0.76 |

Neither ladder comes within 0.3% at 10 us, and no source resistance near 5 kohm can. The step has to charge the 300 pF of C2 through the tap's resistance and R2, and R2 C2 alone is 1.65 us. An ideal step through a resistor into the same filter needs about 1.9 kohm or less at tt and 1.25 kohm or less at slow for 0.3% at 10 us (build/scratch/rsettle.py, schematic filter). Over the trim's count window, 10 us to 42.8 us after the change, the mean residual of that ideal step through 4.6 kohm is 0.17% at tt and 0.30% at slow.

## Span over ib R

The span from an ideal 10 uA into ib, divided by 10 uA times an rppd of w = 2 um and l = 23 um (the same as Rt), at every process, temperature and supply (build/scratch/ratio.py, runs final_tt, final_ss and final_ff, schematic, ss with res_wcs and ff with res_bcs):

| Process, temperature | 1.14 V | 1.2 V | 1.26 V |
|---|---|---|---|
| tt, -40 C | 9.9789 | 9.9821 | 9.9846 |
| tt, 27 C | 9.9785 | 9.9819 | 9.9846 |
| tt, 125 C | 9.9735 | 9.9795 | 9.9835 |
| ss, -40 C | 9.9702 | 9.9786 | 9.9822 |
| ss, 27 C | 9.9728 | 9.9796 | 9.9829 |
| ss, 125 C | 9.9657 | 9.9748 | 9.9802 |
| ff, -40 C | 9.9818 | 9.9845 | 9.9867 |
| ff, 27 C | 9.9805 | 9.9835 | 9.9859 |
| ff, 125 C | 9.9841 | 9.9889 | 9.9924 |

The ratio stays within -0.16% and +0.11% of its tt value, a spread of 0.27%. With 8 uA or 13 uA into ib instead the spread is 0.22% and 0.87% (runs vh8 and vh13 of the same netlist). At 14 uA the high tap reaches 0.81 V at ss, 125 C and 1.14 V, the high cascode runs out of room, and the spread grows to 1.3%.

## Pump bench

`signoff sim signoff/pll.toml cp --corner tt` (and slow, fast), schematic, on the ladder before and on the new taps
with the old pump reference, then on the new taps with bq_bias's pump leg (build/fix/blocks_CORNER). The four rows
do not move with the taps.

| Figure | tt, ladder | tt, taps | tt, pump leg | slow, ladder | slow, taps | slow, pump leg | fast, ladder | fast, taps | fast, pump leg |
|---|---|---|---|---|---|---|---|---|---|
| compliance_err_pct | 2.8068 | 2.8069 | 2.8001 | 3.6149 | 3.6148 | 4.0842 | 2.8023 | 2.8023 | 2.8177 |
| mismatch_pct | -0.2244 | -0.2244 | -0.2316 | -1.3756 | -1.3755 | -1.1342 | 0.6259 | 0.6259 | 0.6585 |
| bleed_pct | 10.0007 | 10.0011 | 10.0015 | 10.0528 | 10.0538 | 10.0419 | 9.9630 | 9.9630 | 9.9614 |
| geo_err_pct | 1.2019 | 1.2018 | 1.2011 | 1.4181 | 1.4184 | 1.7004 | 1.1796 | 1.1795 | 1.1808 |
| tap_mid (V) | 0.59891 | 0.59996 | 0.59995 | 0.56881 | 0.56820 | 0.56875 | 0.62976 | 0.63148 | 0.63153 |
| tap_low (V) | 0.45111 | 0.45076 | 0.45108 | 0.42885 | 0.42434 | 0.41506 | 0.47424 | 0.47495 | 0.47366 |
| tap_high (V) | 0.74671 | 0.75184 | 0.75145 | 0.70877 | 0.71084 | 0.72287 | 0.78527 | 0.79226 | 0.79380 |
| tap_span_mv | 295.6 | 301.1 | 300.4 | 279.9 | 286.5 | 307.8 | 311.0 | 317.3 | 320.1 |
| tap_span_kohm | | 30.02 | 30.02 | | 33.59 | 33.59 | | 26.83 | 26.83 |
| ib_cp (uA) | 10.03 | 10.03 | 10.01 | 8.53 | 8.53 | 9.17 | 11.83 | 11.83 | 11.93 |

The span over the pump's reference is ten times Rt and moves only with the resistor corner, while the ladder's span
followed the supply. With the pump leg the slow corner's reference rises to 9.17 uA, which moves the pump's own
figures at slow but leaves every row well inside its limit.
