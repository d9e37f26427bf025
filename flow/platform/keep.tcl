# Keep the netlist as written
# Mark the signal nets before the supplies exist, and connect the supplies before the cells are
# marked, since global_connect leaves dont_touch instances alone and pdngen needs its nets free.
set_dont_touch [get_nets *]
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_dont_touch [get_cells *]
