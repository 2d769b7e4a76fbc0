# MMD bench counted an edge twice at slow

The first MMD bench counted the ip rising edges between consecutive rising edges of out. At slow it reported four
wrong periods, each a 13 read as 12 and the following 16 read as 17. The out edges themselves were 7.058 ns apart,
exactly 13 I periods. At slow out rises about 5 ps after an ip edge, and from one cycle to the next its delay moved
by about 7 ps, so one edge landed 1 ps before the ip edge and the count shifted by one between two periods.

The bench now takes the number of I periods in each out period from its span, divided by the mean ip period and
rounded, and counts a period as wrong when the span is more than a quarter period from a whole number. The same slow
record then gave 18 right periods out of 18. The delay of out after the latest ip edge is averaged as a phase, so
that edges on both sides of an ip edge do not average to half a period.
