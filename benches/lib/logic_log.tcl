# ==============================================================================
# logic_log.tcl  read the log of the self-checking logic bench
# ==============================================================================

namespace eval logic {}

# Returns a dict of passed, failed, failures (check names), names (every
# check run, in order), reset_unknown, false_lock and ratio_lock. A log without its closing count line, its reset
# line, its false-lock or its ratio-lock line, or whose FAIL lines disagree
# with the count, is an error and never a clean bench.
proc logic::read_log {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle

    if {![regexp -line {^(\d+) passed, (\d+) failed$} $text -> passed failed]} {
        error "logic bench log $path has no closing count line"
    }
    if {![regexp -line {^reset_unknown_outputs (\d+)$} $text -> reset_unknown]} {
        error "logic bench log $path has no reset_unknown_outputs line"
    }
    if {![regexp -line {^false_lock_cycles (\d+)$} $text -> false_lock]} {
        error "logic bench log $path has no false_lock_cycles line"
    }
    if {![regexp -line {^ratio_lock_cycles (\d+)$} $text -> ratio_lock]} {
        error "logic bench log $path has no ratio_lock_cycles line"
    }

    set failures {}
    set names    {}
    foreach line [split $text \n] {
        if {[regexp {^(PASS|FAIL)\s+(.*?)(\s\s\(.*)?$} $line -> verdict name]} {
            lappend names [string trim $name]
            if {$verdict eq "FAIL"} {
                lappend failures [string trim $name]
            }
        }
    }
    if {[llength $failures] != $failed} {
        error "logic bench log $path counts $failed failures but prints [llength $failures] FAIL lines"
    }
    return [dict create passed $passed failed $failed failures $failures names $names reset_unknown $reset_unknown \
        false_lock $false_lock ratio_lock $ratio_lock]
}
