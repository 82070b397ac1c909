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

cleanupTests
