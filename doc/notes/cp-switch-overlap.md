# Short pump pulses lost their charge

Driven by the real PFD, the pump's charge per cycle rose up to three times faster than the phase offset around zero offset (PFD bench, tt). Waveforms showed why. A pMOS switch with its source near 0.7 V conducts only when its gate is below about 0.25 V, and an nMOS switch with its source near 0.55 V only above about 0.95 V. With equal edges each pair therefore broke before it made. During the gap the source's drain node rose to 0.82 V and the sink's fell by 0.15 V, and a 150 ps reset pulse delivered almost none of its charge.

The preset gates in front of the switches are now skewed, so each switch turns on fast and turns off slowly and the pairs cross near the top (nMOS) or bottom (pMOS) of the swing. The PFD's reset pulse was lengthened to about 240 ps at tt (175 ps at fast, 330 ps at slow), which is longer than the interface's 150 ps, because the switches need about 100 ps to settle. Around zero the charge now follows the offset within 11 to 21 ps over plus and minus 100 ps at tt, slow and fast, and it is linear where the loop runs, with the divider edge about 800 ps early.
