# ==============================================================================
# tdc_search.test  known-answer tests of the TDC threshold search
# ==============================================================================

package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib tdc_search.tcl]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc close_to {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value is not within $tolerance of $expected"
}

# Output that is high from each rise to the following fall, sampled every ps
proc pulses {edges stop} {
    set times  {}
    set values {}
    for {set step 0} {$step * 1e-12 <= $stop} {incr step} {
        set time  [expr {$step * 1e-12}]
        set level 0.0
        foreach {rise fall} $edges {
            if {$time >= $rise && $time < $fall} {
                set level 0.7
            }
        }
        lappend times $time
        lappend values $level
    }
    return [list $times $values]
}

# Ramp from 0 to 0.7 V over 10 ps that starts at the given time
proc ramp {start times} {
    set values {}
    foreach time $times {
        lappend values [expr {min(0.7, max(0.0, ($time - $start) / 10e-12 * 0.7))}]
    }
    return $values
}

# Columns of a tap run: ports rise at 60 ps, fb later by skew (ps), each
# tap at its own delay (ps) after its port
proc tap_waves {delays {twice {}} {skew 0}} {
    set times {}
    for {set step 0} {$step <= 400} {incr step} {
        lappend times [expr {$step * 1e-12}]
    }
    set waves [dict create time $times]
    dict set waves ref [ramp 55e-12 $times]
    dict set waves fb  [ramp [expr {(55 + $skew) * 1e-12}] $times]
    foreach {tap delay} $delays {
        set start [expr {[string match xtdc.fb_* $tap] ? 55 + $skew : 55}]
        set values [ramp [expr {($start + $delay) * 1e-12}] $times]
        if {$tap eq $twice} {
            set values [lmap value $values time $times {expr {$time > 300e-12 && $time < 320e-12 ? 0.0 : $value}}]
        }
        dict set waves $tap $values
    }
    return $waves
}

set tap_delays {
    xtdc.ref_lo 40 xtdc.fb_lo 50 xtdc.ref_mid 30 xtdc.fb_mid 30
    xtdc.ref_hi 52 xtdc.fb_hi 40 xtdc.ref_flag 90 xtdc.fb_flag 65
}

# Corner of a run with a stand-in netlist in a fresh folder
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] tdc_search_[pid]]

proc stand_in_corner {name netlist} {
    set dir [file join $::scratch $name]
    file delete -force $dir
    file mkdir $dir
    set header [file join $dir header.spice]
    set handle [open $header w]
    puts $handle "* stand-in corner"
    close $handle
    set cells [file join $dir cells.spice]
    set handle [open $cells w]
    puts $handle $netlist
    close $handle
    return [dict create vdd 0.7 dir $dir header $header netlist $cells]
}

# One search on an ideal comparator that reads 1 above the given threshold
proc comparator_search {threshold low high} {
    set corner [stand_in_corner comparator \
        "Vout out 0 {dt > $threshold ? 0.7 : 0}\nRout out 0 1k"]
    set control [concat [list "let half = 0.35"] \
        [tdc::search_control step out $low $high 5 10p]]
    set log [spice::run $corner comparator [string map {@step@ 1p} [join [list \
        ".param dt=0" ".control" [join $control \n] ".endc"] \n]]]
    return [tdc::search_result $log step]
}

# ------------------------------------------------------------------------------
# tdc::wrong_decisions
# ------------------------------------------------------------------------------

set wave [pulses {100e-12 300e-12 500e-12 700e-12} 1e-9]

test decisions-right {levels read at each capture match} -body {
    tdc::wrong_decisions {*}$wave 0.35 {200e-12 400e-12 600e-12 800e-12} {1 0 1 0}
} -result 0

test decisions-swapped {expected bits in the other order are all wrong} -body {
    tdc::wrong_decisions {*}$wave 0.35 {200e-12 400e-12 600e-12 800e-12} {0 1 0 1}
} -result 4

test decisions-one {one wrong bit among four} -body {
    tdc::wrong_decisions {*}$wave 0.35 {200e-12 400e-12 600e-12 800e-12} {1 0 0 0}
} -result 1

