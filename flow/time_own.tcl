# Time the mapped screen_top on our own Liberty alone.
# env: LIBERTY, NETLIST, TOP, SDC, PATHS (input and output port of each path, in pairs)

read_liberty $env(LIBERTY)
read_verilog $env(NETLIST)
link_design $env(TOP)
read_sdc $env(SDC)

foreach {from to} $env(PATHS) {
  report_checks -from [get_ports $from] -to [get_ports $to] -path_delay max -digits 4
}
puts "time_own: finished"
