# OpenRCX rules for the routed logic

The flow bench first extracted the routed bq_ctrl with the kit's OpenRCX sets for LibreLane
(`ihp-sg13g2.max.magic.rules` at slow, `ihp-sg13g2.min.magic.rules` at fast). On the same layout of
build/flow/run1 they gave 135.7 pF and 106.7 pF of net capacitance in total, against 47.0 pF from the flow's
own `rcx_patterns.rules`. That is about 0.45 fF/um over 303 mm of wire on Metal2 to Metal5, three times what
those layers carry, and the minimum set lies far above the nominal one. With the maximum set the worst setup
slack at slow read -4.72 ns, with the flow's set -1.30 ns (same layout, same SDC and derate).

Fix: both corners are extracted with the flow's rules (`$FLOW_HOME/platforms/ihp-sg13g2/rcx_patterns.rules`),
the ones that the flow itself uses at its last step. The corners differ in their Liberty only, so the RC
spread between corners is not covered by the bench.
