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

## Third round: only the bands the logic visits

The bench still took 15.4 core-minutes and 6.9 minutes at tt on a quiet machine
(build/signoff/model_tt/spec/model/tt). Eight whole VCO curves cost 287 s and the two kicked runs 325 s.

The bands are now found as the logic finds them. Two short decks start the oscillator in every band at mid-window
(8 ns, frequency over the last 4 ns), which reads about 12 MHz low in each band. That is enough to follow
bq_band's search, so the band it holds from reset, its three trial codes and the code found with its neighbours
get the whole five-point curve from the same deck as before. The search is then followed again on the whole
curves, with the other bands moved by the offset that the whole bands measure, until it asks for no other band.
At tt that is bands 2, 3 and 4. The remaining bands take the curve of the nearest whole band, shifted so that
1/f^2 moves by the same amount at every vtune (a bank code adds a fixed capacitance) and placed at the scanned
frequency plus the offset (+12.0 MHz at tt). On the tt curves of the run before, this came within 0.5 MHz of each
band's own curve from 0.45 to 0.75 V and within 4 MHz at the window's ends. The parameter file lists the whole
bands under vco.whole_bands, and the bench stops if the logic ever locks in a band that was not measured whole.
Note that the logic bench's parameter cases (make model-cases) carry these derived curves for bands 0, 1, 5, 6
and 7 at tt.

Every band the search visits has to be whole, not only the band it keeps. A first version measured only bands 3
and 4 whole (build/modelcost/tt). The gain trim then picked pump code 7 instead of 6, which moved gain_error_pct
from -3.78 to +1.99% and bw_mhz at +125 C from 0.7099 to 0.7532 MHz. Putting the derived curve of band 2 alone into
the old parameter set did the same, while moving bands 0, 6 or 7 by 0.1 to 1 MHz left the calibration exactly as
it was. The trim counts MMD edges from whatever phase the band counts left, and at tt its product sits within one
count of the threshold between codes 6 and 7, so any change to a visited band can flip the code.

The kicked runs keep 24 tank and 12 tail kicks at 2 ps steps, because the tank's eight harmonics need the samples
(see the section above). The kicks are now 1.2 ns apart (four VCO periods and a 24th) instead of 2.5 ns, after
5 ns instead of 10, with 3 ns between the groups and 6 ns at the end instead of 8 and 12. That is 26,800 time points
a run instead of 58,500. On one band, vtune and start (build/modelcost/k_ref against k_v5) L(1 MHz) moved from
-107.15 to -107.20 dBc/Hz and the tank's rms sensitivity by 0.9%. Kicks 0.8 ns apart moved it by 0.12 dB. The
model bench takes the frequency and Kvco at the lock point from its own fitted curve instead of the two confirm
runs, and queues the kicked runs on its two processes as soon as the channel band's curve is in, beside the other
block decks. The pump's codes and the buffer's trim codes are split over decks that run side by side, which
changes no figure and no core time but lets the two processes finish together.

| Figure at tt | Before (build/signoff/model_tt) | After (build/modelcost/final_tt) |
|---|---|---|
| band, icp_code, vtune_lock | 4, 6, 0.4726 | 4, 6, 0.4726 |
| bw_mhz at lock, -40 C, +125 C, mid-0.25 V, mid+0.25 V | 0.8663, 0.9550, 0.7099, 0.7799, 0.7945 | the same |
| pm_deg at the same points | 61.01, 60.23, 62.06, 61.73, 61.14 | the same |
| gain_error_pct, assertion_errors | -3.78, 0 | -3.78, 0 |
| vco_pn_1mhz_dbc | -107.15 | -107.27 |
| jitter_ps | 1.1978 | 1.1919 |
| spur_dbc | -57.3 | -57.3 |
| total_minutes, core_minutes | 6.85, 15.44 (quiet) | 8.16, 12.20 (load of 11 on 8 cores) |

Both are `signoff sim signoff/pll.toml model --corner tt` with BQ_WORKERS=2, schematic blocks. Counting each deck's
time points at the quiet time a point of the run before gives 592 s of ngspice, about 10 core-minutes with the
calibration: VCO curves and scan 177 s, kicks 149 s, output buffer 92 s, pump 51 s, drift 48 s, MMD 42 s. Five
core-minutes would need shorter buffer, pump, drift or MMD runs, and each of those moves a fitted value that the
calibration or the loop figures read. The filter fault still fails phase_margin at tt (17.1 to 19.0 degrees,
build/modelcost/faultcopy/build/fault_tt, run with an earlier kick spacing, which the margin does not read).

At slow the search visits bands 3 to 6, and every loop figure, the band, the pump code and the spur came out
exactly as with the scripts before (build/modelcost/oldcopy/build/old_slow against build/modelcost/final_slow).
vco_pn_1mhz_dbc moved from -110.07 to -110.21 and jitter_ps from 1.1075 to 1.1047. The bench took 9.08 minutes
and 13.13 core-minutes against 10.54 and 16.65 before, both on the loaded machine. At fast the search visits
bands 0 to 4, so five curves are whole. The loop figures, band, pump code and spur were again exactly those of
the scripts before, but vco_pn_1mhz_dbc moved from -104.70 to -105.30 and jitter_ps from 1.3857 to 1.3482 (-2.7%),
more than at tt and slow (build/modelcost/oldcopy/build/old_fast against build/modelcost/final_fast). Whether the
closer kicks or their placement on the fitted carrier instead of the confirm runs' causes it was not separated.
The bench took 13.04 minutes and 17.94 core-minutes against 11.32 and 20.25 before, on the loaded machine. The vco_pn bench at slow with the new kick spacing gave -109.83 dBc/Hz and
1.83 mA (build/modelcost/vco_pn_slow).

With `--curve FILE`, `model_fit.py --loop BAND` takes that band's curve from the loop bench's own oscillator fit
(JSON with band, vtune in volts and vco_hz, the tank frequency). It measures the varactor's step charge through the
curve's first four points, so the two steps beside mid-window come at the same times as in a whole curve, and
then the pump, PFD, filter and MMD. Drift and output buffer are not measured, since the loop comparison runs at the
corner's temperature with its buffers at a fixed trim, and the parameter file lists them under "unmeasured" with a
zero drift and a flat 50% duty. At tt in band 4 (build/modelcost/curve/run2) it took 3.3 minutes and 2.7
core-minutes on one process on the loaded machine, against 5.2 minutes of runs for `--loop 4` before, with the same
pump, PFD, filter, MMD and varactor load (1.189 pF).
