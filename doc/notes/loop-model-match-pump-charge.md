# Model corrects the reference step faster than the transistor loop

With the reference stepped 3 ns late, the loop model corrected the MASH-corrected phase error faster than both
transistor runs of the loop bench. The first run at tt gave model_err_pct 21.6% on the settling run and 26.4% on the
ten transistor cycles (loop bench, schematic against the model, in the version of doc/runs/loop_tt.log before this note).
The rerun of the same bench at tt after the VCO's varactor bias was reworked gave 19.7% on the settling run and 83.6%
on the ten transistor cycles. Two causes were found, one for each run, and neither lies in the model's fit.

## Pump charge at long pulses (settling run and ten transistor cycles)

The model's pump delivers its DC current for the whole dn pulse. We ran the settling deck at tt from the same state
and step with the behavioural pump of the first rung (103 uA and its bleed), and it corrected the error from 3762 to
66 ps over the 64 compared cycles, as the model does (3759 to 93 ps), while the transistor pump corrected it only to
646 ps. A zero-volt source in series with the transistor pump's output measured its charge in each cycle against the
pulse widths at the PFD's outputs (scratch runs of the settling deck at tt with the schematic pump and filter
of attempt 2 below and the fitted oscillator).

| Step | Charge against pulse width times current, first to twelfth cycle after the step | Dump node below out, twelfth cycle |
|---|---|---|
| 1 ns | 0.95 to 0.85 | 0.14 V |
| 2 ns | 0.95 to 0.79 | 0.32 V |
| 3 ns | 0.96 to 0.72 | 0.53 V |

The cause is the dump node. While the source drives out, the sink stays parked on the dump node and pulls its whole
current from it, and the dump amplifier, a transconductor with tails of about 11 uA, can't supply the average of some
40 uA that a dn pulse of half the period takes. The dump node falls from out towards ground, and every switch of the
source and sink then spends charge on its drain node. In lock (pulses near 0.8 ns) the loss is small, which is why
the bleed's offset came out right.
The pump of attempt 3, whose output mirrors take their gates through filters, does the same with the 3 ns step: 0.94
of the charge in the first cycle and 0.82 in the ninth, with the dump node 0.46 V below out.

With an ideal follower holding the dump node at out in a scratch copy of bq_cp, the same settling run delivered 0.96
to 0.98 of the charge and the model matched it within 1.9% over the 64 cycles (4.9% over the first ten). Tails and
pairs ten times wider kept the dump node within 50 mV of out and delivered 0.88 to 0.95, and four times the dump
capacitor on top of that changed nothing, since the error is the transconductor's static one under load. The mend
belongs in bq_cp: the dump node needs a buffer with current gain that holds it at out while it supplies the full
pump current. The model then needs no change.

### Dump buffer

bq_cp now holds the dump node with a two-stage buffer. The complementary pairs of the old transconductor, with
tails of 20 uA, drive the gate (ag) of a pMOS common-source output, and 45 sink units on the sink's filtered gate
take 1.5 times the selected pump current from the dump node. The buffer can then give up to 0.9 of the pump current
to a parked sink and take up to 1.1 from a parked source with the bleed's tenth, at every code. A 1 pF Miller
capacitor with about 1 kohm in series compensates it. In its first version the pMOS pair's mirror load drove ag
directly. Held at ag, near vdd less the output's gate voltage, its drains had too little headroom with out at
0.3 V, and the dump node stayed 60 to 90 mV above out at fast. The pMOS pair now works into diode loads and reaches ag through
mirrors.

We held out with a source in scratch runs of bq_cp (schematic), switched the pump every 8 ns with the partner's
pulse at 150 ps, and took the extra charge a cycle from 0.95 to 3.95 ns of pulse against 3 ns times the static
current.

| Corner, code, out | Source's charge, old pump | Source's charge | Sink's charge, old pump | Sink's charge | Largest distance of the dump node from out, old pump | Largest distance, new |
|---|---|---|---|---|---|---|
| tt, 8, 0.6 V | 0.934 | 1.003 | 0.871 | 1.006 | 454 mV | 28 mV |
| fast, 15, 0.3 V | | 1.008 | | 1.016 | | 33 mV |
| fast, 0, 0.3 V | | 1.012 | | 1.016 | | 19 mV |
| slow, 15, 0.84 V | | 1.006 | | 1.008 | | 46 mV |

A 50 mV step of out settled without ringing at every corner for codes 0 and 15 with out at 0.3 V, mid-supply and
vdd - 0.35 V, with an overshoot of 9% at most (fast, code 0, mid-supply). The cp bench's static tracking of the
dump node with the pump parked went from 45 mV to 8.7 mV at tt (18.4 mV at slow, 4.9 mV at fast). The buffer adds
about 0.2 mA at code 8 (scratch run at tt), and the loop bench's power at tt rose from 9.38 to 9.67 mW. The pump's
output noise in lock, taken with the pump-noise decks at tt and code 8 in scratch runs, moved by less than 1% above
1 MHz and fell by 4 to 7% at 10 kHz, since the dump node does not reach out.

## Oscillator start-up drift (ten transistor cycles)

The transistor run starts from the node voltages of a warm-up. The reworked VCO biases its varactor gates from
followers with 10 pF filter capacitors, and the tank's swing pushes those nodes up over some 70 ns. The oscillator
alone at band 3 and vtune 0.70 V (scratch run at tt, schematic) ran at 3.5977 GHz over 30 to 40 ns, 3.5998 GHz at
50 ns, 3.6030 GHz at 150 ns and 3.6038 GHz at 400 ns. The warm-up of the whole bq_pll lasted 45 ns, so the VCO of the
ten transistor cycles was still rising by some 2 MHz over the compared cycles, against the correction, and at the
same vtune the transistor VCO tuned 181 MHz/V where the fit gave 240.