test decisions-edge {a capture on the falling edge reads the level before it} -body {
    tdc::wrong_decisions {*}$wave 0.35 {299e-12 300e-12} {1 0}
} -result 0

test decisions-level {a level above the output high reads every bit low} -body {
    tdc::wrong_decisions {*}$wave 0.8 {200e-12 400e-12} {1 0}
} -result 1

test decisions-outside {a capture after the waveform fails} -body {
    tdc::wrong_decisions {*}$wave 0.35 {2e-9} {1}
} -returnCodes error -match glob -result {capture time * lies outside*}

test decisions-bad-bit {an expected bit of 2 fails} -body {
    tdc::wrong_decisions {*}$wave 0.35 {200e-12} {2}
} -returnCodes error -match glob -result {*neither 0 nor 1}

test decisions-unequal {captures without their bits fail} -body {
    tdc::wrong_decisions {*}$wave 0.35 {200e-12 400e-12} {1}
} -returnCodes error -match glob -result {2 capture times and 1 expected*}

test decisions-empty {no capture fails} -body {
    tdc::wrong_decisions {*}$wave 0.35 {} {}
} -returnCodes error -match glob -result {0 capture times*}

test decisions-nan {a nan output value fails} -body {
    tdc::wrong_decisions {0 1e-9 2e-9} {0 nan 0} 0.35 {1e-9} {1}
} -returnCodes error -match glob -result {*not a number}

test decisions-short {values shorter than times fail} -body {
    tdc::wrong_decisions {0 1e-9 2e-9} {0 0} 0.35 {1e-9} {1}
} -returnCodes error -match glob -result {3 times and 2 values}

# ------------------------------------------------------------------------------
# tdc::predict
# ------------------------------------------------------------------------------

test predict-signs {hi above and lo below the centre by their tap differences} -body {
    set predicted [tdc::predict [tap_waves $tap_delays] 0.35]
    list \
        [close_to [expr {[lindex [dict get $predicted lo] 0] * 1e12}] -10 0.01] \
        [close_to [expr {[lindex [dict get $predicted mid] 0] * 1e12}] 0 0.01] \
        [close_to [expr {[lindex [dict get $predicted hi] 0] * 1e12}] 12 0.01] \
        [close_to [expr {[lindex [dict get $predicted flag] 0] * 1e12}] 25 0.01]
} -result {ok ok ok ok}

test predict-inputs {the later tap of each arbiter sets its input time} -body {
    set predicted [tdc::predict [tap_waves $tap_delays] 0.35]
    list \
        [close_to [expr {[lindex [dict get $predicted lo] 1] * 1e12}] 110 0.01] \
        [close_to [expr {[lindex [dict get $predicted flag] 1] * 1e12}] 150 0.01]
} -result {ok ok}

test predict-skew {a later fb port gives the skew and leaves the predictions} -body {
    set predicted [tdc::predict [tap_waves $tap_delays {} 4] 0.35]
    list \
        [close_to [expr {[lindex [dict get $predicted mid] 2] * 1e12}] 4 0.01] \
        [close_to [expr {[lindex [dict get $predicted flag] 2] * 1e12}] 4 0.01] \
        [close_to [expr {[lindex [dict get $predicted hi] 0] * 1e12}] 12 0.01]
} -result {ok ok ok}

test predict-twice {a tap that rises twice fails} -body {
    tdc::predict [tap_waves $tap_delays xtdc.fb_hi] 0.35
} -returnCodes error -match glob -result {xtdc.fb_hi rises 2 times*}

test predict-missing {a tap left out of the run fails} -body {
    tdc::predict [tap_waves [lrange $tap_delays 2 end]] 0.35
} -returnCodes error -match glob -result {*xtdc.ref_lo*}

# ------------------------------------------------------------------------------
# tdc::search_result
# ------------------------------------------------------------------------------

set search_log {
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
search hi_64 1.02583E-11 1.0352E-11 1 1
search lo_64 -9.42262E-12 -9.32887E-12 1 1
search flag_64 2.11454E-11 2.12391E-11 1 0
search mid_64 1.875E-13 2.8125E-13 0 1
search mid_0 2.8125E-13 1.875E-13 1 1
search mid_127 1.875E-13 nan 1 1
}

