# Mod signal too late for cell 1

In the first transistor MMD, cell 1 read its mod input (m2 from cell 2) at the edge where t is high, one I period
after the t edge that clocks cell 2. The MMD bench at tt counted 14 for every 15 and 12 for every 13, six wrong
periods, while even ratios were right. Cell 1 never saw its mod window, so it never swallowed. The path from an ip
edge through cell 1, the CML-to-CMOS converter and the cell 2 flip-flop to m2 took 620 ps with the first converter
(followers and a pseudo-differential pair), and 560 to 600 ps with the coupled inverter that replaced it, against an
I period of 543 ps. The first coupled inverter also had a 5 kohm bias resistor that loaded t1 down to 0.18 V of
swing. That resistor is now 50 kohm.

Cell 1 now reads mod only at edges where t is low. Its second flip-flop holds q = (not t) and mod, and t holds low
while mod and p0 are high and q is still low. The swallow lands on the same edge as before, but m2 has two I periods
to arrive, 1,087 ps at 3.68 GHz. The output moved to the mod edge of cell 3, so the register has four I periods
before cell 1 reads p0. The cycle model accepted up to 800 ps of extra delay on m2 at 513 ps a period, and the MMD
bench then counted all 18 periods right at tt, slow and fast, and at slow with a 3.9 GHz clock.
