# cotally standalone ring

export DESIGN_NAME = ring_$(RING)
export PLATFORM = ihp-sg13g2
export PLATFORM_DIR = $(COTALLY_ROOT)/flow/platform

# Take the generated netlist as it is, with no synthesis
export VERILOG_FILES = $(COTALLY_ROOT)/build/rings/ring_$(RING).v
export SYNTH_NETLIST_FILES = $(VERILOG_FILES)
export SDC_FILE = $(COTALLY_ROOT)/flow/designs/ring/constraint.sdc
export PRE_FLOORPLAN_TCL = $(PLATFORM_DIR)/keep.tcl

# One row, sized by the generator
include $(COTALLY_ROOT)/build/rings/ring_$(RING).mk
export PLACE_DENSITY = 0.45

# Leave the netlist alone in every repair step, as in the test block
export SKIP_REPAIR_TIE_FANOUT = 1
export REMOVE_ABC_BUFFERS = 1
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_LAST_GASP = 1
export SKIP_ANTENNA_REPAIR = 1

export OR_SEED = 7
export GLOBAL_PLACEMENT_ARGS = -skip_nesterov_place
export PRE_DETAIL_PLACE_TCL = $(COTALLY_ROOT)/flow/designs/ring/order.tcl
