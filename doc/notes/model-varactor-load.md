# Varactor load of the loop model read negative

The model bench takes the varactor's load on vtune from the charge that the vtune source gives at each step of the
oscillator fit, since the loop sees the large-signal capacitance of the running tank and not that of the operating
point. The first fit at tt (model bench, schematic) read -3.64 pF and stopped. The source's current carries a ripple
of 2 to 4 mA peak to peak at the oscillator's harmonics, and the quiet current before each step was taken as a plain
mean of the transient's samples, whose steps are not equal. That mean read 170 uA where the true one is a few uA, and
over the 4 ns integral it swamped the 180 fC of the step.

The integrals now run over whole oscillator cycles, from one rising zero crossing of the tank to another, on an even
grid, and the quiet current is the integral before the step over its own whole cycles. The same run then reads 1.29,
1.55, 1.73 and 1.89 pF over the four steps from 0.3 to 0.9 V at tt, within 0.03 pF from band to band, and 1.64 pF at
mid-window.