test result-value {the threshold is the middle of the final bracket} -body {
    close_to [tdc::search_result $search_log hi_64] 10.30515 1e-4
} -result ok

test result-negative {a threshold below zero keeps its sign} -body {
    close_to [tdc::search_result $search_log lo_64] -9.375745 1e-4
} -result ok

test result-no-one {a search that never read 1 fails} -body {
    tdc::search_result $search_log flag_64
} -returnCodes error -match glob -result {search flag_64 did not bracket*}

test result-no-zero {a search that never read 0 fails} -body {
    tdc::search_result $search_log mid_64
} -returnCodes error -match glob -result {search mid_64 did not bracket*}

test result-reversed {a bracket whose ends cross fails} -body {
    tdc::search_result $search_log mid_0
} -returnCodes error -match glob -result {*reversed}

test result-nan {a bracket end that is not a number fails} -body {
    tdc::search_result $search_log mid_127
} -returnCodes error -match glob -result {*not a number: nan}

test result-missing {a search without its line fails} -body {
    tdc::search_result $search_log hi_127
} -returnCodes error -result {search hi_127 left no result}

test result-prefix {a name is not matched by a longer one} -body {
    tdc::search_result "search hi_640 1e-12 2e-12 1 1" hi_64
} -returnCodes error -result {search hi_64 left no result}

# ------------------------------------------------------------------------------
# Bisection in ngspice
# ------------------------------------------------------------------------------

test bisect-positive {a comparator at +3.70 ps is found within 0.1 ps} -body {
    close_to [comparator_search 3.7e-12 2.1e-12 5.3e-12] 3.7 0.1
} -result ok

test bisect-negative {a comparator at -12.30 ps is found within 0.1 ps} -body {
    close_to [comparator_search -12.3e-12 -13.9e-12 -10.7e-12] -12.3 0.1
} -result ok

test bisect-low-end {a threshold 0.05 ps inside the low end is still bracketed} -body {
    close_to [comparator_search 2.15e-12 2.1e-12 5.3e-12] 2.15 0.1
} -result ok

test bisect-above {a threshold above the window fails} -body {
    comparator_search 8e-12 2.1e-12 5.3e-12
} -returnCodes error -match glob -result {search step did not bracket*}

test bisect-below {a threshold below the window fails} -body {
    comparator_search -1e-12 2.1e-12 5.3e-12
} -returnCodes error -match glob -result {search step did not bracket*}

# ------------------------------------------------------------------------------
# tdc::thresholds inputs
# ------------------------------------------------------------------------------

test thresholds-output {an output the TDC does not have fails} -body {
    tdc::thresholds {vdd 0.7 dir /nonexistent} {22} {lo nokit}
} -returnCodes error -result {no TDC output nokit}

test thresholds-code {a code above 127 fails} -body {
    tdc::thresholds {vdd 0.7 dir /nonexistent} {128} {mid}
} -returnCodes error -result {Tres code 128 is not in 0..127}

test thresholds-empty {no code fails} -body {
    tdc::thresholds {vdd 0.7 dir /nonexistent} {} {mid}
} -returnCodes error -result {no code or no output to search}

test counts-per-output {window and halvings may be given for each output} -body {
    tdc::search_counts {22} {lo mid} {window {lo 1.6e-12 mid 0.8e-12} halvings {lo 2 mid 4}}
} -result {lo {window 1.6e-12 halvings 2} mid {window 0.8e-12 halvings 4}}

test counts-default {without settings every output takes the default window and halvings} -body {
    tdc::search_counts {22} {hi} {}
} -result [list hi [list window $tdc::window halvings $tdc::halvings]]

test counts-missing {an output left out of a window dict fails} -body {
    tdc::search_counts {22} {lo mid} {window {mid 0.8e-12}}
} -returnCodes error -result {no window for output lo}

test counts-halvings {halvings that are not a whole number fail} -body {
    tdc::search_counts {22} {mid} {halvings 2.5}
} -returnCodes error -result {no halvings for output mid}

