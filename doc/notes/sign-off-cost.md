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
| spicerun | every core that the machine gives in place of at most three, so that the filter fault's model bench and the last rows' command benches, which run with cores to spare, end sooner; since a1b1967 a bench starts each process after its first only while fewer threads than cores are ready to run on the machine (procs_running of /proc/stat), and the loop model's and the logic bench's vvp runs go through the same gate | the model bench at tt with 8 workers (build/h_workers/model_tt) printed every figure of the one in `.ci/run` at 57d750d with 3, to the last digit, and took 4.3 minutes alone against 6.8 in that run's faults; cold_calibration and the loop bench at tt with 8 (build/h_workers/cold_tt, build/h_workers/loop_tt) printed every figure of theirs in that run as well. With the gate, the model bench at tt beside six copies of the pfd deck held the machine at 8 ngspice processes, printed all 76 figures of its run in `.ci/run` at a1b1967, and took 1014 s of CPU against 1746 there (build/signoff/pll.sim.model, outside the commit) | scripts/spicerun.py |
| order of the project's rows | cold_calibration and mmd, the longest benches of the project's own rows, first among them | none: the same runs | signoff/pll.toml, this note |
| make ci | the tests and synthesis beside the sign-off rather than before it | none: the same commands | Makefile |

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
| `.ci/run` at 5d49d08 (/work/ci_run, outside the project) | 133 | 124.9 | 7.6 | 1004.0 of CPU time | the same benches as f87bd79, on a slower machine (below) |
| `.ci/run` at 57d750d (a clone in /tmp/x, outside the project, since reused) | 120 | 112.3 | 6.9 | 906.2 of CPU time | the same benches |
| `.ci/run` at a1b1967 (a clone in /tmp/x, outside the project) | 174 | 168.0 | 6.3 | 1319.6 of CPU time | the same benches, with every cut above; the duty decks at tt took 2277 to 2379 s of CPU each against 1558 to 1702 at 57d750d |
| `.ci/run` at 42294c5 (a clone in /tmp/y, outside the project) | 155 | 149.7 | 6.1 | 1200.8 of CPU time | the same benches with spicerun's gate; all 435 values of the spec check as at a1b1967; one-minute load average 8 to 11, and 12 to 14 over the flow's 15 minutes beside seven decks (sampled each minute); the duty decks at tt took 1950 to 2033 s of CPU each |
| `.ci/run` at 4d50a8c (a clone in /tmp/y, outside the project, since reused) | 100 to its end | 95.0 | 4.7 | not printed | the benches of 42294c5 with the layout_rules bench of signoff/iq.toml, whose command printed no bench_cpu_seconds line, so make bench-times and the run failed at the end; 62 of 64 spec items passed, with the same two pending, and the three faults were caught |
| `.ci/run` at 7bdbe59 (a clone in /tmp/y, outside the project) | 102 | 97.3 | 5.2 | 786.4 of CPU time | the same benches, with layout_rules printing its CPU seconds; the duty decks at tt took 1333 to 1398 s of CPU each; one-minute load average 8 to 10, and 12 to 14 while the flow ran |

5d49d08, 57d750d, a1b1967 and 42294c5 were commits of this work that never reached main, because CI stopped them
at 120 minutes; they held the drawn cells of e551c6d, and a1b1967 and 42294c5 the two versions of spicerun's
workers named in the cuts above. Their runs' folders were outside the project and are gone.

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

## A slower machine

