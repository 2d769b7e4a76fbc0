# Duty bench miscounted its decisions

In the `.ci/run` at d257b96 the duty bench gave no trimmed figure in fast sample 2, although its own report of
that run showed ten decisions on the grid, done set, fail clear, every decision settled and the trimmed outputs
standing still (trimmed 49.69 to 50.08%). The search had not failed.

## Cause

The bench counts the decisions as the mean of the strobe's toggles times the number of steps. ngspice takes the
mean as the sum over the length, so the product is ten only when the rounding happens to come out even. With
the 68070 steps of that run it came to 9.999999999999998, which prints as 10 but fails the test for ten
decisions. The other 14 runs of that CI run had step counts where it came out exact.

## Fix

The count is now rounded to the nearest whole number before it is tested. The search, its grid and the settle
check are unchanged. The slow, fast and tt runs of the duty bench in Monitor tap settled slowly at slow and cold
(section Third attempt) ran with the rounded count. None of their step counts would have missed ten with the
old product, so the rounding has not yet changed a result there.
