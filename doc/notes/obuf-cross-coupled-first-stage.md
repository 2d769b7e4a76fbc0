# Output buffer: cross-coupled first stage

The first converter had a 1u/2u first inverter on each side of the coupled preamp outputs, with weak cross-coupled inverters between the two first-inverter outputs to force complementary edges. The duty moved 15% for 10 mV of offset at the first inverter's input, and at 20 mV the output stopped toggling (private transient at tt, stand-in CML driver). The first inverter only saw 0.17 V either side of its threshold, so its output ramped over most of a half period, and the latch then decided the crossing from the ramp levels rather than from the input edge.

We removed the cross-coupling, made the first inverter larger than the second so that its own output switches quickly, and raised the swing at its input with a larger coupling capacitor. The same private deck then gave 0.24% of duty a mV, and the output kept toggling over 10 mV of offset either way.
