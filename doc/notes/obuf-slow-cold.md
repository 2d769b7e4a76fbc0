# Output buffer: ss at 1.14 V and -40 C

At the ss, 1.14 V, -40 C crossing (private run of the obuf bench) the untrimmed duty is 52.0% and the trim moves the duty by about 1.4% a code (41.3% at code 8, 63.8% at code 24), more than three times the step at tt. Codes 0 and 31 lose the output, which keeps only runt pulses. Its average still reads about 14% at code 0 and 99% at code 31, so the trim stays monotonic for the monitor, which averages the output.

Here bq_div2 delivers only 0.3 V, the preamp does not switch fully, and the first inverter sees about 0.12 V either side of its threshold. Its output then ramps slowly and each later stage stretches any duty error. A wider preamp pair (6u) and a larger coupling capacitor improved this but did not cure it. A second preamp stage is the likely cure, at about 0.2 mA a buffer, and was not tried. This case is listed, not mended.

## Cause

We traced the case in the obuf bench at ss, 1.14 V and -40 C with the drawn buffer extracted (`signoff sim crossings/pll_crossings.toml obuf --corner slow --at temp=-40`, run `build/h_obuf/base_cold_obuf`). Code 16 gives 54.89%, codes 0 and 31 give no output edge. Waveforms of the same deck at code 0, rerun in a scratch copy (`build/h_obuf/coldbench`), show where the pulses are lost.

| Node | Swing at code 0 |
|---|---|
| ip, from bq_div2 | 0.87 to 1.12 V (0.25 V) |
| pan | 0.70 to 0.96 V |
| gp, about vm = 0.579 V | 0.478 to 0.685 V, mean 0.597 V |
| x1 | 0 to 0.77 V |
| x2 | 0.78 to 1.16 V |
| x3, x4, out | held at a rail |

The divider's 0.25 V leaves the preamp short of full switching, and its output is slowed further by the load that the coupling capacitor reflects from gp, so gp swings only 0.1 V either side of the replica level. There the first inverter runs near its threshold current, and x1 ramps at about 4.6 mV/ps. The 18 mV that the trim adds at code 0 shortens the x1 pulses until the second inverter no longer switches, and the chain drops them. A DC operating point of the bench (scratch, schematic of a variant whose trim reference is unchanged, `build/h_obuf/obench/v2op_op_*`) puts the trim diode at 5.5 uA here against 10.8 uA at tt, about the ratio of the preamp tail currents, so the trim is not too strong by itself. What changes is the duty moved a microampere, which is 3.6 times that at tt because of the small swing at gp.

## What was tried

Each change below was run in a scratch copy of the same bench deck with the buffer's schematic (fingers split as extraction does), in `build/h_obuf/obench`.

| Change | Codes 0, 16, 31 at ss, 1.14 V, -40 C | Note |
|---|---|---|
| Chain and replica at longer channels (first variant of the third I/Q attempt) | no edges, 54.44%, no edges | `v2_cold` |
| Chain in more fingers, tail at 2 um (second variant, drawn and extracted) | no edges, 62.36%, no edges | `build/h_obuf/cross_slow_cold_fingers` |
| First inverter and replica halved, or 1.5 times | no edges at code 16, or at code 0 | `v4_cold`, `v5_coldw` |
| Input pair 9 um, second inverter doubled or halved, enable header doubled | no edges at codes 0 and 31 | `c1_cold`, `c4_cold`, `e1_coldw`, `e2_coldw` |
| Trim current at 2/3 | no edges at codes 0 and 31 | `bt_cold` |
| Trim reference as an ib copy in series with a replica sense device | trim current 0.41 of tt, no edges | `m1_cold` |
| Second preamp stage of 140 uA ahead of the present one | 26.30%, 54.57%, no edges | `p2_cold` |
| The same with the trim current at 0.83 | 34.01%, 54.52%, 84.22% | `p2u_cold` |

Only the second preamp stage, which lets the present stage switch fully, brought the output back at every code, and only with less trim current. At tt that version draws 1.62 mA on the schematic, against 1.48 mA for the buffer as drawn, and its steeper edge lowers the step to 0.31% a code, so the trim reaches only 44.47% and 54.05% (`p2u_tt`). The case therefore needs both more gain ahead of the first inverter, about twice the swing at gp here, and a trim reference whose reach follows that swing over the corners, within the 1.5 mA of the buffer. It is not mended in the buffer as drawn, and codes 0 and 31 still give no output at this crossing.
