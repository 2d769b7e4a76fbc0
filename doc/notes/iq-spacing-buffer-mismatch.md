# I/Q spacing under mismatch set by the buffers

The iq bench with the drawn bq_div2 and bq_obuf extracted (bq_bias on its schematic, 8 fixed-seed mismatch
samples a corner, signoff sim with the two layouts from a configuration outside signoff/) puts the I/Q spacing at
the buffer outputs at 85.3 to 92.0 degrees at tt, 84.7 to 92.9 at slow and 85.7 to 91.3 at fast. Sample 3 misses
the 87 degree limit at every corner, and 2 or 3 of the 16 pairs a corner miss it. The divider's own spacing in
the same runs lies within 88.8 to 89.5 degrees (sigma 0.2), so the buffers carry most of the spread. The two
pairs of one sample differ by up to 6.4 ps (4.3 degrees), against the 1 degree (1.5 ps) that the plan gives the
buffers. In sample 3 both pairs read 3 to 4 degrees below the divider, so part of the error is common to the
buffers of one side, such as the levels that the divider hands that side under its own mismatch. On the
schematics before the layout the spread was much the same, 85.4 to 92.8 degrees over the three corners.

The spacing is taken between pulse centres, as the mean of the rising and the falling lag, which the duty trim
does not move. The rising lag alone spreads over 82.5 to 94.2 degrees, because it also carries each buffer's
duty error.

The divider's offset of about 1 degree comes from the MMD's 8 fF wire estimate, which the benches put on I
with the MMD's input stage. bq_div2's drawn copy on Q has a short wire of its own. With that 8 fF left out, the
divider bench reads 89.90 degrees at tt and at slow (extracted) against 88.98 and 89.12 with it.

## Where the buffer's delay spread comes from

We split the spread of one buffer by device in a scratch study on the schematics at tt (scripts and runs in
build/obuf/sens, not committed). One bq_obuf with mismatch and a twin without it hang on the same bq_div2, with
the divider and bq_bias free of mismatch, and the study reads the shift of the pulse centre between the two.
With every device of bq_obuf in one instance a finger, as in the extracted netlist, 24 samples give a sigma of
1.79 ps a buffer. The same figure from the extracted iq bench at tt (8 samples, `build/obuf/iq_tt_base`) is 1.65
ps, taken from the spread between the two pairs of one sample, in which the divider cancels. That run reads
88.36 to 94.25 degrees, 1 of 16 pairs outside, with the divider at 89.55 to 90.37 degrees and the duty at 47.69
to 51.47%.

A linear sum, each transistor's threshold moved by its kit sigma and its length by 2 nm, one at a time, gives
1.91 ps. The largest terms are listed below.

| Device | Term | Share of the centre delay |
|---|---|---|
| xp3 (5 um, one finger) | length | 0.74 ps |
| xp2 (2 um, one finger) | length | 0.71 ps |
| xn2 (1 um) | threshold | 0.73 ps |
| xmb (tail diode) | threshold | 0.73 ps |
| xn1 | threshold | 0.68 ps |
| xp4, xp1 (two fingers) | length | 0.52, 0.51 ps |
| xp5 (four fingers) | length | 0.37 ps |
| xn3 | threshold | 0.33 ps |

Every other device of bq_obuf, the loads, coupling caps, trim DAC and enable included, adds less than 0.25 ps.
Two facts of the kit explain the list. It draws one 2 nm length deviation a device (a finger, once extracted)
whatever its width, and a 0.13 um pMOS loses 2.4% of its current for 2 nm, against 0.2 to 2% for an nMOS. The
first two inverters are slow (50 ps each), because gp crosses the replica level at only 2.3 mV/ps, so a given
mismatch moves the centre more in them than in the later stages. The same slope makes the centre move 0.47 ps
for 1% of tail current, while 5% more load resistance moves it by only 0.08 ps.

## Attempts

