# Find each screen path by its ports, check its cells and loads, export it as a SPICE
# deck with its table of second-level loads, and record report_dcalc for every stage.
# env: CORNER, LIBERTY, NETLIST, SPEF, SDC, CELL_SPICE, MODEL_FILE, OUT_DIR,
#      DCALC_NAME, EXPORT (1 or 0),
#      CASE_FILE (optional: set_case_analysis of the side inputs),
#      HOLD (optional, default 1: disable the timing edges that the case file holds),
#      ANNOTATION (optional, default full; partial only for the comparison with the
#      flow before every net had a *RES section)

source [file join [file dirname [info script]] screen_paths.tcl]
source [file join [file dirname [info script]] held_arcs.tcl]

proc env_or {name default} {
  if {[info exists ::env($name)] && $::env($name) != ""} {
    return $::env($name)
  }
  return $default
}

# A partly annotated net loses its wire capacitance in report_dcalc while
# write_path_spice still exports it, so the normal flow stops on any such driver.
proc check_annotation {mode} {
  sta::redirect_string_begin
  report_parasitic_annotation
  set text [sta::redirect_string_end]
  if {![regexp {Found (\d+) unannotated drivers\.} $text -> unannotated]
      || ![regexp {Found (\d+) partially unannotated drivers\.} $text -> partial]} {
    error "report_parasitic_annotation printed no driver counts: $text"
  }
  switch -- $mode {
    full {
      if {$unannotated != 0 || $partial != 0} {
        error "SPEF annotation: $unannotated unannotated and $partial partially unannotated\
          drivers; every net needs its *CAP and a *RES branch to every pin"
      }
    }
    partial {
      if {$unannotated != 0 || $partial == 0} {
        error "SPEF annotation: the comparison flow needs a SPEF without *RES, found\
          $unannotated unannotated and $partial partially unannotated drivers"
      }
    }
    default {
      error "ANNOTATION must be full or partial, not '$mode'"
    }
  }
  return $partial
}

