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
source [file join [file dirname [file dirname [file normalize [info script]]]] benches lib logic_log.tcl]
if {[catch {logic::read_log $log_path} result]} {
    puts $result
    exit 1
}
set passed   [dict get $result passed]
set failures [dict get $result failures]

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
