# Pump bench held three of the 16 codes

The first cp bench set codes 0, 8 and 15 only and compared them with the design ratios. Codes 0 and 8 use only leg 0
of the fine stage and legs 0 and 2 of the coarse stage, so fine legs 1 and 2 and coarse leg 1, which the gain trim
picks (code 6 at tt), were never simulated. The bench now measures the source and sink currents of all 16 codes with
out at mid-supply and holds each against the geometric step between its own codes 0 and 15.

The first version set the code from one number through behavioural sources and swept it with a dc analysis. At fast
the operating point with the source on then failed gmin and source stepping, and ngspice's transient operating point
settled at 227 uA against 123 uA for the same point with plain sources, which moved cp_mismatch to 58% and
cp_compliance to 48%. The bench is back to one DC source a code bit, moved with alter between operating points, and
the code-8 point, which repeats the first points at mid, must agree with them within 1% or the run stops with an
error.
