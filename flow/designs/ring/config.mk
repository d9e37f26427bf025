# cotally standalone ring

export DESIGN_NAME = ring_$(RING)
export PLATFORM = ihp-sg13g2
export PLATFORM_DIR = $(COTALLY_ROOT)/flow/platform

# Take the generated netlist as it is, with no synthesis
export VERILOG_FILES = $(COTALLY_ROOT)/build/rings/ring_$(RING).v
export SYNTH_NETLIST_FILES = $(VERILOG_FILES)
export SDC_FILE = $(COTALLY_ROOT)/flow/designs/ring/constraint.sdc
export PRE_FLOORPLAN_TCL = $(PLATFORM_DIR)/keep.tcl

# One row, sized by the generator, with the cells set down in loop order
include $(COTALLY_ROOT)/build/rings/ring_$(RING).mk
export PLACE_DENSITY = 0.45
export GLOBAL_PLACEMENT_ARGS = -skip_nesterov_place
export PRE_DETAIL_PLACE_TCL = $(COTALLY_ROOT)/flow/designs/ring/order.tcl

# Leave the netlist alone in every repair step, as in the test block
include $(COTALLY_ROOT)/flow/designs/untouched.mk

export OR_SEED = 7
