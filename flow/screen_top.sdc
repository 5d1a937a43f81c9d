# Virtual clock; the paths are combinational from port to port
create_clock -name vclk -period 2.0
set_input_delay 0.0 -clock vclk [all_inputs]
set_output_delay 0.0 -clock vclk [all_outputs]

# Input edge on the Liberty index (0.0966 ns) so that decks and STA agree
set_input_transition 0.0966 [all_inputs]

# End load of every path output (10 fF)
set_load 0.010 [get_ports {inv_out nn_out xor_out}]