The bench now warms up the oscillator alone (VCO, coil, div2 and bias, as in the fit) for 250 ns at the fit's vtune
for the channel, beside the settling run, and takes the VCO's and div2's nodes and the frequency from its last 10 ns.
Its first version also took the bias's nodes, but four bias outputs have no load in that deck and sit at a rail
(ib_cp at 0 V, ib_mmd at 1.2 V). Started from them, the first MMD period counted 12 against its word 14 and the pump
drove vtune from 0.69 to 0.87 V. The bias, the pump, the MMD and the buffers now start from their operating point.
The MMD's output pulse, which the old warm-up measured for the behavioural divider, is six I-clock periods at every
corner, and the PFD keeps its state whatever its input's width.

The tank restarts from a kick in the transistor run, and its VCO then still rose by 6 MHz over the five lead cycles
(0.4 MHz in the fifth), so the model, set to the mean frequency of the lead, started some 1 MHz low. The step now
comes after eight lead cycles and the frequency is taken from the sixth on. That did not cure it: in attempt 4 the
VCO still rose by 0.5 MHz over the sixth to eighth cycles while vtune rose by 8 mV, and by some 2.7 MHz against its
fitted curve over the ten compared cycles, which takes about 30 ps from the transistors' correction of 234 ps. We
suspect the kick. An .ic across the coil makes the operating point drive a DC current through it, so the tank may
start with more energy than it keeps, and the varactor gate bias would then recover over some 70 ns. A start that
matches the tank's own swing was not tried. After attempt 4 the oscillator deck of the fit stopped at fast with the
0.1 V kick (timestep too small 13 ps in), and a kick of 0.01 V a side ran and had the whole swing within 2 ns, so
the fit, the warm-up and the transistor run now start from that. The tt and slow runs in doc/runs are from the
0.1 V kick.

## Attempts at model_match

| Attempt | Change | Settling run | Ten transistor cycles |
|---|---|---|---|
| 1 | Step grown from 1 ns to 3 ns for the resolution | 21.6% | 26.4% |
| 2 | Rerun after the VCO rework, 45 ns warm-up of the whole bq_pll | 19.7% | 83.6% |
| 3 | Warm-up of the oscillator alone for 250 ns (bq_cp's mirror gates filtered since attempt 2) | 14.5% | 43.9% |
| 4 | Eight lead cycles before the step (bq_vco reworked again since attempt 3) | 17.5% | 46.3% |
| 5 | Dump buffer with a class-A output stage in bq_cp | 0.97% | 24.7% |
| 6 | Ten transistor cycles continue the oscillator's warm-up, two lead cycles | 3.82% | 5.04% |

All figures are from the loop bench at tt, the schematic against the model. Attempt 4 was recorded in
doc/runs/loop_tt.log, which now holds a later run at tt with the old pump (12.1% on the settling run and 31.2% on
the ten transistor cycles). In attempt 5 the settling run locked, and its ten transistor cycles gave count_errors
0, sign_ok 1 and 9.67 mW. The transistors corrected 289 ps over the ten cycles where the model corrected 360 ps. The
same bench at slow gave 2.1% on the settling run and 24.0% on the ten cycles (8.86 mW, before the buffer 14.0% and
32.2%), and at fast 6.3% and 35.7% (11.03 mW, before 16.4% and 46.1%), both locked with count_errors 0 and sign_ok 1.
With the pump's charge held, the row stays open until the transistor run's VCO starts without its own drift.

With the drawn divider and buffers extracted and both pairs on, after the kick of 0.01 V a side and the reference
path's fixes, the same bench gave 14.1% on the ten cycles at tt and 24.85% at fast. The step now comes after five
lead cycles (13.6% at tt from the same decks rerun by hand), the settling run steps by 1 ns, and the loop model
takes its VCO curve from the bench's own oscillator fit. The loop bench at fast then gave 2.51% on the settling run
and 20.86% on the ten cycles (`signoff sim signoff/pll.toml loop --corner fast` from the working tree just before
80fbd9b, with its loop script, schematic blocks with the drawn cells extracted, against the model), with the
settling run locked, count_errors 0, sign_ok 1 and 14.66 mW. These were measurements after other changes, not
attempts at this row.

In attempt 6 the ten transistor cycles continue the oscillator from the warm-up's last instant, held in their
operating point with the coil's current, instead of restarting the tank from a kick (note "Ten transistor cycles that
continue the oscillator's warm-up"). The loop bench gave 5.04% at tt (12.67% before, in build/h_loop/before_tt) and
24.98% at slow and 7.65% at fast (build/h_loop/after_tt, after_slow and after_fast, schematic blocks with bq_div2 and
bq_obuf extracted, against the model), with the settling run locked, count_errors 0 and sign_ok 1 at all three. The
row stays missed at slow with 24.98% as its best figure there. The residual is the settled VCO tuning some 4% less
than the fit's curve, the varactor bias still settling after the warm-up, and the MMD's delay moving after its own
start, each measured in that note.

In attempt 7 bq_mmd's converter is a differential pair in place of the replica-biased inverter, with the clock gates
of cell 1 biased from vdd, made for the MMD's slow crossings. The MMD's lag then held within 4 ps over the compared
cycles, and the loop bench met the row at every corner: 4.38% at tt, 11.01% at slow and 2.91% at fast, each locked
with count_errors 0 and sign_ok 1 (build/me/loop_mmd_tt, build/h_mmd2/loop_slow, build/me/loop_mmd_fast, schematic
blocks with the drawn cells extracted, against the model; note "Ten transistor cycles that continue the oscillator's
warm-up", section MMD converter).
