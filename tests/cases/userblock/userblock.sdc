# the block is self-timed; a virtual clock only gives the ports a reference
create_clock -name reference -period 20
set_input_delay 0 -clock reference [all_inputs]
set_output_delay 0 -clock reference [all_outputs]
