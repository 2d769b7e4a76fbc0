# Sign-off cost

CI stops at 120 minutes, and `.ci/run` on a clean clone of 5476813 took 95 minutes on 8 cores, with the duty
bench in it for the first time (the plan's table, Verification and CI). The whole of CI is to stay within 80
minutes on 8 cores with every row, corner, sample and fault still run. This note gathers the cuts, each with the
note that holds its figures before and after, and the CI runs that measured the whole.

## The cuts

| Bench | Cut | Figure that must not move | Note |
|---|---|---|---|
| iq, and div2 and obuf of signoff/iq.toml | 10.8 ps in place of 5.4 ps, four output cycles from 10 ns in place of eight | spacing within 0.021 deg, duty within 0.024% of the half step | iq-obuf-mmd-bench-cost.md |
| obuf | 5.4 ps in place of 2.7 ps; 8.1 ps moved the current by more than a tenth of its margin | duty at codes 0, 16 and 31, step and current within a tenth of their margins | iq-obuf-mmd-bench-cost.md |
| mmd | not cut: 20 ps moved the out delay by 2 ps against mmd_setup's 1 ps, and the run ends just after the edge that the set-up trial needs | | iq-obuf-mmd-bench-cost.md |
| monitor | search bracket of 0.1% of duty, the output averager's precharge scaled by the chain's duty gain, 15 ps in the decision runs | threshold_err_pct within 0.057% of the half step, against 0.075% | monitor-bench-cost.md |
| duty | the search from the second reference edge, the KLU solver; the step stays at 10.8 ps, since 16.2 ps put a third of the settle margin into step noise | codes the same, trimmed_pct within 0.021% of 8.1 ps; with KLU the same to every printed digit at tt and slow | duty-bench-cost.md, duty-bench-time-step.md |
| loop | no lead cycles, the second pair's output stages on at tt alone | model_err_pct within 0.46 of 9 of margin, power at tt within 2 uW | loop-bench-steps-and-lead.md |
| model | the VCO noise after the fits without its band scan, shorter oscillator settling, three buffer codes | the fitted block values; see the note for what moved | model-bench-cost.md |
| bias, pfd, cp, lpf, vco, vco_drift, mmd, obuf | shorter runs and fewer codes where no row reads them | every row's figure at tt within a few percent of its window | block-bench-cost.md |
| faults | the bank fault on vco_band_overlap_tt and the filter fault on phase_margin_tt, each at tt alone | both still fail at tt: band overlap -0.526 steps (build/h_fault/bank_tt), phase margin 17.5 to 19.4 deg (build/h_fault/filter_tt) | signoff/pll.toml, comments beside the rows |
| flow | no metrics reports of the stages; every core of the machine | routing and antenna violations, setup and hold slack, cell count the same to the last digit | flow-bench-cost.md |
| spicerun | the command benches' workers from the cores that the machine gives, at most three, in place of a fixed three | the same decks | scripts/spicerun.py |

The KLU solver was also tried on the other benches at tt (build/h_klu): the figures were the same, but the
monitor, mmd and other benches took the same time within a few percent, and the pump bench took longer, so
only the duty bench uses it.

## Measuring

bench_times prints each run's wall minutes and core-minutes. Until 97ef392 a deck's core-minutes were its wall
minutes, which overstates them when signoff runs more processes than the machine has cores: a slice of the duty
deck run twice on one core read 2.3 s of wall time and 0.9 s of CPU each. Each deck now prints the CPU seconds of
its ngspice process (scripts/deck_cpu.py), and the command benches print those of their processes as before.

## CI runs

| Run | Wall minutes printed | Spec check | Faults | Core-minutes | Note |
|---|---|---|---|---|---|
| `.ci/run` at 5476813 | 95 | 85 minutes for the rows and 10 for the faults | 10 | 787, decks counted by wall time | the plan's table |
| `.ci/run` at 1d89216 (build/ci_1d89216) | 84 | 80.5 | 3.5 | 638.8, decks counted by wall time | the flow ran alone for its last 8 minutes |
| `.ci/run` at 97ef392 (build/ci_97ef392) | 73 | 69.7 | 3.1 | 549.9 of CPU time | the flow on 8 threads |
| `.ci/run` at a293e42 | 74 | 70.6 | 3.1 | 558.2 of CPU time | the same benches; records of the Kvco attempts and documents added |

Both runs at 1d89216 and 97ef392 were on this machine's 8 cores with nothing else running, from `env -i` with an
empty HOME, and both ended in SIGNOFF OPEN for signoff/pll.toml (iq_spacing and vco_kvco_flatness pending, the
three faults caught) and SIGNOFF PASS for signoff/iq.toml. The minutes printed leave out the Python set-up before
them; the whole `.ci/run` at 97ef392 took 73.5 minutes from its start to its exit.

At 1d89216 the spec check's runs started in the order of the rows, so the flow, whose rows come after the
monitor's 24 runs, started 68 minutes in and ran alone on two threads for its last 8 minutes, with 5 or 6 of the 8
cores idle. At 97ef392 it started 63 minutes in, took 7.4 minutes on every core, and the spec check ended with it.
Until then the machine's one-minute load average stayed between 8.0 and 16.6 (build/ci_97ef392/ci4_ps2.log). The work itself sets the rest: 550
core-minutes over 8 cores is 69 minutes, so the run is within some 5 minutes of what its work allows.

Core-minutes of the largest benches in the two runs. At 1d89216 a deck's core-minutes were its wall minutes; the
CPU time that the duty and monitor decks took there was some 280 and 105 core-minutes, read from the processes'
CPU times sampled every 20 s during the run (build/ci_1d89216/ci3_ps2.log).

| Bench | 1d89216 (decks by wall time) | 97ef392 (CPU time) |
|---|---|---|
| duty | 303.0 | 261.7 |
| monitor | 121.4 | 87.4 |
| loop | 86.7 | 88.4 |
| model, and its fault rerun | 34.4 and 8.4 | 35.7 and 8.1 |
| flow | 21.4 | 26.9 |
| iq | 9.6 | 5.4 |
| all | 638.8 | 549.9 |

The flow's CPU time rose from 21.4 to 26.9 core-minutes on eight threads, the price of finishing 6 minutes sooner.

## Two cores

On 2 cores the same 550 core-minutes would take some 275 minutes, against CI's 120. The duty bench alone is 262
of them, 15 runs at 16 to 22 core-minutes, each set by its 65 thousand points at the 10.8 ps step and by the
device count of four extracted buffers, the divider, four monitor channels and the ladder: in a slice of the
duty deck, 74 of 85 s went into loading the devices (`rusage all` on a scratch copy of tt sample 1 cut to 60 ns, outside the project).
The locked rows' samples and corners set the number of runs, so the two-core case stays in signoff/pending
(ci_time_budget).
