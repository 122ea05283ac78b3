# the rings run free; a virtual clock only gives the ports a reference
create_clock -name ring_reference -period 20
set_input_delay 0 -clock ring_reference [all_inputs]
set_output_delay 0 -clock ring_reference [all_outputs]
