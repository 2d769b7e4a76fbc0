# Gain trim multiplied the previous difference

The first bq_gain registered the count difference and the product of difference and ratio on the same
edge, so the product was taken from the difference of the previous trim. At cold start that difference was
zero, the trim failed, and calibration only passed on its retry (logic bench at tt, first attempt ending in
gain failure after 22,000 cycles).

Fix: a MULTIPLY state between the second count and the decision, so the product is formed from the
registered difference one cycle later.
