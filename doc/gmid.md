# gm/ID sizing of the VCO core

The cross-coupled pairs of bq_vco and the inductance of bq_coil come from scripts/gmid.py, which follows the method
of "Phase noise - consumption trade-off in low power RF-LC-VCO design in micro and nanometric technologies". The
script sweeps one sg13_lv RF cell of each type at minimum length in ngspice, biased with V_DS = V_GS as the pair sits
at balance, and reads gm/ID, I_D/(W/L), the capacitance and loss one side of the pair adds to the tank, and the drain
noise factor gamma. It then searches inversion level and coil inductance for the least tail current. Run it with
`make gmid`, or `python3 scripts/gmid.py --corner slow`.

## Design space

The same gm/ID is used for both types, since both carry the same I_D and give the same gm (Section 2.2, equation 1).
For each level and coil the start-up condition g_m = alpha g_tank (equation 2) gives I_D, where g_tank holds the
coil's loss at Q 10, the varactor and bank at an assumed Q of 30, and the pair's own output and gate-network loss
at balance. The tank frequency (equations 3 and 4) leaves what the pair, coil, divider input and wire do not take
for the varactor and bank. A point is kept when all of the following hold at the chosen corner:

| Constraint | Value at slow |
|---|---|
| Start-up margin alpha | 3 (at least 2.5 is the requirement) |
| V_GS of the nMOS plus V_SG of the pMOS | at most vdd - 0.15 V, so the tail stays saturated at start-up |
| 1/f^2 phase noise at 1 MHz from 3.6 GHz (Section 2.3, equation 5), plus tank loss and 3 dB for the tail | at most -110 dBc/Hz |
| Varactor and bank | span 3.40 to 3.82 GHz with a capacitance ratio of 2 |
| Differential swing, current-limited | between 0.4 V and vdd - 0.15 V |

Equation 5 counts only the pair's white noise. The tank's own loss adds 1/(gamma alpha) of it, and we allow 3 dB for
the tail and the bias. The phase noise uses the tank Q at balance, where the impulse sensitivity peaks, while the
swing uses the passive tank alone, since the pair spends most of a cycle away from balance. At slow the least
current sits where the headroom, the start-up margin and the phase-noise target meet.

At this level the pMOS reaches only about 5 GHz of fT at slow (the nMOS 11 GHz), far short of the tenfold margin over
the carrier that the paper takes as its quasi-static limit (Section 4.1). The headroom leaves no room for stronger
inversion at 1.14 V, so these figures rest on the kit's RF model at the carrier.

Note that the kit's RF model adds a fixed gate resistance to every instance. The sweep therefore measures one cell of
four 2.5 um fingers, and bq_vco draws each device as m such cells. A single wide instance costs about 2 mS of tank
conductance (doc/notes/vco-rf-gate-resistance.md).

## Result at slow

| Quantity | Value |
|---|---|
| gm/ID | 13.2 /V |
| I_D a device, tail | 0.91 mA, 1.82 mA |
| nMOS, pMOS | 146 um (15 cells drawn, 150 um), 297 um (30 cells drawn, 300 um) |
| I_D/(W/L), n and p | 0.81 uA, 0.40 uA |
| fT, n and p | 11.0 GHz, 5.1 GHz |
| Coil | 1.64 nH, 3.658 ohm in series, 32.8 fF at each end (Q 10 at 3.6 GHz) |
| Tank | 1192 fF differential, 665 fF of it in the pair |
| Tank Q at balance, gamma | 6.8, 1.10 |
| Phase noise at 1 MHz | -114.1 dBc/Hz by equation 5, -110.0 with tank loss and tail, -117.3 by Leeson |

The bias gives the tail 44 times ib_vco, 1.8 mA at slow, which is the least current the script finds there.

## Prediction against ngspice

The script ends with a transient of the drawn bq_vco, bq_coil, bq_bias and bq_div2 at code 3 and vtune 0.6 V. These
figures come from `python3 scripts/gmid.py --corner slow` on the final cells (schematic).

| Figure | Predicted | ngspice |
|---|---|---|
| Frequency | 3.600 GHz | 3.675 GHz |
| Core current | 1.820 mA | 1.825 mA |
| Differential swing, peak | 0.755 V | 0.781 V |
| Alpha of the drawn pair and coil at the measured current | | 3.02 (sweep estimate) |

The frequency is 2% high because the bank and varactor were centred for coverage at tt, where code 3 at 0.6 V runs
at 3.624 GHz. An .ac of the drawn cell at the start-up point at slow, outside the script, gave -7.4 mS across the
tank against about 3.1 mS of passive loss, which agrees with an alpha near 3 once the pair's own loss is counted.

With `--corner tt` or `--corner fast` the script finds that corner's own optimum (1.44 mA and 2.15 nH at tt, 1.01 mA
and 3.51 nH at fast), while the check still runs the cells drawn from the slow run. Those give alpha 3.7 at tt and
4.4 at fast at their measured currents of 2.12 and 2.51 mA.

## Tuning

The varactor is the inversion-mode pMOS of "Wide range tuning in CMOS LC-VCOs" (Section 3.1), with its gates on the
tank and source and drain on vtune, so Kvco is negative. One half reaches the tank through a coupling capacitor with
its gates at 0 V, which moves its step about 0.4 V lower in vtune and keeps Kvco flat across the window
(doc/notes/vco-kvco-linearity.md). The 3-bit bank of cap_cmim units switched by nMOS follows Sections 2.3.2 and 3.2
of the same paper, with each code's varactor range overlapping its neighbours by more than a step. The vco bench
(`signoff sim signoff/pll.toml vco`, schematic, with bq_div2 and bq_bias) gives:

| Corner | fmin (GHz) | fmax (GHz) | Mean step (MHz) | Overlap (steps) | Kvco at code 3 (MHz/V) | Core (mA) | Swing (V) |
|---|---|---|---|---|---|---|---|
| tt | 3.353 | 3.876 | 56.1 | 1.18 | -220 | 2.12 | 0.86 |
| slow | 3.361 | 3.967 | 65.8 | 1.08 | -241 | 1.83 | 0.78 |
| fast | 3.314 | 3.755 | 46.7 | 1.31 | -192 | 2.51 | 0.93 |
