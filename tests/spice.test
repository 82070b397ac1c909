# ==============================================================================
# spice.test  known-answer tests of the ngspice log and wrdata readers
# ==============================================================================

package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root benches lib spice.tcl]

# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------

set clean_log {
Circuit: * dco

Doing analysis at TEMP = 25.000000 and TNOM = 27.000000

Warning: vdd: no DC value, transient time 0 value used

tper                =  1.666667e-10 targ=  3.416667e-10 trig=  1.750000e-10
freq                =  6.000000e+09
ivdd                = -1.500000e-03 from=  1.000000e-09 to=  3.000000e-09
v(out) = 7.000000e-01
}

set error_log {
Circuit: * dco

Error on line 12 : m1 out in vss vss nmos_rvt w=1
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
}

set timestep_log {
Circuit: * loop

Doing analysis at TEMP = 105.000000 and TNOM = 27.000000
doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22: trouble with node "out"
tran simulation(s) aborted
}

set no_analysis_log {
Circuit: * tdc

Note: No compatibility mode selected!
}

# ------------------------------------------------------------------------------
# spice::problems
# ------------------------------------------------------------------------------

test problems-clean {a clean log with a warning has no problem} -body {
    spice::problems $clean_log
} -result {}

test problems-error {an error line is reported} -body {
    spice::problems $error_log
} -result {{Error on line 12 : m1 out in vss vss nmos_rvt w=1}}

test problems-timestep {a timestep abort is reported} -body {
    llength [spice::problems $timestep_log]
} -result 2

test problems-no-analysis {a log without an analysis is reported} -body {
    spice::problems $no_analysis_log
} -result {{no analysis was run}}

test problems-empty {an empty log is reported} -body {
    spice::problems {}
} -result {{no analysis was run}}

# ------------------------------------------------------------------------------
# spice::value
# ------------------------------------------------------------------------------

test value-measure {a measure with trig and targ fields gives its value} -body {
    spice::value $clean_log tper
} -result 1.666667e-10

test value-negative {a negative branch current keeps its sign} -body {
    spice::value $clean_log ivdd
} -result -1.500000e-03

test value-case {names match without regard to case} -body {
    spice::value $clean_log FREQ
} -result 6.000000e+09

test value-prefix {a name does not match a longer name} -body {
    spice::value "tper2 = 5.0e-10\ntper = 1.0e-10\n" tper
} -result 1.0e-10

test value-print {a printed vector with parentheses in its name} -body {
    spice::value $clean_log v(out)
} -result 7.000000e-01

test value-missing {a name absent from the log fails} -body {
    spice::value $clean_log tdelay
} -returnCodes error -result {no value tdelay in the log}

test value-failed {a failed measure fails} -body {
    spice::value "tper                =  failed\n" tper
} -returnCodes error -match glob -result {*tper*}

test value-nan {a measure printed as -nan fails} -body {
    spice::value "ratio               =  -nan\n" ratio
} -returnCodes error -match glob -result *

# ------------------------------------------------------------------------------
# spice::read_wrdata
# ------------------------------------------------------------------------------

test wrdata-columns {time and each vector by name} -body {
    set columns [spice::read_wrdata [file join $cases square_6g.data] {out i_vdd}]
    list [dict keys $columns] [llength [dict get $columns time]] \
         [lrange [dict get $columns out] 0 3] [lindex [dict get $columns i_vdd] end] \
         [lindex [dict get $columns time] 1]
} -result {{time out i_vdd} 48 {0.000000000e+00 7.000000000e-01 7.000000000e-01 0.000000000e+00} -1.500000000e-03 5.000000000e-12}

test wrdata-missing {a missing file fails} -body {
    spice::read_wrdata [file join $cases absent.data] {out}
} -returnCodes error -match glob -result {no waveform file *}

test wrdata-short-row {a row with too few columns fails} -body {
    spice::read_wrdata [file join $cases short_row.data] {out i_vdd}
} -returnCodes error -match glob -result {wrdata line with 2 columns, expected 4*}

test wrdata-names {more names than columns in the file fails} -body {
    spice::read_wrdata [file join $cases square_6g.data] {out i_vdd ref}
} -returnCodes error -match glob -result {wrdata line with 4 columns, expected 6*}

test wrdata-word {a value that is not a number fails} -body {
    spice::read_wrdata [file join $cases bad_word.data] {out i_vdd}
} -returnCodes error -match glob -result {wrdata value is not a number: 1.0x0000000e+00}

test wrdata-nan {a -nan value from a diverged run fails} -body {
    spice::read_wrdata [file join $cases nan_value.data] {out i_vdd}
} -returnCodes error -match glob -result {wrdata value is not a number: -nan}

test wrdata-until {rows after the given time are not read} -setup {
    set path [file join [tcltest::temporaryDirectory] until.data]
    set handle [open $path w]
    puts $handle " 0.0 1.0\n 1.0e-9 2.0\n 2.0e-9 3.0\n 3.0e-9 4.0"
    close $handle
} -body {
    dict get [spice::read_wrdata $path {v(a)} 2.0e-9] v(a)
} -cleanup {
    file delete $path
} -result {1.0 2.0 3.0}

