# Drawn divider: first DRC run

The first GDS from layout/bq_div2.py had three kinds of error in the kit's deck. The two rppd loads of the MMD
copy stood 0.40 um apart in SalBlock, where Sal.b asks for 0.42, so the dp load moved 50 nm to the right. The Metal2
and Metal3 landings on the ib ends of the turned gate resistors covered only the 0.30 um contact and missed the
0.144 um2 minimum area (M2.d, M3.d), so they now reach 50 nm past it on each side. Doubling the rails on Metal2 put a
second array of Via1 over the latch cells' own rails, out of step with the first (V1.a, V1.b), so the rails' cuts
are now drawn only in the top cell, and the ground landings in the middle and under the MMD copy's capacitors start
on Metal2.
