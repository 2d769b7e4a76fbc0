# Monitor threshold followed the comparator offset under mismatch

With mismatch at tt (monitor bench, seeds 1 and 2), the swap-cancelled threshold missed the tap by -0.62 and
-1.13% at 45 and 50% in one sample and by +0.54 and +1.09% in the other, while the comparator offset before the
swap was +0.84 to +1.16% and -1.18 to -1.28%. The swap cancelled only part of the offset. Without mismatch
the same bench gave -0.03 to -0.06%.

At the evaluation edge the StrongARM's gates drop by some 90 mV, and the kickback current flows through the
swap's transmission gates from the averagers. The gates' resistance differs from one to the next, the swap puts
different gates in the path, and so the voltage lost across them at the moment of decision is not the same
offset in both swap states.

bq_dcm_swap now has 30 fF on each output, so the kickback comes from those capacitors and the gates only
recharge them after the decision. With them the two seeds gave -0.16 and -0.01% at 45% (the added capacitors
change the kit's draw of mismatch, so the samples are not the same circuits as before). The eight-sample runs at
tt, slow and fast in the monitor bench are the figures of record.
