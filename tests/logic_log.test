# ==============================================================================
# logic_log.test  known-answer tests of the logic bench log reader
# ==============================================================================

package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root benches lib logic_log.tcl]

proc read_case {name} {
    return [logic::read_log [file join $::cases $name]]
}

# ------------------------------------------------------------------------------
# Counts
# ------------------------------------------------------------------------------

test log-clean {a clean log reads no failure} -body {
    set result [read_case logic_clean.log]
    list [dict get $result passed] [dict get $result failed] [dict get $result reset_unknown] \
        [dict get $result false_lock] [dict get $result ratio_lock] [dict get $result failures]
} -result {3 0 0 0 0 {}}

test log-failures {failed checks are counted and named in order} -body {
    set result [read_case logic_two_failures.log]
    list [dict get $result passed] [dict get $result failed] [dict get $result reset_unknown] \
        [dict get $result false_lock] [dict get $result ratio_lock] [dict get $result failures]
} -result {2 2 3 12 5 {{(d) known outputs after reset release} {(c) frequency offset +0.03125 LSB lock held in tracking}}}

# ------------------------------------------------------------------------------
# Broken logs
# ------------------------------------------------------------------------------

test log-no-count {a log without its closing count line fails} -body {
    read_case logic_no_count.log
} -returnCodes error -match glob -result {*no closing count line}

test log-count-mismatch {FAIL lines that disagree with the count fail} -body {
    read_case logic_count_mismatch.log
} -returnCodes error -match glob -result {*counts 0 failures but prints 1 FAIL lines}

test log-no-reset {a log without the reset line fails} -body {
    read_case logic_no_reset.log
} -returnCodes error -match glob -result {*no reset_unknown_outputs line}

test log-no-false-lock {a log without the false-lock line fails} -body {
    read_case logic_no_false_lock.log
} -returnCodes error -match glob -result {*no false_lock_cycles line}

test log-no-ratio-lock {a log without the ratio-lock line fails} -body {
    read_case logic_no_ratio_lock.log
} -returnCodes error -match glob -result {*no ratio_lock_cycles line}

test log-missing {a missing log fails} -body {
    read_case no_such.log
} -returnCodes error -match glob -result {*no such file*}

test log-names {every check run is named in order, passed or failed} -body {
    dict get [read_case logic_two_failures.log] names
} -result {{(d) known outputs in reset with clocks stopped} {(d) known outputs after reset release} {(f) every entry within 0.1 % of N x 400 MHz} {(c) frequency offset +0.03125 LSB lock held in tracking}}

# ------------------------------------------------------------------------------
# Listed misses against a run of some groups
# ------------------------------------------------------------------------------

set misses_script [file join $root tests logic_misses.tcl]

proc compare_misses {log listed args} {
    set list_path [makeFile $listed listed_misses.txt]
    set status [catch {exec tclsh $::misses_script [file join $::cases $log] $list_path {*}$args} output]
    set lines [lsearch -all -inline -not [split $output \n] "child process exited abnormally"]
    return [list $status [lindex $lines end]]
}

test misses-groups-skip {a listed miss of a group not run is not expected} -body {
    compare_misses logic_clean.log "(c) frequency offset +0.03125 LSB lock held in tracking\n" f
} -result {0 {logic bench: 3 cases passed, 0 listed misses failed as listed}}

test misses-whole-run {the same miss in a whole run is a case that now passes} -body {
    compare_misses logic_clean.log "(c) frequency offset +0.03125 LSB lock held in tracking\n"
} -result {1 {logic bench: 3 cases passed, 0 listed misses failed as listed}}

test misses-groups-new {a new failure in a group that ran fails} -body {
    compare_misses logic_two_failures.log "\n" c
} -result {1 {logic bench: 2 cases passed, 2 listed misses failed as listed}}

test misses-group-absent {a group asked for that ran no case fails} -body {
    compare_misses logic_clean.log "\n" a
} -result {1 {logic bench: no case of group (a) ran}}

test misses-group-letters {groups other than lower-case letters fail} -body {
    compare_misses logic_clean.log "\n" A1
} -result {1 {logic case groups must be lower-case letters, not 'A1'}}

cleanupTests
