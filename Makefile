# badger-quad
CONFIG := signoff/pll.toml
PYTHON ?= python3
CORNER ?= tt
# the commit a run starts from, taken once when make starts
COMMIT := $(shell git describe --always --dirty)

.PHONY: all loop check signoff ci gmid loop-full tuning clean

all: loop

# signoff sim exits 1 while a row of the bench is open (model_match waits for the loop model). The old run is
# removed first, so the plot fails on its own if the bench wrote no record.
loop:
	rm -rf build/signoff/pll.sim.loop
	signoff sim $(CONFIG) loop --corner $(CORNER) -j 1 || \
	  echo "make: rows of the loop bench are not met at $(CORNER); signoff/pending lists the open ones"
	$(PYTHON) scripts/plot_lock.py build/signoff/pll.sim.loop/spec/loop/$(CORNER) doc/plots/lock_$(CORNER).png
	mkdir -p doc/runs
	{ echo "# Written by make, run from $(COMMIT): command.log of the loop bench at $(CORNER)"; \
	  cat build/signoff/pll.sim.loop/spec/loop/$(CORNER)/command.log; } > doc/runs/loop_$(CORNER).log

check:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG) -j $$(nproc)

ci: check signoff

tuning:
	signoff sim $(CONFIG) vco --corner tt,slow,fast -j 3 --out build/signoff/vco_plot
	$(PYTHON) scripts/plot_tuning.py build/signoff/vco_plot/spec doc/plots/tuning.png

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

clean:
	rm -rf build
