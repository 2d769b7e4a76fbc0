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

No change of bq_obuf or bq_div2 has been tried here.
