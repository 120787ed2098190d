SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
CONFIG := signoff/tyrian_twopath.toml
BENCHES := lowband highband power function ringdown
TYPICAL := build/signoff/tyrian_twopath.sim.$(subst $() $(),+,$(BENCHES))
CORNERS := build/signoff/tyrian_twopath.sim.lowband+highband

.PHONY: all check test signoff plots crossings clean

# Every bench at the typical corner, with the results table
all:
	signoff sim $(CONFIG) $(BENCHES) --corner tt --samples 0
	@cat $(TYPICAL)/spec/table.md

check: test signoff

test:
	python3 -m pytest -q tests

# The whole sign-off; only PASS and OPEN end it well
signoff:
	mkdir -p build
	signoff run $(CONFIG) | tee build/signoff.log
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

# Datasheet curves over the four corners
plots:
	signoff sim $(CONFIG) lowband highband --corner tt,ss_cold,ss_hot,ff_cold
	python3 doc/plots.py $(CORNERS)/spec doc/plots

clean:
	rm -rf build

# Process and passive crossings, outside the sign-off
crossings:
	signoff sim bench/crossings.toml lowband highband power ringdown function --corner ss_bcs,ff_wcs,ff_hot_low
