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

## Cuts still to run

Two cuts follow from this split and have not been run yet. The ten transistor cycles would lose their two lead
cycles (TRANSISTOR_LEAD_CYCLES in scripts/loop_plan.py), since the oscillator already continues its warm-up. The
VCO's frequency before the step, which the model starts from, would then be read from the I clock between the run's
start and the MMD's first edge, and the model would run with no lead cycles either, so that both compare the same
ten cycles. In bq_pll, pair2 is the enable of the second pair's buffers (xobi2, xobq2) and stops only their output
stages, so that the divider keeps its load. The deck in scripts/loop_decks.py would drive pair2 high only at tt,
where the power row is read.
