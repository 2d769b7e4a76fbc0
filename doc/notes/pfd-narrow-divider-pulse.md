# PFD outputs ended with their input pulses

In the whole transistor loop at tt, with the reference stepped 500 ps late, the PFD error reached 2.2 to 2.4 ns in some cycles. In those cycles dn ended 0.2 ns after the divider pulse fell, before the reference edge came, and up then stayed high for the whole 4 ns high time of the reference with no reset. The pump sank 400 fC in that cycle where it should have sourced the extra charge.

The flip-flops precharged their state nodes while their inputs were low, so each output held only while its input stayed high. The MMD output is high for about 2.2 ns of its 8 ns period, so any divider edge that led the reference by more than that was forgotten. The pfd bench missed it because its pulses were 4 ns wide.

The precharge devices are gone. Each evaluate stack now disarms itself once its state is set, and it is armed again only when its input is low and its state is clear, so the state rests on its node until the reset whatever the input does. The reset driver's nMOS was halved to keep the reset about as long as before, since the stacks no longer fight the reset pull-ups.

The pfd bench now adds a run with a 2.2 ns divider pulse leading a 4 ns reference by 1.5, 2.5 and 3.5 ns, the mirror cases with a 2.2 ns reference, and two divider edges (the second 0.3 ns wide) in one reference period. narrow_err_ps is the largest difference between the net pulse width and the phase offset at the pins, and it includes the PFD's constant offset of 8 to 18 ps.

| Figure, `signoff sim signoff/pll.toml pfd` at each corner (schematic) | Before, tt / slow / fast | After, tt / slow / fast |
|---|---|---|
| narrow_err_ps | 5378 / 5400 / 5362 | 13.6 / 8.9 / 16.8 |
| freq_ok | 0 / 0 / 0 | 1 / 1 / 1 |
| reset_ps | 239 / 330 / 175 | 249 / 350 / 182 |
| lin_err_ps | 0.69 / 0.74 / 0.51 | 0.40 / 0.56 / 0.33 |
