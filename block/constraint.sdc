# The block has no clock. A virtual one of 10 s gives the ports a reference and is longer than
# any of the 30-stage chains takes at tt (about 4 s), so no repair step sees a failing path.
create_clock -name virtual -period 1e10
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
