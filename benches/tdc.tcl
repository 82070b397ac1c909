source [file join [file dirname [info script]] lib spice.tcl]
set corner [spice::corner]
puts stderr $corner
set h [open [dict get $corner header]]; puts stderr [read $h]; close $h
set h [open [dict get $corner netlist]]; puts stderr [string range [read $h] 0 400]; close $h
puts "cpu_s = [spice::cpu_seconds]"
