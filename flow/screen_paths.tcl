# flow/screen_paths.csv, which tripscreen reads too, as
# screen_paths: name {input output cells loads fanout}

set screen_paths {}
set table [open [file join [file dirname [info script]] screen_paths.csv]]
gets $table header
if {$header != "path,input,output,struck,cells,loads,fanout"} {
  error "screen_paths.csv: unexpected header '$header'"
}
while {[gets $table line] >= 0} {
  set fields [split $line ,]
  if {[llength $fields] != 7} {
    error "screen_paths.csv: cannot read '$line'"
  }
  lassign $fields name from to struck cells loads fanout
  if {![string is digit -strict $loads] || ![string is digit -strict $fanout]} {
    error "screen_paths.csv: loads and fanout must be counts in '$line'"
  }
  lappend screen_paths $name [list $from $to $cells $loads $fanout]
}
close $table
