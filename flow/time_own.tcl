# Time the mapped screen_top on our own Liberty alone.
# env: LIBERTY, NETLIST, TOP, SDC, PATHS (input and output port of each path, in pairs)

read_liberty $env(LIBERTY)
read_verilog $env(NETLIST)
link_design $env(TOP)
read_sdc $env(SDC)

foreach {from to} $env(PATHS) {
  report_checks -from [get_ports $from] -to [get_ports $to] -path_delay max -digits 4
}

# The worst pin of each limit, not -violators: OpenSTA 3.1.0 leaves a capacitance
# violation of 1 fF or less out of the -violators list.
puts "time_own: limits"
report_check_types -max_capacitance -max_slew -digits 4
puts "time_own: finished"
