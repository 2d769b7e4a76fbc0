# Monitor bench at less cost

The monitor bench finds, for each of the 45, 50 and 55% taps, the pulse duty at which the comparator flips with
the swap off and with it on. Every decision is a transient of one reference period that counts only when the
averagers' difference returns within 0.01% of vdd over it. Its cost is the number of reference periods it
simulates and the points in each. We cut both, and monitor_threshold reads the same figures within a tenth of
its 0.75% window. All runs below are schematic.

## What was cut

| Item | Before | After |
|---|---|---|
| Search resolution | bracket of 0.05% of pulse duty | bracket of 0.1%, so each flip lies within 0.05% of duty of the figure |
| Output averager's precharge after a step in pulse duty | moved by vdd times the step | moved by the chain's last measured duty gain times that, within a tap |
| Largest step of the decision runs | 10 ps | 15 ps |
| Largest step of the input runs and the step run | 10 ps | 10 ps, unchanged |

The resolution is what the figure needs. The threshold is the mean of two flips, so it carries at most 0.05%
from the bracket, plus the some 0.03% that the settle rule leaves a decision. A bracket of 0.1% saves one
bisection in each search at the 45% tap, and at the 50 and 55% taps, where the search starts at the last tap's
offset, it lets the first step land on the flip more often.

The chain from the pulse to the monitor has a duty gain of 1.01 to 1.02, not 1. A step of 0.4% or more in pulse
duty therefore left the output's averager some 0.01% of vdd short of its new mean, and the run was repeated. The
bench now scales the step by the gain measured between its last two runs more than 0.4% of pulse duty apart,
and at first by the gain between the input runs at 48% and at the 45% tap. At a tap change the old
correction from the means measured near both taps stays.

Each decision still takes one reference period, the least the settle rule allows, since the rule compares the
difference across one period. The first decision keeps its three periods. The bounds (8 repeats a decision, 20
settled decisions a search) cost nothing in a run that passes, so they stay. The widening search from the tap
at 45% stays too. A fixed starting bracket of 3% either side of the tap, wide enough for every flip met so far,
would take six decisions and steps of up to 3% that each cost repeats, where the widening search takes four to
eight decisions and its small first steps settle at once.

## Time step

Sample 1 at tt, with the new search, at four largest steps (`signoff sim build/h_monitor/scratch.toml monN
--corner tt --samples 2 -j 1 --out build/h_monitor/stepN_tt`, where monN is the bench with that step in every
run; 10 ps is build/h_monitor/new_tt):

| Largest step | threshold_err_pct at 45, 50, 55% | tau_out_ns | tau_tap_ns | kick_offset_pct | Runs | Points | Seconds | ms a point |
|---|---|---|---|---|---|---|---|---|
| 7.5 ps | -0.098, -0.103, -0.159 | 3.508 | 15.144 | 0.039, 0.058, 0.067 | 38 | 58139 | 380 | 6.54 |
| 10 ps | -0.098, -0.101, -0.155 | 3.501 | 15.152 | 0.042, 0.058, 0.068 | 38 | 45962 | 349 | 7.58 |
| 15 ps | -0.046, -0.104, -0.102 | 3.479 | 15.175 | 0.005, 0.004, 0.023 | 35 | 32302 | 283 | 8.77 |
| 20 ps | -0.143, -0.157, -0.201 | 3.529 | 15.118 | 0.027, 0.046, 0.040 | 40 | 29505 | 283 | 9.58 |

At 15 ps the threshold errors lie within 0.057% of the run at half that step, inside the 0.075% that a tenth of
the window allows. 20 ps is within 0.055% of 10 ps, but it took five more runs, because noise in the duty at the
monitor made more runs miss the settle limit, and it took no less time than 15 ps. The decision runs therefore
use 15 ps.

