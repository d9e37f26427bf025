# Repair steps that every cotally design leaves out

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
