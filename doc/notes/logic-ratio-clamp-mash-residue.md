# Integer ratio clamp assumed a quiet MASH without a fraction

bq_regs first allowed integer words 13 to 16 when the fraction was zero and the dither off, on the idea
that the MASH then adds nothing. It does add: the first accumulator keeps its residue, the second keeps
adding it, and its carry difference moves the word by -1 to +1 for ever. The logic bench case that asked
for 16.0 sent 8,071 words above 16 to the MMD.

Fix: the clamp always allows for the MASH's -1 to +2, so only the integer word 14 passes and every other
value is clamped to it and flagged. The case of a target outside the coverage now moves the model's VCO
10% low instead of writing an integer word.
