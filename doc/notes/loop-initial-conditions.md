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
held, so the bias, pump, MMD and buffers all start from their operating point. The transistor run takes eight cycles
before its step, since the tank restarts from its kick and the VCO still rose through the fifth cycle
(loop-model-match-pump-charge.md).
