# Operating points that the loop bench's initial conditions made impossible

The transistor run of the loop bench starts from the node voltages of an open-loop warm-up. The first version set an
.ic on every node of the warm-up whose ripple was small, and at tt its operating point failed ("Transient op failed,
timestep too small"). The list held the internal nodes of kit devices, such as the node between a cap_cmim's 55 mohm
series resistor and its capacitor, and the thermal node of each rppd. An .ic on both ends of a 55 mohm resistor at
slightly different voltages can't be met. Leaving out every node below a block's own level fixed that case.

With the MMD's quiet nodes added back, to save its bias the 40 ns it takes to settle, the operating point failed
again. Bisecting by block showed that the MMD alone did it, even when only its nodes between 0.1 V and vdd - 0.1 V were
held. The MMD is now left to start from its operating point, which costs about 25 ps of drift in its delay over the
first five cycles. The transistor run therefore runs five cycles before its reference step and judges only the ten
cycles after it.

The warm-up is now a run of the oscillator alone (VCO, coil, div2 and bias), and only the VCO's and div2's nodes are
held, so the bias, pump, MMD and buffers all start from their operating point. The held values are the warm-up's
last instant, not its means, and a current source gives the coil its current in the operating point, so that the
transistor run continues the oscillator rather than restarting it from a kick. The nodes of the VCO and div2 below
their own level, inside kit devices, are still left to the operating point. The run now takes two cycles before its
step, and the MMD's own start-up drift still shows in its delay over the compared cycles (note "Ten transistor cycles
that continue the oscillator's warm-up").