test search-windows {each output's search starts on its own window around its prediction} -body {
    set corner [stand_in_corner search_windows "* no cell"]
    set predicted {nominal {22 {lo {-3e-12 100e-12 0.0} mid {0.0 100e-12 0.0}}}}
    catch {tdc::search_cases $corner {22} {lo mid} {nominal {}} windows \
        {window {lo 1.6e-12 mid 0.8e-12} halvings {lo 2 mid 4}} $predicted}
    set deck [spice::text [file join [dict get $corner dir] windows_search.sp]]
    lmap {line value} [regexp -all -inline -line {^let (?:low|high) = (\S+)$} $deck] {
        format %.2f [expr {$value * 1e12}]
    }
} -result {-4.60 -1.40 -0.80 0.80}

test search-windows-skew {a port skew moves the windows of the sources against it} -body {
    set corner [stand_in_corner search_skew "* no cell"]
    set predicted {nominal {22 {mid {0.0 100e-12 3e-12}}}}
    catch {tdc::search_cases $corner {22} {mid} {nominal {}} skewed \
        {window 0.8e-12 halvings 4} $predicted}
    set deck [spice::text [file join [dict get $corner dir] skewed_search.sp]]
    lmap {line value} [regexp -all -inline -line {^let (?:low|high) = (\S+)$} $deck] {
        format %.2f [expr {$value * 1e12}]
    }
} -result {-3.80 -2.20}

# ------------------------------------------------------------------------------
# tdc::seeded_thresholds inputs
# ------------------------------------------------------------------------------

test seeded-no-sigma {a corner without vt_sigma_fin fails} -body {
    tdc::thresholds {vdd 0.7 dir /nonexistent} {22} {mid} mismatch_01
} -returnCodes error -result {the corner gives no vt_sigma_fin (SIGNOFF_VT_SIGMA_FIN)}

test seeded-no-seed {an empty seed list fails} -body {
    tdc::seeded_thresholds {vdd 0.7 dir /nonexistent vt_sigma_fin 0.03} {22} {mid} {} tdc_mismatch {}
} -returnCodes error -result {no seed to search}

test seeded-twice {a seed given twice fails before any run} -body {
    set corner [stand_in_corner seeded_twice [join {
        ".subckt tdc vdd vss"
        "Nup out in vdd vdd pmos_lvt l=20n nfin=4"
        ".ends tdc"} \n]]
    dict set corner vt_sigma_fin 0.03
    tdc::seeded_thresholds $corner {22} {mid} {mismatch_01 mismatch_01} tdc_mismatch {}
} -returnCodes error -result {seed name 'mismatch_01' is not a single word or is given twice}

test seeded-netlists {each seed's drawn netlist is written to the run folder} -body {
    set corner [stand_in_corner seeded_files [join {
        ".subckt tdc vdd vss"
        "Nup out in vdd vdd pmos_lvt l=20n nfin=4"
        ".ends tdc"} \n]]
    dict set corner vt_sigma_fin 0.03
    catch {tdc::seeded_thresholds $corner {22} {mid} {mismatch_01 mismatch_02} tdc_mismatch {}}
    set dir [dict get $corner dir]
    list [file exists [file join $dir tdc_mismatch_mismatch_01.sp]] \
        [file exists [file join $dir tdc_mismatch_mismatch_02.sp]] \
        [regexp {delvtrand=\{dvt_nup\}} [spice::text [file join $dir tdc_mismatch_offsets.sp]]]
} -result {1 1 1}

test options-added {extra options join the fixture's options line of the tap deck} -body {
    set corner [stand_in_corner options_added "* no cell"]
    catch {tdc::tap_cases $corner {22} {nominal {}} taps_added "" 220e-12 noopiter}
    set deck [spice::text [file join [dict get $corner dir] taps_added.sp]]
    string first "$tdc::options noopiter\n" $deck
} -match regexp -result {^[1-9][0-9]*$}

test options-default {without extra options the line is the fixture's own} -body {
    set corner [stand_in_corner options_default "* no cell"]
    catch {tdc::tap_cases $corner {22} {nominal {}} taps_default}
    set deck [spice::text [file join [dict get $corner dir] taps_default.sp]]
    list [regexp -line "^[spice::quote $tdc::options]\$" $deck] [string first noopiter $deck]
} -result {1 -1}

file delete -force $scratch
cleanupTests
