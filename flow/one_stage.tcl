# report_dcalc of the one-stage case with our Liberty
# env: LIBERTY, OUT, CORNER

read_liberty $env(LIBERTY)
read_verilog [file join [file dirname [info script]] one_stage.v]
link_design one_stage
# input edge on the Liberty index, as in screen_top.sdc
set_input_transition 0.0966 [get_ports in]

set report [open $env(OUT) w]
puts $report "path one_stage corner $env(CORNER) arrival_ps 0"
puts $report "stage 1 u_driver sg13g2_inv_1"
close $report
report_dcalc -from [get_pins u_driver/A] -to [get_pins u_driver/Y] -digits 5 >> $env(OUT)
