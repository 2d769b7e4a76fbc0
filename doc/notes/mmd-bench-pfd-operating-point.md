# MMD bench found no operating point at slow with the PFD on out

The MMD bench first loaded out with 5 fF, against about 23 fF in bq_pll. With out loaded as in the loop (the 15 fF
wire, 5 fF for the MASH clock and the real bq_pfd on a 125 MHz reference of its own), the run at slow stopped before
its first time step. Gmin stepping and source stepping both failed, while tt and fast ran.

At slow the MMD's operating point has out high. The PFD's dn flip-flop then has its evaluate input high and its
re-arm pMOS off, so its armed node (xpfd.da) is held by nothing but leakage, and the solver did not settle it. A
`.nodeset v(xpfd.da)=0` in the bench starts that node low, and the operating point then converged by dynamic gmin
stepping. The PFD leaves that state at the first edges, well inside the start-up cycle that the bench does not count.

The same operating point can occur in any deck that starts bq_pll from DC with out high. The loop bench sets its
initial conditions from a warm-up run.
