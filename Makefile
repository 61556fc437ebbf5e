XSCHEMRC := xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/netlist/%.spice,$(SCHEMATICS))

.PHONY: all setup netlists pytest test main signoff pending clean

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

all: netlists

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

pytest:
	python3 -m pytest -q

# Every configuration, whole. Only a last line of SIGNOFF PASS is signed off;
# SIGNOFF OPEN means every failure stands in signoff/pending.
signoff: netlists
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

pending:
	@echo "signoff/pending:"; grep -v '^\s*\(#\|$$\)' signoff/pending

test: setup netlists pytest signoff pending

# The whole circuit at the typical corner: frequency, amplitude and supply current
main: setup netlists
	signoff sim signoff/redtankvco.toml main --corner tt

clean:
	rm -rf build