| Change | Result | Run |
|---|---|---|
| Chain at 0.2 um, pMOS 1.6 times wider | 2.17 ps against 2.21 ps (32 samples, fingers not split), 124 ps slower, 0.31 mA more, dropped | `build/obuf/sens/v1_tt` |
| Three inverters in place of five | 2.36 ps at 0.13 um, 2.17 ps at 0.18 um, the first inverter slows under its larger load, dropped | `build/obuf/sens/c3a_tt`, `c3b_tt` |
| Tail at 2 um, chain in 4 or 8 fingers, xn2/xp2 2/4 um, xn3/xp3 3/6 um | linear 1.36 ps, but 1.84 ps against 1.79 ps in 24 split samples of a close variant (xn2 and xn3 in two fingers) | `build/obuf/sens/lin_h1`, `f1_tt` |
| As above, first inverter and replica nMOS at 0.4 um and pMOS at 0.18 um | linear 1.18 ps, 59 uA more, not drawn because the layout script joins an inverter's drains straight through and needs equal length and fingers in both devices | `build/obuf/sens/lin_g2` |
| Third attempt, first variant: first inverter and replica nMOS at 0.3 um and pMOS at 0.15 um, second and third inverters at 0.3/0.15 and 0.2/0.15 um in two to four fingers, xp4 and xp5 in 4 and 8 fingers, tail mirror at 2 um, drawn | iq at tt 88.28 to 92.00 degrees, 0 of 16 outside, 1.52 ps a buffer, but a trim step of 0.88% at slow and 0.64% at fast, dropped | `build/h_obuf/iq_tt_chain03`, `build/h_obuf/obuf_slow_chain03` |
| Third attempt, second variant: every inverter at its old length with its pMOS in 2 to 8 fingers and the first inverter, replica and second inverter's nMOS in 1 um and 0.5 um fingers, tail mirror and trim copy at 2 um, trim current 0.9 of its value, drawn | iq at tt 86.98 to 93.20 degrees, 2 of 16 outside, 1.87 ps a buffer, at slow 86.37 to 94.04, 4 of 16 outside, and 62.36% at code 16 in the slow-cold crossing, dropped | `build/h_obuf/iq_tt_fingers`, `iq_slow_fingers`, `cross_slow_cold_fingers` |

The third change was drawn and run on the extracted benches. Its trim reference mirror xmib must follow the
diode to 2 um, or the trim step doubles. Even with xmib at 2 um the step rose to 0.67% a code at slow and 0.65%
at fast, against 0.545% at slow for the drawn buffer as it stands (`build/obuf/base_obuf_slow`). The chain sets
that rise, since the step still read 0.65% at slow with the tail left at 1 um (`build/obuf/h1c_obuf_slow`). With
the trim current cut to 0.83 of its value (xmpb 1.25 um) the obuf rows held at tt and slow: step 0.46% and
0.57%, trim reach 42.5 to 56.9% at tt, 1.41 mA at tt (`build/obuf/fin_obuf_tt`, `build/obuf/fin_obuf_slow`, not
run at fast). The iq bench at tt did not follow the linear sum. Over 16 samples it read 87.40 to 95.42 degrees,
3 of 32 pairs outside, with an rms difference of 2.75 degrees between the two pairs of one sample, and a duty of
46.89 to 53.00% (`build/obuf/h1b_iq_tt16`). The drawn buffer as it stands reads 85.62 to 94.25 degrees over the
same 16 samples, also 3 of 32 outside, with 2.42 degrees between the pairs and a duty of 47.15 to 53.42%
(`build/obuf/base_iq_tt16`). That is 1.81 ps a buffer against 2.06 ps, no gain within the scatter of 16 samples.
Note that the duty of the drawn buffer leaves the stretch window in sample 12, beyond the 8 samples of the row.

## Third attempt

