# Output buffer: ss at 1.14 V and -40 C

At the ss, 1.14 V, -40 C crossing (private run of the obuf bench) the untrimmed duty is 52.0% and the trim moves the duty by about 1.4% a code (41.3% at code 8, 63.8% at code 24), more than three times the step at tt. Codes 0 and 31 lose the output, which keeps only runt pulses. Its average still reads about 14% at code 0 and 99% at code 31, so the trim stays monotonic for the monitor, which averages the output.

Here bq_div2 delivers only 0.3 V, the preamp does not switch fully, and the first inverter sees about 0.12 V either side of its threshold. Its output then ramps slowly and each later stage stretches any duty error. A wider preamp pair (6u) and a larger coupling capacitor improved this but did not cure it. A second preamp stage is the likely cure, at about 0.2 mA a buffer, and was not tried. This case is listed, not mended.
