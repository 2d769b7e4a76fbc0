<!-- written by make crossings (scripts/crossings.py) from its signoff sim runs; edit the script, not this file -->

# Crossings

The figures below come from the spec tables of the `signoff sim` runs of `crossings/pll_crossings.toml`, run by hand with the arguments of `make crossings`, from 88ecc71-dirty (bq_obuf unchanged in its devices and drawn geometry, the obuf bench with drawn and extracted bq_div2 and bq_obuf; runs in build/h_obuf/base_cold_obuf and build/h_obuf/cross_fast_hot_low, cross_slow_passives_bcs and cross_fast_passives_wcs). Netlists: schematic.

Each block's shortest bench runs once at each crossing below. Every cell gives the worst figure at that crossing and signoff's status against the row's limit. A row with corners of its own is written for those corners, so its status at a crossing is for information only.

| Crossing | Corner |
|---|---|
| slow_cold | ss, 1.14 V, -40 C, passives wcs |
| fast_hot_low | ff, 1.14 V, 125 C, passives bcs |
| slow_passives_bcs | ss, 1.14 V, 125 C, passives bcs |
| fast_passives_wcs | ff, 1.26 V, -40 C, passives wcs |

| Row | What | Limit | Unit | Row's corners | slow_cold | fast_hot_low | slow_passives_bcs | fast_passives_wcs |
|---|---|---|---|---|---|---|---|---|
| obuf_duty_untrimmed | Duty at the untrimmed code 16, driven by bq_div2 with all four buffers on it at 1.84 GHz into 200 fF (schematic, obuf bench) | at least 48.5, at most 51.5 | % | all | not measured | 52.052 (missed on the schematic) | 49.769 (met on the schematic) | 49.797 (met on the schematic) |
| obuf_trim_low | Duty at trim code 0, so the trim reaches 6% below 50 (schematic, obuf bench) | at most 44 | % | all | not measured | 44.975 (missed on the schematic) | 41.591 (met on the schematic) | 36.005 (met on the schematic) |
| obuf_trim_high | Duty at trim code 31, so the trim reaches 6% above 50 (schematic, obuf bench) | at least 56 | % | all | not measured | 59.157 (met on the schematic) | 57.742 (met on the schematic) | 62.867 (met on the schematic) |
| obuf_trim_step | Mean duty change a trim code (schematic, obuf bench) | at least 0.3, at most 0.6 | % | all | not measured | 0.45749 (met on the schematic) | 0.521 (met on the schematic) | 0.8665 (missed on the schematic) |
| obuf_current | One buffer's supply current with its 200 fF load at 1.84 GHz (schematic, obuf bench) | at most 1.5 | mA | tt | not measured | 1.6841 (missed on the schematic) | 1.4108 (met on the schematic) | 1.5336 (missed on the schematic) |

At slow_cold the buffer gives 54.89% at code 16 and no output edge at codes 0 and 31 (extracted, `build/h_obuf/base_cold_obuf`), so no row has a figure there. The cause and the changes tried are in the note on the output buffer at ss, 1.14 V and -40 C. At the other crossings the trim step is 0.457, 0.521 and 0.867% a code, and the trim reaches 44.98 to 59.16%, 41.59 to 57.74% and 36.01 to 62.87%.
