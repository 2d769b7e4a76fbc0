# I/Q benches: the operating point with bq_mmd, settling and the tank stand-in

The first iq bench put the whole bq_mmd on ip/in at ratio 29, as in bq_pll. Under the kit's mismatch models 3 of
the 8 samples at tt stopped before the first time step (gmin and source stepping both failed), and without bq_mmd
every sample converged. A nodeset on ip and in mended some samples and broke another, and `gmin=1e-14` with
`itl1=400` helped one sample and not another.

Only the MMD's clock buffer and its 8 fF of wire load the divider, so the iq, div2 and obuf decks carry that
stage on I, as bq_div2 carries its copy on Q. The MMD's own count and its load on out stay with the mmd bench.
The change also took a schematic run from about 10 to 3 ms a point. On the extracted divider and buffers a run
of the iq bench takes 6 to 8 ms a point, about 21 s.

The spacing and duty settle slowly after the start. Over the first 5 ns the spacing at the outputs moves by some
3 degrees, with a time constant near 2.5 ns, while the bias mirrors and the AC-coupled gates of the divider and
the buffers reach their running levels. From 10 ns the spacing and duty stay within 0.05 degrees and 0.01% of
their values at 15 ns at slow and fast (nominal schematic runs), so the decks measure eight output cycles from
10 ns. A step of 5.4 ps, 50 a VCO cycle, read the spacing within 0.02 degrees of 2.7 ps.

The tank is a sine of its own swing through 10 ohm. In nominal schematic runs of the divider bench at tt the
divider's spacing read 89.98 degrees with 0.01 or 100 ohm in place of the 10 ohm and with a swing of 0.30 or
0.50 V in place of 0.42 V, within 0.01 degrees each, so the stand-in's details do not set the figure.
