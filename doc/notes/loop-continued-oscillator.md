# Ten transistor cycles that continue the oscillator's warm-up

The ten transistor cycles of the loop bench run the whole bq_pll on transistors, with the MASH RTL in d_cosim, from
the filter state of the behavioural run. Their VCO comes from a 200 ns warm-up of the oscillator alone (VCO, coil,
div2 and bias) at the fit's vtune for the channel. The run now continues that oscillator from its own state at the
warm-up's last instant, where it used to restart the tank from a kick.

## Cause

The transistor run held the warm-up's mean voltages of the VCO and of div2's quiet nodes in its operating point and
started the tank 10 mV off mid-supply on each side. The swing and the varactor gate bias then settled again over the
run. In the loop bench at tt before this change (`BQ_WORKERS=2 signoff sim signoff/pll.toml loop --corner tt -j 1
--out build/h_loop/before_tt`, schematic blocks with bq_div2 and bq_obuf extracted), the transistor VCO stood 4.60 MHz
below the fit's curve at its own vtune in the first lead cycle, 1.32 MHz below it in the first compared cycle and 1.15
MHz above it in the tenth, a rise of 2.5 MHz over the compared cycles that works against the correction. The figures
come from the same run's record, read with the bench's new per-cycle print.

| Lead cycle 1 | Lead cycle 5 | Compared cycle 1 | Compared cycle 10 |
|---|---|---|---|
| -4.60 MHz | -1.98 MHz | -1.32 MHz | +1.15 MHz |

## Why the run does not start under uic

