# Loop bench: one file a step

The loop bench (`python3 scripts/loop.py`, also `--full` and `--ratio-table`) is split by its steps. scripts/loop.py
keeps only the command line and the bench's failure message.

| File | Step |
|---|---|
| scripts/loop_plan.py | channel and ratio (BQ_LOOP_RATIO), steps, cycle counts, MASH preset |
| scripts/loop_fit.py | oscillator fit: band choice, vtune curve, neighbour band, lock point |
| scripts/loop_warmup.py | warm-up of the oscillator alone, its state and the coil source |
| scripts/loop_decks.py | deck text of the oscillator, settling and whole bq_pll runs |
| scripts/loop_cosim.py | d_cosim logic: compiling the MASH RTL with the divider or reference, and what it prints |
| scripts/loop_settle.py | behavioural and settling runs and their lock verdict |
| scripts/loop_cycles.py | the ten transistor cycles and their judging (counts, sign, power, VCO over the cycles) |
| scripts/loop_match.py | model fit, model runs and model_err_pct |
| scripts/loop_report.py | printed figures and the ratio table |
| scripts/loop_runs.py | the runs in order (two_runs) and the whole transistor loop (full_run) |
| scripts/loop_spice.py | ngspice runs with their time tally, and edge finding |
| scripts/loop_judge.py | PFD errors, MASH-corrected error, trend and comparison (unchanged) |

The channel's ratio is set at run time, so FRAC, RATIO and TARGET are read as `loop_plan.FRAC` and so on at each use,
never imported by name.

## Check of the split

We ran the bench at tt before and after the split, each in its own folder, with the same cells, seeds and
worker count (schematic blocks with bq_div2 and bq_obuf extracted, `make layout` first):

- before: `BQ_WORKERS=3 signoff sim signoff/pll.toml loop --corner tt -j 1 --out build/h_loop/decks_old_tt`,
  from a work tree of ffe64e3
- after: the same command from this tree, `--out build/h_loop/decks_new_tt`

Every deck of the fit (band scan and both curves), the behavioural and settling runs, the warm-up, the ten
transistor cycles and the model fit's block decks (model_fit/*.sp) is byte for byte the same once the run folder's
path in the `.include` lines is set aside. Both runs went to the end, and every printed figure is the same.
`python3 -m pytest -q tests/test_loop.py` passes (56 tests).

| Figure | Before (decks_old_tt) | After (decks_new_tt) |
|---|---|---|
| model_err_pct | 4.38 | 4.38 |
| settle_model_err_pct | 3.99 | 3.99 |
| locked, error_mean_ps | 1, 750.65 | 1, 750.65 |
| count_errors, sign_ok | 0, 1 | 0, 1 |
| power_mw | 13.061 | 13.061 |
| run_cycles_seconds (ms a point) | 954.2 (27.84) | 741.8 (21.64) |
| run_settle_seconds (ms a point) | 540.8 (5.15) | 503.8 (4.80) |
| run_warm_seconds | 186.2 | 188.9 |
| run_model_fit_seconds | 152.9 | 158.1 |
| step_fit_minutes | 2.94 | 3.02 |
| bench_minutes, bench_core_minutes | 22.03, 34.37 | 18.62, 30.49 |
| bench_cpu_seconds | not printed | 1825.7 |

The decks and points are the same, so the seconds differ only with the machine's load while each ran. The after run
used this tree's scripts/spicerun.py, which also prints bench_cpu_seconds and sets its worker count from the cores;
with BQ_WORKERS=3 given, its decks are the same as before.

## No lead cycles, and the second pair at tt alone

The ten transistor cycles had two lead cycles before their step, for the PFD's first edges and the MASH preset.
The oscillator and div2 already continue their warm-up, so the reference now comes 3 ns late on its first edge
(TRANSISTOR_LEAD_CYCLES = 0 in scripts/loop_plan.py), and the model runs with no lead cycles either, so that both
compare the same ten cycles. The VCO's frequency before the step, which the model starts from, is read from the I
clock between 2 ns and the first reference edge, before the pump acts. The preset at 14.4 still puts two periods
of 16 among the run's MMD periods, and every one of them is counted. In bq_pll, pair2 stops only the second
pair's output stages, so the deck now drives it high at tt alone, where the power row is read, and the divider
keeps its load at every corner. The bench prints pair2_on.

We ran the bench at all three corners after the change, at the same time and beside the flow bench
(`BQ_WORKERS=2 signoff sim signoff/pll.toml loop --corner CORNER -j 1 --out build/h_loop/nolead_CORNER`), and
compared with the logs of the runs before it (doc/runs/loop_*.log as they stood at dff419f, the same decks as
today's but for the two changes). The logs in doc/runs are now these runs'.

| Figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| model_err_pct (limit 20) | 4.38 | 3.99 | 11.01 | 10.55 | 2.91 | 3.23 |
| cycles_model_err_pct | 4.38 | 2.54 | 11.01 | 10.55 | 2.91 | 3.23 |
| count_errors, sign_ok | 0, 1 | 0, 1 | 0, 1 | 0, 1 | 0, 1 | 0, 1 |
| power_mw (row at tt, at most 90) | 13.061 | 13.059 | 11.951 | 10.114 | 14.909 | 12.711 |
| cycles_start_vco_ghz | 3.60122 | 3.60079 | 3.60176 | 3.60178 | 3.60180 | 3.60184 |
| cycles_correction_ps | 246.3 | 237.7 | 169.5 | 179.9 | 256.2 | 247.8 |
| points of the ten cycles | 34279 | 29419 | 27254 | 23653 | 42142 | 36501 |

model_err_pct moves by 0.46 at most, against a tenth of its margin of 9 at slow, and power at tt by 2 uW. At
slow and fast power_mw is now that of one pair and no row reads it. The cycles run has 13 to 14% fewer points.
Its seconds are not compared, since the three runs after shared the machine with each other and the flow bench.

To price the second pair alone, the cycles deck of the slow run was run by ngspice twice at once, as the bench
wrote it and with pair2 high, in build/h_loop/pair2_off and pair2_on. Off, it took 647.9 s for 23650 points (27.4
ms a point); on, 670.4 s for 23617 points (28.4 ms a point). The second pair's output stages cost some 3.5% of the
run, and the lead cycles some 13% of its points.

