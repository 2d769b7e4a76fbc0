# Loop closed at a random phase

The logic bench case kvco_150_seed12 (model fitted to the schematic at tt, Kvco scaled to -150 MHz/V) failed
the model's pump compliance assertion 302 times. The sequencer released the preset as soon as the gain trim
ended, at whatever phase the divider then had against the reference. In that run the first pump pulse was
5.9 ns long. With the top pump code (160 uA, which the trim picks at 150 MHz/V) a pulse that long lifts the
pump node by most of Icp times R2, and vtune rose from 0.725 V to 1.024 V within 150 ns, past the window's
0.9 V, before it settled at its lock point of 0.798 V. Seed 11 of the same case happened to close at -0.85 ns
and passed. Any case could have failed this way. It just showed up first where the lock point sits 0.1 V from
the edge of the window and the pump current is at its highest.

Fix: bq_edge_counter flags a reference cycle that sees no MMD edge or two, which happens when a divider edge
passes a reference edge. bq_seq keeps the preset through a new state, ALIGNING, until such a crossing, and
then closes the loop. If there is no crossing within 1024 cycles, the VCO is within 0.1% of the channel at
mid-window and the loop is closed anyway. Traced with a probe module beside the logic bench, with the model
fitted to the schematic at tt unless the case names another corner:

| Case, seed | Cycles aligning | Phase error at closure | vtune after closure |
|---|---|---|---|
| kvco_150, 11 to 16 | not traced | -318 to +350 ps | 0.644 to 0.815 V |
| kvco_150, 17 | 117 | -95 ps | 0.644 to 0.815 V |
| kvco_250, 3 and 4 | 231, 54 | -54, -8 ps | 0.639 to 0.727 V |
| cold start at slow, 5 | 424 | -357 ps | 0.591 to 0.646 V |
| cold start at fast, 6 | 49 | -106 ps | 0.519 to 0.692 V |
| drift ramp, 7 | 79 | -139 ps | 0.481 to 0.662 V |

Note that the divider clock's skew to the logic moves the closing phase by the same amount. In the bench
that skew is 0 to 0.8 ns in the direction of the bleed's own offset.
