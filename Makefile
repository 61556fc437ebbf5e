XSCHEMRC := xschem/xschemrc
COMMA := ,
SPACE := $(subst ,, )
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/netlist/%.spice,$(SCHEMATICS))

PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# Benches of make mismatch
MISMATCH := main aac bias

.PHONY: all setup netlists layout pytest test main signoff pending review record modes kvco mismatch $(addprefix mismatch-,$(MISMATCH)) crossings timestep clean

CONFIGS := $(wildcard signoff/*.toml)
# Extra corners and sample rows for the sweeps outside CI
SWEEPS := benches/sweeps.toml
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

all: netlists layout

setup:
	python3 -m pip install -q --disable-pip-version-check -e ".[test]"

netlists: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder. Only the
# cell's own subcircuit is kept: its children are listed cells with netlists
# of their own.
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/xschem build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	awk '/^\.subckt $*( |$$)/ {keep = 1} keep {print} keep && /^\.ends/ {exit}' build/xschem/$*.spice > $@
	@grep -q '^\.ends' $@

# DRAWN CORE
# The layout script writes build/layout; LVS compares it with the core and its
# three leaves less the estimated bottom-plate capacitors, which the drawing
# carries as real plates.
layout: build/layout/vco_core.gds build/netlist/vco_core_drawn.spice build/extracted/vco_core_merged.spice

build/layout/vco_core.gds: layout/vco_core.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/vco_core.tcl > build/layout/magic.log 2>&1
	@test -f $@ || { tail -20 build/layout/magic.log; exit 1; }

doc/vco_core_layout.png: build/layout/vco_core.gds layout/plot_core.py
	$(PYTHON_EXE) layout/plot_core.py $< $@

DRAWN_LEAVES := build/netlist/vco_core.spice build/netlist/vco_pair.spice build/netlist/vco_varactor.spice build/netlist/vco_bank.spice

build/netlist/vco_core_drawn.spice: $(DRAWN_LEAVES)
	cat $(DRAWN_LEAVES) | awk '!/^C(B|P)[A-Z0-9]* /' > $@

# Magic's extraction with its identical fingers written once with m, which
# the benches simulate about seven times faster. signoff extract refuses a
# configuration whose extracted netlist is not there yet, so the merged
# netlist's path is emptied for it.
build/extracted/vco_core_merged.spice: build/layout/vco_core.gds build/netlist/vco_core_drawn.spice src/redtankvco/extract.py
	signoff extract -D merged= signoff/vco_core.toml vco_core
	python3 -m redtankvco.extract build/extracted/vco_core.spice $@

pytest:
	python3 -m pytest -q

# Every configuration, whole. Only a last line of SIGNOFF PASS is signed off;
# SIGNOFF OPEN means every failure stands in signoff/pending.
signoff: netlists layout
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

pending:
	@echo "signoff/pending:"; grep -v '^\s*\(#\|$$\)' signoff/pending

test: setup netlists layout pytest signoff pending

# The whole circuit at the typical corner: frequency, amplitude and supply current
main: setup netlists layout
	signoff sim signoff/redtankvco.toml main --corner tt --samples 0

# Single runs owed to the design review, one bench at one corner each, kept
# under runs/review whatever their outcome
REVIEW_RUNS := loop:ss_hot cv:ss_cold cv:ff_cold tank:ss_cold tank:ff_cold tank:tt bias:ss_cold bias:ss_hot bias:ff_cold

review: setup netlists layout
	@mkdir -p runs/review
	@for run in $(REVIEW_RUNS); do \
	  bench=$${run%%:*}; corner=$${run##*:}; \
	  echo "$$bench at $$corner"; \
	  signoff sim signoff/redtankvco.toml $$bench --corner $$corner --samples 0 --out build/review/$$bench.$$corner > runs/review/$$bench.$$corner.txt 2>&1; \
	  echo "exit status $$?" >> runs/review/$$bench.$$corner.txt; \
	done

# Keeps the figures of the last signoff run of each configuration under
# runs/$(RUN)/NAME: its table, every post-processing or command log and the
# CPU seconds of each bench run, faults' runs included, with their total
RUN ?= latest

record:
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); results=build/signoff/$$name; \
	  test -f $$results/spec/table.md || { echo "no signoff run of $$name in build/signoff"; exit 1; }; \
	  mkdir -p runs/$(RUN)/$$name/post; \
	  cp $$results/spec/table.md $$results/spec/values.csv runs/$(RUN)/$$name/; \
	  for log in $$(find $$results -name run.log -o -name command.log | sort); do \
	    run=$${log%/*}; where=$${run#$$results/}; \
	    cpu=$$(grep '^cpu_s = ' $$log | tail -1); \
	    test -n "$$cpu" && echo "$$where $$cpu"; \
	    for post in $$run/post.log $$run/command.log; do \
	      test -f $$post && cp $$post runs/$(RUN)/$$name/post/$$(echo $$where | tr / .).txt; \
	    done; \
	  done > runs/$(RUN)/$$name/cpu.txt; \
	done; true
	@awk '{ total += $$NF } END { printf "bench runs: %.0f CPU-s, %.1f CPU-minutes, about %.0f minutes on two cores\n", total, total / 60, total / 120 }' runs/$(RUN)/*/cpu.txt | tee runs/$(RUN)/cpu-total.txt

# SWEEPS OUTSIDE CI
# Each keeps the bench output and its figure tables under runs/NAME, with the
# exit status, whatever the outcome. JOBS=N limits the cores.
define sweep
	@mkdir -p runs/$(1)
	-signoff sim $(SWEEPS) $(2) $(if $(JOBS),-j $(JOBS)) --out build/sweeps/$(1) > runs/$(1)/signoff-sim.txt 2>&1; \
	  echo "exit status $$?" >> runs/$(1)/signoff-sim.txt
	-cp build/sweeps/$(1)/spec/table.md build/sweeps/$(1)/spec/values.csv runs/$(1)/
endef

# Bands 0 and 7 on a 0.1 V grid of vtune at the four corners
kvco: setup netlists layout
	$(call sweep,kvco-grid,kvco --corner tt$(COMMA)ss_cold$(COMMA)ss_hot$(COMMA)ff_cold --samples 0)

# en off and on, and the band code changed while running
modes: setup netlists layout
	$(call sweep,modes,modes --corner tt$(COMMA)ff_cold --samples 0)

# 100 mismatch samples of the whole circuit, of the amplitude loop's step and
# of the bias cell at tt, each its own sweep so that make -j runs them side by side
mismatch: $(addprefix mismatch-,$(MISMATCH))

$(addprefix mismatch-,$(MISMATCH)): mismatch-%: setup netlists layout
	$(call sweep,mismatch/$*,$* --corner tt --samples 100)

# Each block's shortest bench at the crossings that the ranges allow, the
# modes sequence and the stress benches (tune, lin, stress) at the 1.98 V
# crossings, where the boost left from the old band is largest and the gates
# see the most, and the main run at ss_hot with vbg at the bottom of its
# window
CROSSINGS := ss_cold_high_supply ff_hot_low_supply ss_rc_low ff_rc_high
HIGH_SUPPLY_CROSSINGS := ss_cold_high_supply ff_rc_high
crossings: setup netlists layout
	$(call sweep,crossings,bias tank cv divider tail aac main --corner $(subst $(SPACE),$(COMMA),$(CROSSINGS)) --samples 0)
	$(call sweep,crossings/modes,modes --corner $(subst $(SPACE),$(COMMA),$(HIGH_SUPPLY_CROSSINGS)) --samples 0)
	$(call sweep,crossings/stress,tune lin stress --corner $(subst $(SPACE),$(COMMA),$(HIGH_SUPPLY_CROSSINGS)) --samples 0)
	$(call sweep,vbgfloor,vbgfloor --corner ss_hot --samples 0)

# Frequency against the time step, once
timestep: setup netlists layout
	$(call sweep,timestep,timestep --corner tt --samples 0)

clean:
	rm -rf build
