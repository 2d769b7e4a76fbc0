<!-- written by make crossings (scripts/crossings.py) from its signoff sim runs; edit the script, not this file -->

# Crossings

The figures below come from the spec tables of the `signoff sim` runs of `crossings/pll_crossings.toml` that `make crossings` made from 70601cd to 099eb03, each bench at a commit that holds its cells and deck as they stand (bias, pfd, cp, lpf, vco and vco_drift at 70601cd, obuf at 88ecc71 with the layout script's unequal inverter halves, which draw the same geometry, mmd at ef13762, monitor at 099eb03, its slow_cold run from the same ladder before the bench's search bound counted settled decisions only, which moves no search that ended within 20 runs). Netlists: schematic.

Each block's shortest bench runs once at each crossing below. Every cell gives the worst figure at that crossing and signoff's status against the row's limit. A row with corners of its own is written for those corners, so its status at a crossing is for information only.

| Crossing | Corner |
|---|---|
| slow_cold | ss, 1.14 V, -40 C, passives wcs |
| fast_hot_low | ff, 1.14 V, 125 C, passives bcs |
| slow_passives_bcs | ss, 1.14 V, 125 C, passives bcs |
| fast_passives_wcs | ff, 1.26 V, -40 C, passives wcs |

| Row | What | Limit | Unit | Row's corners | slow_cold | fast_hot_low | slow_passives_bcs | fast_passives_wcs |
|---|---|---|---|---|---|---|---|---|
| vco_low_end | Lowest VCO frequency over bank codes and the vtune window (transistors, VCO bench) | at most 3.52 | GHz | all | 3.3814 (met on the schematic) | 3.3399 (met on the schematic) | 3.4674 (met on the schematic) | 3.2574 (met on the schematic) |
| vco_high_end | Highest VCO frequency over bank codes and the vtune window (transistors, VCO bench) | at least 3.68 | GHz | all | 4.0245 (met on the schematic) | 3.7851 (met on the schematic) | 3.9713 (met on the schematic) | 3.8113 (met on the schematic) |
| vco_band_overlap | Least overlap of adjacent bank codes, in code steps (transistors, VCO bench) | at least 0.25 | step | all | 1.3268 (met on the schematic) | 1.1359 (met on the schematic) | 1.1243 (met on the schematic) | 1.4445 (met on the schematic) |
| monitor_threshold | Monitor threshold less the selected tap, over 45 to 55% input, after the swap, under mismatch (transistors, monitor bench) | at least -0.75, at most 0.75 | % | tt, slow, fast | 0.27117 (met on the schematic) | -0.5222 (met on the schematic) | 0.18482 (met on the schematic) | -0.36495 (met on the schematic) |
| lpf_zero_vs_vtune | Shift of the filter zero between vtune 0.3 V, vdd/2 and vdd - 0.3 V (schematic, .ac) | at most 10 | % | all | 8.6885e-05 (met on the schematic) | 8.5686e-05 (met on the schematic) | 8.5686e-05 (met on the schematic) | 0.00011171 (met on the schematic) |
| bias_vco_current_tt | VCO tail reference, x44 in the VCO (schematic, bias bench) | at least 47.5, at most 52.5 | uA | tt | 43.485 (missed on the schematic) | 53.309 (missed on the schematic) | 52.014 (met on the schematic) | 48.461 (met on the schematic) |
| bias_vco_current_slow | VCO tail reference at slow, keeping the core near 1.9 mA against the 2.5 mA row (schematic, bias bench) | at least 40, at most 45 | uA | slow | 43.485 (met on the schematic) | 53.309 (missed on the schematic) | 52.014 (missed on the schematic) | 48.461 (missed on the schematic) |
| bias_vco_current_fast | VCO tail reference at fast (schematic, bias bench) | at least 56, at most 62 | uA | fast | 43.485 (missed on the schematic) | 53.309 (missed on the schematic) | 52.014 (missed on the schematic) | 48.461 (missed on the schematic) |
| bias_cp_current_tt | Pump reference (schematic, bias bench) | at least 9.5, at most 10.5 | uA | tt | 8.7015 (missed on the schematic) | 10.665 (missed on the schematic) | 10.405 (met on the schematic) | 9.6967 (met on the schematic) |
| bias_cp_current_slow | Pump reference at slow (schematic, bias bench) | at least 8, at most 9 | uA | slow | 8.7015 (met on the schematic) | 10.665 (missed on the schematic) | 10.405 (missed on the schematic) | 9.6967 (missed on the schematic) |
| bias_cp_current_fast | Pump reference at fast (schematic, bias bench) | at least 11.2, at most 12.4 | uA | fast | 8.7015 (missed on the schematic) | 10.665 (missed on the schematic) | 10.405 (missed on the schematic) | 9.6967 (missed on the schematic) |
| bias_obi2_current_tt | Reference of the second pair's I buffer, its own so that the trim step holds (schematic, bias bench) | at least 19, at most 21 | uA | tt | 12.616 (missed on the schematic) | 32.664 (missed on the schematic) | 31.402 (missed on the schematic) | 14.081 (missed on the schematic) |
| bias_obi2_current_slow | Reference of the second pair's I buffer at slow, its own so that the trim step holds (schematic, bias bench) | at least 22.5, at most 25 | uA | slow | 12.616 (missed on the schematic) | 32.664 (missed on the schematic) | 31.402 (missed on the schematic) | 14.081 (missed on the schematic) |
| bias_obi2_current_fast | Reference of the second pair's I buffer at fast, its own so that the trim step holds (schematic, bias bench) | at least 17.5, at most 19.5 | uA | fast | 12.616 (missed on the schematic) | 32.664 (missed on the schematic) | 31.402 (missed on the schematic) | 14.081 (missed on the schematic) |
| bias_obq2_current_tt | Reference of the second pair's Q buffer, its own so that the trim step holds (schematic, bias bench) | at least 19, at most 21 | uA | tt | 12.616 (missed on the schematic) | 32.664 (missed on the schematic) | 31.402 (missed on the schematic) | 14.081 (missed on the schematic) |
| bias_obq2_current_slow | Reference of the second pair's Q buffer at slow, its own so that the trim step holds (schematic, bias bench) | at least 22.5, at most 25 | uA | slow | 12.616 (missed on the schematic) | 32.664 (missed on the schematic) | 31.402 (missed on the schematic) | 14.081 (missed on the schematic) |
| bias_obq2_current_fast | Reference of the second pair's Q buffer at fast, its own so that the trim step holds (schematic, bias bench) | at least 17.5, at most 19.5 | uA | fast | 12.616 (missed on the schematic) | 32.664 (missed on the schematic) | 31.402 (missed on the schematic) | 14.081 (missed on the schematic) |
| bias_startup | Every bias output within 20% of its final value after a supply ramp (schematic, bias bench) | at least 1 |  | all | 1 (met on the schematic) | 1 (met on the schematic) | 1 (met on the schematic) | 1 (met on the schematic) |
| cp_compliance | Largest change of pump current over out = 0.3 V to vdd - 0.3 V (schematic, cp bench) | at most 10 | % | all | 2.6962 (met on the schematic) | 4.6807 (met on the schematic) | 5.1735 (met on the schematic) | 3.0731 (met on the schematic) |
| cp_mismatch | Source less sink current at mid-window and code 8, in percent of their mean (schematic, cp bench) | at least -3, at most 3 | % | all | 0.031252 (met on the schematic) | 0.46792 (met on the schematic) | -0.58583 (met on the schematic) | 1.4903 (met on the schematic) |
| cp_bleed | Bleed as a share of the selected pump current, for the 800 ps static offset (schematic, cp bench) | at least 9, at most 11 | % | all | 9.9629 (met on the schematic) | 9.9691 (met on the schematic) | 10.014 (met on the schematic) | 9.9202 (met on the schematic) |
| cp_geometric_code | Largest error of the 16 pump codes, source and sink, against the geometric steps from code 0 to code 15 (schematic, cp bench) | at most 3 | % | all | 1.1846 (met on the schematic) | 1.6874 (met on the schematic) | 2.5761 (met on the schematic) | 1.1861 (met on the schematic) |
| pfd_dead_zone | Net up less dn pulse width against phase offset around zero (schematic, pfd bench) | at most 10 | ps | all | 0.3464 (met on the schematic) | 0.7667 (met on the schematic) | 0.7065 (met on the schematic) | 1.5383 (met on the schematic) |
| pfd_reset | Reset pulse of the PFD, long enough for the pump switches (schematic, pfd bench) | at least 120, at most 400 | ps | all | 344.6 (met on the schematic) | 231.14 (met on the schematic) | 355.07 (met on the schematic) | 182.52 (met on the schematic) |
| pfd_narrow_pulses | Net up less dn width against the phase offset when the leading input's pulse ends before the other edge (schematic, pfd bench) | at most 30 | ps | all | 13.016 (met on the schematic) | 12 (met on the schematic) | 10.111 (met on the schematic) | 15.229 (met on the schematic) |
| pfd_frequency_detection | The leading output stays high through a second edge of its input (schematic, pfd bench) | at least 1 |  | all | 1 (met on the schematic) | 1 (met on the schematic) | 1 (met on the schematic) | 1 (met on the schematic) |
| mmd_periods | Wrong MMD periods over the sequence 15, 16, 13, 16, 14, 16, 16, 15, 16, out loaded by the PFD, the MASH clock and its wire (transistors, MMD bench) | at most 0 |  | all | 0 (met on the schematic) | 0 (met on the schematic) | 0 (met on the schematic) | 0 (met on the schematic) |
| mmd_setup | Set-up of the MMD's ratio register before out's edge, from the two timed ratio changes after the sequence (transistors, MMD bench) | at most 0.01 | ns | slow | 0.0050796 (met on the schematic) | 0.0096311 (met on the schematic) | 0.0092213 (met on the schematic) | -0.0012864 (met on the schematic) |
| mmd_setup_bounded | The timed ratio changes bound the set-up from both sides (transistors, MMD bench) | at least 1 |  | slow | 1 (met on the schematic) | 1 (met on the schematic) | 1 (met on the schematic) | 1 (met on the schematic) |
| obuf_duty_untrimmed | Duty at the untrimmed code 16, driven by bq_div2 with all four buffers on it at 1.84 GHz into 200 fF (schematic, obuf bench) | at least 48.5, at most 51.5 | % | all | not measured | 52.052 (missed on the schematic) | 49.769 (met on the schematic) | 49.797 (met on the schematic) |
| obuf_trim_low | Duty at trim code 0, so the trim reaches 6% below 50 (schematic, obuf bench) | at most 44 | % | all | not measured | 44.975 (missed on the schematic) | 41.591 (met on the schematic) | 36.005 (met on the schematic) |
| obuf_trim_high | Duty at trim code 31, so the trim reaches 6% above 50 (schematic, obuf bench) | at least 56 | % | all | not measured | 59.157 (met on the schematic) | 57.742 (met on the schematic) | 62.867 (met on the schematic) |
| obuf_trim_step | Mean duty change a trim code (schematic, obuf bench) | at least 0.3, at most 0.6 | % | all | not measured | 0.45749 (met on the schematic) | 0.521 (met on the schematic) | 0.8665 (missed on the schematic) |
| obuf_current | One buffer's supply current with its 200 fF load at 1.84 GHz (schematic, obuf bench) | at most 1.5 | mA | tt | not measured | 1.6841 (missed on the schematic) | 1.4108 (met on the schematic) | 1.5336 (missed on the schematic) |
| vco_plan_low | Lowest VCO frequency against the band plan's 3.40 GHz (schematic, vco bench) | at most 3.4 | GHz | tt | 3.3814 (met on the schematic) | 3.3399 (met on the schematic) | 3.4674 (missed on the schematic) | 3.2574 (met on the schematic) |
| vco_plan_high | Highest VCO frequency against the band plan's 3.82 GHz (schematic, vco bench) | at least 3.82 | GHz | tt | 4.0245 (met on the schematic) | 3.7851 (missed on the schematic) | 3.9713 (met on the schematic) | 3.8113 (missed on the schematic) |
| vco_gain | Kvco over vdd/2 +-0.1 V at the code that holds 3.6 GHz (schematic, vco bench) | at least -250, at most -200 | MHz/V | tt | -334.47 (missed on the schematic) | -194.78 (missed on the schematic) | -221.59 (met on the schematic) | -212.16 (met on the schematic) |
| vco_kvco_flatness | Largest deviation of the local Kvco over mid +-0.25 V from Kvco at mid, at the code that holds 3.6 GHz (schematic, vco bench) | at most 10 | % | all | 38.766 (missed on the schematic) | 17.077 (missed on the schematic) | 18.372 (missed on the schematic) | 21.64 (missed on the schematic) |
| vco_drift_vtune | vtune that the drift from -40 to 125 C takes at a held code, at the code that holds 3.6 GHz and mid-window (schematic, vco_drift bench) | at most 100 | mV | all | 40.689 (met on the schematic) | 68.251 (met on the schematic) | 59.533 (met on the schematic) | 44.586 (met on the schematic) |
| crossing_vco_drift | Drift from -40 to 125 C at a held vtune, at the code that holds 3.6 GHz (schematic, vco_drift bench) | no limit | MHz | all | -9.7786 (measured on the schematic (stretch)) | -13.327 (measured on the schematic (stretch)) | -13.791 (measured on the schematic (stretch)) | -7.7964 (measured on the schematic (stretch)) |
| crossing_vco_drift_vtune | vtune that the drift takes at the hot Kvco (schematic, vco_drift bench) | no limit | mV | all | 40.689 (measured on the schematic (stretch)) | 68.251 (measured on the schematic (stretch)) | 59.533 (measured on the schematic (stretch)) | 44.586 (measured on the schematic (stretch)) |
| crossing_vco_core_current | VCO core current (schematic, vco bench) | no limit | mA | all | 1.7512 (measured on the schematic (stretch)) | 2.3613 (measured on the schematic (stretch)) | 2.1786 (measured on the schematic (stretch)) | 2.1389 (measured on the schematic (stretch)) |
