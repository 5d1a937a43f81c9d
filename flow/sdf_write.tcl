# Write the SDF of the mapped screen_top on our own Liberty, and report_dcalc
# of every arc of every cell on the three screen paths.
# env: CORNER, LIBERTY, NETLIST, SDC, SDF, SDF_DIGITS, DCALC, DCALC_DIGITS

source [file join [file dirname [info script]] screen_paths.tcl]

read_liberty $env(LIBERTY)
read_verilog $env(NETLIST)
link_design screen_top
read_sdc $env(SDC)

write_sdf -digits $env(SDF_DIGITS) -no_timestamp $env(SDF)

# Flattening leaves the path cells with Yosys's own names (_12_), so each
# path is found by its ports and its cells are checked against the table.
proc path_instances {from to expected name} {
  set ends [find_timing_paths -from [get_ports $from] -to [get_ports $to] -path_delay max]
  if {[llength $ends] != 1} {
    error "$name: expected one timed path from $from to $to, found [llength $ends]"
  }
  set instances {}
  set cells {}
  # pins come from the end of the path back to its start
  foreach pin [lreverse [[[lindex $ends 0] path] pins]] {
    if {![get_property $pin is_port] && [get_property $pin direction] == "output"} {
      set instance [get_cells -of_objects $pin]
      lappend instances $instance
      lappend cells [get_property $instance ref_name]
    }
  }
  if {$cells != $expected} {
    error "$name: cells on the path are {$cells}, expected {$expected}"
  }
  return $instances
}

# the record spans three paths, so its arrival is left at 0
set dcalc [open $env(DCALC) w]
puts $dcalc "path screen_top corner $env(CORNER) arrival_ps 0"
close $dcalc

set index 0
foreach {name spec} $screen_paths {
  lassign $spec from to expected
  set position 0
  foreach instance [path_instances $from $to $expected $name] {
    incr index
    incr position
    set instance_name [get_full_name $instance]
    set cell [get_property $instance ref_name]
    puts "$name stage $position: $instance_name $cell"

    set dcalc [open $env(DCALC) a]
    puts $dcalc "stage $index $instance_name $cell"
    close $dcalc

    # every input to every output, side inputs included
    set inputs {}
    set outputs {}
    foreach pin [get_pins -of_objects $instance] {
      if {[get_property $pin direction] == "input"} {
        lappend inputs [get_full_name $pin]
      } elseif {[get_property $pin direction] == "output"} {
        lappend outputs [get_full_name $pin]
      }
    }
    foreach input [lsort $inputs] {
      foreach output [lsort $outputs] {
        report_dcalc -from [get_pins $input] -to [get_pins $output] -max \
          -digits $env(DCALC_DIGITS) >> $env(DCALC)
      }
    }
  }
}
puts "sdf_write: finished"
