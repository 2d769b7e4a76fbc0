# Monitor threshold moved by the buffer's edges

The averagers pass the mean voltage of an output, while the link reads duty at vdd/2. The two agree only when
the rising and falling edges are mirror images. With the last four stages of bq_obuf into 200 fF, the mean
lies below the duty by 0.46% of vdd at tt, and the monitor bench (schematic, no mismatch, ladder taps at exactly
45, 50 and 55%) put the swap-cancelled threshold 0.42 to 0.47% above every tap at tt, 0.69 to 0.77% at slow and
0.20 to 0.22% at fast. The slow corner was at the 0.75% limit before any mismatch.

Nothing after the averager can tell edge shape from duty, so the ladder takes the offset. Its end resistors are
drawn 89.06 and 90.94 units long in place of 90 and 90, which puts every tap 0.47% of vdd low, the value at tt.
With eight mismatch samples a corner the monitor bench then gave -0.16 to -0.01% at tt, +0.15 to +0.39% at slow
and -0.49 to -0.24% at fast (schematic, `signoff sim signoff/pll.toml monitor --corner CORNER -j 2`, run folders
build/monitor/tt, slow and fast), while the mean lay 0.43 to 0.50%, 0.62 to 0.72% and 0.16 to 0.23% below the duty.

The figure depends on the buffer's output stage, so a change of bq_obuf's last two inverters or of the link's load
must be followed by the monitor bench again.
