# Output buffer: finger width in mirrors and matched inverters

Two sizes that looked equivalent behaved differently in the kit's model. A 75 um tail in four 18.75 um fingers carried 415 uA from a 5 um, 20 uA diode, where the width ratio gives 290 uA (private DC deck at tt). A single-finger 8u/16u inverter switched 22 mV below a 2u/4u one, and a single-finger 32u/64u one 158 mV below, while 32u/64u in 2 um fingers matched the 2u/4u inverter within 1 mV. The model's threshold depends on the finger width, not only on W/L.

Mirrors in the buffer now use the diode's finger width (the preamp tail is 22 fingers of 5 um), and the first inverter and its replica both use 2 um nMOS and 4 um pMOS fingers.
