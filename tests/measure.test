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
# Runs of 40 reference cycles of 2.5 ns. The detector asserts at cycle 18,
# dt alternates +-3 ps with its code, and the ring sits on 6.0 GHz, unless a
# case changes the tail of a list. Bounds are the Tres in use.

proc run_cycles {args} {
    set levels [concat [lrepeat 18 0] [lrepeat 22 1]]
    set dts    {}
    for {set index 0} {$index < 40} {incr index} {
        lappend dts [expr {$index % 2 ? -3.0 : 3.0}]
    }
    set codes  {}
    set freqs  [lrepeat 40 6.0e9]
    dict with args {}
    if {[llength $codes] == 0} {
        set codes [lmap dt $dts {expr {$dt > 0 ? ($dt > 20 ? 3 : 1) : ($dt < -20 ? -3 : -1)}}]
    }
    set cycles {}
    foreach level $levels dt $dts code $codes freq $freqs index [lsort -integer [lsearch -all $levels *]] {
        lappend cycles [list [expr {$index * 2.5e-9}] $level [expr {$dt * 1e-12}] $code $freq]
    }
    return $cycles
}

proc tail {list count value} {
    return [lreplace $list end-[expr {$count - 1}] end {*}[lrepeat $count $value]]
}

proc parts {result} {
    list [dict get $result locked] [dict get $result lock_held_cycles] \
         [format %.2f [expr {[dict get $result dt_max] * 1e12}]] [dict get $result sign_changes] \
         [format %.3f [dict get $result freq_error_pct]]
}

test lock-clean {a settled run with alternating codes locks} -body {
    set result [measure::lock_decision [run_cycles] 6.0e9 0.001 20e-12]
    list {*}[parts $result] [close_to [dict get $result lock_time] 45e-9 1e-15]
} -result {1 22 3.00 15 0.000 ok}

test lock-drifting {a ring 0.09 % fast with the detector asserted is unlocked} -body {
    set dts {}
    for {set index 0} {$index < 40} {incr index} {
        lappend dts [expr {$index < 24 ? ($index % 2 ? -3.0 : 3.0) : 5.0 - 2.25 * ($index - 24)}]
    }
    parts [measure::lock_decision [run_cycles dts $dts freqs [lrepeat 40 6.0054e9]] 6.0e9 0.001 20e-12]
} -result {0 22 28.75 1 0.090}

test lock-plus-33 {a run whose dt ends at +33 ps with code +3 is unlocked} -body {
    set dts {}
    for {set index 0} {$index < 40} {incr index} {
        lappend dts [expr {$index < 30 ? ($index % 2 ? -3.0 : 3.0) : 3.3 * ($index - 29)}]
    }
    set cycles [run_cycles dts $dts]
    list [parts [measure::lock_decision $cycles 6.0e9 0.001 20e-12]] [lindex $cycles end 3]
} -result {{0 22 33.00 6 0.000} 3}

test lock-one-sided {code -1 through the last 16 cycles while dt drifts to -14 ps is unlocked} -body {
    set dts {}
    for {set index 0} {$index < 40} {incr index} {
        lappend dts [expr {$index < 23 ? ($index % 2 ? -3.0 : 3.0) : -5.0 - 9.0 * ($index - 23) / 16.0}]
    }
    parts [measure::lock_decision [run_cycles dts $dts freqs [lrepeat 40 6.0012e9]] 6.0e9 0.001 20e-12]
} -result {0 22 14.00 0 0.020}

test lock-one-change {one change of sign in the last 16 cycles is unlocked} -body {
    set dts [concat [lrepeat 32 3.0] [lrepeat 8 -3.0]]
    parts [measure::lock_decision [run_cycles dts $dts] 6.0e9 0.001 20e-12]
} -result {0 22 3.00 1 0.000}

test lock-two-changes {two changes of sign in the last 16 cycles lock} -body {
    set dts [concat [lrepeat 28 3.0] [lrepeat 6 -3.0] [lrepeat 6 3.0]]
    parts [measure::lock_decision [run_cycles dts $dts] 6.0e9 0.001 20e-12]
} -result {1 22 3.00 2 0.000}

