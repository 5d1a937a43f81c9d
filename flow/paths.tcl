# Find each screen path by its ports, check its cells, export it as a SPICE
# deck and record report_dcalc for every stage.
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
    # write_path_spice appends _1 to the names it is given
    write_path_spice -path_args [list -from $from -to $to -path_delay max] \
      -spice_file $dir/path -lib_subckt_file $env(CELL_SPICE) \
      -model_file $env(MODEL_FILE) -power VDD -ground VSS -simulator ngspice
    file rename -force $dir/path_1.sp $dir/path.sp
    file rename -force $dir/path_1.subckt $dir/path.subckt
  }
  puts "$name: [llength $stages] stages, arrival $arrival_ps ps"
}
