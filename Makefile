# badger-quad
CONFIG := signoff/pll.toml
PYTHON ?= python3
CORNER ?= tt
# the commit a run starts from, taken once when make starts
COMMIT := $(shell git describe --always --dirty)

.PHONY: all loop loop-record check layout layout-plots layout-rules signoff ci bench-times results gmid loop-full loop-ratios tuning crossings kvco-attempts clean
# Python with the klayout module, for the drawn cells and their plots
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
LAYOUTS := bq_div2 bq_obuf

all: loop

# signoff sim exits 1 while a row of the bench is missed. The old run is removed first, so
# the record fails on its own if the bench wrote none.
loop:
	rm -rf build/signoff/pll.sim.loop
	signoff sim $(CONFIG) loop --corner $(CORNER) -j 1 || \
	  echo "make: rows of the loop bench are not met at $(CORNER); signoff/pending lists the open ones"
	$(MAKE) loop-record CORNER=$(CORNER)

# Log of the loop bench's last run at CORNER, as signoff sim left it in build/signoff/pll.sim.loop, and at tt the
# plots that the README shows
loop-record:
	test -s build/signoff/pll.sim.loop/spec/loop/$(CORNER)/command.log
	mkdir -p doc/runs
	{ echo "# Written by make loop-record at $(COMMIT): command.log of the loop bench at $(CORNER), schematic"; \
	  cat build/signoff/pll.sim.loop/spec/loop/$(CORNER)/command.log; } > doc/runs/loop_$(CORNER).log
ifeq ($(CORNER),tt)
	$(PYTHON) scripts/plot_lock.py build/signoff/pll.sim.loop/spec/loop/tt doc/plots/lock_tt.png
	$(PYTHON) scripts/plot_lock.py --step build/signoff/pll.sim.loop/spec/loop/tt doc/plots/step_tt.png
endif

check:
	$(PYTHON) -m pytest -q tests

# The drawn cells, written to build/layout (never committed)
layout:
	mkdir -p build/layout
	for cell in $(LAYOUTS); do $(KLAYOUT_PYTHON) layout/$$cell.py build/layout/$$cell.gds || exit 1; done

# LU.b and Mn.f as the kit's rule text has them: the command of the bench layout_rules in signoff/iq.toml. Each cell
# of the netlist that signoff hands the bench is drawn afresh from its script into the run's folder and measured there.
layout-rules:
	test -n "$$SIGNOFF_DIR" && test -s "$$SIGNOFF_NETLIST"
	cells=$$(sed -n 's/^\.subckt \([a-z0-9_]*\) .*/\1/p' "$$SIGNOFF_NETLIST"); test -n "$$cells"; \
	$(KLAYOUT_PYTHON) scripts/layout_rules.py --draw "$$SIGNOFF_DIR" $$cells

