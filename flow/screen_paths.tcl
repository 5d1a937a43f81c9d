# flow/screen_paths.csv, which tripscreen reads too, as screen_paths: name {input output cells}

set screen_paths {}
set table [open [file join [file dirname [info script]] screen_paths.csv]]
gets $table header
if {$header != "path,input,output,struck,cells"} {
  error "screen_paths.csv: unexpected header '$header'"
}
while {[gets $table line] >= 0} {
  set fields [split $line ,]
  if {[llength $fields] != 5} {
    error "screen_paths.csv: cannot read '$line'"
  }
  lassign $fields name from to struck cells
  lappend screen_paths $name [list $from $to $cells]
}
close $table
