# ==============================================================================
# measure.test  known-answer tests of the bench measurements
# ==============================================================================

package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib spice.tcl]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc close_to {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value is not within $tolerance of $expected"
}

proc close_list {values expected tolerance} {
    if {[llength $values] != [llength $expected]} {
        return "[llength $values] values, expected [llength $expected]: $values"
    }
    foreach value $values want $expected {
        set verdict [close_to $value $want $tolerance]
        if {$verdict ne "ok"} {
            return $verdict
        }
    }
    return ok
}

# Sampled sine around mid supply, from a phase of zero
proc sine {frequency step count {offset 0.35} {amplitude 0.35}} {
    set pi [expr {acos(-1)}]
    set times {}
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        set time [expr {$index * $step}]
        lappend times  $time
        lappend values [expr {$offset + $amplitude * sin(2 * $pi * $frequency * $time)}]
    }
    return [list $times $values]
}

# Square wave of 0 and 0.7 V with 5 ps edges, given by its corners only
proc square {frequency cycles {start 0}} {
    set period [expr {1.0 / $frequency}]
    set times {}
    set values {}
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set begin [expr {$start + $cycle * $period}]
        foreach {offset level} [list 0 0.0 5e-12 0.7 [expr {$period / 2}] 0.7 [expr {$period / 2 + 5e-12}] 0.0] {
            lappend times  [expr {$begin + $offset}]
            lappend values $level
        }
    }
    return [list $times $values]
}

proc repeat_edges {first period count {offset 0}} {
    set edges {}
    for {set index 0} {$index < $count} {incr index} {
        lappend edges [expr {$first + $index * $period + $offset}]
    }
    return $edges
}

# ------------------------------------------------------------------------------
# measure::crossings
# ------------------------------------------------------------------------------

test crossings-rise {a rising ramp crosses a quarter of the way up} -body {
    measure::crossings {0 1 2 3 4} {0 0 1 1 0} 0.25 rise
} -result 1.25

test crossings-fall {a falling ramp is found only as a fall} -body {
    measure::crossings {0 1 2 3 4} {0 0 1 1 0} 0.25 fall
} -result 3.75

test crossings-sine-rise {6.0 GHz sine rises through mid supply every period} -body {
    lassign [sine 6.0e9 1e-12 600] times values
    close_list [measure::crossings $times $values 0.35 rise] \
        [list [expr {1 / 6.0e9}] [expr {2 / 6.0e9}] [expr {3 / 6.0e9}]] 0.1e-12
} -result ok

test crossings-sine-fall {6.0 GHz sine falls half a period after it rises} -body {
    lassign [sine 6.0e9 1e-12 600] times values
    close_list [measure::crossings $times $values 0.35 fall] \
        [list [expr {0.5 / 6.0e9}] [expr {1.5 / 6.0e9}] [expr {2.5 / 6.0e9}] [expr {3.5 / 6.0e9}]] 0.1e-12
} -result ok

test crossings-on-sample {a sample exactly on the level counts once} -body {
    measure::crossings {0 1 2 3} {0 0.5 1 1} 0.5 rise
} -result 1.0

test crossings-flat {a flat waveform has no crossing} -body {
    measure::crossings {0 1 2} {0.2 0.2 0.2} 0.35 rise
} -result {}

