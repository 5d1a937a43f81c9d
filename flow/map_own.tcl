# Map a design onto our own Liberty alone, or prove a mapped netlist against its RTL.
# env: STEP (map or equiv), LIBERTY, DESIGN, TOP, NETLIST, FLATTEN (1 or 0, map only)

proc map_design {} {
  yosys read_liberty -lib $::env(LIBERTY)
  yosys read_verilog $::env(DESIGN)
  yosys synth -top $::env(TOP)
  yosys abc -liberty $::env(LIBERTY)

  if {$::env(FLATTEN)} {
    yosys setattr -mod -unset keep_hierarchy *
    yosys flatten
    # drop the one-gate modules, which are no longer instantiated
    yosys hierarchy -top $::env(TOP)
  }

  yosys opt_clean
  yosys check -assert
  yosys write_verilog -noattr -noexpr $::env(NETLIST)
}

proc prove_netlist {} {
  # gold
  yosys read_verilog $::env(DESIGN)
  yosys setattr -mod -unset keep_hierarchy *
  yosys prep -flatten -top $::env(TOP)
  yosys rename $::env(TOP) gold
  yosys design -stash gold

  # gate, with each cell read as a module that carries its function
  yosys read_liberty -ignore_miss_func $::env(LIBERTY)
  yosys read_verilog $::env(NETLIST)
  yosys setattr -mod -unset keep_hierarchy *
  yosys prep -flatten -top $::env(TOP)
  yosys rename $::env(TOP) gate
  yosys design -stash gate

  # miter
  yosys design -copy-from gold -as gold gold
  yosys design -copy-from gate -as gate gate
  yosys equiv_make gold gate equiv
  yosys hierarchy -top equiv
  yosys flatten
  yosys equiv_simple
  yosys equiv_induct
  yosys equiv_status -assert
}

switch -- $::env(STEP) {
  map {map_design}
  equiv {prove_netlist}
  default {error "map_own.tcl: unknown STEP '$::env(STEP)'"}
}
yosys log "map_own: $::env(STEP) finished"