test lock-changes-window {changes of sign before the last 16 cycles do not count} -body {
    set dts [concat [lrepeat 24 3.0] [lrepeat 16 -3.0]]
    set early [measure::lock_decision [run_cycles dts $dts] 6.0e9 0.001 20e-12]
    set dts [concat [lrepeat 25 3.0] [lrepeat 15 -3.0]]
    set late [measure::lock_decision [run_cycles dts $dts] 6.0e9 0.001 20e-12]
    list [dict get $early sign_changes] [dict get $late sign_changes]
} -result {0 1}

test lock-bound-half {dt of 15 ps fails a 10 ps bound and passes a 20 ps bound} -body {
    set dts {}
    for {set index 0} {$index < 40} {incr index} {
        lappend dts [expr {$index % 2 ? -15.0 : 15.0}]
    }
    list [dict get [measure::lock_decision [run_cycles dts $dts] 6.0e9 0.001 10e-12] locked] \
         [dict get [measure::lock_decision [run_cycles dts $dts] 6.0e9 0.001 20e-12] locked]
} -result {0 1}

test lock-bound-early {a large early dt is out of bound like a late one} -body {
    set dts {}
    for {set index 0} {$index < 40} {incr index} {
        lappend dts [expr {$index == 36 ? -25.0 : ($index % 2 ? -3.0 : 3.0)}]
    }
    parts [measure::lock_decision [run_cycles dts $dts] 6.0e9 0.001 20e-12]
} -result {0 22 25.00 13 0.000}

test lock-bound-window {only dt in the last 16 cycles is bounded} -body {
    set inside {}
    set before {}
    for {set index 0} {$index < 40} {incr index} {
        set dt [expr {$index % 2 ? -3.0 : 3.0}]
        lappend inside [expr {$index == 24 ? 40.0 : $dt}]
        lappend before [expr {$index == 23 ? -40.0 : $dt}]
    }
    list [dict get [measure::lock_decision [run_cycles dts $inside] 6.0e9 0.001 20e-12] locked] \
         [dict get [measure::lock_decision [run_cycles dts $before] 6.0e9 0.001 20e-12] locked]
} -result {0 1}

test lock-held-sixteen {the detector asserted for the last 16 cycles locks} -body {
    set levels [concat [lrepeat 24 0] [lrepeat 16 1]]
    parts [measure::lock_decision [run_cycles levels $levels] 6.0e9 0.001 20e-12]
} -result {1 16 3.00 15 0.000}

test lock-held-fifteen {the detector asserted for the last 15 cycles is unlocked} -body {
    set levels [concat [lrepeat 25 0] [lrepeat 15 1]]
    parts [measure::lock_decision [run_cycles levels $levels] 6.0e9 0.001 20e-12]
} -result {0 15 3.00 15 0.000}

test lock-break {a break in the detector restarts the held count} -body {
    set levels [concat [lrepeat 18 0] [lrepeat 10 1] 0 [lrepeat 11 1]]
    set result [measure::lock_decision [run_cycles levels $levels] 6.0e9 0.001 20e-12]
    list [dict get $result locked] [dict get $result lock_held_cycles] \
         [close_to [dict get $result lock_time] 72.5e-9 1e-15]
} -result {0 11 ok}

test lock-dropped {a detector released at the last cycle is unlocked} -body {
    set levels [concat [lrepeat 18 0] [lrepeat 21 1] 0]
    set result [measure::lock_decision [run_cycles levels $levels] 6.0e9 0.001 20e-12]
    list [dict get $result locked] [dict get $result lock_held_cycles] [dict get $result lock_time]
} -result {0 0 -1}

test lock-voltage {detector voltages at the ss supply are read as levels} -body {
    set levels [concat [lrepeat 20 0.02] [lrepeat 20 0.665]]
    set result [measure::lock_decision [run_cycles levels $levels] 6.0e9 0.001 20e-12]
    list [dict get $result locked] [dict get $result lock_held_cycles]
} -result {1 20}

test lock-frequency-high {a mean 0.5 % high is unlocked} -body {
    parts [measure::lock_decision [run_cycles freqs [lrepeat 40 6.03e9]] 6.0e9 0.001 20e-12]
} -result {0 22 3.00 15 0.500}

