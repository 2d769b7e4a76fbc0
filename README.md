# badger-quad

badger-quad is the forwarded-clock generator of a die-to-die link on IHP SG13G2 (1.2 V, -40 to 125 C). A
fractional-N charge-pump PLL locks a 3.52 to 3.68 GHz complementary LC VCO to a 125 MHz reference, a CML
divide-by-two turns it into I and Q clocks at 1.76 to 1.84 GHz, and CML-to-CMOS buffers with a duty trim drive the
link. A duty-cycle monitor will let the link check and trim its clocks in the field.

```
ref 125M ─► PFD ─► CP ─► LPF ─vtune─► VCO 3.6G ─► DIV2 (I,Q 1.8G) ─► OBUF I ─► clk_i
             ▲                         ▲ band[2:0]       │  │         OBUF Q ─► clk_q
             └──────── MMD 13..16 ◄────┼─────────────────┘  └► MMD input copy on Q
                        ▲ ratio (registered)
                 MASH 1-1 ◄── logic (sequencer, band search, gain trim, lock detect, duty trim, registers)
```

RESULTS_TABLE

## Sign-off

The project needs the `signoff` command, which is installed on the build machine and is the project's sign-off.
`signoff run signoff/pll.toml` runs every bench of the configuration at the corners that its rows name and holds each
figure to its limit. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
miss is listed in `signoff/pending`, which CI prints. `signoff/pll.limits.toml` is the specification's locked copy of
the corners and limits. `signoff/pll.toml` includes it and adds the cells, the benches and the project's own rows.

## Getting started

On a fresh machine with the kit in `$PDK_ROOT`, ngspice 45, Icarus Verilog and `signoff`:

```
bash .ci/run      # sets up Python (numpy, scipy, pytest, matplotlib), runs the tests and the whole sign-off
make              # the closed loop at typical, with its lock plot in doc/plots/lock_tt.png
```

`.ci/run` calls the test command `make ci`, which is `make check` (pytest) followed by `make signoff`. Other targets
are `make gmid` (the VCO sizing script at slow), `make loop-full` (the whole transistor loop at tt, several hours) and
`make clean`.

DESIGN_SECTIONS
