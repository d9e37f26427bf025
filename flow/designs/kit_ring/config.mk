# Kit reference ring on the kit's own platform

export DESIGN_NAME = ring_kit_$(RING)
export PLATFORM = ihp-sg13g2

# Take the generated netlist as it is, with no synthesis
export VERILOG_FILES = $(COTALLY_ROOT)/build/kit_rings/ring_kit_$(RING).v
export SYNTH_NETLIST_FILES = $(VERILOG_FILES)
export SDC_FILE = $(COTALLY_ROOT)/flow/designs/ring/constraint.sdc
export PRE_FLOORPLAN_TCL = $(COTALLY_ROOT)/flow/platform/keep.tcl
export PDN_TCL = $(COTALLY_ROOT)/flow/designs/kit_ring/pdn.tcl

# Four rows, sized by the generator, with the stages in the middle two
include $(COTALLY_ROOT)/build/kit_rings/ring_kit_$(RING).mk

# Fix the stages before the first global placement as well, since the pins are placed from it
export PRE_GLOBAL_PLACE_SKIP_IO_TCL = $(COTALLY_ROOT)/flow/designs/place_loop.tcl
export PRE_GLOBAL_PLACE_TCL = $(COTALLY_ROOT)/flow/designs/place_loop.tcl

# Keep the target density low, since global placement diverged at 0.45 on the kit T_3^5 ring, whose few
# free cells start out over the fixed stages
export PLACE_DENSITY = 0.3

# Fill with fill cells alone, since the kit's decap cells break M1.b beside them
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Leave the netlist alone in every repair step, as in the test block
include $(COTALLY_ROOT)/flow/designs/untouched.mk

export OR_SEED = 7