layout-plots: layout
	for cell in $(LAYOUTS); do \
	  $(KLAYOUT_PYTHON) scripts/plot_layout.py build/layout/$$cell.gds doc/plots/layout_$${cell#bq_}.png || exit 1; \
	done

# The drawn blocks' configuration runs on two processes beside the loop's, whose benches take the rest
signoff: layout
	mkdir -p build
	signoff run signoff/iq.toml -j 2 > build/iq_signoff.log 2>&1 & iq=$$!; \
	signoff run $(CONFIG) -j $$(nproc); pll=$$?; \
	wait $$iq; drawn=$$?; cat build/iq_signoff.log; \
	test $$pll -eq 0 && test $$drawn -eq 0

# The tests and synthesis take a few minutes on one core, so they run beside the sign-off rather than before it
ci:
	mkdir -p build
	$(MAKE) check synth > build/checks.log 2>&1 & checks=$$!; \
	$(MAKE) signoff; signed=$$?; \
	wait $$checks; checked=$$?; cat build/checks.log; \
	test $$signed -eq 0 && test $$checked -eq 0
	$(MAKE) bench-times

# Minutes and ms a point of every bench run of the last signoff runs, for the CI log
bench-times:
	$(PYTHON) scripts/bench_times.py build/signoff/pll build/signoff/iq

# The results tables of the README and the datasheet from the last signoff run, named by RUN
RUN ?= .ci/run at $(COMMIT)
results:
	$(PYTHON) scripts/results_table.py --run build/signoff/pll "\`$(RUN)\`" --readme README.md --brief
	$(PYTHON) scripts/results_table.py --run build/signoff/pll "\`$(RUN)\`" --readme doc/datasheet.md
	$(PYTHON) scripts/bench_times.py build/signoff/pll build/signoff/iq --label "\`$(RUN)\`" \
	  --brief README.md --full doc/design.md

tuning:
	signoff sim $(CONFIG) vco --corner tt,slow,fast -j 3 --out build/signoff/vco_plot
	$(PYTHON) scripts/plot_tuning.py build/signoff/vco_plot/spec doc/plots/tuning.png

# The records of the three best Kvco-flatness attempts that vco_kvco_flatness names as out of reach, in doc/runs/:
# the vco bench at tt, slow and fast on attempts 2 and 4 (from 68c33de) and 11 (this tree)
kvco-attempts: layout
	$(PYTHON) scripts/kvco_attempts.py

gmid:
	$(PYTHON) scripts/gmid.py --corner slow

# The whole transistor loop at tt takes hours. Its log and plot are kept in doc/.
FULL := build/signoff/loop_full_run
loop-full:
	rm -rf $(FULL)
	signoff sim $(CONFIG) loop_full --corner tt -j 1 --out $(FULL) || \
	  echo "make: signoff sim of loop_full ended non-zero; the plot fails on its own if the bench wrote no record"
	$(PYTHON) scripts/plot_lock.py $(FULL)/spec/loop_full/tt doc/plots/lock_full_tt.png
	mkdir -p doc/runs
	{ echo "# Written by make loop-full, run from $(COMMIT): command.log of the loop_full bench at tt"; \
	  cat $(FULL)/spec/loop_full/tt/command.log; } > doc/runs/loop_full_tt.log

# The loop bench at both ends of the ratio and in the middle (design review R3), the three side by side with two
# worker processes each. BQ_LOOP_RATIO sets the MMD's mean ratio, and with it the channel; CI runs the default 14.4.
RATIOS := 14.08 14.4 14.72
loop-ratios:
	mkdir -p build/signoff
	for ratio in $(RATIOS); do \
	  ( rm -rf build/signoff/loop_ratio_$$ratio; \
	    BQ_WORKERS=2 BQ_LOOP_RATIO=$$ratio signoff sim $(CONFIG) loop --corner $(CORNER) -j 1 \
	      --out build/signoff/loop_ratio_$$ratio > build/signoff/loop_ratio_$$ratio.out 2>&1 || \
	      echo "make: rows of the loop bench are not met at ratio $$ratio" ) & \
	done; wait
	mkdir -p doc/runs
	{ echo "<!-- generated by make loop-ratios (scripts/loop.py --ratio-table) from runs started at $(COMMIT) -->"; \
	  echo "# Loop bench at MMD ratios $(RATIOS)"; echo; \
	  echo "The loop bench at $(CORNER) on the schematic, at each ratio with its own channel, band and MASH preset." \
	    "The lock figures come from the settling run, the count errors, sign and correction from the ten transistor" \
	    "cycles, and model_err_pct from the model against both."; echo; \
	  $(PYTHON) scripts/loop.py --ratio-table $(foreach ratio,$(RATIOS),build/signoff/loop_ratio_$(ratio)/spec/loop/$(CORNER)/command.log); \
	} > doc/runs/loop_ratios.md

# Each block's shortest bench once at every corner crossing, outside CI (crossings/pll_crossings.toml). The
# figures go to doc/runs/crossings.md.
crossings:
	rm -rf build/signoff/crossings
	$(PYTHON) scripts/crossings.py --commit $(COMMIT)

# Parameter files of the loop model for the logic bench, from the model bench at each corner (schematic fits). The
# bench writes its parameters before the loop rows, so a row that is not met leaves them in place.
MODEL_RUN := build/signoff/model_cases
MODEL_CORNERS := tt slow fast
MODEL_WORKERS ?= 2
.PHONY: model-cases margin-sweep pfd-histogram
model-cases:
	for corner in $(MODEL_CORNERS); do \
	  rm -rf $(MODEL_RUN)-$$corner; \
	  BQ_WORKERS=$(MODEL_WORKERS) signoff sim $(CONFIG) model --corner $$corner -j 1 --out $(MODEL_RUN)-$$corner || \
	    echo "make: rows of the model bench are not met at $$corner; signoff/pending lists the open ones"; \
	  test -s $(MODEL_RUN)-$$corner/spec/model/$$corner/params.txt || exit 1; \
	  { echo "# Generated by make model-cases (signoff sim $(CONFIG) model --corner $$corner) from $(COMMIT); schematic fit"; \
	    cat $(MODEL_RUN)-$$corner/spec/model/$$corner/params.txt; } > tests/cases/model_$$corner.txt; \
	done

# Design review R2 and R4 from the runs of make model-cases
MODEL_JSON = $(foreach corner,$(MODEL_CORNERS),$(MODEL_RUN)-$(corner)/spec/model/$(corner)/params.json)
margin-sweep:
	@for file in $(MODEL_JSON); do test -s $$file || { echo "make: $$file is missing, run make model-cases"; exit 1; }; done
	$(PYTHON) scripts/margin_sweep.py $(MODEL_JSON) --out doc/runs/margin_sweep.md \
	  --runs "make model-cases, signoff sim of the model bench at $(MODEL_CORNERS)"

pfd-histogram:
	@test -s $(MODEL_RUN)-tt/spec/model/tt/params.json || { echo "make: run make model-cases first"; exit 1; }
	$(PYTHON) scripts/pfd_histogram.py $(MODEL_RUN)-tt/spec/model/tt/params.json --folder build/pfd_histogram \
	  --out doc/runs/pfd_histogram.md --runs "make model-cases, signoff sim of the model bench at tt"

clean:
	rm -rf build

# Generic synthesis of the control logic. Yosys's own check fails on a latch, a loop or a net driven twice,
# and the log is searched for any other warning.
.PHONY: synth
RTL ?= $(sort $(wildcard rtl/*.sv))
SYNTH_DIR ?= build/synth
synth:
	mkdir -p $(SYNTH_DIR)
	yosys -q -l $(SYNTH_DIR)/synth.log -p "read_slang $(RTL) --top bq_ctrl; script flow/synth.ys; write_verilog -noattr $(SYNTH_DIR)/bq_ctrl.v"
	! grep -n -E "^Warning|[Ll]atch inferred|multiple conflicting drivers|no driver" $(SYNTH_DIR)/synth.log
	@# read_slang ties a port left open to x, so an x constant in the netlist is an undriven net
	! grep -n -E "[0-9]+'[bh][0-9a-fA-F]*[xXzZ]" $(SYNTH_DIR)/bq_ctrl.v

# Phase noise by source at slow, the VCO's worst corner, from a vco_pn run and the pump measured at the same
# corner with the plan's filter. The PFD reset of 350 ps is the pfd bench's figure at slow. The pump's runs need
# the kit's OSDI models, which signoff's .spiceinit of the run loads.
PN := build/signoff/phase_noise
.PHONY: phase-noise
phase-noise:
	rm -rf $(PN)
	signoff sim $(CONFIG) vco_pn --corner slow -j 1 --out $(PN) || \
	  echo "make: rows of the vco_pn bench are not met at slow; signoff/pending lists the open ones"
	SPICE_USERINIT_DIR=$(CURDIR)/$(PN)/spice $(PYTHON) scripts/plot_phase_noise.py $(PN)/spec/vco_pn/slow doc/plots/phase_noise.png \
	  --reset-ps 350

# Design review R8: the divider bench at tt with bq_div2's copy of the MMD input and with a variant netlist
# without it, which the deck builds, into doc/runs/iq_mmd_copy.md
R8_RUN := build/signoff/iq_mmd_copy
.PHONY: iq-mmd-copy
iq-mmd-copy: layout
	rm -rf $(R8_RUN) $(R8_RUN).txt
	signoff sim signoff/iq.toml div2 --corner tt --at copy=0 -j 1 --out $(R8_RUN) > $(R8_RUN).txt || \
	  echo "make: the div2 row is not met at tt; the record below still compares the two netlists"
	log=$(R8_RUN)/spec/div2/tt_copy_0.0/run.log; \
	with=$$(sed -n 's/^spacing_deg = //p' $$log); \
	without=$$(sed -n 's/^spacing_nocopy_deg = //p' $$log); \
	skew=$$(sed -n 's/^skew_nocopy_ps = //p' $$log); \
	netlists=$$(sed -n 's/^Not a sign-off\. \(.*\); runs in.*/\1/p' $(R8_RUN).txt); \
	test -n "$$with" && test -n "$$without" && test -n "$$skew" && test -n "$$netlists" && \
	{ echo "# I/Q skew from the MMD input"; echo; \
	  echo "Generated by make iq-mmd-copy at $(COMMIT) from one run of signoff sim signoff/iq.toml div2 --corner tt --at copy=0 ($$netlists)."; \
	  echo "The divider is driven by a sine of the tank's swing at 3.68 GHz and loaded by four bq_obuf inputs and the MMD's input stage on I."; \
	  echo "For the second simulation the deck drops the devices of bq_div2's copy of that stage on Q from the netlist, and their wire stays."; \
	  echo; echo "| bq_div2 | I/Q spacing (deg) |"; echo "|---|---|"; \
	  printf '| with the copy on Q | %.2f |\n' $$with; \
	  printf '| without the copy | %.2f |\n' $$without; \
	  echo; awk -v a=$$with -v b=$$without -v s=$$skew 'BEGIN { printf "Without the copy the spacing moves by %.2f degrees, %.2f ps at 1.84 GHz.\n", b - a, s }'; \
	} > doc/runs/iq_mmd_copy.md

# The logic through the kit's stock OpenROAD flow to a routed layout, and its slack, routing and antenna reports
.PHONY: flow duty
flow:
	$(PYTHON) flow/flow.py --work build/flow/work

# The duty bench alone at every corner, five samples each
duty: layout
	signoff sim $(CONFIG) duty --corner tt,slow,fast -j 2 --out build/signoff/duty
