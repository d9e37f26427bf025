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
# These steps would add ties, buffers or antenna diodes, so the block would no longer be the generated
# rings. They are repair steps, not checks: the router's antenna check still runs and its count is logged.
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
