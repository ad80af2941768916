export DESIGN_NAME = laoquad_ctrl
export PLATFORM = sky130hd

export LAOQUAD_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))/..)
export VERILOG_FILES = $(sort $(wildcard $(LAOQUAD_ROOT)/rtl/*.sv))
export SDC_FILE = $(LAOQUAD_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.50

# the slow and fast corners of the signoff rows, repaired in one run
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# the stock repair after the tree runs with ideal port budgets; the post-tree script sources the
# constraints again with the tree built and repairs from there
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LAOQUAD_ROOT)/flow/post_cts.tcl
export LAOQUAD_SDC = $(SDC_FILE)

export OR_SEED = 1
