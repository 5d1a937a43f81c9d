# flow/paths.tcl as the flow runs it, then the first xor2_1 stage and the disabled edges

source [file join [file dirname [info script]] .. .. .. flow paths.tcl]

report_slews -digits 4 xor_stage1/X
report_dcalc -from [get_pins xor_stage1/A] -to [get_pins xor_stage1/X] -max -digits 4
report_disabled_edges
