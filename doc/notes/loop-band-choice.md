# Lock at the window edge after a band chosen too early

The loop bench first chose its band from 10 ns runs of the VCO at mid-window, took band 2 at tt, and the settling run
then had to pull vtune from 0.6 V to 0.77 V, 40 MHz of initial error. It slipped two cycles during pull-in and had not
settled after 800 reference cycles (mean PFD error still moving by 59 ps between the last two windows). The 10 ns runs
read 19 MHz low, because the bank plates settle over some 40 ns (vco-bank-plates-settle.md).

The bench now measures the chosen band over 40 ns runs and shifts the whole 10 ns scan by the difference at
mid-window. When that moves the choice, it measures the new band too. At tt the choice became band 3, the lock point
0.71 V, and the settling run locked with 7 ps of drift.
