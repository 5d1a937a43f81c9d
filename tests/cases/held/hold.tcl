# disable_held_arcs alone on a linked design, then the edges it disabled
# env: LIBERTY, NETLIST, TOP, HELD (pin level ...), INSTANCES

source [file join [file dirname [info script]] .. .. .. flow held_arcs.tcl]

read_liberty $env(LIBERTY)
read_verilog $env(NETLIST)
link_design $env(TOP)

puts "disabled [disable_held_arcs $env(HELD) $env(INSTANCES)]"
report_disabled_edges