A start under uic without an operating point was tried first, on the warm-up of the same run continued for 10 ns in
the oscillator deck with every node of the deck at its last instant and the coil's current given as the inductor's IC
(scratch run in build/h_loop/scratch/osc, schematic with bq_div2 extracted). ngspice takes no .ic on the nodes that
the compact models keep inside each device (PSP103's internal gate, source and noise nodes, and those of r3_cmc), and
warns of a non-existent node. Those nodes are 990 of the 1151 vectors of the oscillator deck, and under uic they start
at 0 V. The tank's differential voltage fell from 0.776 to 0.593 V within the first 50 fs as the gates charged, its
swing grew from 1.68 to 1.93 V, and the VCO settled near 3.531 GHz after 8 ns where the warm-up had run at 3.600 GHz.

## Fix

The run keeps its operating point, and that operating point now holds the warm-up's last instant instead of its means.
The .ic list holds the filter state (vtune, cp_out and the filter's inner node) and the instantaneous voltage of every
node of the VCO and div2 at their own level and of the nets between them (vco_p, vco_n, ip, in, qp, qn). Nodes inside
kit devices are not held, since an .ic on both ends of a cap_cmim's 55 mohm series resistor can't be met. The
operating point gives them, the bias, pump, MMD and buffers, and the nodes inside the compact models. The default
sparse solver is kept.

The operating point shorts the coil's inductance, so its series resistance alone would set the coil's current from the
two held tank nodes, some 0.2 A. A current source at the coil's inner node takes the difference to the warm-up's coil
current in the operating point and ends after the first femtosecond. The bench fits the coil's series resistance from
the warm-up's own record, so the source does not depend on the cell's values.

The oscillator deck so continued (scratch run in build/h_loop/scratch/held, schematic with bq_div2 extracted) kept its
swing (1.677 V against 1.677 V) and its frequency (3.6002 to 3.6006 GHz against 3.6003 GHz), and its first zero
crossing came 0.03 ps from where the warm-up's own cycles placed it. The whole bq_pll continued from the same warm-up
(scratch run in build/h_loop/scratch/pll, schematic blocks with bq_div2 and bq_obuf extracted) kept the swing within 4
mV, ran at 3.5995 to 3.6009 GHz while the pump moved vtune by some 4 mV before the reference started, and placed its
first zero crossing 0.02 ps from the warm-up's. Its operating point needed source stepping (gmin stepping failed) and
took about two minutes.

Without a kick to shed, the run takes two reference cycles before the step: the PFD leaves its operating point at the
first edges, and the preset at 14.4 still puts two periods of 16 into the compared cycles. The VCO's frequency before
the step is measured over both. The bench prints, for the lead and the first five compared cycles, the VCO's
frequency, vtune, its distance from the fit's curve at that vtune, and the MMD's edge less the nearest I-clock edge,
beside the comparison with the model.

## Runs

The loop bench was run at tt before the change and at tt, slow and fast after it, each with `BQ_WORKERS=2 signoff sim
signoff/pll.toml loop --corner CORNER -j 1 --out build/h_loop/FOLDER`, on schematic blocks with bq_div2 and bq_obuf
extracted, against the model. The runs after the change are the ones in the loop bench's run logs for the three
corners. The figures before the change at slow and fast (35.95% and 20.86%) are those of the design review's finding
on the ten transistor cycles and were not rerun here.

| Figure | tt before (before_tt) | tt after (after_tt) | slow after (after_slow) | fast after (after_fast) |
|---|---|---|---|---|
| model_err_pct, ten transistor cycles | 12.67% | 5.04% | 24.98% | 7.65% |
| model_err_pct, settling run | 3.82% | 3.82% | 0.95% | 2.51% |
| Correction of the transistors, ten cycles | 287.5 ps | 237.6 ps | 157.2 ps | 250.4 ps |
| locked, count_errors, sign_ok | 1, 0, 1 | 1, 0, 1 | 1, 0, 1 | 1, 0, 1 |
| power_mw | 12.859 | 12.857 | 11.893 | 14.666 |
| VCO less the fit's curve, first lead cycle to tenth compared cycle | -4.60 to +1.15 MHz | 1.07 to 2.25 MHz | 2.05 to 2.99 MHz | -0.81 to +1.76 MHz |
| Bench wall and core minutes | 25.55, 39.33 | 20.28, 31.37 | 14.92, 24.80 | 29.13, 43.35 |

The VCO's distance from the fit's curve at tt now changes by 0.72 MHz over the compared cycles, where it changed by
2.47 MHz before. At fast it still changes by 2.2 MHz, while vtune rises by 129 mV. Its lead cycles, where vtune barely
moves, show no rise of that size, so we take it to be mostly the difference between the settled VCO's tuning and the
fit's curve described below for slow, which was not measured at fast. The tenth-cycle figures come from the runs'
records read with the bench's own functions over all ten compared cycles, since the bench prints five of them.

## What is left at slow

At slow the row is still missed, by 24.98% against 20%, which makes this the sixth recorded attempt at model_match
(note "Model corrects the reference step faster than the transistor loop", section Attempts at model_match). The
transistors corrected 157 ps over the ten cycles where the model corrected 195 ps. Three parts of the residual were
found, none of them the kick.

- The settled VCO tunes less than the fit's curve. The oscillator deck continued from the slow run's warm-up, with
  vtune stepped by 50 mV after 10 ns (scratch run in build/h_loop/scratch/slow_step, schematic with bq_div2
  extracted), moved by 11.4 MHz, 228 MHz/V, where the fit's curve gives 238 MHz/V. The fit takes its points 40 to 72
  ns after start, before the varactor gate bias settles, and the model takes its VCO from that curve. Over the
  compared cycles vtune rose by 90 mV, and the distance from the curve grew by 0.6 MHz.
- The varactor gate bias ghi still rose by 0.06 mV a nanosecond after the 200 ns warm-up in the same scratch run, and
  the frequency with it by some 0.06 MHz a reference cycle.
- The MMD's edge moved 23 ps earlier against the I clock over the first three compared cycles (27.9 to 4.8 ps in
  cycles_mmd_lag_ps), while the transistors' corrected error rose by 21 ps and the model's stayed within 4 ps. At tt
  the same print moved by 17 ps and the error rose by 10 ps. The MMD still starts from its operating point, and its
  delay also depends on the word it counts, so its share can't be told from these runs alone.

The next levers are a VCO curve taken from the settled oscillator for the model and the behavioural run, and the MMD's
own state from a warm-up.

## MMD converter

The MMD's share turned out to be most of it. bq_mmd's CML-to-CMOS stage was an inverter biased at its own
threshold by a replica and fed through coupling capacitors from t1, so its edge hung on a threshold that drifts with
the replica's charge. bq_mmd now takes t1 into a differential pair with a mirror load, biases cell 1's clock gates a
load drop below vdd and drives out through a wider chain (note "MMD at the slow crossings: no operating point, then no
count", third attempt). With it the MMD's lag holds within 4 ps over the compared cycles at every corner, and
model_match is met everywhere.

| Loop bench, schematic with the drawn cells extracted | tt | slow | fast |
|---|---|---|---|
| model_err_pct on the ten cycles | 4.38 | 11.01 | 2.91 |
| model_err_pct on the settling run | 3.99 | 0.87 | 2.50 |
| correction over the ten cycles, ps | 246.3 | 169.5 | 256.2 |
| cycles_mmd_lag_ps over the compared cycles | 267.1 to 270.4 | -30.8 to -26.6 | 94.1 to 97.0 |
| power, mW | 13.06 | 11.95 | 14.91 |

(`signoff sim signoff/pll.toml loop --corner CORNER -j 1` with BQ_WORKERS=1, runs build/me/loop_mmd_tt,
build/h_mmd2/loop_slow and build/me/loop_mmd_fast.) The settled VCO still tunes some 4% below the fit's curve at slow,
and its distance from the curve grows by 0.8 MHz over the compared cycles, but that is now within the row's margin.
This is the seventh attempt at model_match, and the first that meets it at every corner.
