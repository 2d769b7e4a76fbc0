# Output buffer: untrimmed duty under mismatch

With a 2u/4u first inverter and replica and a preamp of about 230 uA into 3 kohm, the untrimmed duty reached 54.2% in 8 fixed-seed mismatch samples at tt (private runs of the obuf bench on the kit's mismatch models, I and Q buffers). The first inverter slices at the replica's threshold, so any threshold difference between the two moves the duty, here by 0.27% a mV, and two 2u/4u inverters differ by about 6 mV at one sigma. Wider devices alone help less than their area suggests, because part of the spread does not shrink with width.

We doubled the first inverter and the replica in 2 um fingers and made the preamp faster (420 uA into 2 kohm), which steepens the coupled edge and lowers the duty change a mV. Over 8 seeds at tt, slow and fast, all 48 I and Q outputs at code 16 lie between 48.2% and 52.1%.
