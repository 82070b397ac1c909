# ==============================================================================
# cycle_measure.test  known-answer tests of the per-cycle measurements
# ==============================================================================

package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib cycle_measure.tcl]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc close_to {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value is not within $tolerance of $expected"
}

# Edge times of a 2.5 ns reference from 2.5 ns on
proc edges {count} {
    set times {}
    for {set cycle 1} {$cycle <= $count} {incr cycle} {
        lappend times [expr {$cycle * 2.5e-9}]
    }
    return $times
}

# Time error drifting by step seconds a cycle
proc drift {count step {start 0.0}} {
    set values {}
    for {set cycle 0} {$cycle < $count} {incr cycle} {
        lappend values [expr {$start + $cycle * $step}]
    }
    return $values
}

# ------------------------------------------------------------------------------
# Lock time
# ------------------------------------------------------------------------------

test lock-time-rise {lock rises 7 edges after the event edge} -body {
    set times  [edges 12]
    set locked {1 1 0 0 0 0 0 0 0 0 1 1}
    close_to [measure::lock_time $times $locked [lindex $times 2]] [expr {8 * 2.5e-9}] 1e-15
} -result ok

test lock-time-held {a flag held from before the event is no lock} -body {
    measure::lock_time [edges 6] {1 1 1 1 1 1} 5e-9
} -result {}

test lock-time-refall {a held flag that falls and rises again counts from the rise} -body {
    set times [edges 8]
    close_to [measure::lock_time $times {1 1 1 0 0 1 1 1} 2.5e-9] [expr {5 * 2.5e-9}] 1e-15
} -result ok

test lock-time-never {no rise gives an empty string} -body {
    measure::lock_time [edges 5] {0 0 0 0 0} 2.5e-9
} -result {}

test lock-time-garbled {a level that is not 0 or 1 fails} -body {
    measure::lock_time [edges 3] {0 0.5 1} 0
} -returnCodes error -match glob -result {level 0.5 is neither*}

test lock-time-short {unequal lists fail} -body {
    measure::lock_time [edges 3] {0 1} 0
} -returnCodes error -match glob -result {3 edge times but 2 levels}

test lock-time-order {edge times that go back fail} -body {
    measure::lock_time {1e-9 3e-9 2e-9} {0 0 1} 0
} -returnCodes error -match glob -result {edge times do not increase*}

test count-low {unlocked cycles are counted} -body {
    measure::count_low {1 0 1 0 0 1}
} -result 3

test count-low-garbled {a missing level fails} -body {
    measure::count_low {}
} -returnCodes error -match glob -result {*at least 1 needed}

# Locked from the third cycle; steps 3 to 2 and 2 to 0 with lock held, a
# step 3 to 0 without it, and a step down before the first lock
test lock-after-first {unlocked cycles, steps back and falls after the first lock} -body {
    measure::lock_after_first {0 0 1 1 1 1 0 0 1 1} {3 2 3 3 2 0 0 1 3 3}
} -result {unlocked 2 steps_back 2 falls 1}

test lock-after-first-never {a run that never locks counts every cycle} -body {
    measure::lock_after_first {0 0 0} {0 1 0}
} -result {unlocked 3 steps_back 0 falls 0}

test lock-after-first-lengths {gears and levels of unequal length fail} -body {
    measure::lock_after_first {0 1 1} {0 1}
} -returnCodes error -match glob -result {2 gears but 3 levels}

test lock-after-first-gear {a gear outside 0 to 3 fails} -body {
    measure::lock_after_first {0 1 1} {0 1 4}
} -returnCodes error -match glob -result {gear 4 is not 0 to 3}

test lock-after-first-level {a level that is not 0 or 1 fails} -body {
    measure::lock_after_first {0 2 1} {0 1 1}
} -returnCodes error -match glob -result {level 2 is neither 0 nor 1}

# ------------------------------------------------------------------------------
# Frequency over 16 cycles
# ------------------------------------------------------------------------------

