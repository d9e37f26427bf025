# cotally test block

export DESIGN_NAME = cotally_block
export PLATFORM = ihp-sg13g2
export PLATFORM_DIR = $(COTALLY_ROOT)/flow/platform

# Take the generated netlist as it is, with no synthesis
export VERILOG_FILES = $(COTALLY_ROOT)/build/block/cotally_block.v
export SYNTH_NETLIST_FILES = $(VERILOG_FILES)
export SDC_FILE = $(COTALLY_ROOT)/flow/designs/block/constraint.sdc
export PRE_FLOORPLAN_TCL = $(PLATFORM_DIR)/keep.tcl

# A row pair for each ring between spare rows, sized by the generator
include $(COTALLY_ROOT)/build/block/cotally_block.mk
export PLACE_DENSITY = 0.55

# Fix the stages before the first global placement as well, since the pins are placed from it
export PRE_GLOBAL_PLACE_SKIP_IO_TCL = $(COTALLY_ROOT)/flow/designs/place_loop.tcl
export PRE_GLOBAL_PLACE_TCL = $(COTALLY_ROOT)/flow/designs/place_loop.tcl

# Leave the netlist alone in every repair step
include $(COTALLY_ROOT)/flow/designs/untouched.mk

export OR_SEED = 7
