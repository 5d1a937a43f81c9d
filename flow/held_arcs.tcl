# Delay calculation ignores set_case_analysis in OpenSTA 3.1.0, so the timing
# edges that the held side inputs switch off are disabled here.

namespace eval held_arcs {}

# tokens of a when string as OpenSTA prints it (A*!B, (B*C)+(!B*!C), B^C)
proc held_arcs::tokens {text} {
  set tokens {}
  set rest $text
  while {$rest ne ""} {
    if {[regexp {^\s+(.*)$} $rest -> rest]} {
      continue
    }
    if {[regexp {^([A-Za-z_][A-Za-z0-9_]*|[01!'&*|+^()])(.*)$} $rest -> token rest]} {
      lappend tokens $token
      continue
    }
    error "cannot read '$rest'"
  }
  return $tokens
}

# Liberty precedence, lowest first: or (| +), and (& *), xor (^), not (! and postfix ')
proc held_arcs::parse {text} {
  variable tokens [tokens $text]
  variable position 0
  set tree [parse_or]
  if {$position != [llength $tokens]} {
    error "unexpected '[lindex $tokens $position]'"
  }
  return $tree
}

proc held_arcs::next {} {
  variable tokens
  variable position
  return [lindex $tokens $position]
}

proc held_arcs::take {} {
  variable tokens
  variable position
  set token [lindex $tokens $position]
  incr position
  return $token
}

proc held_arcs::parse_or {} {
  set tree [parse_and]
  while {[next] eq "|" || [next] eq "+"} {
    take
    set tree [list or $tree [parse_and]]
  }
  return $tree
}

proc held_arcs::parse_and {} {
  set tree [parse_xor]
  while {[next] eq "&" || [next] eq "*"} {
    take
    set tree [list and $tree [parse_xor]]
  }
  return $tree
}

proc held_arcs::parse_xor {} {
  set tree [parse_not]
  while {[next] eq "^"} {
    take
    set tree [list xor $tree [parse_not]]
  }
  return $tree
}

proc held_arcs::parse_not {} {
  if {[next] eq "!"} {
    take
    return [list not [parse_not]]
  }
  set tree [parse_operand]
  while {[next] eq "'"} {
    take
    set tree [list not $tree]
  }
  return $tree
}

proc held_arcs::parse_operand {} {
  set token [take]
  if {$token eq "("} {
    set tree [parse_or]
    if {[take] ne ")"} {
      error "missing ')'"
    }
    return $tree
  }
  if {$token eq "0" || $token eq "1"} {
    return [list constant $token]
  }
  if {[regexp {^[A-Za-z_]} $token]} {
    return [list pin $token]
  }
  if {$token eq ""} {
    error "expression ends early"
  }
  error "unexpected '$token'"
}

proc held_arcs::names {tree} {
  switch -- [lindex $tree 0] {
    pin {
      return [list [lindex $tree 1]]
    }
    constant {
      return {}
    }
    default {
      set names {}
      foreach operand [lrange $tree 1 end] {
        lappend names {*}[names $operand]
      }
      return [lsort -unique $names]
    }
  }
}

proc held_arcs::value {tree levels} {
  lassign $tree operator first second
  switch -- $operator {
    pin {
      return [dict get $levels $first]
    }
    constant {
      return $first
    }
    not {
      return [expr {![value $first $levels]}]
    }
    and {
      return [expr {[value $first $levels] && [value $second $levels]}]
    }
    or {
      return [expr {[value $first $levels] || [value $second $levels]}]
    }
    xor {
      return [expr {[value $first $levels] != [value $second $levels]}]
    }
  }
}

# 1 or 0 for a when at the held levels of its cell. Every level of the pins that are
# not held must give the same value, because the path's own input is not a state.
proc held_arcs::when_value {when held ports where} {
  if {[catch {parse $when} tree]} {
    error "$where: cannot evaluate when '$when': $tree"
  }
  set free {}
  foreach name [names $tree] {
    if {[lsearch -exact $ports $name] < 0} {
      error "$where: when '$when' names $name, which is no pin of the cell"
    }
    if {![dict exists $held $name]} {
      lappend free $name
    }
  }
  set values {}
  set depends {}
  for {set code 0} {$code < (1 << [llength $free])} {incr code} {
    set levels $held
    set bit 0
    foreach name $free {
      dict set levels $name [expr {($code >> $bit) & 1}]
      incr bit
    }
    set result [value $tree $levels]
    lappend values $result
    foreach name $free {
      set flipped $levels
      dict set flipped $name [expr {![dict get $levels $name]}]
      if {[value $tree $flipped] != $result} {
        lappend depends $name
      }
    }
  }
  if {[llength $depends] > 0} {
    error "$where: when '$when' depends on [join [lsort -unique $depends] ", "], which\
      is not held, so it cannot be evaluated at the held levels"
  }
  return [lindex $values 0]
}

proc disable_held_arcs {held instances} {
  if {[llength $held] % 2 != 0} {
    error "held pins must come as pin and level pairs: {$held}"
  }

  # held levels per path instance
  set levels [dict create]
  foreach {pin_name level} $held {
    if {$level ni {0 1}} {
      error "held pin $pin_name: level '$level' is not 0 or 1"
    }
    set pin [get_pins -quiet $pin_name]
    if {[llength $pin] != 1} {
      error "held pin $pin_name does not name one pin of the design"
    }
    set instance [get_full_name [get_cells -of_objects $pin]]
    if {[lsearch -exact $instances $instance] < 0} {
      error "held pin $pin_name is not an input of a path cell: $instance is no stage\
        of the screen paths"
    }
    set direction [get_property $pin direction]
    if {$direction ne "input"} {
      error "held pin $pin_name is not an input of a path cell: it is an $direction pin"
    }
    set port [get_property $pin lib_pin_name]
    if {[dict exists $levels $instance $port]} {
      error "held pin $pin_name is held twice"
    }
    dict set levels $instance $port $level
  }

  # Every edge is judged before any is disabled, so an error leaves none half done.
  set chosen {}
  dict for {instance held_ports} $levels {
    set cell [get_cells $instance]
    set ref [get_property $cell ref_name]
    set ports {}
    foreach pin [get_pins -of_objects $cell] {
      lappend ports [get_property $pin lib_pin_name]
    }
    set states {}
    dict for {port level} $held_ports {
      lappend states "$port=$level"
    }
    set states [join $states " "]

    # edges from a held input, and the when of every other edge
    set defaults {}
    set enabled {}
    set held_edges [dict create]
    foreach input [get_pins -of_objects $cell -filter "direction == input"] {
      set from [get_property $input lib_pin_name]
      foreach output [get_pins -of_objects $cell -filter "direction == output"] {
        set to [get_property $output lib_pin_name]
        foreach edge [get_timing_edges -from $input -to $output] {
          set when [$edge cond]
          set where "$instance ($ref) $from -> $to"
          if {[$edge role] ne "combinational"} {
            error "$where: [$edge role] edge on a path cell"
          }
          if {[dict exists $held_ports $from]} {
            lappend chosen [list $edge $instance $from $to $when "from held input ($states)"]
            dict incr held_edges $from
          } elseif {$when eq ""} {
            lappend defaults [list $edge $from $to]
          } elseif {[held_arcs::when_value $when $held_ports $ports $where]} {
            dict lappend enabled "$from $to" $when
          } else {
            lappend chosen [list $edge $instance $from $to $when "when false ($states)"]
          }
        }
      }
    }
    dict for {port level} $held_ports {
      if {![dict exists $held_edges $port]} {
        error "held pin $instance/$port has no timing edge to an output of $ref"
      }
    }

    # the default arc set where a conditional one between the same pins holds
    foreach default $defaults {
      lassign $default edge from to
      if {[dict exists $enabled "$from $to"]} {
        set whens [join [dict get $enabled "$from $to"] ", "]
        lappend chosen [list $edge $instance $from $to "" "default beside enabled when $whens"]
      }
    }
  }

  foreach choice $chosen {
    lassign $choice edge instance from to when rule
    set_disable_timing $edge
    set name "$instance $from -> $to"
    if {$when ne ""} {
      append name " when $when"
    }
    puts "held arc: $name, $rule"
  }
  return [llength $chosen]
}