# dt growing 2.5 ps a cycle: the DCO is late, so slow by 2.5 / 2502.5
test window-slow {a late drift reads slow} -body {
    set errors [measure::window_frequency_errors [drift 40 2.5e-12] 2.5e-9 16]
    list [llength $errors] [close_to [lindex $errors 0] [expr {-2.5 / 2502.5}] 1e-9]
} -result {24 ok}

test window-fast {an early drift reads fast} -body {
    set errors [measure::window_frequency_errors [drift 20 -1e-12 50e-12] 2.5e-9 16]
    close_to [lindex $errors end] [expr {1.0 / 2499.0}] 1e-9
} -result ok

test window-length {the window length sets the span} -body {
    set dts {0 0 0 0 8e-12}
    close_to [lindex [measure::window_frequency_errors $dts 2.5e-9 4] 0] [expr {10e-9 / 10.008e-9 - 1}] 1e-12
} -result ok

test window-short {too few time errors fail} -body {
    measure::window_frequency_errors [drift 16 0] 2.5e-9 16
} -returnCodes error -match glob -result {*at least 17 needed}

test window-garbled {a time error that is not a number fails} -body {
    measure::window_frequency_errors {0 1e-12 nan 0} 2.5e-9 2
} -returnCodes error -match glob -result {*not a finite number*}

test window-period {a period of zero fails} -body {
    measure::window_frequency_errors {0 0 0} 0 1
} -returnCodes error -match glob -result {period must be positive*}

# ------------------------------------------------------------------------------
# Largest magnitude and peak ratio
# ------------------------------------------------------------------------------

test wrap-inside {errors inside the half period are kept} -body {
    measure::wrap_period {-3e-12 0.0 1.2e-9} 2.5e-9
} -result {-3e-12 0.0 1.2e-9}

test wrap-slips {errors one and two periods off come back, either sign} -body {
    lmap value [measure::wrap_period {2.51e-9 -4.99e-9 5.0e-9} 2.5e-9] {format %.4g $value}
} -result {1e-11 1e-11 0}

test wrap-edge {the half period is kept and its negative wraps to it} -body {
    lmap value [measure::wrap_period {1.25e-9 -1.25e-9} 2.5e-9] {format %.4g $value}
} -result {1.25e-09 1.25e-09}

test wrap-period {a period of zero fails} -body {
    measure::wrap_period {1.0} 0
} -returnCodes error -match glob -result {period must be positive*}

test wrap-word {a value that is not a number fails} -body {
    measure::wrap_period {1.0 x} 2.5e-9
} -returnCodes error -match glob -result *

test largest-negative {a negative value can be the largest} -body {
    measure::largest_magnitude {3.0 -7.5 5.0}
} -result -7.5

test largest-positive {and a positive one, in the other order} -body {
    measure::largest_magnitude {-5.0 7.5 -3.0}
} -result 7.5

test largest-empty {an empty list fails} -body {
    measure::largest_magnitude {}
} -returnCodes error -match glob -result {*at least 1 needed}

test peak-first {the peak found first} -body {
    close_to [measure::peak_ratio {6.1e9 5.9e9 6.0e9} 6.0e9] [expr {6.1 / 6.0}] 1e-12
} -result ok

test peak-last {the peak found last} -body {
    close_to [measure::peak_ratio {5.9e9 6.0e9 6.2e9} 6.0e9] [expr {6.2 / 6.0}] 1e-12
} -result ok

test peak-reference {a reference of zero fails} -body {
    measure::peak_ratio {1 2} 0
} -returnCodes error -match glob -result {reference must be positive*}

test peak-garbled {a value that is not a number fails} -body {
    measure::peak_ratio {1 x} 1
} -returnCodes error -match glob -result {*not a finite number*}

# ------------------------------------------------------------------------------
# Settling after a step
# ------------------------------------------------------------------------------

test settle-after {the last excursion ends 4 edges after the event} -body {
    set times  [edges 8]
    set values {0 0 30 -40 26 10 -5 3}
    close_to [measure::settle_time $times $values 5e-9 25] [expr {4 * 2.5e-9}] 1e-15
} -result ok

