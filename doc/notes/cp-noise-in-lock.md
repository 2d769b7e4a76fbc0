# Pump noise in lock over its jitter budget

The plan gives the pump and the filter resistors 0.3 ps of the jitter budget. With the pump measured by
`scripts/pump_noise.py` at slow (code 8, 87.7 uA, out held at mid-window, schematic), the pump alone gives 1.70 ps
through the plan's filter at 0.89 MHz of bandwidth (`make phase-noise`, figure `doc/plots/phase_noise.png`).

In lock the source pair conducts for the bleed's 800 ps dn pulse and the PFD's reset, and the sink pair for the reset
alone. With the source pair on, the output carries 41 pA/rtHz at 1 MHz and 23 pA/rtHz at 10 MHz. With both pairs on
it is 21 pA/rtHz at 1 MHz, since the two pairs share the reference and their common noise cancels, and the bleed
alone gives 4.9 pA/rtHz. Averaged over the 8 ns period that is 14.4 pA/rtHz at 1 MHz, which the loop multiplies by
2 pi N / Icp, so the in-band phase noise at the VCO is about -93 dBc/Hz.

The noise is spread along the DAC's mirror chain, which runs at 10 to 27 uA and is multiplied some nine times to the
output: the reference diode, the fine and coarse stages, the pbn diode and the bias core each give 8 to 22%. The fix
belongs to bq_cp and is not built. The static mirror gates pbn and nbn can take an RC low-pass, and the chain can
run at a higher current with lower gm/ID in its reference devices, so that less noise reaches the output per ampere.