test lock-frequency-low {a mean 0.5 % low is unlocked} -body {
    parts [measure::lock_decision [run_cycles freqs [lrepeat 40 5.97e9]] 6.0e9 0.001 20e-12]
} -result {0 22 3.00 15 0.500}

test lock-frequency-window {only the last 16 frequencies are averaged} -body {
    set early [tail [lrepeat 40 3.2e9] 16 6.0e9]
    set late  [tail [lrepeat 40 6.0e9] 16 6.12e9]
    list [parts [measure::lock_decision [run_cycles freqs $early] 6.0e9 0.001 20e-12]] \
         [parts [measure::lock_decision [run_cycles freqs $late] 6.0e9 0.001 20e-12]]
} -result {{1 22 3.00 15 0.000} {0 22 3.00 15 2.000}}

test lock-early-missing {a missing dt before the last 16 cycles is allowed} -body {
    set cycles [run_cycles]
    lset cycles 0 2 ""
    dict get [measure::lock_decision $cycles 6.0e9 0.001 20e-12] locked
} -result 1

test lock-late-missing {a missing dt in the last 16 cycles fails} -body {
    set cycles [run_cycles]
    lset cycles 30 2 ""
    measure::lock_decision $cycles 6.0e9 0.001 20e-12
} -returnCodes error -match glob -result {time error at 7.5e-8 is not a finite number*}

test lock-fifteen {fifteen cycles fail} -body {
    measure::lock_decision [lrange [run_cycles] 0 14] 6.0e9 0.001 20e-12
} -returnCodes error -result {15 cycles, at least 16 needed}

test lock-garbled-cycle {a cycle without its frequency fails} -body {
    set cycles [run_cycles]
    lset cycles 5 [lrange [lindex $cycles 5] 0 3]
    measure::lock_decision $cycles 6.0e9 0.001 20e-12
} -returnCodes error -match glob -result {cycle is not*}

test lock-garbled-list {an unbalanced list fails} -body {
    measure::lock_decision "\{0 1 0 1 6e9" 6.0e9 0.001 20e-12
} -returnCodes error -result {cycles is not a list}

test lock-word-level {a level that is not a number fails} -body {
    set cycles [run_cycles]
    lset cycles 39 1 high
    measure::lock_decision $cycles 6.0e9 0.001 20e-12
} -returnCodes error -match glob -result {lock level is not*}

test lock-bad-code {a code of 0 fails} -body {
    set cycles [run_cycles]
    lset cycles 33 3 0
    measure::lock_decision $cycles 6.0e9 0.001 20e-12
} -returnCodes error -match glob -result {code at * is not -3, -1, 1 or 3: '0'}

test lock-nan-frequency {a nan frequency fails} -body {
    set cycles [run_cycles]
    lset cycles 39 4 nan
    measure::lock_decision $cycles 6.0e9 0.001 20e-12
} -returnCodes error -match glob -result {frequency is not*}

test lock-decreasing {cycle times that run backwards fail} -body {
    set cycles [run_cycles]
    lset cycles 20 0 1e-9
    measure::lock_decision $cycles 6.0e9 0.001 20e-12
} -returnCodes error -match glob -result {cycle times decrease at 1e-9}

test lock-zero-bound {a bound of zero fails} -body {
    measure::lock_decision [run_cycles] 6.0e9 0.001 0
} -returnCodes error -match glob -result {*must be positive*}

test lock-zero-target {a target of zero fails} -body {
    measure::lock_decision [run_cycles] 0 0.001 20e-12
} -returnCodes error -match glob -result {*must be positive*}

# ------------------------------------------------------------------------------
# measure::quarter_time
# ------------------------------------------------------------------------------

# dt of 80 ps decaying by exp(-k/5) a cycle of 2.5 ns, from a first sample
# at 10 ns. Between cycles 6 and 7 the line reaches 20 ps at 6.9394 cycles.
proc decay {sign} {
    set samples {}
    for {set cycle 0} {$cycle < 20} {incr cycle} {
        lappend samples [list [expr {10e-9 + $cycle * 2.5e-9}] [expr {$sign * 80e-12 * exp(-$cycle / 5.0)}]]
    }
    return $samples
}

