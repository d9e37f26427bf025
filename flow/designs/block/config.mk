# cotally test block

export DESIGN_NAME = cotally_block
export PLATFORM = ihp-sg13g2
export PLATFORM_DIR = $(COTALLY_ROOT)/flow/platform

# Take the generated netlist as it is, with no synthesis
export VERILOG_FILES = $(COTALLY_ROOT)/build/block/cotally_block.v
export SYNTH_NETLIST_FILES = $(VERILOG_FILES)
export SDC_FILE = $(COTALLY_ROOT)/flow/designs/block/constraint.sdc
export PRE_FLOORPLAN_TCL = $(PLATFORM_DIR)/keep.tcl

# Floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 5
export PLACE_DENSITY = 0.55

# Leave the netlist alone in every repair step
include $(COTALLY_ROOT)/flow/designs/untouched.mk

export OR_SEED = 7
