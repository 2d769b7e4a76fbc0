# I/Q, output buffer and MMD benches at a coarser step

The iq bench read its spacing and duty over eight output cycles from 10 ns at 50 steps a VCO cycle, the obuf bench
stepped at 200 steps an output cycle, and the two benches of signoff/iq.toml followed the iq bench. We halved the
step of all of them and measure four output cycles from 10 ns in the three benches behind the divider. The mmd bench
is unchanged. Every run below has the drawn bq_div2 and bq_obuf extracted (capacitance only) and the other blocks
as schematics. Each cut was checked once against the same deck at half its step at tt.

## Cuts

| Bench | Before | After |
|---|---|---|
| iq | `tran 5.4p 15n`, eight cycles from 10 ns | `tran 10.8p 13n`, four cycles from 10 ns |
| iq_div2 (signoff/iq.toml) | `tran 5.4p 15n`, eight cycles, top of band `tran 5.2p 8n` | `tran 10.8p 13n`, four cycles, top of band `tran 10.4p 8n` |
| iq_obuf (signoff/iq.toml) | `tran 5.4p 15n`, eight cycles | `tran 10.8p 13n`, four cycles |
| obuf | `tran 2.7p 8.6n` for each of three codes | `tran 5.4p 8.6n` |
| mmd | `tran 5p 142n 0 10p` | unchanged |

## Where the window starts

A scratch copy of the iq deck of tt sample 1 ran to 15 ns at 5.4 ps and measured windows of 2 to 8 cycles from
5 to 10 ns (build/h_blocks/scr/iq_s1_5p4). The spacing still creeps up by about 0.01 degrees a ns at 10 ns. Four
cycles from 10 ns read 0.008 degrees below eight. Starting at 8 ns moved the spacing by 0.03 degrees and the
spacing between the two pairs by 0.01, and starting at 5 ns moved it by 0.15 degrees and the duty by 0.1%. We kept
the start at 10 ns, since a missed spacing row is being worked on, and took the four cycles.

The same scratch deck at 7.2, 9 and 10.8 ps (build/h_blocks/scr/iq_s1_*) moved the eight-cycle spacing by at
most 0.023 degrees and the duty by at most 0.024%. We took 10.8 ps, 25 steps a VCO cycle.

## Figures at tt

`signoff sim signoff/pll.toml iq --corner tt --samples 2 -j 1` (the command takes no single sample). Before is
the old deck (build/h_blocks/iq_base_tt), after the new one (build/h_blocks/iq_after_tt), and half the new deck at
5.4 ps (build/h_blocks/iq_half_tt).

| Figure | Row window | Before | Half step | After |
|---|---|---|---|---|
| iq.spacing_deg, sample 1 pair 1 | 87 to 93 | 91.2915 | 91.2837 | 91.2923 |
| iq.spacing_deg, sample 1 pair 2 | 87 to 93 | 92.3529 | 92.3466 | 92.3739 |
| iq.spacing_deg, sample 2 pair 1 | 87 to 93 | 90.7286 | 90.7224 | 90.7352 |
| iq.spacing_deg, sample 2 pair 2 | 87 to 93 | 90.0342 | 90.0298 | 90.0414 |
| spread of the four spacings | | 2.3187 | 2.3168 | 2.3325 |
| iq.duty_pct, sample 1 | 47 to 53 | 51.5323, 50.2026, 48.4638, 50.0778 | 51.5374, 50.2102, 48.4755, 50.0842 | 51.5137, 50.1897, 48.4687, 50.0655 |
| iq.duty_pct, sample 2 | 47 to 53 | 51.0199, 49.5946, 49.0678, 51.5048 | 51.0245, 49.6001, 49.0746, 51.5070 | 51.0045, 49.5826, 49.0691, 51.4852 |

The spacing moved by 0.021 degrees at most against a tenth of its margin of 0.3, and the spread by 0.016. The duty
moved by 0.024% at most against a tenth of 0.15. At slow (build/h_blocks/iq_after_slow against the old window in
a scratch copy of its sample 1, build/h_blocks/scr/iq_slow_s1_5p4) the spacings moved by 0.009 and 0.003 degrees
and the duty by 0.014% at most.

