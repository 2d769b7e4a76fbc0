# Supply-over-resistor leg: amplifier offset and stability

The leg forces vdd/4 across a 30 kohm rppd. Its first amplifier was a single pMOS-input stage driving the leg transistor. Two things went wrong. The output of the stage sits at a pMOS gate voltage while its mirror diode sits at an nMOS gate voltage, and with the stage's modest gain this left 3 to 7 mV of systematic offset, up to 2% of the leg current at the fast corner. With a large input pair the pair's gate capacitance on the 30 kohm node put a second pole at a few MHz, and the loop had 17 degrees of phase margin at tt (loop broken at the amplifier input in a private AC deck).

We changed to a two-stage amplifier with a small 4u/1u pair, a second stage whose current matches the load mirror, and Miller compensation of about 1.4 pF with a 10 kohm rppd in series. The offset is now below 0.6 mV at tt, slow and fast, and the same AC deck gives 82 to 84 degrees of margin at 4.4 to 9 MHz. The leg then scales as intended, with ib_cp at 10.0 uA (tt), 8.48 uA (slow, x0.85) and 11.8 uA (fast, x1.18) in the bias bench.
