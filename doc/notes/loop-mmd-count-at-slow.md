# Ten transistor cycles miscounted at slow

The loop bench at slow (schematic, the run in doc/runs/loop_slow.log) reported three count errors in the nineteen MMD
periods of its transistor run: a 13 read as 12 followed by a 16 read as 17, and a last 13 read as 12. Each pair
kept its sum, which is the pattern that the mmd bench met at slow (mmd-bench-edge-count-at-slow.md). The MMD's edge
comes some 5 ps after an I-clock edge there, and a few ps of movement from cycle to cycle put it on either side, so
counting the I-clock edges between two MMD edges moves one edge from a period to its neighbour.

The bench now takes each MMD period's count from its span over the mean I-clock period inside it, rounded, and counts
a period as wrong when its span lies more than a quarter period from a whole number, as the mmd bench does. The
slow run's raw record was not kept, and the bench has not been run at slow since, so the change is shown only by
tests/test_loop.py, with MMD edges 5 ps after an I-clock edge give or take 7 ps.