test wrdata-empty {an empty file fails} -body {
    spice::read_wrdata [file join $cases empty.data] {out}
} -returnCodes error -match glob -result *

# ------------------------------------------------------------------------------
# spice::run_tried
# ------------------------------------------------------------------------------
# spice::run is replaced by a stub that writes the log of each try and stops
# at every maximum step above a given one.

set stub_dir [file join [tcltest::temporaryDirectory] run_tried]
set stub_corner [dict create dir $stub_dir]
rename spice::run spice::run_real

proc stub_run {stop_above other_error} {
    set ::stub_calls {}
    proc spice::run {corner name body {before {}}} [string map [list @stop@ $stop_above @other@ $other_error] {
        regexp {max (\S+)} $body -> step
        lappend ::stub_calls $step
        set log [file join [dict get $corner dir] $name.log]
        set handle [open $log w]
        if {"@other@" ne ""} {
            puts $handle "Error on line 3 : @other@"
            close $handle
            error "ngspice run $name failed: Error on line 3 : @other@"
        }
        if {$step > @stop@} {
            puts $handle "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09"
            close $handle
            error "ngspice run $name failed: doAnalyses: TRAN:  Timestep too small"
        }
        puts $handle "Doing analysis at TEMP = 25"
        close $handle
        return "ran at $step"
    }]
}

test run-tried-first {a run that does not stop runs once at its own step} -setup {
    file mkdir $stub_dir
    stub_run 1 ""
} -body {
    list [spice::run_tried $stub_corner open {2.5e-12 2e-12} ".tran 1p 3n 0 max @step@"] $::stub_calls
} -cleanup {
    file delete -force $stub_dir
} -result {{ran at 2.5e-12} 2.5e-12}

test run-tried-review {a run that stops at 2.5 ps runs again at 2 ps} -setup {
    file mkdir $stub_dir
    stub_run 2.2e-12 ""
} -body {
    set result [spice::run_tried $stub_corner open_b03_f32_t0 [spice::steps_from 2.5e-12] ".tran 1p 3n 0 max @step@"]
    list $result $::stub_calls [file exists [file join $stub_dir open_b03_f32_t0.stopped_2.5ps.log]]
} -cleanup {
    file delete -force $stub_dir
} -result {{ran at 2e-12} {2.5e-12 2e-12} 1}

test run-tried-last {a run that stops twice runs at 0.6 of its first step} -setup {
    file mkdir $stub_dir
    stub_run 0.7e-12 ""
} -body {
    list [spice::run_tried $stub_corner fine [spice::steps_from 1e-12] ".tran max @step@"] $::stub_calls
} -cleanup {
    file delete -force $stub_dir
} -result {{ran at 6e-13} {1e-12 8e-13 6e-13}}

test run-tried-no-step {an empty list of steps fails} -body {
    spice::run_tried $stub_corner loop {} ".tran max @step@"
} -returnCodes error -result {loop has no step to try}

test run-tried-list {a list of steps is tried as given} -setup {
    file mkdir $stub_dir
    stub_run 1.6e-12 ""
} -body {
    list [spice::run_tried $stub_corner sweep {3e-12 2.5e-12 2e-12 1.5e-12} ".tran max @step@"] $::stub_calls
} -cleanup {
    file delete -force $stub_dir
} -result {{ran at 1.5e-12} {3e-12 2.5e-12 2e-12 1.5e-12}}

test run-tried-never {a run that stops at every step fails} -setup {
    file mkdir $stub_dir
    stub_run 1e-13 ""
} -body {
    spice::run_tried $stub_corner loop [spice::steps_from 2.5e-12] ".tran max @step@"
} -cleanup {
    file delete -force $stub_dir
} -returnCodes error -match glob -result {loop stopped with timestep too small at every step down to 1.5 ps*}

test run-tried-other {any other failure is not run again} -setup {
    file mkdir $stub_dir
    stub_run 1 "unknown subckt"
} -body {
    list [catch {spice::run_tried $stub_corner loop [spice::steps_from 2.5e-12] ".tran max @step@"} message] $message $::stub_calls
} -cleanup {
    file delete -force $stub_dir
} -result {1 {ngspice run loop failed: Error on line 3 : unknown subckt} 2.5e-12}

test run-tried-message {a message without the log does not make a retry} -setup {
    file mkdir $stub_dir
    proc spice::run {corner name body {before {}}} {
        error "ngspice run $name failed: Timestep too small"
    }
} -body {
    spice::run_tried $stub_corner loop [spice::steps_from 2.5e-12] ".tran max @step@"
} -cleanup {
    file delete -force $stub_dir
} -returnCodes error -result {ngspice run loop failed: Timestep too small}

rename spice::run {}
rename spice::run_real spice::run

cleanupTests
