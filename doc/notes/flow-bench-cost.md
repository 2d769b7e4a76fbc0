# Flow bench cost

The flow bench takes bq_ctrl through the stock flow to a routed layout on two threads and reads three things from
it: the routed database, the router's DRC report and the router's log. The stages' metrics reports fed none of
them, so flow/config.mk now sets SKIP_REPORT_METRICS, which the stock flow documents as a switch that only stops
those reports.

Both runs below were made at the same time on the same machine, with `signoff sim signoff/pll.toml flow --corner
tt -j 1`, before from a work tree of dff419f into build/h_flow/before and after from this tree into
build/h_flow/after. A third run after the change, build/h_flow/skipmetrics, shared the machine with three loop
benches.

| Run | Routing violations | Antenna violations | Setup slack (ns) | Hold slack (ns) | Cells | Wall s | CPU s |
|---|---|---|---|---|---|---|---|
| before | 0 | 0 | 0.2502 | 0.0875 | 7874 | 823.3 | 1511.4 |
| after | 0 | 0 | 0.2502 | 0.0875 | 7874 | 781.0 | 1452.8 |
| skipmetrics | 0 | 0 | 0.2502 | 0.0875 | 7874 | 821.5 | 1441.7 |

The figures are the same to the last digit, and the bench is some 5% cheaper. The detailed router takes 10.4 of
its 13 minutes. It starts from 2666 violations and needs four passes to reach none, each some 2.6 minutes on two
threads, so the router's congestion at 40% utilization, not the reports, sets the bench's cost. A lower
utilization would change the logic's layout and its timing figures, and was not tried.

## Every core at the end of the sign-off

signoff starts the bench runs in the order of the rows, and the flow's rows come after the monitor's 24 runs, so
the flow starts near the end of the run. In the `.ci/run` at 1d89216 (build/ci_1d89216, kept outside git) the flow
started 68 minutes in, when the last duty and monitor runs were ending, and ran 13.2 minutes on its two threads;
for the last eight of them the machine's load fell to 2 to 4 of its 8 cores while the spec check waited on the
flow alone. flow/flow.py now runs the flow on every core that it sees.

`signoff sim signoff/pll.toml flow --corner tt -j 1 --out build/h_flow/t8`, on the quiet machine after that CI run:

| Run | Threads | Routing violations | Antenna violations | Setup slack (ns) | Hold slack (ns) | Cells | Wall s | CPU s |
|---|---|---|---|---|---|---|---|---|
| after (above) | 2 | 0 | 0 | 0.2502 | 0.0875 | 7874 | 781.0 | 1452.8 |
| t8 | 8 | 0 | 0 | 0.2502 | 0.0875 | 7874 | 274.3 | 1159.9 |

The figures are the same to the last digit, and the detailed router's passes take under a minute each. The two
runs did not share the machine in the same way (after beside another flow run, t8 alone), so the CPU seconds are
not compared. A list-scheduling estimate over the runs of that CI (each run's CPU minutes, in the rows' order, on
8 cores) puts the spec check's end at 80 minutes with two threads, as measured, and at 73.5 with eight.

In the `.ci/run` at 97ef392 (build/ci_97ef392) the flow started 63 minutes in, beside the last monitor and block
runs, and took 7.4 minutes and 26.9 core-minutes with the same four figures; the spec check ended with it, 69.7
minutes in, against 80.5 at 1d89216.