# pin and level of each set_case_analysis line of the case file
proc read_case_file {file} {
  set held {}
  set handle [open $file]
  set number 0
  while {[gets $handle line] >= 0} {
    incr number
    if {[regexp {^\s*(#.*)?$} $line]} {
      continue
    }
    if {![regexp {^set_case_analysis ([01]) \[get_pins (\S+)\]$} $line -> level pin]} {
      close $handle
      error "$file:$number: not a set_case_analysis line: $line"
    }
    lappend held $pin $level
  }
  close $handle
  return $held
}

read_liberty $env(LIBERTY)
read_verilog $env(NETLIST)
link_design screen_top
read_spef $env(SPEF)
set partial_drivers [check_annotation [env_or ANNOTATION full]]
read_sdc $env(SDC)
set held {}
if {[env_or CASE_FILE ""] != ""} {
  source $env(CASE_FILE)
  set held [read_case_file $env(CASE_FILE)]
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

# total load of each output edge of a gate from report_dcalc (fF): C1 + C2 of the
# pi model where the net has resistance, else total_output_net_capacitance
proc output_loads {instance} {
  set input [lindex [get_pins -of_objects $instance -filter "direction == input"] 0]
  set output [get_pins -of_objects $instance -filter "direction == output"]
  # with_output_to_variable captures nothing from report_dcalc in OpenSTA 3.1.0
  sta::redirect_string_begin
  report_dcalc -from $input -to $output -digits 6
  set text [sta::redirect_string_end]
  set loads [dict create]
  set edge ""
  set pi ""
  foreach line [split $text "\n"] {
    if {[regexp {^\S+ [v^] -> \S+ ([v^])$} $line -> to]} {
      set edge [expr {$to == "^" ? "rise" : "fall"}]
      set pi ""
    } elseif {[regexp {^Pi model C2=(\S+) Rpi=\S+ C1=(\S+), Ceff=\S+$} $line -> far near]} {
      set pi [expr {($far + $near) * 1000.0}]
    } elseif {[regexp {total_output_net_capacitance = (\S+)} $line -> cap] && $edge != ""} {
      dict set loads $edge [expr {$pi != "" ? $pi : $cap * 1000.0}]
    }
  }
  if {![dict exists $loads rise] || ![dict exists $loads fall]} {
    error "[get_full_name $instance]: report_dcalc gave no load for both output edges"
  }
  return $loads
}

# load gates of a path net: its input pins that are not the next stage
proc net_loads {net stages} {
  set loads {}
  foreach pin [get_pins -of_objects $net -filter "direction == input"] {
    set load [get_cells -of_objects $pin]
    if {[lsearch -index 0 $stages [get_full_name $load]] < 0} {
      lappend loads $load
    }
  }
  return $loads
}

# Yosys removes a gate whose outputs reach no port, and a netlist without its loads
# would pass every other check, so the loads are counted against the design table.
proc check_loads {name stages expected_loads expected_fanout} {
  foreach stage [lrange $stages 0 end-1] {
    lassign $stage instance from_pin to_pin
    set net [get_nets -of_objects [get_pins $to_pin]]
    set loads [net_loads $net $stages]
    if {[llength $loads] != $expected_loads} {
      error "$name: net [get_full_name $net] has [llength $loads] load gates besides the\
        next stage, the design has $expected_loads"
    }
    foreach load $loads {
      set load_net [get_nets -of_objects [get_pins -of_objects $load -filter "direction == output"]]
      set gates [get_pins -of_objects $load_net -filter "direction == input"]
      if {[llength $gates] != $expected_fanout} {
        error "$name: load [get_full_name $load] drives [llength $gates] gates, the design\
          has $expected_fanout"
      }
    }
  }
}

# the gates that each load gate of a path net drives, for the decks' second level
proc write_loads {file stages wire_caps} {
  set out [open $file w]
  puts $out "net,load,load_cell,output_net,gate,gate_cell,gate_pin,wire_ff,total_rise_ff,total_fall_ff"
  foreach stage [lrange $stages 0 end-1] {
    lassign $stage instance from_pin to_pin
    set net [get_nets -of_objects [get_pins $to_pin]]
    foreach load [net_loads $net $stages] {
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

# find and check every path before any arc is disabled
set found {}
set instances {}
foreach {name spec} $screen_paths {
  lassign $spec from to expected loads fanout
  set ends [find_timing_paths -from [get_ports $from] -to [get_ports $to] -path_delay max]
  if {[llength $ends] != 1} {
    error "$name: expected one timed path from $from to $to, found [llength $ends]"
  }
  set path [[lindex $ends 0] path]
  lassign [path_cells $path] cells stages
  if {$cells != $expected} {
    error "$name: cells on the path are {$cells}, expected {$expected}"
  }
  check_loads $name $stages $loads $fanout
  dict set found $name $stages
  foreach stage $stages {
    lappend instances [lindex $stage 0]
  }
}

if {[llength $held] > 0 && [env_or HOLD 1]} {
  disable_held_arcs $held $instances
}

foreach {name spec} $screen_paths {
  lassign $spec from to expected
  set dir $env(OUT_DIR)/$name
  file mkdir $dir
  set stages [dict get $found $name]

  # arrival again, with the held edges gone from delay calculation
  set path [[lindex [find_timing_paths -from [get_ports $from] -to [get_ports $to] \
    -path_delay max] 0] path]
  set arrival_ps [format %.3f [expr {[$path arrival] * 1e12}]]

  # stage delays, one report per arc
  set dcalc [open $dir/$env(DCALC_NAME) w]
  puts $dcalc "path $name corner $env(CORNER) arrival_ps $arrival_ps"
  close $dcalc
  set index 0
  foreach stage $stages cell $expected {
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
if {$partial_drivers > 0} {
  puts "paths: $partial_drivers partially unannotated drivers (comparison flow)"
}
