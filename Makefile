CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM_HOME := $(CURDIR)/build/xschem-home

.PHONY: all setup netlists layout merged stage lock loop supply crossings checks rtl flow model logic test clean

all: netlists layout rtl

# the tools on PATH, and the python packages that the benches import, installed where missing
TOOLS := ngspice xschem magic iverilog vvp verilator yosys openroad signoff
PYTHON_PACKAGES := numpy matplotlib pytest

setup:
	@for tool in $(TOOLS); do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@test -n "$(PDK_ROOT)" -a -d "$(PDK_ROOT)/sky130A" || { echo "no sky130A kit under PDK_ROOT"; exit 1; }
	@test -n "$(FLOW_HOME)" -a -f "$(FLOW_HOME)/Makefile" || { echo "no OpenROAD flow scripts under FLOW_HOME"; exit 1; }
	@python3 -c 'import numpy, matplotlib, pytest' 2>/dev/null || python3 -m pip install --quiet --disable-pip-version-check $(PYTHON_PACKAGES)

netlists: build/cells.spice

# xschem exits 1 with no netlist where HOME has no .xschem folder, and parallel runs
# started in the same second can clash unless undo is kept in memory
build/netlist/%.spice: cells/%.sch cells/%.sym xschemrc
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem --rcfile xschemrc -n -s -q -x --tcl 'set undo_type memory' -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

build/cells.spice: $(NETLISTS)
	cat $^ > $@

# the drawn ring and bank, in gds for signoff
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/ring.gds build/lvs/ring.spice merged build/layout/ring_fingers.gds build/lvs/ring_fingers.spice

# Magic's merged extraction of the drawn ring, capacitance only, parallel fingers as one device
# with M=N and mult=N: the ring of every bench but the spacing bench's samples
merged: build/merged/ring.spice

build/merged/ring.spice: build/layout/ring.gds build/lvs/ring.spice layout/merged.tcl layout/merged_netlist.py layout/node_wiring.py
	@mkdir -p $(@D)
	cd $(@D) && RING_GDS=$(CURDIR)/build/layout/ring.gds magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/merged.tcl > magic.log 2>&1
	@grep -q 'exttospice finished' $(@D)/magic.log || { echo "magic wrote no merged extraction"; tail -20 $(@D)/magic.log; exit 1; }
	python3 layout/merged_netlist.py $(@D)/ring_magic.spice build/lvs/ring.spice $@

# the same drawing under a second cell name, which signoff extracts finger by finger for the
# spacing bench, whose samples are judged on that extraction
build/layout/ring_fingers.gds: build/layout/ring.gds layout/rename.tcl
	cd $(@D) && RING_GDS=$(CURDIR)/$< magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/rename.tcl > rename.log 2>&1
	@grep -q 'Generating output for cell ring_fingers' $(@D)/rename.log || { echo "magic wrote no ring_fingers"; tail -20 $(@D)/rename.log; exit 1; }

build/lvs/ring_fingers.spice: build/lvs/ring.spice
	sed -e 's/^\.subckt ring /.subckt ring_fingers /' -e 's/^\.ends.*/.ends ring_fingers/' $< > $@
	@grep -q '^\.subckt ring_fingers ' $@ || { echo "no subcircuit ring_fingers in $@"; rm -f $@; exit 1; }

build/layout/ring.gds: layout/ring.tcl
	@mkdir -p $(@D)
	RING_OUT=$(@D) magic -dnull -noconsole -rcfile $(MAGICRC) $< > $(@D)/ring.log 2>&1
	@grep -q 'Generating output for cell ring' $(@D)/ring.log || { echo "magic wrote no ring"; tail -20 $(@D)/ring.log; exit 1; }

# stage 0 drawn alone and extracted by Magic with capacitance only, outside signoff; prints
# the wiring on its two outputs
stage: layout/ring.tcl layout/extract.tcl
	@mkdir -p build/layout/stage
	RING_STAGE=0 RING_OUT=build/layout/stage magic -dnull -noconsole -rcfile $(MAGICRC) layout/ring.tcl > build/layout/stage/ring.log 2>&1
	cd build/layout/stage && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/extract.tcl > extract.log 2>&1
	python3 layout/node_wiring.py build/layout/stage/ring.spice --nodes "n1 n5"

# the ring's devices for lvs
build/lvs/ring.spice: build/netlist/ring.spice
	@mkdir -p $(@D)
	cp $< $@

# the layout plots, with the klayout module of the kit's python
doc/ring_layout.png: build/layout/ring.gds doc/layout_plot.py
	$(PYTHON_EXE) doc/layout_plot.py $< $@

LOGIC_GDS := build/flow/results/sky130hd/laoquad_ctrl/base/6_final.gds

doc/logic_layout.png: doc/layout_plot.py
	@test -f $(LOGIC_GDS) || { echo "no routed logic in $(LOGIC_GDS): run make flow first"; exit 1; }
	$(PYTHON_EXE) doc/layout_plot.py --outline --size 600x600 $(LOGIC_GDS) $@

# the split settling run at tt with the logic's lock detector, its lock transient drawn in
# build/dev/lock-tt/lock.png, a few minutes on two cores
lock: setup netlists merged rtl
	python3 benches/characterise.py lock --corner tt

# the settling run on the whole transistor ip at tt, about 115 cpu minutes, outside CI
loop: setup netlists merged rtl
	python3 benches/characterise.py settle --corner tt

# a 50 mV supply step in 1 ns while locked at N = 16 on the whole transistor ip at tt, about 35
# cpu minutes, outside CI
supply: setup netlists merged rtl
	python3 benches/characterise.py supply --corner tt

# each block's shortest bench at the crossings, once, outside CI
crossings: netlists merged
	python3 benches/crossings.py

# block design checks at tt, outside CI: the pump's charge through each switch, its dc
# mismatch under one sample, one dc solution of bias and vtoi from three starts, and vtoi's
# start-up through its gate filter bypass
checks: netlists merged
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

# the logic through the stock OpenROAD flow on sky130hd, with its slack at both corners
flow: setup
	python3 benches/flow.py

model: build/model/laoquad.vvp

build/model/laoquad.vvp: $(MODEL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $(MODEL)

logic:
	python3 benches/logic.py

# the drawn ring's configuration runs beside the models configuration on two cores, so that its 23
# short decks do not crowd the models configuration's queue, whose loop bench at ff ends last
test: setup netlists layout rtl
	python3 -m pytest -q tests
	signoff run signoff/ring.toml -j 2 > build/ring-signoff.log 2>&1 & ring=$$!; \
	signoff run signoff/laoquad.toml; ip=$$?; \
	wait $$ring; ringstatus=$$?; \
	cat build/ring-signoff.log; \
	test $$ip -eq 0 -a $$ringstatus -eq 0

clean:
	rm -rf build
