# cotally 7-track platform for OpenROAD-flow-scripts
# PLATFORM_DIR points here; COTALLY_ROOT is the repository, whose build/platform holds the generated parts.

export PROCESS = ihp-sg13g2
KIT_PLATFORM = $(FLOW_HOME)/platforms/ihp-sg13g2

# Technology and cells
export TECH_LEF = $(KIT_PLATFORM)/lef/sg13g2_tech.lef
export SC_LEF = $(COTALLY_ROOT)/build/platform/cotally.lef
export LIB_FILES = $(COTALLY_ROOT)/lib/cotally_typ_1p20V_25C.lib
export GDS_FILES = $(wildcard $(COTALLY_ROOT)/build/gds/cot_*.gds)
export PLACE_SITE = cotally7t

export FILL_CELLS = cot_fill_4 cot_fill_2 cot_fill_1
export TIEHI_CELL_AND_PORT = cot_tie HI
export TIELO_CELL_AND_PORT = cot_tie LO
export MIN_BUF_CELL_AND_PORTS = cot_buf_1 A Y
export ABC_DRIVER_CELL = cot_buf_1
export DONT_USE_CELLS =

# Floorplan, supplies and taps
export MAKE_TRACKS = $(COTALLY_ROOT)/build/platform/make_tracks.tcl
export PDN_TCL = $(COTALLY_ROOT)/build/platform/pdn.tcl
export TAPCELL_TCL ?= $(COTALLY_ROOT)/build/platform/tapcell.tcl
export IO_PLACER_H = Metal3
export IO_PLACER_V = Metal2

# Routing
export MIN_ROUTING_LAYER = Metal2
export MAX_ROUTING_LAYER = Metal5
export FASTROUTE_TCL = $(PLATFORM_DIR)/fastroute.tcl
export RCX_RULES = $(KIT_PLATFORM)/rcx_patterns.rules

# Layout merge
export KLAYOUT_TECH_FILE = $(KIT_PLATFORM)/sg13g2.lyt
export KLAYOUT_LAYER_FILE = $(KIT_PLATFORM)/sg13g2.lyp

export PWR_NETS_VOLTAGES = VDD 1.2
export IR_DROP_LAYER = Metal1
export GND_NETS_VOLTAGES = VSS 0.0
