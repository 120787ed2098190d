SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
CONFIG := signoff/tyrian_twopath.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# Every bench of the README's rows but survival, whose rows are held at ff_cold
TYPICAL_BENCHES := lowband highband ringdown function power density model twotone_lb bypass iip3_bypass p1db_bypass modes
TYPICAL := build/signoff/tyrian_twopath.typical
JOBS := 3
# nf_lb, the row with least margin, is worst at ss_hot
WORST := ss_hot
EXTRACTED := build/signoff/tyrian_twopath.worst
SCHEMATIC := build/signoff/tyrian_twopath.worst.schematic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)
DRAWN := build/drawn/lna_core.spice

IIP3_RUNS := build/signoff/tyrian_twopath_iip3.sim.iip3+iip3_hb/spec
MIRROR := build/signoff/tyrian_twopath.mirror
MIRROR_SAMPLES := 64
LARGESIGNAL := build/signoff/tyrian_twopath.largesignal

.PHONY: all check test signoff plots noise crossings iip3 mirror largesignal clean layout layout-plot netlist tools

# The README's rows at tt, with 16 mismatch samples for the power and mirror rows
# About 15 minutes on a fresh clone with 3 cores, the layout and the netlist included. The modes
# bench and the drawn cells' two tones take 6 and 5 of them, so more cores gain little. The table
# is printed even when a row misses, and the target still fails then.
all: $(DRAWN) | tools
	status=0; \
	signoff sim $(CONFIG) $(TYPICAL_BENCHES) --corner tt -j $(JOBS) --out $(TYPICAL) || status=$$?; \
	python3 doc/performance_table.py $(TYPICAL)/spec "signoff sim $(CONFIG) --corner tt" --typical \
	  && exit $$status

check: test signoff

test: | tools
	python3 -m pytest -q tests

# The platform's tools, and the pinned Python packages that are missing
tools:
	@for tool in python3 ngspice magic signoff; do \
	  command -v $$tool > /dev/null || { echo "make: $$tool is not on PATH" >&2; exit 1; }; \
	done
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "make: the IHP SG13G2 kit is not under PDK_ROOT ($(PDK_ROOT))" >&2; exit 1; }
	python3 -m pip install -q --disable-pip-version-check --root-user-action=ignore -r requirements.txt

# The whole sign-off of every configuration; only PASS and OPEN end it well
signoff: $(DRAWN) | tools
	mkdir -p build
	@for config in $(CONFIGS); do \
	  log=build/$$(basename $$config .toml).log; \
	  signoff run $$config | tee $$log; \
	  tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

# Drawn core: Magic places and wires the kit's devices, KLayout adds the resistor layers
layout: build/layout/lna_core.gds

build/layout/lna_core_raw.gds: layout/lna_core.tcl | tools
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lna_core.tcl > build/layout/magic.log 2>&1
	@grep "^lna_core:" build/layout/magic.log >&2 || true
	@test -s $@ || { echo "layout: Magic wrote no GDS, see build/layout/magic.log" >&2; exit 1; }

build/layout/lna_core.gds: build/layout/lna_core_raw.gds layout/fix_gds.py
	$(KLAYOUT_PYTHON) layout/fix_gds.py $< $@

# Drawn cells: Magic's netlist has one instance per RF finger, merged back into the cells as drawn.
# Emptying drawn_netlist makes signoff extract run Magic rather than hand back the merged netlist.
netlist: $(DRAWN)

$(DRAWN): build/layout/lna_core.gds layout/merge_fingers.py $(wildcard circuit/*.sp)
	rm -f $@
	signoff extract signoff/lna_core.toml lna_core -D drawn_netlist=
	python3 layout/merge_fingers.py build/extracted/lna_core.spice circuit/lna_core.sp $@

layout-plot: build/layout/lna_core.gds
	$(KLAYOUT_PYTHON) layout/plot_layout.py $< doc/plots/layout.png 1000

# Datasheet curves at the worst corner, drawn cells beside the schematic and the model
# Both runs go to their own folders, since by default they share one. The curves are drawn even
# when a row misses, and the target still fails then.
plots: $(DRAWN)
	status=0; \
	signoff sim $(CONFIG) lowband highband bypass model --corner tt,$(WORST) --out $(EXTRACTED) || status=$$?; \
	signoff sim $(CONFIG) lowband highband --corner $(WORST) --schematic --out $(SCHEMATIC) || status=$$?; \
	python3 doc/plots.py $(WORST) $(EXTRACTED)/spec $(SCHEMATIC)/spec doc/plots && exit $$status

# Noise contributors on the drawn cells at the worst corner
noise: $(DRAWN)
	status=0; \
	signoff sim $(CONFIG) lowband highband --corner $(WORST) --out $(EXTRACTED) || status=$$?; \
	python3 doc/noise_table.py $(EXTRACTED)/spec/lowband/$(WORST) 2.4e9 $(EXTRACTED)/spec/highband/$(WORST) 5e9 \
	  && exit $$status

clean:
	rm -rf build

# Process and passive crossings, outside the sign-off, each bench once without mismatch, and the
# low band's two tones at the supply and temperature crossings
# The power row is defined at 1.2 V, so at the 1.32 V crossing the power bench runs at 1.2 V.
crossings: $(DRAWN)
	signoff sim bench/crossings.toml lowband highband ringdown function --corner ff_wcs,ff_hot_low
	signoff sim bench/crossings.toml power --corner ff_hot_low --samples 0
	signoff sim bench/crossings.toml power --corner ff_wcs --at vdd=1.2 --samples 0
	signoff sim bench/crossings.toml twotone_lb --corner ss_cold_bcs,ff_cold_low,tt_cold_high,ss_cold_high -j $(JOBS)

# Two-tone IIP3 of both bands on the transistors, outside the sign-off
# It simulates the schematic, since on the extracted core the first level alone took 170 s, seven
# times as long. The plot is drawn from a run whose row missed too, and the target still fails then.
iip3:
	signoff sim bench/iip3.toml iip3 iip3_hb --corner tt,ss_cold --schematic; status=$$?; \
	python3 doc/iip3_plot.py $(IIP3_RUNS) doc/plots/iip3.png && exit $$status

# Mirror tails on the drawn cells, 64 mismatch samples at both extremes, outside the sign-off
# signoff sim also judges the power row at these corners, where it does not apply, so its status
# is not used. The table fails instead on a missing sample or a current outside its row.
mirror: $(DRAWN)
	rm -rf $(MIRROR)
	signoff sim $(CONFIG) power --corner ss_cold,ff_cold --samples $(MIRROR_SAMPLES) --out $(MIRROR) || true
	python3 doc/mirror_table.py $(MIRROR)/spec $(MIRROR_SAMPLES)

# P1dB of every mode, the blockers of both bands and their curves at every corner on the drawn cells,
# outside the sign-off, since the LNA modes' benches have no rows yet. The curves are drawn from the
# waveforms, and the target fails when a run or its reading fails.
largesignal: $(DRAWN)
	status=0; \
	signoff sim bench/largesignal.toml p1db_lb p1db_hb p1db_bypass blocker_lb blocker_hb blocker_curve_lb \
	  blocker_curve_hb --corner tt,ss_cold,ss_hot,ss_bcs,ff_cold -j $(JOBS) --out $(LARGESIGNAL) || status=$$?; \
	python3 doc/largesignal_plot.py $(LARGESIGNAL)/spec doc/plots && exit $$status