`signoff sim signoff/iq.toml div2 obuf --corner tt -j 1`, runs in build/h_blocks/iqtoml_base_tt,
iqtoml_half_tt and iqtoml_after_tt:

| Figure | Row window | Before | Half step | After |
|---|---|---|---|---|
| div2.spacing_deg | 89.5 to 90.5 | 89.9191 | 89.9168 | 89.9155 |
| div2.top_ratio | 1.99 to 2.01 | 1.99999 | 1.99999 | 1.99992 |
| obuf.duty_mid_pct (iq.toml) | 49 to 51 | 49.8905 | 49.8960 | 49.8827 |

`signoff sim signoff/pll.toml obuf --corner tt -j 1`, before in build/h_blocks/obuf_base_tt and after in
build/h_blocks/obuf_after_tt. The run before is the half step of the run after.

| Figure | Row window | Before (2.7 ps) | After (5.4 ps) | Scratch at 8.1 ps |
|---|---|---|---|---|
| obuf.duty_mid_pct | 48.5 to 51.5 | 49.8836 | 49.8817 | 49.8784 |
| obuf.duty_low_pct | at most 44 | 42.2963 | 42.2218 | 42.2064 |
| obuf.duty_high_pct | at least 56 | 57.0229 | 56.9951 | 56.9467 |
| obuf.step_pct | 0.3 to 0.6 | 0.47505 | 0.47656 | 0.47549 |
| obuf.idd_ma | at most 1.5 | 1.3958 | 1.39586 | 1.38832 |

At 5.4 ps every figure is within a tenth of its margin (0.07% of 0.17 at code 0 and 0.03% of 0.10 at code 31). The
scratch run at 8.1 ps (build/h_blocks/scr/ob_8p1) moved the current by 0.0075 mA against a tenth of 0.010 and the
duty at code 31 by 0.076% against 0.10, so the bench stays at 5.4 ps.

## Time

Wall seconds of one run on one core, and ngspice points at tt. The points of the iq decks are counted in scratch
copies of sample 1 (build/h_blocks/scr/iq_s1_5.4p_13n and iq_s1_10.8p_13n), those of the obuf bench after in
build/h_blocks/scr/ob_5p4 (before, the count of the last CI). The ms a point of the obuf bench are its wall seconds
over its points.

| Bench | Points before | Points after | ms a point before | ms a point after | Wall s before | Wall s after |
|---|---|---|---|---|---|---|
| iq, one sample | 2800 | 1229 | 7.4 to 8.1 | 9.0 to 9.2 | 25 | 14 |
| iq at 5.4 ps to 13 ns (the half step) | | 2429 | | 7.1 to 7.9 | | 20 |
| div2 and obuf of signoff/iq.toml | | | 6.5 and 8.1 | 6.5 and 6.5 | 56 | 26 |
| obuf, three codes | 11232 | 5919 | about 8.3 | about 10 | 93 | 59 |

Over the 24 runs of the iq bench the cut saves about 45% of its time, some 9 of its 21 run-minutes at the last CI.
The obuf bench saves about a third at each corner and the two benches of signoff/iq.toml about half.

## MMD bench

The mmd bench keeps its 10 ps limit and its 142 ns. Steps of 20 ps moved the out delay by 2 ps before, against the
1 ps that mmd_setup keeps at slow, so a coarser step was not tried again. The run cannot end much earlier either.
At tt out's edge 14, the last one that the second set-up trial needs, came at 128.1 ns (scratch copy of the deck
with its record written, build/h_blocks/scr/mmd_raw, 21276 points, 10.66 ms a point). The two trial periods hold
whatever word the register took, from 8 to 24 I periods after the first trial and from 16 to 31 after the second,
so a slower register puts that edge as late as 139.5 ns. Ending before it would lose the set-up figure exactly
where it matters. The measure after the transient takes a few seconds of the 234, so it is not worth rewriting.
At tt the bench gave 0 period errors over 9 periods, an out delay of 281.3 ps and a set-up of -0.0041 ns
(`signoff sim signoff/pll.toml mmd --corner tt -j 1`, build/h_blocks/mmd_base_tt, 229 s).