The benches of 97ef392 later ran 1.6 to 2 times slower on this machine, with nothing else running: its pfd deck,
run alone on 2026-12-27 from a work tree of 97ef392, took 7.38 ms a point against 4.03 in its `.ci/run` (the pfd
bench of 47f3d49, whose bias and pump differ from 97ef392's, took 8.73 ms a point alone later that day), and the
duty, monitor and loop benches took 24.9 to 27.9, 9.1 to 13.8 and 9.4 to 10.5 ms a point in the runs at 5d49d08 and
57d750d against 16.0, 6.6 and 5.9 at 97ef392. The same run of `make ci` thus took 120 to 133 minutes. The run
folders of 57d750d show the machine's 8 cores busy with 7.3 to 8.9 runs' worth of CPU from the start to the 108th
minute; 68 core-minutes went idle, most in the last 11 minutes, where the spec check's last runs and the faults
run on a few cores. The work sets the time, and the locked rows' samples and corners set most of the work.

At a1b1967 every command bench ran as many ngspice processes as the machine has cores, beside signoff's own 8, so
some 30 threads were ready to run on 8 cores (load average 32.75 four minutes into a later `.ci/run` of the same
benches). Crowding costs CPU time: copies of the pfd deck at tt, one thread each with signoff's start-up file
(scratch copies outside the project, 2026-12-27), took 75.7 s of CPU alone, 71.6 s each as eight on the 8 cores and
86.1 s each as sixteen. The duty decks at tt took 2277 to 2379 s of CPU each in that run against 1540 to 1635 at
5d49d08 with at most three processes a bench, 44% more; the monitor decks, most of which ran after the loop and model
benches had ended, took 16% more (528 s of CPU on average against 456). The 174 minutes of a1b1967 thus came partly
from its own processes, and the gate in scripts/spicerun.py now keeps a bench's further processes off a full machine.
With it, `.ci/run` at 42294c5 took 155 minutes and 1201 core-minutes, with every figure of a1b1967's: the model
bench 70 core-minutes against 92, the loop 180 against 222, the vco decks 158 to 211 s of CPU against 238 to 358.
The duty decks at tt, at 1950 to 2033 s against 1540 to 1635 at 5d49d08, and the monitor decks, 520 s on average
against 456, show the machine itself 14 to 25% slower than on the evening of 2026-12-26. Some eight hours later
`.ci/run` at 7bdbe59, with the same decks and the gate, took 102 minutes and 786 core-minutes: its duty decks at tt
took 1333 to 1398 s of CPU each and the pfd deck at tt, run alone before it, 57.5 s against 75.7 that morning.

What was tried on the cost of a point, none of it kept:

| Try | Where | Result |
|---|---|---|
| reltol 2e-3; vntol 1e-5 with abstol 1e-11; bypass; gear; the logic's co-simulation replaced by fixed codes | a 40 ns slice of the duty deck at tt, sample 1, scratch copies outside the project | 3.42 to 3.54 Newton iterations a point (3.54 as it is) and 3.91 with gear; the analysis 3% faster at best, 32% slower with gear |
| the cost of one device | a scratch deck of 200 devices in a 20 ns transient | sg13_lv_nmos 9 us an iteration, rppd 16.7 us, cap_cmim under 0.1 us; the duty deck's 750 transistors and 46 rppd make its 7.2 ms an iteration |
| the extracted buffer with the fingers of its 1 um and longer current sources merged, 85 devices to 62 | the obuf bench at tt, slow and fast; the duty slice; the duty bench at tt with its 5 samples | the buffer's rows within a tenth of their margins, the slice 4.3% faster, and the five duty runs no faster within the machine's spread (1613 to 1665 s of CPU each against 1558 to 1702 at 57d750d and 1540 to 1635 at 5d49d08); the merge also hands the mismatch draws to other devices, so iq_spacing read 87.12 to 93.40 deg with 1 of 48 outside against 85.10 to 93.62 with 9 of 48 |
| merged 0.13 um fingers as well | a scratch inverter of four fingers, and the obuf bench at tt | the merged inverter switched some 7% sooner, and the trim step fell from 0.474 to 0.384% a code, so merging short channels is no cut |

The order of the rows is what a schedule can still take: a list schedule of the run times of 57d750d, with
cold_calibration and mmd started first among the project's rows, ends the spec check 1.5 minutes sooner.

## Two cores

On 2 cores the same 550 core-minutes would take some 275 minutes, against CI's 120. The duty bench alone is 262
of them, 15 runs at 16 to 22 core-minutes, each set by its 65 thousand points at the 10.8 ps step and by the
device count of four extracted buffers, the divider, four monitor channels and the ladder: in a slice of the
duty deck, 74 of 85 s went into loading the devices (`rusage all` on a scratch copy of tt sample 1 cut to 60 ns, outside the project).
The locked rows' samples and corners set the number of runs, so the two-core case stays in signoff/pending
(ci_time_budget).
