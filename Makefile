CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM_HOME := $(CURDIR)/build/xschem-home

.PHONY: all netlists loop test clean

all: netlists

netlists: build/cells.spice

# xschem exits 1 with no netlist where HOME has no .xschem folder, and parallel runs
# started in the same second can clash unless undo is kept in memory
build/netlist/%.spice: cells/%.sch xschemrc
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem --rcfile xschemrc -n -s -q -x --tcl 'set undo_type memory' -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

build/cells.spice: $(NETLISTS)
	cat $^ > $@

loop: netlists
	signoff sim signoff/laoquad.toml loop --corner tt

test: netlists
	python3 -m pytest -q tests
	signoff run signoff/laoquad.toml

clean:
	rm -rf build
