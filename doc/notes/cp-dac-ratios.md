# Current code off by 12% at code 8

The first DAC set its geometric ratios by device width alone (for example 6.75u against 4u for r^8). Code 8 came out 16% high at tt (117 uA against 101 uA). A single operating-point deck showed that a 6.75u nMOS carries 1.88 times the current of a 4u one at the same bias instead of 1.69 times, while two 4u fingers carry exactly twice. The coarse stage also ran its devices 300 mV above the drain voltage of its reference, which added about 4% through the nMOS output resistance.

Both stages now use whole fingers of one width against a reference of the same finger (14, 15, 16, 17 fingers of 1u against 14, and 26, 34, 44, 57 fingers of 0.5u against 26), within 0.7% of the geometric ratios. Each coarse device has its own cascode with the same number of fingers as the reference's cascode, so every selected device works at the reference's current density and drain voltage. The pump bench now gives 61.2, 102.8 and 160.2 uA at codes 0, 8 and 15 at tt, within 1.9% of the geometric ratios at every corner.
