# cotally dense multiplier

export DESIGN_NAME = multiplier
export PLATFORM = ihp-sg13g2
export PLATFORM_DIR = $(COTALLY_ROOT)/flow/platform

# Take the generated netlist as it is, with no synthesis
export VERILOG_FILES = $(COTALLY_ROOT)/build/dense/multiplier.v
export SYNTH_NETLIST_FILES = $(VERILOG_FILES)
export SDC_FILE = $(COTALLY_ROOT)/flow/designs/multiplier/constraint.sdc
export PRE_FLOORPLAN_TCL = $(PLATFORM_DIR)/keep.tcl

# Dense floorplan
export CORE_UTILIZATION = 55
export CORE_MARGIN = 6.72
export PLACE_DENSITY = 0.6

# Leave the netlist alone in every repair step, as in the test block
include $(COTALLY_ROOT)/flow/designs/untouched.mk

# Seed the detailed router from the command line
# Swap half as many neighbouring nets as there are in each worker's first route order, since the router
# reads OR_SEED only to pick those swaps and makes none while OR_K is 0.
SEED ?= 1
export OR_SEED = $(SEED)
export OR_K = 0.5