test crossings-bad-edge {an edge other than rise or fall fails} -body {
    measure::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {edge must be*}

test crossings-word {a value that is not a number fails} -body {
    measure::crossings {0 1 2} {0 x 1} 0.5 rise
} -returnCodes error -match glob -result {*not a finite number*}

test crossings-nan {a nan sample fails} -body {
    measure::crossings {0 1 2} {0 nan 1} 0.5 rise
} -returnCodes error -match glob -result {*not a finite number*}

test crossings-unequal {times and values of unequal length fail} -body {
    measure::crossings {0 1 2} {0 1} 0.5 rise
} -returnCodes error -match glob -result {3 times but 2 values}

test crossings-short {a single sample fails} -body {
    measure::crossings {0} {0} 0.5 rise
} -returnCodes error -match glob -result {*at least 2 needed}

test crossings-empty {empty lists fail} -body {
    measure::crossings {} {} 0.5 rise
} -returnCodes error -match glob -result {*at least 2 needed}

test crossings-garbled {an unbalanced list fails} -body {
    measure::crossings "0 \{1 2" {0 1 2} 0.5 rise
} -returnCodes error -match glob -result {times is not a list}

test crossings-decreasing {times that run backwards fail} -body {
    measure::crossings {0 2 1} {0 1 0} 0.5 rise
} -returnCodes error -match glob -result {times decreases at 1}

# ------------------------------------------------------------------------------
# measure::frequency
# ------------------------------------------------------------------------------

test frequency-sine {6.0 GHz sampled sine within 0.1 %} -body {
    lassign [sine 6.0e9 1e-12 2000] times values
    close_to [measure::frequency $times $values 0.35] 6.0e9 6.0e6
} -result ok

test frequency-square {3.2 GHz square within 0.1 %} -body {
    lassign [square 3.2e9 10] times values
    close_to [measure::frequency $times $values 0.35] 3.2e9 3.2e6
} -result ok

test frequency-window {only crossings inside the window count} -body {
    lassign [square 3.2e9 10] slow_times slow_values
    set start [expr {[lindex $slow_times end] + 100e-12}]
    lassign [square 6.0e9 20 $start] fast_times fast_values
    set times  [concat $slow_times $fast_times]
    set values [concat $slow_values $fast_values]
    list [close_to [measure::frequency $times $values 0.35 $start] 6.0e9 6.0e6] \
         [close_to [measure::frequency $times $values 0.35 0 [expr {$start - 1e-12}]] 3.2e9 3.2e6]
} -result {ok ok}

test frequency-wrdata {6.0 GHz square read from a wrdata file} -body {
    set columns [spice::read_wrdata [file join $root tests cases square_6g.data] {out i_vdd}]
    close_to [measure::frequency [dict get $columns time] [dict get $columns out] 0.35] 6.0e9 6.0e6
} -result ok

test frequency-two-crossings {two rising crossings fail} -body {
    lassign [square 6.0e9 2] times values
    measure::frequency $times $values 0.35
} -returnCodes error -match glob -result {2 rising crossings*}

test frequency-empty-window {a window after the data fails} -body {
    lassign [square 6.0e9 10] times values
    measure::frequency $times $values 0.35 1e-6
} -returnCodes error -match glob -result {0 rising crossings*}

test frequency-reversed-window {a window end before its start fails} -body {
    lassign [square 6.0e9 10] times values
    measure::frequency $times $values 0.35 1e-9 0.5e-9
} -returnCodes error -match glob -result {window end*}

test frequency-bad-level {a level that is not a number fails} -body {
    lassign [square 6.0e9 10] times values
    measure::frequency $times $values vdd/2
} -returnCodes error -match glob -result {level is not a finite number*}

# ------------------------------------------------------------------------------
# measure::time_errors
# ------------------------------------------------------------------------------

test time-errors-late {a feedback edge 30 ps late gives +30 ps} -body {
    set ref [repeat_edges 0 2.5e-9 8]
    set fb  [repeat_edges 0 2.5e-9 8 30e-12]
    set result {}
    foreach pair [measure::time_errors $ref $fb 2.5e-9] {
        lassign $pair time dt
        lappend result [close_to $dt 30e-12 1e-16]
    }
    set result
} -result {ok ok ok ok ok ok ok ok}

test time-errors-early {a feedback edge 20 ps early gives -20 ps} -body {
    set ref [repeat_edges 0 2.5e-9 4]
    set fb  [repeat_edges 0 2.5e-9 4 -20e-12]
    set result {}
    foreach pair [measure::time_errors $ref $fb 2.5e-9] {
        lassign $pair time dt
        lappend result [close_to $dt -20e-12 1e-16]
    }
    set result
} -result {ok ok ok ok}

test time-errors-pairs {each pair carries its reference time} -body {
    set pairs [measure::time_errors {1e-9 3.5e-9} {1.03e-9 3.53e-9} 2.5e-9]
    list [close_list [lindex $pairs 0] {1e-9 30e-12} 1e-16] \
         [close_list [lindex $pairs 1] {3.5e-9 30e-12} 1e-16]
} -result {ok ok}

test time-errors-nearest-late {the nearer late edge wins over an earlier one} -body {
    set pairs [measure::time_errors {5e-9} {4.9e-9 5.03e-9} 2.5e-9]
    close_to [lindex $pairs 0 1] 30e-12 1e-16
} -result ok

test time-errors-nearest-early {the nearer early edge wins over a later one} -body {
    set pairs [measure::time_errors {5e-9} {4.97e-9 5.1e-9} 2.5e-9]
    close_to [lindex $pairs 0 1] -30e-12 1e-16
} -result ok

test time-errors-left-out {a reference edge without a feedback edge in its window is left out} -body {
    set pairs [measure::time_errors {0 2.5e-9 5e-9} {30e-12 3.76e-9 5.03e-9} 2.5e-9]
    list [llength $pairs] [lindex $pairs 0 0] [lindex $pairs 1 0]
} -result {2 0 5e-9}

test time-errors-none {no pair at all fails} -body {
    measure::time_errors {0 2.5e-9} {4.0e-9 5.0e-9} 2.5e-9
} -returnCodes error -match glob -result {no feedback edge within*}

test time-errors-no-feedback {an empty feedback list fails} -body {
    measure::time_errors {0 2.5e-9} {} 2.5e-9
} -returnCodes error -match glob -result {feedback edges has 0 values*}

test time-errors-period {a period of zero fails} -body {
    measure::time_errors {0 2.5e-9} {0 2.5e-9} 0
} -returnCodes error -match glob -result {period must be positive*}

test time-errors-word {an edge that is not a number fails} -body {
    measure::time_errors {0 2.5e-9} {0 late} 2.5e-9
} -returnCodes error -match glob -result {*not a finite number*}

# ------------------------------------------------------------------------------
# measure::lock_decision
# ------------------------------------------------------------------------------

proc lock_samples {levels} {
    set samples {}
    set time 0.0
    foreach level $levels {
        lappend samples [list $time $level]
        set time [expr {$time + 2.5e-9}]
    }
    return $samples
}

test lock-locked {a detector asserted to the end at the target frequency locks} -body {
    set result [measure::lock_decision [lock_samples {0 0 0 0 1 1 1 1}] [lrepeat 20 6.0e9] 6.0e9 0.001]
    list [dict get $result locked] [close_to [dict get $result lock_time] 10e-9 1e-15] \
         [close_to [dict get $result freq_error_pct] 0 1e-9]
} -result {1 ok ok}

test lock-final-run {the lock time is the start of the final asserted run} -body {
    set result [measure::lock_decision [lock_samples {0 1 1 0 0 1 1 1}] [lrepeat 20 6.0e9] 6.0e9 0.001]
    list [dict get $result locked] [close_to [dict get $result lock_time] 12.5e-9 1e-15]
} -result {1 ok}

test lock-dropped {a detector released at the last sample is not locked} -body {
    set result [measure::lock_decision [lock_samples {0 1 1 1 1 1 1 0}] [lrepeat 20 6.0e9] 6.0e9 0.001]
    list [dict get $result locked] [dict get $result lock_time]
} -result {0 -1}

test lock-never {a detector never asserted is not locked} -body {
    set result [measure::lock_decision [lock_samples {0 0 0 0}] [lrepeat 20 6.0e9] 6.0e9 0.001]
    list [dict get $result locked] [dict get $result lock_time]
} -result {0 -1}

test lock-voltage {detector voltages at the ss supply are read as levels} -body {
    set result [measure::lock_decision [lock_samples {0.01 0.02 0.664 0.665}] [lrepeat 20 6.0e9] 6.0e9 0.001]
    list [dict get $result locked] [close_to [dict get $result lock_time] 5e-9 1e-15]
} -result {1 ok}

test lock-frequency-off {a mean 0.5 % high fails a 0.1 % tolerance} -body {
    set result [measure::lock_decision [lock_samples {0 1 1}] [lrepeat 20 6.03e9] 6.0e9 0.001]
    list [dict get $result locked] [close_to [dict get $result lock_time] 2.5e-9 1e-15] \
         [close_to [dict get $result freq_error_pct] 0.5 1e-9]
} -result {0 ok ok}

test lock-frequency-low {a mean 0.5 % low gives a 0.5 % error} -body {
    set result [measure::lock_decision [lock_samples {0 1 1}] [lrepeat 20 5.97e9] 6.0e9 0.001]
    list [dict get $result locked] [close_to [dict get $result freq_error_pct] 0.5 1e-9]
} -result {0 ok}

test lock-last-sixteen {early samples off target do not count} -body {
    set freq [concat [lrepeat 10 3.2e9] [lrepeat 16 6.0e9]]
    set result [measure::lock_decision [lock_samples {0 1 1}] $freq 6.0e9 0.001]
    list [dict get $result locked] [close_to [dict get $result freq_error_pct] 0 1e-9]
} -result {1 ok}

test lock-late-drift {the last sixteen samples are averaged, not the first} -body {
    set freq [concat [lrepeat 16 6.0e9] [lrepeat 16 6.12e9]]
    set result [measure::lock_decision [lock_samples {0 1 1}] $freq 6.0e9 0.001]
    list [dict get $result locked] [close_to [dict get $result freq_error_pct] 2.0 1e-9]
} -result {0 ok}

test lock-fifteen {fifteen frequency samples fail} -body {
    measure::lock_decision [lock_samples {0 1 1}] [lrepeat 15 6.0e9] 6.0e9 0.001
} -returnCodes error -match glob -result {frequency samples has 15 values*}

test lock-no-samples {no detector samples fail} -body {
    measure::lock_decision {} [lrepeat 20 6.0e9] 6.0e9 0.001
} -returnCodes error -match glob -result {no lock detector samples}

test lock-garbled-sample {a sample without its level fails} -body {
    measure::lock_decision {{0 0} {2.5e-9}} [lrepeat 20 6.0e9] 6.0e9 0.001
} -returnCodes error -match glob -result {lock sample is not*}

test lock-word-level {a level that is not a number fails} -body {
    measure::lock_decision {{0 0} {2.5e-9 high}} [lrepeat 20 6.0e9] 6.0e9 0.001
} -returnCodes error -match glob -result {lock sample level is not*}

test lock-zero-target {a target of zero fails} -body {
    measure::lock_decision {{0 0} {2.5e-9 1}} [lrepeat 20 6.0e9] 0 0.001
} -returnCodes error -match glob -result {target 0 must be positive*}

# ------------------------------------------------------------------------------
# measure::average_power
# ------------------------------------------------------------------------------

test power-constant {1 mA drawn from 0.7 V is 0.7 mW} -body {
    close_to [measure::average_power {0 1e-9 2e-9 3e-9} {-1e-3 -1e-3 -1e-3 -1e-3} 0.7 0.5e-9 2.5e-9] 0.7e-3 1e-12
} -result ok

test power-clipped {a trapezoid clipped at both window ends} -body {
    close_to [measure::average_power {0 1e-9 2e-9 3e-9} {0 -2e-3 -2e-3 0} 0.7 0.5e-9 2.5e-9] 1.225e-3 1e-12
} -result ok

test power-ripple {6.0 GHz ripple over whole cycles averages out} -body {
    lassign [sine 6.0e9 1e-12 2001 -1e-3 0.5e-3] times current
    close_to [measure::average_power $times $current 0.7 0 1e-9] 0.7e-3 0.7e-6
} -result ok

test power-absorbed {a source that sinks current gives negative power} -body {
    close_to [measure::average_power {0 1e-9} {2e-3 2e-3} 0.7 0 1e-9] -1.4e-3 1e-12
} -result ok

test power-wrdata {supply current read from a wrdata file} -body {
    set columns [spice::read_wrdata [file join $root tests cases square_6g.data] {out i_vdd}]
    close_to [measure::average_power [dict get $columns time] [dict get $columns i_vdd] 0.7 0 1e-9] 1.05e-3 1e-12
} -result ok

test power-after-data {a window past the last sample fails} -body {
    measure::average_power {0 1e-9} {-1e-3 -1e-3} 0.7 0 2e-9
} -returnCodes error -match glob -result {*outside the data*}

test power-before-data {a window before the first sample fails} -body {
    measure::average_power {1e-9 2e-9} {-1e-3 -1e-3} 0.7 0 2e-9
} -returnCodes error -match glob -result {*outside the data*}

test power-empty-window {a window of zero width fails} -body {
    measure::average_power {0 1e-9} {-1e-3 -1e-3} 0.7 0.5e-9 0.5e-9
} -returnCodes error -match glob -result {*is empty}

test power-unequal {a current list shorter than the times fails} -body {
    measure::average_power {0 1e-9 2e-9} {-1e-3 -1e-3} 0.7 0 1e-9
} -returnCodes error -match glob -result {3 times but 2 values}

test power-word {a supply that is not a number fails} -body {
    measure::average_power {0 1e-9} {-1e-3 -1e-3} vdd 0 1e-9
} -returnCodes error -match glob -result {vdd is not a finite number*}

# ------------------------------------------------------------------------------
# measure::band_overlaps
# ------------------------------------------------------------------------------

test bands-three {overlaps of three bands in GHz} -body {
    close_list [measure::band_overlaps {3.0 3.5 4.0} {3.8 4.2 4.9}] {42.857142857 28.571428571} 1e-6
} -result ok

test bands-narrow-second {the narrower band is the second of the pair} -body {
    close_list [measure::band_overlaps {1.0 1.5} {3.0 2.0}] {300.0} 1e-9
} -result ok

test bands-narrow-first {the narrower band is the first of the pair} -body {
    close_list [measure::band_overlaps {1.0 1.2} {1.5 3.0}] {60.0} 1e-9
} -result ok

test bands-gap {a gap between bands is a negative overlap} -body {
    close_list [measure::band_overlaps {1.0 3.0} {2.0 4.0}] {-100.0} 1e-9
} -result ok

test bands-swapped {fmin and fmax passed the wrong way round fail} -body {
    measure::band_overlaps {3.8 4.2} {3.0 3.5}
} -returnCodes error -match glob -result {band with fmax*}

test bands-unequal {lists of unequal length fail} -body {
    measure::band_overlaps {3.0 3.5 4.0} {3.8 4.2}
} -returnCodes error -match glob -result {3 fmin values but 2 fmax values}

test bands-one {a single band fails} -body {
    measure::band_overlaps {3.0} {3.8}
} -returnCodes error -match glob -result {fmin has 1 values*}

test bands-word {a frequency that is not a number fails} -body {
    measure::band_overlaps {3.0 3.5} {3.8 failed}
} -returnCodes error -match glob -result {*not a finite number*}

# ------------------------------------------------------------------------------
# measure::steps
# ------------------------------------------------------------------------------

test steps-signs {each step is the later value minus the earlier} -body {
    measure::steps {1 3 6 5}
} -result {2 3 -1}

test steps-one {a single value fails} -body {
    measure::steps {1}
} -returnCodes error -match glob -result {values has 1 values*}

test steps-word {a value that is not a number fails} -body {
    measure::steps {1 two 3}
} -returnCodes error -match glob -result {*not a finite number*}

# ------------------------------------------------------------------------------
# measure::worst_min and measure::worst_max
# ------------------------------------------------------------------------------

test worst-min-first {the minimum found in first place} -body {
    measure::worst_min {-2.5 1.0 3.0}
} -result {0 -2.5}

test worst-min-last {the minimum found in last place} -body {
    measure::worst_min {3.0 1.0 -2.5}
} -result {2 -2.5}

test worst-min-tie {a tied minimum keeps the first index} -body {
    measure::worst_min {3.0 1.0 1.0}
} -result {1 1.0}

test worst-max-first {the maximum found in first place} -body {
    measure::worst_max {7.5 1.0 -3.0}
} -result {0 7.5}

test worst-max-last {the maximum found in last place} -body {
    measure::worst_max {-3.0 1.0 7.5}
} -result {2 7.5}

test worst-max-tie {a tied maximum keeps the first index} -body {
    measure::worst_max {7.5 1.0 7.5}
} -result {0 7.5}

test worst-min-empty {an empty list fails} -body {
    measure::worst_min {}
} -returnCodes error -match glob -result {values has 0 values*}

test worst-max-empty {an empty list fails} -body {
    measure::worst_max {}
} -returnCodes error -match glob -result {values has 0 values*}

test worst-max-word {a value that is not a number fails} -body {
    measure::worst_max {1.0 failed}
} -returnCodes error -match glob -result {*not a finite number*}

cleanupTests
