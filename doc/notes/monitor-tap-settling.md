# Monitor tap averagers settled slowly

The first ladder was 117 kohm with 0.5 um transmission gates. Its tap feeds the tap averagers of all four
channels, about 1.2 pF behind 25 kohm each, and the kickback offset on that side settled with a time constant
near 50 ns at fast, against some 10 ns on the outputs. The monitor bench's settled-average check failed (a
change of 0.02 to 0.05% of vdd over the period before a decision at fast and slow).

The string is now 22 kohm (54 uA) and the gates are 2 um, so the tap's source resistance is small against the
averagers' 25 kohm. The bench also reads the ladder's taps from an operating point with no averager held by a
precharge, because the held averagers pulled the tap node by several mV at slow.
