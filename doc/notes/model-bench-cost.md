# Model bench over its time budget

The model bench took about 20 core-minutes at slow (1216 s of ngspice runs) and 6.7 minutes of wall time,
against 10 minutes a corner in CI, where the filter-capacitor fault runs it once more at every corner. Its
VCO noise ran beside the block fits in a pool of its own, so the bench used two more processes than
BQ_WORKERS allowed, and that noise scan measured the eight bands at mid-window again.

What was changed, with the run figures at slow (schematic, BQ_WORKERS=2, a shared machine):

| Change | Saving |
|---|---|
| The VCO noise runs after the fits at the fitted lock point of the channel's band, without its band scan | 110 s of 2 runs |
| The oscillator runs settle for 24 ns instead of 40 ns before the first vtune step | 16 of 72 ns in 8 band runs, 16 of 56 ns in 2 drift runs |
| The pump deck changes its inputs with alter instead of alterparam and reset | 42 s to 24 s |
| The buffer runs at trim codes 0, 16 and 31 instead of five codes | 116 s to 29 s |

The frequency of every band at slow was within 0.8 MHz of its value at 38 ns by 24 ns after start-up, and the
band frequencies at mid-window moved by 1.2 MHz between the two settling times. The buffer's duty is close to
linear in the trim code (44.1, 47.7, 50.7, 54.0 and 57.1% at codes 0 to 31 at slow), so three codes serve the
model's table.

The bench then took 10.8 core-minutes and 6.0 minutes of wall time at slow, 12.1 and 6.5 at tt, and 14.3
and 7.9 at fast on a loaded machine. The largest single cost left is the VCO noise's two charge-kick
transients at 2 ps steps (200 to 240 core-seconds), then the eight band runs (300 to 380 core-seconds).

The two drift runs now wait for the band curves, so that they are taken in the channel's own band, 0.15 V
either side of its fitted lock point, rather than in band 3 at mid-window. The hot lock point at fast lies
0.1 V below the lock point, outside the runs at mid-window. The waiting costs wall time only.

The shorter settling reads the VCO slightly low. With the varactor-gate followers of the reworked VCO cell, a
700 ns run of band 3 at tt (schematic, scratch deck) ran at 3.6209 GHz at 24 ns, 3.6224 at 40 ns and 3.6258 from
250 ns on, as the follower nodes rose with the swing. A vtune step from 0.55 to 0.70 V then moved the frequency
by 196.9 MHz/V within 10 ns and by 202.0 MHz/V after 150 ns. The fit therefore places the lock point some
25 mV below the transistors' and reads Kvco about 2.6% under what the loop sees. The old 40 ns settling read
3.4 MHz low, with vtune steps as short.
