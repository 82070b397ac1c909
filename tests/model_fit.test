# ==============================================================================
# model_fit.test  known-answer tests of the model fit measurements
# ==============================================================================

package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib model_fit.tcl]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc close_to {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value is not within $tolerance of $expected"
}

# Waveform of 0 and 0.7 V with 5 ps edges, from a list of {time level} steps
proc stepped {steps stop} {
    set times  {0}
    set values [list [lindex $steps 0 1]]
    foreach step [lrange $steps 1 end] {
        lassign $step time level
        lappend times $time [expr {$time + 5e-12}]
        lappend values [lindex $values end] $level
    }
    lappend times $stop
    lappend values [lindex $values end]
    return [list $times $values]
}

# ref rises at 100 ps and the ring output at 250, 410 and 570 ps, each edge
# crossing mid supply 2.5 ps after it starts
proc start_waves {} {
    lassign [stepped {{0 0} {100e-12 0.7}} 700e-12] times ref
    lassign [stepped {{0 0} {250e-12 0.7} {330e-12 0} {410e-12 0.7} {490e-12 0} {570e-12 0.7}} 700e-12] osc_times osc
    set all [lsort -real -unique [concat $times $osc_times]]
    set ref_values [lmap time $all {interpolate $times $ref $time}]
    set osc_values [lmap time $all {interpolate $osc_times $osc $time}]
    return [list $all $ref_values $osc_values]
}

proc interpolate {times values at} {
    foreach time0 [lrange $times 0 end-1] time1 [lrange $times 1 end] \
            value0 [lrange $values 0 end-1] value1 [lrange $values 1 end] {
        if {$at >= $time0 && $at <= $time1} {
            if {$time1 == $time0} {
                return $value1
            }
            return [expr {$value0 + ($value1 - $value0) * ($at - $time0) / ($time1 - $time0)}]
        }
    }
    error "time $at is outside the waveform"
}

proc clock_edges {first period count} {
    set edges {}
    for {set index 0} {$index < $count} {incr index} {
        lappend edges [expr {$first + $index * $period}]
    }
    return $edges
}

set two_bands {{0 3.0e9 2.8e9} {4 4.0e9 3.6e9}}

# ------------------------------------------------------------------------------
# fit::start_delay
# ------------------------------------------------------------------------------

test start-delay {ring edge at 252.5 ps after ref at 102.5 ps gives 150 ps} -body {
    lassign [start_waves] times ref osc
    close_to [fit::start_delay $times $ref $osc 0.35] 150e-12 0.01e-12
} -result ok

test start-delay-swapped {ref and osc swapped fail, because the ring would come first} -body {
    lassign [start_waves] times ref osc
    fit::start_delay $times $osc $ref 0.35
} -returnCodes error -match glob -result {*ahead of the ref edge*}

test start-delay-running {a ring that rises before ref fails} -body {
    lassign [start_waves] times ref osc
    lassign [stepped {{0 0} {50e-12 0.7} {120e-12 0} {250e-12 0.7}} 700e-12] osc_times osc
    fit::start_delay $times $ref [lmap time $times {interpolate $osc_times $osc $time}] 0.35
} -returnCodes error -match glob -result {*ahead of the ref edge*}

test start-delay-stopped {a ring that never rises fails} -body {
    lassign [start_waves] times ref osc
    fit::start_delay $times $ref [lmap value $osc {expr {0.0}}] 0.35
} -returnCodes error -result {the ring never starts}

test start-delay-no-ref {a ref that never rises fails} -body {
    lassign [start_waves] times ref osc
    fit::start_delay $times [lmap value $ref {expr {0.0}}] $osc 0.35
} -returnCodes error -result {ref never rises}

test start-delay-garbled {a nan sample fails} -body {
    lassign [start_waves] times ref osc
    fit::start_delay $times [lreplace $ref 3 3 nan] $osc 0.35
} -returnCodes error -match glob -result {*not a finite number*}

# ------------------------------------------------------------------------------
# fit::divider_delay
# ------------------------------------------------------------------------------

test divider-delay-n15 {fb 97 ps after clk edge 15 at 6 GHz} -body {
    set clocks [clock_edges 100e-12 [expr {1 / 6.0e9}] 18]
    set fb [expr {[lindex $clocks 14] + 97e-12}]
    close_to [fit::divider_delay 50e-12 $clocks [list $fb [expr {$fb + 2.5e-9}]] 15] 97e-12 0.01e-12
} -result ok

test divider-delay-n8 {fb 60 ps after clk edge 8 at 3.2 GHz} -body {
    set clocks [clock_edges 100e-12 [expr {1 / 3.2e9}] 10]
    close_to [fit::divider_delay 50e-12 $clocks [expr {[lindex $clocks 7] + 60e-12}] 8] 60e-12 0.01e-12
} -result ok

test divider-delay-release {edges before the release do not count} -body {
    set clocks [concat {10e-12 40e-12} [clock_edges 100e-12 [expr {1 / 3.2e9}] 10]]
    set fb [expr {[lindex $clocks 9] + 60e-12}]
    close_to [fit::divider_delay 50e-12 $clocks [list 20e-12 $fb] 8] 60e-12 0.01e-12
} -result ok

test divider-delay-late {fb after clk edge 16 at N 15 fails} -body {
    set clocks [clock_edges 100e-12 [expr {1 / 6.0e9}] 18]
    fit::divider_delay 50e-12 $clocks [expr {[lindex $clocks 15] + 20e-12}] 15
} -returnCodes error -result {the first fb edge follows clk edge 16, not 15}

test divider-delay-early {fb after clk edge 7 at N 8 fails} -body {
    set clocks [clock_edges 100e-12 [expr {1 / 3.2e9}] 10]
    fit::divider_delay 50e-12 $clocks [expr {[lindex $clocks 6] + 20e-12}] 8
} -returnCodes error -result {the first fb edge follows clk edge 7, not 8}

