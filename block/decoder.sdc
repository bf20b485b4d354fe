# The decoder has no clock: a virtual one times input to output.
create_clock -name virtual -period 10
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
set_load 0.004 [all_outputs]
set_input_transition 0.08 [all_inputs]