The study was repeated on the schematics with scripts of its own (`build/h_obuf/study.py`, runs in
`build/h_obuf/runs`): one bq_obuf with the kit's mismatch and a twin without it on bq_div2, every finger its own
instance as after extraction, ideal 20 uA references, and the shift of the pulse centre between the two read at tt.
The drawn buffer gives 2.05 ps over 12 samples (`runs/base`). With mismatch left on only in one group of devices,
the first variant above gives 0.76 ps from the inverters, 0.54 ps from the preamp and tail and 0.06 ps from the
coupling, replica and trim devices (12, 12 and 8 samples, `runs/v2_gC`, `runs/v2_gA`, `runs/v1_gB`), while all
devices together give 1.27 ps over 16 samples (`runs/v2`). The groups do not add up to the whole within the
scatter of these sample counts, which we have not explained.

A linear sum on the first variant (`build/h_obuf/linsum.py`, `build/h_obuf/lin/v2`, lengths and widths only, since
its threshold runs lost their gate source) shows that the pMOS length still dominates the inverters even at 0.15 um:
0.29, 0.37, 0.32, 0.35 and 0.24 ps for xp1 to xp5, while no nMOS length term reaches 0.11 ps. A DC sweep of the
kit's devices at mid-rail gate voltage (`build/h_obuf/dl`) gives the reason. A 2 nm longer pMOS loses 1.86% of its
current at 0.13 um, 1.05% at 0.15 um and 0.57% at 0.2 um, and an nMOS gains 2.4% at 0.13 um but only 0.12% at
0.26 um, where its halo also gives it 1.9 times the current of a 0.13 um device.

The first variant was drawn with the layout script's new join for inverters of unequal length and finger count,
passed DRC and LVS, and reached 88.28 to 92.00 degrees at tt with all 16 pairs inside. It slowed the first
inverter, though, and the trim step rose to 0.555% at tt, 0.883% at slow and 0.640% at fast (extracted,
`build/h_obuf/obuf_*_chain03`). No single trim current then holds both slow and fast below 0.6% with 6% of reach at
tt, so the variant was dropped.

The second variant kept every length of the old chain and only added fingers, which averages the pMOS length
error without moving the corners. Scaling the old terms by the root of the finger count (derived, not rerun) takes
xp1 to xp5 from 0.51, 0.71, 0.74, 0.52 and 0.37 ps to 0.36, 0.50, 0.37, 0.37 and 0.26 ps, and the tail mirror at
2 um halves the threshold spread of the diode. With the trim current at 0.9 of its value (the step had risen to
0.614% at slow and 0.632% at fast, `build/h_obuf/obuf_slow_trim150`, `obuf_fast_trim150`) the obuf rows held, with
a step of 0.472, 0.558 and 0.579% at tt, slow and fast (`build/h_obuf/obuf_*_fingers`). The iq bench did not follow
the derived sum, though. At tt it read 86.98 to 93.20 degrees with 2 of 16 pairs outside and 2.48 degrees rms
between the two pairs of one sample, which is 1.87 ps a buffer, and at slow 86.37 to 94.04 degrees with 4 of 16
outside (fast was not run). The duty at code 16 in the slow-cold crossing also moved from 54.89% to 62.36%
(`build/h_obuf/cross_slow_cold_fingers`). That variant was dropped too.

## State

bq_obuf is drawn as before, and the I/Q spacing stays missed after three recorded attempts. Its best figure on
the drawn buffer is still the one of the design review, 87.65 to 94.58 degrees with 4 of 48 pairs outside. The best
figure of any attempt is the first variant's 88.28 to 92.00 degrees at tt with none of 16 outside, at the cost of a
trim step that the obuf rows do not allow. The layout script now draws an inverter whose nMOS and pMOS differ in
length or finger count, so a longer chain can be drawn once its trim step is held.

Both samplings above say that the pMOS length error is not the whole spread. The groups of the schematic study do
not add up, and the extracted bench moved little when the length terms fell. We expect the remaining part to come
from the slow edge at gp acting on every stage at once, which a second preamp stage would steepen. The slow-cold
note shows that such a stage also brings the buffer back at codes 0 and 31 there, but it costs some 0.14 mA and
needs a trim reference whose reach follows the swing at gp.