proc decay_answer {} {
    set dt6 [expr {80.0 * exp(-1.2)}]
    set dt7 [expr {80.0 * exp(-1.4)}]
    return [expr {(6 + ($dt6 - 20.0) / ($dt6 - $dt7)) * 2.5e-9}]
}

test quarter-late {a late start decays to a quarter between cycles} -body {
    close_to [measure::quarter_time [decay 1]] [decay_answer] 1e-15
} -result ok

test quarter-early {an early start decays to a quarter at the same time} -body {
    close_to [measure::quarter_time [decay -1]] [decay_answer] 1e-15
} -result ok

test quarter-overshoot {an error that swings across enters on its own side} -body {
    close_to [measure::quarter_time {{0 80e-12} {1e-9 60e-12} {2e-9 30e-12} {3e-9 -10e-12}}] 2.25e-9 1e-18
} -result ok

test quarter-jump {an error that jumps across the band in one cycle enters at its near edge} -body {
    close_to [measure::quarter_time {{0 -80e-12} {1e-9 -60e-12} {2e-9 40e-12}}] 1.4e-9 1e-18
} -result ok

test quarter-exact {a sample exactly at the quarter is the answer} -body {
    close_to [measure::quarter_time {{1e-9 40e-12} {2e-9 20e-12} {3e-9 10e-12}}] 2e-9 1e-18
} -result ok

test quarter-never {an error that never falls to a quarter fails} -body {
    measure::quarter_time {{0 80e-12} {1e-9 60e-12} {2e-9 30e-12}}
} -returnCodes error -match glob -result {the time error never falls*}

test quarter-zero {a first error of zero fails} -body {
    measure::quarter_time {{0 0} {1e-9 1e-12}}
} -returnCodes error -result {the first time error is zero}

test quarter-one {a single sample fails} -body {
    measure::quarter_time {{0 80e-12}}
} -returnCodes error -match glob -result {at least two*}

test quarter-word {a time error that is not a number fails} -body {
    measure::quarter_time {{0 80e-12} {1e-9 late}}
} -returnCodes error -match glob -result {time error is not*}

test quarter-garbled {a sample without its dt fails} -body {
    measure::quarter_time {{0 80e-12} {1e-9}}
} -returnCodes error -match glob -result {sample is not*}

test quarter-decreasing {sample times that do not increase fail} -body {
    measure::quarter_time {{0 80e-12} {1e-9 40e-12} {1e-9 10e-12}}
} -returnCodes error -match glob -result {sample times do not increase*}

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

# ------------------------------------------------------------------------------
# measure::rms_difference and first_sign_change
# ------------------------------------------------------------------------------

test rms-known {rms of the differences over the scale} -body {
    close_to [measure::rms_difference {1e-12 -2e-12 3e-12 0} {4e-12 2e-12 3e-12 0} 10e-12] 0.25 1e-12
} -result ok

test rms-lengths {lists of two lengths fail} -body {
    measure::rms_difference {1e-12 2e-12} {1e-12} 1e-12
} -returnCodes error -match glob -result {two lists of equal*}

test rms-empty-value {an empty time error fails} -body {
    measure::rms_difference {1e-12 {}} {1e-12 2e-12} 1e-12
} -returnCodes error -match glob -result {time error*}

test peak-known {largest difference over the scale} -body {
    close_to [measure::peak_difference {1e-12 -2e-12 3e-12} {4e-12 2e-12 3e-12} 10e-12] 0.4 1e-12
} -result ok

test peak-scale {a scale that is not positive fails} -body {
    measure::peak_difference {1e-12} {2e-12} 0
} -returnCodes error -match glob -result {scale 0 must be positive}

test sign-change-known {index of the first value of the other sign} -body {
    measure::first_sign_change {80e-12 40e-12 5e-12 -3e-12 2e-12}
} -result 3

test sign-change-never {values of one sign fail} -body {
    measure::first_sign_change {80e-12 40e-12 5e-12}
} -returnCodes error -match glob -result {*never change sign*}

cleanupTests
