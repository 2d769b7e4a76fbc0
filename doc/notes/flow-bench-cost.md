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