test settle-negative {a negative excursion counts as much as a positive one} -body {
    set times  [edges 6]
    close_to [measure::settle_time $times {0 -30 0 0 0 0} 2.5e-9 25] 5e-9 1e-15
} -result ok

test settle-none {no excursion settles at once} -body {
    measure::settle_time [edges 4] {1 -2 3 -4} 0 25
} -result 0

test settle-never {a last value outside gives an empty string} -body {
    measure::settle_time [edges 4] {0 0 0 30} 0 25
} -returnCodes ok -result {}

test settle-garbled {unequal lists fail} -body {
    measure::settle_time [edges 4] {0 0 0} 0 25
} -returnCodes error -match glob -result {4 edge times but 3 values}

# ------------------------------------------------------------------------------
# Ring against its ratio
# ------------------------------------------------------------------------------

# A ring at 3.2 GHz, N = 8 on a 400 MHz reference, with its first two
# cycles stopped and the last 20 running
proc ring_at {hertz} {
    return [list [concat {6.0e9 6.0e9} [lrepeat 20 $hertz]] [concat {0 0} [lrepeat 20 1]]]
}

test ring-new-ratio {a ring at the new N passes and gives its ratio} -body {
    lassign [ring_at 3.2016e9] frequencies levels
    close_to [measure::ring_ratio $frequencies $levels 400e6 8 0.01] 8.004 1e-9
} -result ok

test ring-old-ratio {a ring that relocked at the old N fails} -body {
    lassign [ring_at 6.0e9] frequencies levels
    measure::ring_ratio $frequencies $levels 400e6 8 0.01
} -returnCodes error -result {the ring runs at 15.0000 times the reference, not at N = 8}

test ring-next-ratio {a ring at the next N fails} -body {
    lassign [ring_at 5.6e9] frequencies levels
    measure::ring_ratio $frequencies $levels 400e6 15 0.01
} -returnCodes error -result {the ring runs at 14.0000 times the reference, not at N = 15}

test ring-stopped-ignored {stopped cycles do not count} -body {
    set frequencies [concat [lrepeat 20 3.2e9] [lrepeat 20 9.9e9]]
    set levels [concat [lrepeat 20 1] [lrepeat 20 0]]
    measure::ring_ratio $frequencies $levels 400e6 8 0.01
} -result 8.0

test ring-too-short {fewer running cycles than the minimum fail} -body {
    measure::ring_ratio [lrepeat 10 3.2e9] [lrepeat 10 1] 400e6 8 0.01
} -returnCodes error -result {the ring ran 10 reference cycles, at least 16 needed}

test ring-garbled {a frequency that is not a number fails} -body {
    lassign [ring_at 3.2e9] frequencies levels
    measure::ring_ratio [lreplace $frequencies 5 5 3.2GHz] $levels 400e6 8 0.01
} -returnCodes error -result {a value of ring frequencies is not a finite number: '3.2GHz'}

test ring-unequal {unequal lists fail} -body {
    lassign [ring_at 3.2e9] frequencies levels
    measure::ring_ratio $frequencies [lrange $levels 1 end] 400e6 8 0.01
} -returnCodes error -result {22 ring frequencies but 21 levels}

test ring-level {a level that is not 0 or 1 fails} -body {
    lassign [ring_at 3.2e9] frequencies levels
    measure::ring_ratio $frequencies [lreplace $levels 3 3 0.5] 400e6 8 0.01
} -returnCodes error -result {level 0.5 is neither 0 nor 1}

test first-rise-restart {the restart after a write that runs on} -body {
    measure::first_rise {1 1 0 0 1 1}
} -result 4

test first-rise-start {a level high from the first cycle is no rise} -body {
    measure::first_rise {1 1 1}
} -result {}

test first-rise-from {a rise at or before from does not count} -body {
    list [measure::first_rise {0 1 0 1} 1] [measure::first_rise {0 1 0 1} 0]
} -result {3 1}

cleanupTests
