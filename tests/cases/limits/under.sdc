# y just below the last load index of case_inv_1 (0.05 pF)
create_clock -name vclk -period 2.0
set_input_delay 0.0 -clock vclk [all_inputs]
set_output_delay 0.0 -clock vclk [all_outputs]
set_input_transition 0.02 [all_inputs]
set_load 0.0499 [get_ports y]
