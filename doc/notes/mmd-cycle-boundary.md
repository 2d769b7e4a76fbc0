# Where the MMD cycle begins

Before any transistor was drawn, the MMD logic was run as a Verilog cycle model of four 2/3 cells, each a pair of
flip-flops, with the ratio register and random words from 8 to 31 that change 1 ns after the output edge.

The first model took the output from the falling edge of cell 2's mod signal and reset cell 4 to t = 0, m = 0 while
n4 was low. It counted every fixed ratio right but got 3,068 of 3,452 periods wrong in the 15, 16, 13, 16, 14, 16,
16, 15, 16 sequence. A cell swallows at the end of its mod window, and with that output edge the swallow of cell 1
fell in one period and those of cells 2 to 4 in the next, so each period mixed two words. We moved the output to the
rising mod edge, before every swallow of the cycle, and the sequence then counted right for 13 to 16. Words above 23
still lost 8 in the first cycle after a 3-cell cycle, because cell 4 came out of reset before its mod edge. Holding
cell 4 at t = 0, m = 1, its state just after the mod edge, fixed that. Random words from 8 to 31 then counted right
in 2,472 periods at 513 and 606 ps a period.

The same model with cell 4 left running while n4 is low counted 8 instead of 16 in 223 of 3,424 periods, the failure
the restart is there to prevent.
