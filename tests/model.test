# ==============================================================================
# model.test  known-answer tests of the phase model library
# ==============================================================================

package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root benches lib spice.tcl]
source [file join $root benches lib model.tcl]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc close_to {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value is not within $tolerance of $expected"
}

# Two measured bands 8 apart, the upper 0.8 GHz faster, fine span 426 MHz
set params [dict create \
    bands      {{32 5.759e9 5.333e9} {40 6.559e9 6.133e9}} \
    tdc        {{0 -0.5 0.0 0.5 1.0} {127 -20.0 0.3 20.0 42.0}} \
    start_ps   {121 130 139 148 157 166 175 184} \
    divider_ps 97.0]

# ------------------------------------------------------------------------------
# Frequency of the codes
# ------------------------------------------------------------------------------

test frequency-fine {32 fine loads take half the span} -body {
    close_to [model::frequency $params 32 32.0] 5.546e9 1.0
} -result ok

test frequency-band {a band between two measured ones is interpolated} -body {
    close_to [model::frequency $params 36 0.0] 6.159e9 1.0
} -result ok

test frequency-scale {the scale factor multiplies} -body {
    close_to [model::frequency $params 40 64.0 0.97] [expr {0.97 * 6.133e9}] 1.0
} -result ok

test frequency-ends {bands past the measured ones hold the end value} -body {
    list [close_to [model::frequency $params 20 0.0] 5.759e9 1.0] \
         [close_to [model::frequency $params 63 0.0] 6.559e9 1.0]
} -result {ok ok}

test pwl-single {a single point is held flat} -body {
    model::pwl v(band) {{37 6.0}}
} -result {pwl(v(band), 37, 6, 38, 6)}

# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

test params-defaults {a divider delay for all N and one nominal slot} -body {
    set checked [model::check_params $params]
    list [dict get $checked divider_n_ps] [dict get $checked slots]
} -result {{97.0 97.0 97.0 97.0 97.0 97.0 97.0 97.0} {{1.0 0.0}}}

test params-reversed-gain {a fine gain of the wrong sign is accepted} -body {
    set reversed [dict replace $params bands {{32 5.333e9 5.759e9}}]
    dict get [model::check_params $reversed] bands
} -result {{32 5.333e9 5.759e9}}

test params-missing {a missing key fails} -body {
    model::check_params [dict remove $params tdc]
} -returnCodes error -result {model parameters have no tdc}

test params-order {bands out of order fail} -body {
    model::check_params [dict replace $params bands {{40 6.5e9 6.1e9} {32 5.7e9 5.3e9}}]
} -returnCodes error -match glob -result {band rows must ascend*}

test params-garbled {a TDC row with a word fails} -body {
    model::check_params [dict replace $params tdc {{127 -20 x 20 42}}]
} -returnCodes error -match glob -result {TDC row holds a value that is not a number*}

test params-trims {start delays for fewer than 8 trims fail} -body {
    model::check_params [dict replace $params start_ps {121 130}]
} -returnCodes error -match glob -result {start_ps must hold 8 values*}

test params-slot {a slot without its offset fails} -body {
    model::check_params [dict replace $params slots {{0.99}}]
} -returnCodes error -match glob -result {slot is not*}

# ------------------------------------------------------------------------------
# Cycle log
# ------------------------------------------------------------------------------

test log-columns {cycle records, actions and reads} -body {
    set records [model::read_log [file join $cases model_log.cycles]]
    list [dict get $records cycle] [dict get $records band] [dict get $records fine_word] \
         [dict get $records locked] [dict get $records actions] [dict get $records reads]
} -result {{1 2} {0 37} {0 637338} {0 1} {0 2} {1 33282}}

test log-short-row {a cycle line with too few fields fails} -body {
    model::read_log [file join $cases model_short_row.cycles]
} -returnCodes error -match glob -result {cycle log line 2 is garbled*}

test log-kind {a line of an unknown kind fails} -body {
    model::read_log [file join $cases model_bad_kind.cycles]
} -returnCodes error -match glob -result {cycle log line 2 is garbled*}

test log-missing {a missing log fails} -body {
    model::read_log [file join $cases no_such.cycles]
} -returnCodes error -match glob -result {no cycle log*}

test log-empty {a log without cycles fails} -body {
    model::read_log [file join $cases empty.data]
} -returnCodes error -match glob -result {*holds no cycle}

# ------------------------------------------------------------------------------
# Samples on whole periods
# ------------------------------------------------------------------------------

test samples-known {dt in seconds and the frequency in hertz of each logged edge} -body {
    set records [dict create cycle {1 2}]
    set wave [dict create time {0 2.5e-9 5e-9} v(err) {0 85.0 -12.5} v(freq) {6.0 6.0 5.99} v(q_run) {0 0 1}]
    model::add_samples records $wave
    list [dict get $records dt] [dict get $records frequency] [dict get $records ring]
} -result {{8.5e-11 -1.25e-11} {6000000000.0 5990000000.0} {0 1}}

test samples-off-edge {a sample off its edge fails} -body {
    set records [dict create cycle {1}]
    set wave [dict create time {0 2.4e-9} v(err) {0 1} v(freq) {6 6} v(q_run) {1 1}]
    model::add_samples records $wave
} -returnCodes error -match glob -result {sample 1 lies at*}

test samples-short {a waveform that ends early fails} -body {
    set records [dict create cycle {1 2 3}]
    set wave [dict create time {0 2.5e-9} v(err) {0 1} v(freq) {6 6} v(q_run) {1 1}]
    model::add_samples records $wave
} -returnCodes error -match glob -result {no sample at cycle 2*}

cleanupTests
