# ==============================================================================
# logic_misses.tcl  compare the logic bench log with its listed misses
# ==============================================================================

lassign $argv log_path list_path

# listed misses
set handle [open $list_path r]
set listed {}
foreach line [split [read $handle] \n] {
    set line [string trim $line]
    if {$line ne "" && ![string match #* $line]} {
        lappend listed $line
    }
}
close $handle

# bench log
set handle [open $log_path r]
set text [read $handle]
close $handle
if {![regexp -line {^(\d+) passed, (\d+) failed$} $text -> passed failed]} {
    puts "logic bench log has no closing count line"
    exit 1
}

set failures {}
foreach line [split $text \n] {
    if {[regexp {^FAIL\s+(.*?)(\s\s\(.*)?$} $line -> name]} {
        lappend failures [string trim $name]
    }
}
if {[llength $failures] != $failed} {
    puts "logic bench counts $failed failures but prints [llength $failures] FAIL lines"
    exit 1
}

set new     [lmap name $failures {expr {$name in $listed ? [continue] : $name}}]
set mended  [lmap name $listed {expr {$name in $failures ? [continue] : $name}}]
foreach name $new {
    puts "new failure: $name"
}
foreach name $mended {
    puts "listed miss now passes, take it off the list: $name"
}
puts "logic bench: $passed cases passed, [llength $failures] listed misses failed as listed"
exit [expr {[llength $new] + [llength $mended] > 0}]
