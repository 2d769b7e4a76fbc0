* bq_dcm: one channel of the duty-cycle monitor, an output against the shared ladder tap
.subckt bq_dcm vdd vss ref in tap swap dec

* averagers
* The tap gets an averager of its own, identical to the output's, so the comparator's kickback sees the same
* impedance on both inputs.
xrco in avg_out vss bq_dcm_rc
xrct tap avg_tap vss bq_dcm_rc

* swap and comparator
xswap vdd vss avg_out avg_tap swap inp inn bq_dcm_swap
xcmp vdd vss ref inp inn dec bq_strongarm
.ends bq_dcm
