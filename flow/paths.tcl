# Find each screen path by its ports, check its cells, export it as a SPICE
# deck with its table of second-level loads, and record report_dcalc for every stage.
# env: CORNER, LIBERTY, NETLIST, SPEF, SDC, CELL_SPICE, MODEL_FILE, OUT_DIR,
#      DCALC_NAME (dcalc_kit.txt or dcalc_own.txt), EXPORT (1 or 0),
#      CASE_FILE (optional: set_case_analysis of the side inputs, for the pass with our Liberty)

source [file join [file dirname [info script]] screen_paths.tcl]

read_liberty $env(LIBERTY)
read_verilog $env(NETLIST)
link_design screen_top
read_spef $env(SPEF)
read_sdc $env(SDC)
if {[info exists env(CASE_FILE)] && $env(CASE_FILE) != ""} {
  source $env(CASE_FILE)
}

# total capacitance of every net in our SPEF (fF), which report_net leaves out
proc spef_wire_caps {spef} {
  set caps [dict create]
  set file [open $spef]
  while {[gets $file line] >= 0} {
    if {[regexp {^\*D_NET\s+(\S+)\s+(\S+)$} $line -> net cap]} {
      dict set caps $net $cap
    }
  }
  close $file
  return $caps
}

# total_output_net_capacitance of each output edge of a gate, from report_dcalc (fF)
proc output_loads {instance} {
  set input [lindex [get_pins -of_objects $instance -filter "direction == input"] 0]
  set output [get_pins -of_objects $instance -filter "direction == output"]
  # with_output_to_variable captures nothing from report_dcalc in OpenSTA 3.1.0
  sta::redirect_string_begin
  report_dcalc -from $input -to $output -digits 6
  set text [sta::redirect_string_end]
  set loads [dict create]
  set edge ""
  foreach line [split $text "\n"] {
    if {[regexp {^\S+ [v^] -> \S+ ([v^])$} $line -> to]} {
      set edge [expr {$to == "^" ? "rise" : "fall"}]
    } elseif {[regexp {total_output_net_capacitance = (\S+)} $line -> cap] && $edge != ""} {
      dict set loads $edge [expr {$cap * 1000.0}]
    }
  }
  if {![dict exists $loads rise] || ![dict exists $loads fall]} {
    error "[get_full_name $instance]: report_dcalc gave no load for both output edges"
  }
  return $loads
}

# the gates that each load gate of a path net drives, for the decks' second level
proc write_loads {file stages wire_caps} {
  set out [open $file w]
  puts $out "net,load,load_cell,output_net,gate,gate_cell,gate_pin,wire_ff,total_rise_ff,total_fall_ff"
  foreach stage [lrange $stages 0 end-1] {
    lassign $stage instance from_pin to_pin
    set net [get_nets -of_objects [get_pins $to_pin]]
    foreach pin [get_pins -of_objects $net -filter "direction == input"] {
      set load [get_cells -of_objects $pin]
      set next [lindex [lsearch -inline -all -index 0 $stages [get_full_name $load]] 0]
      if {$next != ""} {
        continue
      }
      set load_out [get_pins -of_objects $load -filter "direction == output"]
      set load_net [get_nets -of_objects $load_out]
      set load_net_name [get_full_name $load_net]
      if {![dict exists $wire_caps $load_net_name]} {
        error "[get_full_name $load]: net $load_net_name is not in the SPEF"
      }
      set caps [output_loads $load]
      set gates [get_pins -of_objects $load_net -filter "direction == input"]
      if {[llength $gates] == 0} {
        error "[get_full_name $load]: its output net $load_net_name drives nothing"
      }
      foreach gate_pin $gates {
        set gate [get_cells -of_objects $gate_pin]
        puts $out [join [list [get_full_name $net] [get_full_name $load] \
          [get_property $load ref_name] $load_net_name [get_full_name $gate] \
          [get_property $gate ref_name] [get_property $gate_pin lib_pin_name] \
          [dict get $wire_caps $load_net_name] [format %.6f [dict get $caps rise]] \
          [format %.6f [dict get $caps fall]]] ,]
      }
    }
  }
  close $out
}

proc path_cells {path} {
  set cells {}
  set stages {}
  set from_pin ""
  # pins come from the end of the path back to its start
  foreach pin [lreverse [$path pins]] {
    if {[get_property $pin is_port]} {
      continue
    }
    if {[get_property $pin direction] == "input"} {
      set from_pin [get_full_name $pin]
    } elseif {[get_property $pin direction] == "output"} {
      set instance [get_cells -of_objects $pin]
      lappend cells [get_property $instance ref_name]
      lappend stages [list [get_full_name $instance] $from_pin [get_full_name $pin]]
    }
  }
  return [list $cells $stages]
}

set wire_caps [spef_wire_caps $env(SPEF)]

foreach {name spec} $screen_paths {
  lassign $spec from to expected
  set dir $env(OUT_DIR)/$name
  file mkdir $dir

  set ends [find_timing_paths -from [get_ports $from] -to [get_ports $to] -path_delay max]
  if {[llength $ends] != 1} {
    error "$name: expected one timed path from $from to $to, found [llength $ends]"
  }
  set path [[lindex $ends 0] path]
  lassign [path_cells $path] cells stages
  set arrival_ps [format %.3f [expr {[$path arrival] * 1e12}]]
  if {$cells != $expected} {
    error "$name: cells on the path are {$cells}, expected {$expected}"
  }

  # stage delays, one report per arc
  set dcalc [open $dir/$env(DCALC_NAME) w]
  puts $dcalc "path $name corner $env(CORNER) arrival_ps $arrival_ps"
  close $dcalc
  set index 0
  foreach stage $stages cell $cells {
    incr index
    lassign $stage instance from_pin to_pin
    set dcalc [open $dir/$env(DCALC_NAME) a]
    puts $dcalc "stage $index $instance $cell"
    close $dcalc
    report_dcalc -from [get_pins $from_pin] -to [get_pins $to_pin] -digits 5 >> $dir/$env(DCALC_NAME)
  }

  if {$env(EXPORT)} {
    write_loads $dir/loads.csv $stages $wire_caps

    # write_path_spice appends _1 to the names it is given
    write_path_spice -path_args [list -from $from -to $to -path_delay max] \
      -spice_file $dir/path -lib_subckt_file $env(CELL_SPICE) \
      -model_file $env(MODEL_FILE) -power VDD -ground VSS -simulator ngspice
    file rename -force $dir/path_1.sp $dir/path.sp
    file rename -force $dir/path_1.subckt $dir/path.subckt
  }
  puts "$name: [llength $stages] stages, arrival $arrival_ps ps"
}
