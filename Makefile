# badger-quad
CONFIG := signoff/pll.toml
PYTHON ?= python3
CORNER ?= tt

.PHONY: all loop check signoff ci gmid loop-full clean

all: loop

loop:
	signoff sim $(CONFIG) loop --corner $(CORNER) -j 1
	$(PYTHON) scripts/plot_lock.py build/signoff/pll.sim.loop/spec/loop/$(CORNER) doc/plots/lock_$(CORNER).png

check:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG) -j $$(nproc)

ci: check signoff

gmid:
	$(PYTHON) scripts/gmid.py --corner slow

loop-full:
	signoff sim $(CONFIG) loop_full --corner tt -j 1
	$(PYTHON) scripts/plot_lock.py build/signoff/pll.sim.loop_full/spec/loop_full/tt doc/plots/lock_full_tt.png

clean:
	rm -rf build
