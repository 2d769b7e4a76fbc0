<!-- written by make crossings (scripts/crossings.py) from its signoff sim runs; edit the script, not this file -->

# Crossings

The figures below come from the spec tables of the `signoff sim` runs of `crossings/pll_crossings.toml` that `make crossings` made from 20668c7. Netlists: schematic.

Each block's shortest bench runs once at each crossing below. Every cell gives the worst figure at that crossing and signoff's status against the row's limit. A row with corners of its own is written for those corners, so its status at a crossing is for information only.

| Crossing | Corner |
|---|---|
| slow_cold | ss, 1.14 V, -40 C, passives wcs |
| fast_hot_low | ff, 1.14 V, 125 C, passives bcs |
| slow_passives_bcs | ss, 1.14 V, 125 C, passives bcs |
| fast_passives_wcs | ff, 1.26 V, -40 C, passives wcs |

| Row | What | Limit | Unit | Row's corners | slow_cold | fast_hot_low | slow_passives_bcs | fast_passives_wcs |
|---|---|---|---|---|---|---|---|---|
| vco_low_end | Lowest VCO frequency over bank codes and the vtune window (transistors, VCO bench) | at most 3.52 | GHz | all | 3.392 (met on the schematic) | 3.3485 (met on the schematic) | 3.4751 (met on the schematic) | 3.2673 (met on the schematic) |
| vco_high_end | Highest VCO frequency over bank codes and the vtune window (transistors, VCO bench) | at least 3.68 | GHz | all | 4.0392 (met on the schematic) | 3.796 (met on the schematic) | 3.9823 (met on the schematic) | 3.8239 (met on the schematic) |
| vco_band_overlap | Least overlap of adjacent bank codes, in code steps (transistors, VCO bench) | at least 0.25 | step | all | 1.3171 (met on the schematic) | 1.1126 (met on the schematic) | 1.1234 (met on the schematic) | 1.4194 (met on the schematic) |
| lpf_zero_vs_vtune | Shift of the filter zero between vtune 0.3 V, vdd/2 and vdd - 0.3 V (schematic, .ac) | at most 10 | % | all | 8.6885e-05 (met on the schematic) | 8.5686e-05 (met on the schematic) | 8.5686e-05 (met on the schematic) | 0.00011171 (met on the schematic) |
| bias_vco_current_tt | VCO tail reference, x44 in the VCO (schematic, bias bench) | at least 47.5, at most 52.5 | uA | tt | 43.485 (missed on the schematic) | 53.309 (missed on the schematic) | 52.013 (met on the schematic) | 48.461 (met on the schematic) |
| bias_vco_current_slow | VCO tail reference at slow, keeping the core near 1.9 mA against the 2.5 mA row (schematic, bias bench) | at least 40, at most 45 | uA | slow | 43.485 (met on the schematic) | 53.309 (missed on the schematic) | 52.013 (missed on the schematic) | 48.461 (missed on the schematic) |
| bias_vco_current_fast | VCO tail reference at fast (schematic, bias bench) | at least 56, at most 62 | uA | fast | 43.485 (missed on the schematic) | 53.309 (missed on the schematic) | 52.013 (missed on the schematic) | 48.461 (missed on the schematic) |
| bias_cp_current_tt | Pump reference (schematic, bias bench) | at least 9.5, at most 10.5 | uA | tt | 8.7015 (missed on the schematic) | 10.665 (missed on the schematic) | 10.405 (met on the schematic) | 9.6967 (met on the schematic) |
| bias_cp_current_slow | Pump reference at slow (schematic, bias bench) | at least 8, at most 9 | uA | slow | 8.7015 (met on the schematic) | 10.665 (missed on the schematic) | 10.405 (missed on the schematic) | 9.6967 (missed on the schematic) |
| bias_cp_current_fast | Pump reference at fast (schematic, bias bench) | at least 11.2, at most 12.4 | uA | fast | 8.7015 (missed on the schematic) | 10.665 (missed on the schematic) | 10.405 (missed on the schematic) | 9.6967 (missed on the schematic) |
| bias_startup | Every bias output within 20% of its final value after a supply ramp (schematic, bias bench) | at least 1 |  | all | 1 (met on the schematic) | 1 (met on the schematic) | 1 (met on the schematic) | 1 (met on the schematic) |
| cp_compliance | Largest change of pump current over out = 0.3 V to vdd - 0.3 V (schematic, cp bench) | at most 10 | % | all | 2.7044 (met on the schematic) | 4.6791 (met on the schematic) | 5.1716 (met on the schematic) | 3.2365 (met on the schematic) |
| cp_mismatch | Source less sink current at mid-window and code 8, in percent of their mean (schematic, cp bench) | at least -3, at most 3 | % | all | 0.31104 (met on the schematic) | 1.4192 (met on the schematic) | -0.35891 (met on the schematic) | 2.0806 (met on the schematic) |
| cp_bleed | Bleed as a share of the selected pump current, for the 800 ps static offset (schematic, cp bench) | at least 9, at most 11 | % | all | 10.013 (met on the schematic) | 10.154 (met on the schematic) | 10.041 (met on the schematic) | 10.165 (met on the schematic) |
| cp_geometric_code | Largest error of the 16 pump codes, source and sink, against the geometric steps from code 0 to code 15 (schematic, cp bench) | at most 3 | % | all | 1.1845 (met on the schematic) | 1.6422 (met on the schematic) | 2.5381 (met on the schematic) | 1.1832 (met on the schematic) |
| pfd_dead_zone | Net up less dn pulse width against phase offset around zero (schematic, pfd bench) | at most 10 | ps | all | 0.5849 (met on the schematic) | 0.4718 (met on the schematic) | 0.5617 (met on the schematic) | 0.3263 (met on the schematic) |
| pfd_reset | Reset pulse of the PFD, long enough for the pump switches (schematic, pfd bench) | at least 120, at most 400 | ps | all | 343.63 (met on the schematic) | 228.31 (met on the schematic) | 353.85 (met on the schematic) | 180.13 (met on the schematic) |
| pfd_narrow_pulses | Net up less dn width against the phase offset when the leading input's pulse ends before the other edge (schematic, pfd bench) | at most 30 | ps | all | 13.021 (met on the schematic) | 12.022 (met on the schematic) | 10.12 (met on the schematic) | 15.231 (met on the schematic) |
| pfd_frequency_detection | The leading output stays high through a second edge of its input (schematic, pfd bench) | at least 1 |  | all | 1 (met on the schematic) | 1 (met on the schematic) | 1 (met on the schematic) | 1 (met on the schematic) |
| mmd_periods | Wrong MMD periods over the sequence 15, 16, 13, 16, 14, 16, 16, 15, 16, out loaded by the PFD, the MASH clock and its wire (transistors, MMD bench) | at most 0 |  | all | not measured | 0 (met on the schematic) | not measured | 0 (met on the schematic) |
| obuf_duty_untrimmed | Duty at the untrimmed code 16, driven by bq_div2 at 1.84 GHz into 200 fF (schematic, obuf bench) | at least 48.5, at most 51.5 | % | all | not measured | 52.243 (missed on the schematic) | 50.54 (met on the schematic) | 50.334 (met on the schematic) |
| obuf_trim_low | Duty at trim code 0, so the trim reaches 6% below 50 (schematic, obuf bench) | at most 44 | % | all | not measured | 45.746 (missed on the schematic) | 43.578 (met on the schematic) | 38.846 (met on the schematic) |
| obuf_trim_high | Duty at trim code 31, so the trim reaches 6% above 50 (schematic, obuf bench) | at least 56 | % | all | not measured | 58.903 (met on the schematic) | 57.273 (met on the schematic) | 60.775 (met on the schematic) |
| obuf_trim_step | Mean duty change a trim code (schematic, obuf bench) | at least 0.3, at most 0.6 | % | all | not measured | 0.42443 (met on the schematic) | 0.4418 (met on the schematic) | 0.70737 (missed on the schematic) |
| obuf_current | One buffer's supply current with its 200 fF load at 1.84 GHz (schematic, obuf bench) | at most 1.5 | mA | tt | not measured | 1.7553 (missed on the schematic) | 1.4609 (met on the schematic) | 1.6062 (missed on the schematic) |
| vco_plan_low | Lowest VCO frequency against the band plan's 3.40 GHz (schematic, vco bench) | at most 3.4 | GHz | tt | 3.392 (met on the schematic) | 3.3485 (met on the schematic) | 3.4751 (missed on the schematic) | 3.2673 (met on the schematic) |
| vco_plan_high | Highest VCO frequency against the band plan's 3.82 GHz (schematic, vco bench) | at least 3.82 | GHz | tt | 4.0392 (met on the schematic) | 3.796 (missed on the schematic) | 3.9823 (met on the schematic) | 3.8239 (met on the schematic) |
| vco_gain | Kvco over vdd/2 +-0.1 V at the code that holds 3.6 GHz (schematic, vco bench) | at least -250, at most -200 | MHz/V | tt | -337.46 (missed on the schematic) | -188.56 (missed on the schematic) | -214.32 (met on the schematic) | -214.1 (met on the schematic) |
| vco_kvco_flatness | Largest deviation of the local Kvco over mid +-0.25 V from Kvco at mid, at the code that holds 3.6 GHz (schematic, vco bench) | at most 10 | % | all | 38.762 (missed on the schematic) | 19.234 (missed on the schematic) | 16.985 (missed on the schematic) | 21.861 (missed on the schematic) |
| vco_drift_vtune | vtune that the drift from -40 to 125 C takes at a held code, at the code that holds 3.6 GHz and mid-window (schematic, vco_drift bench) | at most 100 | mV | all | 43.734 (met on the schematic) | 78.4 (met on the schematic) | 64.559 (met on the schematic) | 43.999 (met on the schematic) |
| crossing_vco_drift | Drift of code 3 from -40 to 125 C at a held vtune (schematic, vco_drift bench) | no limit | MHz | all | -10.558 (measured on the schematic (stretch)) | -14.629 (measured on the schematic (stretch)) | -15.085 (measured on the schematic (stretch)) | -7.7048 (measured on the schematic (stretch)) |
| crossing_vco_drift_vtune | vtune that the drift takes at the hot Kvco (schematic, vco_drift bench) | no limit | mV | all | 43.734 (measured on the schematic (stretch)) | 78.4 (measured on the schematic (stretch)) | 64.559 (measured on the schematic (stretch)) | 43.999 (measured on the schematic (stretch)) |
| crossing_vco_core_current | VCO core current (schematic, vco bench) | no limit | mA | all | 1.7502 (measured on the schematic (stretch)) | 2.3639 (measured on the schematic (stretch)) | 2.181 (measured on the schematic (stretch)) | 2.1368 (measured on the schematic (stretch)) |
