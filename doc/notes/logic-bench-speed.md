# Logic bench time

The logic bench took 263.6 s of wall time and 514 CPU-seconds for its 1,047,877 reference cycles
(BQ_WORKERS=2, a shared machine at a load of about 4), and the mash_carry fault runs it once more. A single
case ran about 2,200 cycles a second. Almost all of that time was spent in the model, not in bq_ctrl.

## Where the time went

A `perf` profile of vvp on the kvco_150 case put about a third of the time in the dynamic casts beneath
every load of a variable (real or vector), and much of the rest in function calls, each of which starts a
thread and an automatic context. So the cost of the model follows the number of variable loads and calls,
not the number of events. Per reference cycle the model saw about 3 drive changes (up, dn, the PFD's reset),
4 predictions of the next counted edge and 4 advances of the I-clock phase. Each drive change evaluated the
three filter modes twice at the same time (for the phase, then for the state) and the VCO curve twice at the
same vtune, through some eight nested calls. Making the model's functions static instead of automatic saved
nothing measurable. bq_ctrl alone, with free-running clocks, takes about 2.6 s per 46,000 cycles, which is now
about a quarter of a case.

## What was changed

Each change was timed on the kvco_150 case (seed 11) against the step before it, both runs side by side on
the shared machine, so the times are good only for their ratio.

| Change | User time against the step before |
|---|---|
| The filter keeps its last modal evaluation, so the state's advance reuses the phase's. The drive change keeps the VCO anchor that the phase's advance has just taken | 19.9 s to 14.6 s |
| One call a mode instead of a loop, the pump's sink current taken once | 9% less |
| The next counted edge predicted once a time step, since the divider edge both loads the word and moves the pump | 7% less |
| The VCO's frequency and slope in one function, with each code's mid-window frequency kept from the start | 8% less |
| The three modes and the state's advance written out without an index | 18% less |
| The modal projection written out, and the denominators of the pump's quadratic kept from the start | 4% less |
| The drive update and the edge's cancel as functions rather than tasks, since neither waits | 2 to 8% less, near the noise |
| The modes' terms kept in arrays rather than scalar reals | 12 to 19% less |

The equations are unchanged. Every case's log (each check line with its figures, and the cycle counts) is
identical line for line to the run before the change. The model loop (`benches/model_loop.sv`, tt
parameters, band 4, pump code 6, 20,000 cycles after a 3 us preset) gave 156 of its 60,008 record lines
1 fs apart, from rounding, and ran in about 5 s instead of 11 s. `tests/test_logic_model.py` checks the filter's
cached evaluation against its node formula and the VCO's frequency and slope against its curve.

The bench now lists its cases longest first, so that two workers finish within a few seconds of each other.

## Result

Two runs one after the other on the same machine (BQ_WORKERS=2, a load of about 5) took 260.5 s of wall time
before the change (4,022 cycles a second over both workers, 500 s of case time) and 123.0 s after it (8,516
cycles a second, 240 s of case time, `signoff sim signoff/pll.toml logic`). The run with the mash_carry fault
took 119.3 s and 237 CPU-seconds before the last two rows. A case now runs 4,300 to 4,700 cycles a second, so
100,000 cycles take about 22 s. No iverilog or vvp option was tried.
