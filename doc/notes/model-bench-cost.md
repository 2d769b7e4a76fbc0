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

## Second round, with the loop bench

CI at 41e07d1 took 42.7 minutes and 249 CPU-minutes on 8 cores, against 30 and 240. The model bench was 13.4
core-minutes and 7.2 minutes at tt on a quiet machine (BQ_WORKERS=2, `signoff sim ... model --corner tt`), and
the filter-capacitor fault runs it again at every corner after the other benches.

| Change | Run figures |
|---|---|
| Oscillator runs settle 14 ns, hold each vtune 6 ns and measure over the last 4 ns (24, 8 and 5 before) | band runs 40 s to 21 to 31 s each at tt |
| Loop bench: each band's curve in one run with vtune stepped (five 40 ns runs before) | oscillator fit 261 to 135 core-seconds |

With these the model bench took 8.9 core-minutes and 4.7 minutes at tt (same machine state). Its band
frequencies at mid-window came out 0.4 to 0.8 MHz lower, Kvco at mid -230.4 against -226.8 MHz/V, gain_error
-0.49 against -1.83%, jitter 1.199 against 1.201 ps and the spur -57.2 against -57.4 dBc. The vco_pn bench at slow
gave -110.17 dBc/Hz against -110.19 with the fewer kicks, tank ISF rms 0.5330 against 0.5303 rad/pC, in 1.5 minutes
and 3.0 core-minutes. The loop bench at tt with the stepped curve and a 600-cycle settling run took 14.7 minutes
and 26.2 core-minutes, locked with 0 count errors; the settling run was 482 s and the chain of warm-up and ten
transistor cycles 774 s, which is now the bench's long pole. The settling runs of the CI run at 41e07d1 showed
that 600 cycles hold the lock definition at 14.4 at every corner (last windows 8 to 14 ps apart, against 20), and
the bench ran 640 for a while. The loop bench at ratio 14.72 (`make loop-ratios` at dda995e, tt, band 2) then
missed lock with its last windows 22.8 ps apart, so the settling run is back at 800 cycles. It runs beside the
longer chain of warm-up and transistor cycles, so the 160 cycles cost core time only.

## Fewer kicks undone

The table above first held a cut of the charge kicks to 18 on the tank and 10 on the tail at 3 ps steps (24 and 12
at 2 ps before), which halved the kick runs and moved vco_pn at slow by 0.02 dB. In the `.ci/run` at 5fda064 the
model bench at tt then read the VCO at -85 dBc/Hz and 7.08 ps of jitter, at band 3. The tank's impulse sensitivity
is fitted with eight harmonics, 17 coefficients, and 18 samples left the fit almost no redundancy, so the samples'
scatter came out as harmonics of 1e12 rad/C and more. The kicks are back at 24 and 12 at 2 ps steps. The model
bench at tt then gave 1.198 ps and -107.15 dBc/Hz at band 3 (`signoff sim signoff/pll.toml model --corner tt`, drawn
cells extracted).
