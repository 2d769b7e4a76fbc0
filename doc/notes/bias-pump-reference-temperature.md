# Pump reference that rises with temperature

|Kvco| falls by some 22 to 30% from -40 to 125 C at a held bank code. The loop-gain trim sets Icp |Kvco| at the
temperature where it runs and then holds the pump code, so with a flat pump reference a loop calibrated cold and run
hot loses a quarter of its gain (`doc/notes/loop-cold-calibration-hot-run.md`). ib_cp therefore comes from a leg of
its own whose resistor falls with temperature, and it rises about 1.26 times from -40 to 125 C at tt.

## The pump leg

The pump leg is a second supply-over-resistor leg. Its amplifier has the topology, sizes and compensation of the
first leg's (`doc/notes/bias-leg-amplifier.md`, devices with the suffix _cp) and takes the same vdd/4 tap. It forces
the tap voltage across xrh_cp (rhigh) and xrp_cp (rppd) in series through xmf_cp. xmr1_cp feeds the nMOS reference
xmr_cp with its cascode xmrc_cp, and xmnb_cp with xmnc_cp biases the cascode gate nc_cp. These drive xmocp and
xmocpc, which keep their sizes, so the ib_cp output and its compliance are as before. The switches xmd8, xmd9 and
xmd10 do for the pump leg what xmd4, xmd7 and xmd5 do for the first leg. The first leg now feeds only ib_vco, and no
device of it changed. The pump leg adds about 41 uA of supply current at tt.

## Resistor share

rhigh alone (tc1 -2300 ppm/K, tc2 2.1 ppm/K^2) would give about x1.46 from -40 to 125 C, and rppd alone is nearly
flat (tc1 170 ppm/K). A series pair gives any ratio in between, set by the rhigh share of the 30 kohm at 27 C, so
ib_cp stays 10 uA at tt and only the slope moves. The share sweep below is a scratch transient of bq_bias with the
bias bench's loads at tt, 1.2 V (schematic, 1 um wide resistors, outside the project).

| rhigh share | xrh_cp length | xrp_cp length | ib_cp at -40 C | ib_cp at 27 C | ib_cp at 125 C | 125 C / -40 C |
|---|---|---|---|---|---|---|
| 70% | 14.20 um | 35.02 um | 8.992 uA | 10.001 uA | 11.751 uA | 1.307 |
| 78% | 15.84 um | 25.61 um | 8.881 uA | 9.999 uA | 11.998 uA | 1.351 |
| 80% | 16.25 um | 23.25 um | 8.854 uA | 9.999 uA | 12.062 uA | 1.362 |
| 90% | 18.29 um | 11.49 um | 8.723 uA | 10.001 uA | 12.395 uA | 1.421 |

Each point of share moves the ratio by about 0.0057. The lengths for a share x are l(xrh_cp) = (30.2 kohm x - 160
ohm) / 1478 ohm/um and l(xrp_cp) = (30.2 kohm (1 - x) - 69 ohm) / 257 ohm/um, fitted to the kit's models at 27 C.

The cell uses 62% (12.56 and 44.39 um). 78% was tried first and over-corrected at tt and fast, where the model
bench put the fast loop at 1.103 MHz and 1.470 ps after its drift to 125 C. 62% brings the three corners' gain
change after a drift within about -6 and +4% (`doc/notes/loop-cold-calibration-hot-run.md`).

Note that rhigh's sheet spread of +-25% (rppd +-10%) now reaches ib_cp. The trim takes it out, because the preset
taps of bq_cp now follow ib_cp (`doc/notes/cp-preset-taps-follow-reference.md`).

## Bias bench

`signoff sim signoff/pll.toml bias --corner tt` (also slow and fast, and tt with `--at temp=-40` and `--at
temp=125`), schematic, 62% share:

| Run | ib_cp |
|---|---|
| tt (27 C, 1.2 V) | 10.007 uA |
| slow (ss, 125 C, 1.14 V, wcs) | 9.165 uA |
| fast (ff, -40 C, 1.26 V, bcs) | 11.933 uA |
| tt at -40 C | 9.110 uA |
| tt at 125 C | 11.518 uA |

start_ok is 1 at tt, slow and fast. ib_vco, ib_div2, ib_mmd and the four buffer references are those of the cell
before the pump leg to 0.0005% at tt, slow and fast (ib_vco 50.134, 42.633 and 59.112 uA). bias_cp_current_slow
now sits at 8.7 to 9.7 uA, the old window's width around the new value, because the slow corner runs at 125 C.

## Amplifier offset and margin

The offset is v(s_cp) - v(tap) at the operating point. The loop gain comes from a scratch AC deck with the loop
broken at the gate of xmai2_cp, voltage and current injection combined, at the 78% share (schematic). The leg's
resistance is 30 kohm at either share, so the pole that the margin rests on does not move.

| Corner | Offset | DC loop gain | Unity gain | Phase margin |
|---|---|---|---|---|
| tt | 0.53 mV | 63.1 dB | 6.4 MHz | 82.4 deg |
| slow | 0.54 mV | 58.5 dB | 4.2 MHz | 82.1 deg |
| fast | 0.50 mV | 65.4 dB | 8.9 MHz | 82.7 deg |

The same deck on the first leg gives 81.3 to 82.1 degrees at 4.4 to 9.0 MHz.
