# cotally dense multiplier constraints
# The multiplier is combinational, so only a virtual clock bounds the ports.
create_clock -name ref -period 10
set_input_delay 1 -clock ref [all_inputs]
set_output_delay 1 -clock ref [all_outputs]
set_load 0.01 [all_outputs]
