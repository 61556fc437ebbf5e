XSCHEMRC := xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/netlist/%.spice,$(SCHEMATICS))

.PHONY: all netlists test signoff clean

all: netlists

netlists: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder. Only the
# cell's own subcircuit is kept: its children are listed cells with netlists
# of their own.
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/xschem build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	awk '/^\.subckt $*( |$$)/ {keep = 1} keep {print} keep && /^\.ends/ {exit}' build/xschem/$*.spice > $@
	@grep -q '^\.ends' $@

test:
	python3 -m pytest -q

signoff: netlists
	signoff run signoff/redtankvco.toml

clean:
	rm -rf build
