# Monitor bench read duty with 0.05% of numerical noise

The first monitor bench ran its transients with a 20 ps largest step. Sweeping the pulse duty in 0.1% steps through
the buffer stages then gave duty steps at the monitor's input between 0.01 and 0.18%, so the measured duty carried
some 0.05% of noise from where the time steps fell on the 40 ps edges. The precharge, which follows the change of
input mean from one run to the next, was wrong by as much, and the settled-average check failed.

With a 10 ps largest step the same sweep gave steps of 0.1000% within 0.005%, and at 5 ps within 0.0001%. The bench
uses 10 ps, which costs about 1000 points a reference period.