Two figures that the model's fit reads moved more at 15 ps. The input runs' edge_pct moved by up to 0.09% and
tau_out_ns read up to 2% short, so the five-clock-period input runs and the four-period step run keep 10 ps,
which costs some 1500 points a sample and leaves edge_pct, tau_out_ns and tau_tap_ns as they were. kick_offset_pct
is read in a decision run, and at 15 ps it reads 0.03 to 0.05% low in sample 1 at tt (sample 2 agrees within
0.005%). No row reads it, and the monitor model keeps its KICKBACK, but a refit of the model should take
kick_offset_pct from a run with `set tmax = 10p` in the bench.

## Before and after

At tt, before with the bench at 5476813 and after with the bench as it now stands (`signoff sim signoff/pll.toml
monitor --corner tt --samples 2 -j 2 --out build/h_monitor/base_tt`, and `-j 1 --out build/h_monitor/final_tt`):

| Run | Sample | threshold_err_pct at 45, 50, 55% | tau_out_ns | tau_tap_ns | Runs | Decisions | Points | Seconds | ms a point |
|---|---|---|---|---|---|---|---|---|---|
| base_tt | 1 | -0.085, -0.138, -0.142 | 3.499 | 15.153 | 48 | 33 | 56276 | 410 | 7.28 |
| base_tt | 2 | -0.087, -0.134, -0.131 | 3.495 | 15.200 | 28 | 23 | 35739 | 249 | 6.96 |
| final_tt | 1 | -0.047, -0.105, -0.107 | 3.503 | 15.149 | 37 | 25 | 35141 | 272 | 7.75 |
| final_tt | 2 | -0.073, -0.122, -0.113 | 3.494 | 15.202 | 23 | 17 | 24420 | 185 | 7.59 |

Runs are the bench's transients of one reference period or more, and decisions the runs that counted. The
threshold errors moved by 0.038% at most, and the worst of the six from -0.142 to -0.122%. The points fell by 32
to 38% and the wall time by 26 to 34%. The milliseconds a point reflect a shared machine and rise a little with
the longer steps. The search change alone, at 10 ps, gave 45962 and 32718 points (build/h_monitor/new_tt).

At slow, sample 1 before came from the bench at 5476813 (`signoff sim build/h_monitor/scratch.toml monorig
--corner slow --samples 2 -j 1 --out build/h_monitor/base_slow`, stopped after sample 1), and both samples after
from the bench as it now stands (`signoff sim signoff/pll.toml monitor --corner slow --samples 2 -j 1 --out
build/h_monitor/final_slow`):

| Run | Sample | threshold_err_pct at 45, 50, 55% | tau_out_ns | tau_tap_ns | Runs | Decisions | Points | Seconds | ms a point |
|---|---|---|---|---|---|---|---|---|---|
| base_slow | 1 | +0.191, +0.187, +0.250 | 4.498 | 18.435 | 72 | 43 | 80873 | 559 | 6.91 |
| final_slow | 1 | +0.173, +0.193, +0.226 | 4.498 | 18.445 | 54 | 35 | 47833 | 350 | 7.32 |
| final_slow | 2 | +0.221, +0.225, +0.279 | 4.469 | 18.494 | 33 | 21 | 31816 | 237 | 7.43 |

Sample 1 moved by 0.024% at most and took 41% fewer points and 37% less time. Both samples lie within the
range that eight samples gave before, +0.177 to +0.379%, and their time constants within 4.43 to 4.57 ns and
18.23 to 18.52 ns. kick_offset_pct read 0.032 to 0.038% against 0.042 to 0.056% before, the same shortfall as
at tt. Fast was not run.

## Not cut

Most of the periods that remain go into settling after a change of state rather than into decisions: some three
periods after each tap change, two after each swap change and four for the first decision. After a tap change
both sides' averagers rise by a further 0.06 to 0.24% of vdd, since the kickback's offset on each averager grows
with the common mode. A precharge that predicted that offset would save some four runs a sample, but it depends
on the corner and was not tried.
