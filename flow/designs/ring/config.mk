# cotally standalone ring

export DESIGN_NAME = ring_$(RING)
export PLATFORM = ihp-sg13g2
export PLATFORM_DIR = $(COTALLY_ROOT)/flow/platform

# Take the generated netlist as it is, with no synthesis
export VERILOG_FILES = $(COTALLY_ROOT)/build/rings/ring_$(RING).v
export SYNTH_NETLIST_FILES = $(VERILOG_FILES)
export SDC_FILE = $(COTALLY_ROOT)/flow/designs/ring/constraint.sdc
export PRE_FLOORPLAN_TCL = $(PLATFORM_DIR)/keep.tcl

# Four rows, sized by the generator, with the stages in the middle two
include $(COTALLY_ROOT)/build/rings/ring_$(RING).mk

# Fix the stages before the first global placement as well, since the pins are placed from it
export PRE_GLOBAL_PLACE_SKIP_IO_TCL = $(COTALLY_ROOT)/flow/designs/place_loop.tcl
export PRE_GLOBAL_PLACE_TCL = $(COTALLY_ROOT)/flow/designs/place_loop.tcl

# Keep the target density as low as in the kit rings, where global placement diverged at 0.45
export PLACE_DENSITY = 0.3

# Leave the netlist alone in every repair step, as in the test block
include $(COTALLY_ROOT)/flow/designs/untouched.mk

export OR_SEED = 7
