# Fillers placed before detailed routing

The first run of bq_ctrl through the stock flow placed the sg13g2_fill_1 and sg13g2_fill_2 fillers in a
step run just before detailed routing, so that the router would see them. Routing itself ended clean (no
violation after the fourth iteration), but the router's antenna repair then found one violating net, put an
antenna diode beside its gate and could not legalise it, because every free site was already filled
(DPL-0036 on ANTENNA_1), and the route step stopped (build/flow/try1, 14.6 minutes of wall time and 26.6
CPU-minutes in detailed routing alone).

Fix: the fillers go in at the flow's own fill step after routing, as in the stock flow, so the diodes
find room. The fillers have no shapes but their rails, so placing them after routing cannot add a
routing violation.
