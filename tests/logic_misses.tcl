# ==============================================================================
# logic_misses.tcl  compare the logic bench log with its listed misses
# ==============================================================================

lassign $argv log_path list_path groups

# A run of some groups of cases (make test-rtl LOGIC_GROUPS=...) also makes
# the reset case (d) and the lock counts (n) that every run makes.
if {$groups ne ""} {
    if {![regexp {^[a-z]+$} $groups]} {
        puts "logic case groups must be lower-case letters, not '$groups'"
        exit 1
    }
    set asked $groups
    append groups dn
}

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

# Listed misses of groups that were not run are not expected here, and every
# group asked for must have run at least one case.
if {$groups ne ""} {
    set listed [lmap name $listed {
        expr {[regexp {^\(([a-z])\)} $name -> letter] && [string first $letter $groups] < 0 ? [continue] : $name}
    }]
    foreach letter [split $asked ""] {
        if {[lsearch -glob [dict get $result names] "($letter) *"] < 0} {
            puts "logic bench: no case of group ($letter) ran"
            exit 1
        }
    }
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
