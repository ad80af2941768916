CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM_HOME := $(CURDIR)/build/xschem-home

.PHONY: all netlists loop crossings checks rtl model logic test clean

all: netlists rtl

netlists: build/cells.spice

# xschem exits 1 with no netlist where HOME has no .xschem folder, and parallel runs
# started in the same second can clash unless undo is kept in memory
build/netlist/%.spice: cells/%.sch xschemrc
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem --rcfile xschemrc -n -s -q -x --tcl 'set undo_type memory' -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

build/cells.spice: $(NETLISTS)
	cat $^ > $@

# the settling run on the whole transistor ip at tt, about 115 cpu minutes, outside CI
loop: netlists rtl
	python3 benches/characterise.py settle --corner tt

# each block's shortest bench at the crossings, once, outside CI
crossings: netlists
	python3 benches/crossings.py

# block design checks at tt, outside CI: the pump's charge through each switch, its dc
# mismatch under one sample, one dc solution of bias and vtoi from three starts, and vtoi's
# start-up through its gate filter bypass
checks: netlists
	python3 benches/characterise.py deck benches/decks/cp_charge.sp VCTRL=0.85 MISMATCH=0
	python3 benches/characterise.py deck benches/decks/cp_mismatch.sp MISMATCH=0
	python3 benches/characterise.py deck benches/decks/bias_dc.sp
	python3 benches/characterise.py deck benches/decks/vtoi_startup.sp TEMPLINE=

RTL := $(sort $(wildcard rtl/*.sv))
MODEL := model/parameters.sv $(RTL) $(addprefix model/,bias.sv ring.sv divider.sv pfd.sv pump_filter.sv monitor.sv laoquad_model.sv)

# lint, synthesis without latches, and the lock detector built alone for d_cosim
rtl:
	verilator --lint-only -Wall -Irtl $(RTL) --top-module laoquad_ctrl
	verilator --lint-only -Wall rtl/lock_detect.sv --top-module lock_detect
	@mkdir -p build/rtl
	yosys -q -l build/rtl/synth.log -p 'read_slang $(RTL); synth -top laoquad_ctrl; select -assert-none t:$$dlatch t:$$_DLATCH*'
	iverilog -g2012 -o build/rtl/lock_detect.vvp rtl/lock_detect.sv

model: build/model/laoquad.vvp

build/model/laoquad.vvp: $(MODEL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $(MODEL)

logic:
	python3 benches/logic.py

test: netlists rtl
	python3 -m pytest -q tests
	signoff run signoff/laoquad.toml

clean:
	rm -rf build
