# Read back the SDF written by sdf_write.tcl and count the annotated arcs.
# env: LIBERTY, NETLIST, SDF

read_liberty $env(LIBERTY)
read_verilog $env(NETLIST)
link_design screen_top
read_sdf $env(SDF)

report_annotated_delay -cell -net -from_in_ports -to_out_ports
puts "sdf_read: finished"
