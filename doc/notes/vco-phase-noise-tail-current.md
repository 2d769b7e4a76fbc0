# VCO phase noise set by the tail current's low-frequency noise

The first vco_pn run at slow (band 4, vtune 0.62 V, 3.607 GHz, schematic) gave -88.4 dBc/Hz at 1 MHz against the
specification's -104 dBc/Hz. The tank's own devices and the coil give only -110.5 dBc/Hz there. The rest comes from
noise near dc in the tail current. About 82% of L(1 MHz) is bq_bias (thermal and flicker noise of its core and
VDD-over-rppd leg at 1 MHz, mostly white), and 17% is the flicker of the tail mirror's diode xmd, which the 44 to 1
mirror passes with its full gain.

The tail current moves the frequency by -78 MHz/mA at slow (-105 MHz/mA at tt). The swing follows the tail current,
and the varactor's mean capacitance follows the swing, mostly through the self-biased gates of the coupled half.
The kicks into the tail node give this figure as the mean of its impulse sensitivity, -0.49 rad/pC. A static check
agreed with it: 20 uA more into the tail node moved the frequency by -1.54 MHz over a 40 ns run, against -1.56 MHz
from the sensitivity.

The fix belongs to bq_vco and is not built. The tail mirror's gate needs a low-pass well below 1 MHz between the
diode and the 616 um device (for example an rppd of some 100 kohm and a cap_cmim of some 20 pF, 80 kHz), which
removes the bias noise and the diode's flicker at the offsets that count. The tail device's own flicker then remains,
some -113 dBc/Hz at 1 MHz. Making the varactor's bias less sensitive to the swing would lower the whole path.