test divider-delay-no-fb {no fb edge after the release fails} -body {
    fit::divider_delay 50e-12 [clock_edges 100e-12 1e-10 10] {20e-12} 8
} -returnCodes error -result {no fb edge after the release}

test divider-delay-ratio {a ratio that is not a positive integer fails} -body {
    fit::divider_delay 50e-12 [clock_edges 100e-12 1e-10 10] {1e-9} 8.5
} -returnCodes error -match glob -result {ratio must be*}

test divider-delay-garbled {a word among the clk edges fails} -body {
    fit::divider_delay 50e-12 {100e-12 x} {1e-9} 1
} -returnCodes error -match glob -result {*not a finite number*}

# ------------------------------------------------------------------------------
# fit::parity_delays
# ------------------------------------------------------------------------------

test parity-delays-every-ratio {each ratio takes the delay of its parity} -body {
    fit::parity_delays {8 94.6 9 97.4} {8 9 10 11 12 13 14 15}
} -result {8 94.6 9 97.4 10 94.6 11 97.4 12 94.6 13 97.4 14 94.6 15 97.4}

test parity-delays-missing {a parity without a run fails} -body {
    fit::parity_delays {8 94.6} {8 9}
} -returnCodes error -result {no divider run of the parity of N 9}

test parity-delays-twice {two runs of one parity fail} -body {
    fit::parity_delays {8 94.6 10 94.7} {8 9}
} -returnCodes error -result {two measured ratios of the parity of N 10}

# ------------------------------------------------------------------------------
# fit::band_frequency and fit::nearest_band
# ------------------------------------------------------------------------------

test band-frequency-between {band 2 lies halfway between bands 0 and 4} -body {
    list [close_to [fit::band_frequency $two_bands 2 0]  3.5e9  1] \
         [close_to [fit::band_frequency $two_bands 2 64] 3.2e9  1] \
         [close_to [fit::band_frequency $two_bands 1 32] 3.125e9 1]
} -result {ok ok ok}

test band-frequency-ends {measured bands give their own fmax} -body {
    list [close_to [fit::band_frequency $two_bands 0 0] 3.0e9 1] \
         [close_to [fit::band_frequency $two_bands 4 0] 4.0e9 1]
} -result {ok ok}

test band-frequency-outside {a band above the measured ones fails} -body {
    fit::band_frequency $two_bands 5 0
} -returnCodes error -match glob -result {band 5 is outside*}

test band-frequency-order {bands that descend fail} -body {
    fit::band_frequency [lreverse $two_bands] 2 0
} -returnCodes error -match glob -result {*do not ascend*}

test band-frequency-garbled {a short band entry fails} -body {
    fit::band_frequency {{0 3.0e9} {4 4.0e9 3.6e9}} 2 0
} -returnCodes error -match glob -result {band entry is not*}

test nearest-band-low {3.15 GHz at fine 32 is nearest band 1 (3.125 GHz)} -body {
    fit::nearest_band $two_bands 32 3.15e9
} -result 1

test nearest-band-high {3.75 GHz at fine 32 is nearest band 4 (3.8 GHz)} -body {
    fit::nearest_band $two_bands 32 3.75e9
} -result 4

test nearest-band-tie {a target halfway between two bands keeps the lower} -body {
    fit::nearest_band $two_bands 0 3.125e9
} -result 0

# ------------------------------------------------------------------------------
# fit::measured_bands
# ------------------------------------------------------------------------------

test measured-bands-4 {every fourth band and the top one} -body {
    fit::measured_bands 4
} -result {0 4 8 12 16 20 24 28 32 36 40 44 48 52 56 60 63}

test measured-bands-7 {every seventh band ends on 63 once} -body {
    fit::measured_bands 7
} -result {0 7 14 21 28 35 42 49 56 63}

# ------------------------------------------------------------------------------
# fit::tdc_thresholds
# ------------------------------------------------------------------------------

# Search results stand in for tdc::thresholds, which keeps the TDC library
# from being loaded.
namespace eval tdc {}
proc tdc::thresholds {corner codes outputs} {
    return $::tdc_found
}

set tdc_found {
    127 {lo -19.5 mid 0.4 hi 20.2 flag 40.1}
    0   {lo -1.0 mid 0.2 hi 1.3 flag 2.5}
    64  {lo -9.6 mid 0.3 hi 10.4 flag 21.3}
    22  {lo -4.1 mid 0.25 hi 4.6 flag 9.0}
}

test tdc-thresholds-rows {rows come in ascending code with lo, mid, hi and flag} -body {
    fit::tdc_thresholds {} $root
} -result {{0 -1.0 0.2 1.3 2.5} {22 -4.1 0.25 4.6 9.0} {64 -9.6 0.3 10.4 21.3} {127 -19.5 0.4 20.2 40.1}}

test tdc-thresholds-missing-code {a code without a result fails} -body {
    set tdc_found [dict remove $tdc_found 22]
    fit::tdc_thresholds {} $root
} -returnCodes error -result {tdc::thresholds gave no result for code 22}

test tdc-thresholds-missing-output {a code without its flag threshold fails} -body {
    dict set tdc_found 22 {lo -4.1 mid 0.25 hi 4.6}
    fit::tdc_thresholds {} $root
} -returnCodes error -result {tdc::thresholds gave no flag threshold at code 22}

test tdc-thresholds-garbled {a threshold that is not a number fails} -body {
    dict set tdc_found 22 {lo -4.1 mid nan hi 4.6 flag 9.0}
    fit::tdc_thresholds {} $root
} -returnCodes error -match glob -result {mid threshold at code 22 is not a finite number*}

cleanupTests
