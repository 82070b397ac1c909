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

test log-noise {noise lines give the words in seconds and the fine offset} -body {
    set records [model::read_log [file join $cases model_noise.cycles]]
    list [dict get $records noise_step] [dict get $records noise_input] [dict get $records fine_offset] \
         [dict get $records windows]
} -result {{1.2e-13 -8.5e-14 0.0} {-3.4e-13 4.1e-13 -5e-15} {-27 55 -2} {{3 1 1 1 0 254}}}

test log-noise-gap {a cycle without its noise line fails} -body {
    model::read_log [file join $cases model_noise_gap.cycles]
} -returnCodes error -match glob -result {*noise lines do not match the cycle lines*}

test log-noise-short {a noise line with too few fields fails} -body {
    model::read_log [file join $cases model_noise_short.cycles]
} -returnCodes error -match glob -result {cycle log line 2 is garbled*}

test log-states {state lines of a replay run give integrator and gear count by cycle} -body {
    dict get [model::read_log [file join $cases model_states.cycles]] states
} -result {1 {540672 0} 2 {540928 47}}

test log-states-short {a state line with a field missing fails} -body {
    model::read_log [file join $cases model_states_short.cycles]
} -returnCodes error -match glob -result {cycle log line 2 is garbled*}

test log-stateless {a log without state lines has no states} -body {
    dict get [model::read_log [file join $cases model_log.cycles]] states
} -result {}

test params-replay {replayed decisions are rows of four bits} -body {
    dict get [model::check_params [dict replace $params replay {{1 1 0 0} {0 0 0 0}}]] replay
} -result {{1 1 0 0} {0 0 0 0}}

test params-replay-short {a replayed decision of three bits fails} -body {
    model::check_params [dict replace $params replay {{1 1 0}}]
} -returnCodes error -match glob -result {replayed decision is not {lo mid hi flag}*}

test params-replay-bit {a replayed bit of 2 fails} -body {
    model::check_params [dict replace $params replay {{1 2 0 0}}]
} -returnCodes error -match glob -result {replayed decision holds a bit that is not 0 or 1*}

test params-replay-long {more replayed decisions than the wrapper holds fail} -body {
    model::check_params [dict replace $params replay [lrepeat 257 {0 0 0 0}]]
} -returnCodes error -match glob -result {257 replayed decisions, more than the wrapper's 256}

test log-noiseless {a log without noise lines has no noise columns} -body {
    dict exists [model::read_log [file join $cases model_log.cycles]] noise_step
} -result 0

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

# ------------------------------------------------------------------------------
# False lock
# ------------------------------------------------------------------------------

# A ring at N = 15 for count cycles, at the given fraction off 6.0 GHz, locked
# from cycle lock_from on, with a time error of dt_step a cycle
proc lock_records {count offset lock_from {dt_step 0.0}} {
    set records [dict create cycle {} locked {} ring {} frequency {} ratio {} dt {}]
    for {set cycle 1} {$cycle <= $count} {incr cycle} {
        dict lappend records cycle $cycle
        dict lappend records locked [expr {$cycle >= $lock_from}]
        dict lappend records ring 1
        dict lappend records frequency [expr {6.0e9 * (1.0 + $offset)}]
        dict lappend records ratio 7
        dict lappend records dt [expr {$cycle * $dt_step}]
    }
    return $records
}

test false-lock-off {every locked cycle of a ring 0.3 % off counts once 16 cycles have run} -body {
    model::false_lock_cycles [lock_records 40 0.003 1] {}
} -result 25

test false-lock-near {a ring 0.2 % off is not a false lock} -body {
    model::false_lock_cycles [lock_records 40 -0.002 1] {}
} -result 0

test false-lock-slow {the sign of the error does not matter, and unlocked cycles do not count} -body {
    model::false_lock_cycles [lock_records 40 -0.003 31] {}
} -result 10

test false-lock-ratio {the target follows the ratio of each cycle} -body {
    set records [lock_records 40 0.0 1]
    dict set records ratio [lrepeat 40 6]
    model::false_lock_cycles $records {}
} -result 25

test false-lock-step {after a step a cycle counts only where lock outlasts a slip by 12 to 15 cycles} -body {
    model::false_lock_cycles [lock_records 40 0.01 1 100e-12] {1}
} -result [expr {28 - 25 + 1}]

test false-lock-stop {a stopped ring starts its 16-cycle mean again} -body {
    set records [lock_records 40 0.003 1]
    dict set records ring [lreplace [dict get $records ring] 19 19 0]
    model::false_lock_cycles $records {}
} -result [expr {4 + 5}]

test false-lock-missing {records without the frequency fail} -body {
    set records [lock_records 40 0.003 1]
    dict unset records frequency
    model::false_lock_cycles $records {}
} -returnCodes error -match glob -result {records hold no frequency}

test false-lock-short {a column shorter than the cycles fails} -body {
    set records [lock_records 40 0.003 1]
    dict set records locked [lrange [dict get $records locked] 1 end]
    model::false_lock_cycles $records {}
} -returnCodes error -match glob -result {records: locked holds 39 values for 40 cycles}

test false-lock-garbled-step {a step cycle that is not an integer fails} -body {
    model::false_lock_cycles [lock_records 40 0.003 1] {early}
} -returnCodes error -match glob -result {step cycle 'early' is not an integer}

# ------------------------------------------------------------------------------
# Lock for another ratio
# ------------------------------------------------------------------------------

# Ten cycles at N = 15 with RATIO written to 8 at cycle 4 and the ring stopped
# and started at N = 8 from cycle 7
proc ratio_records {locked} {
    return [dict create cycle {1 2 3 4 5 6 7 8 9 10} locked $locked \
        ratio {7 7 7 7 7 7 0 0 0 0} ratio_set {7 7 7 0 0 0 0 0 0 0}]
}

test ratio-lock-known {only locked cycles whose ratio differs from RATIO count} -body {
    list [model::ratio_lock_cycles [ratio_records {1 1 1 1 1 0 0 1 1 1}]] \
         [model::ratio_lock_cycles [ratio_records {1 1 1 0 0 0 0 1 1 1}]]
} -result {2 0}

test ratio-lock-order {the register and the ratio in use are compared both ways} -body {
    set records [ratio_records {1 1 1 1 1 1 1 1 1 1}]
    set swapped [dict create cycle [dict get $records cycle] locked [dict get $records locked] \
        ratio [dict get $records ratio_set] ratio_set [dict get $records ratio]]
    list [model::ratio_lock_cycles $records] [model::ratio_lock_cycles $swapped]
} -result {3 3}

test ratio-lock-from-log {the register column of the cycle log} -body {
    model::ratio_lock_cycles [model::read_log [file join $cases model_log.cycles]]
} -result 0

test ratio-lock-missing {records without the register column fail} -body {
    model::ratio_lock_cycles [dict remove [ratio_records {1 1 1 1 1 1 1 1 1 1}] ratio_set]
} -returnCodes error -match glob -result {records hold no ratio_set}

test ratio-lock-short {a column shorter than the cycles fails} -body {
    model::ratio_lock_cycles [ratio_records {1 1 1 1 1}]
} -returnCodes error -match glob -result {records: locked holds 5 values for 10 cycles}

test ratio-lock-garbled {a value that is not an integer fails} -body {
    model::ratio_lock_cycles [ratio_records {1 1 1 x 1 1 1 1 1 1}]
} -returnCodes error -match glob -result {records hold 'x' where an integer belongs}

# ------------------------------------------------------------------------------
# Noise sizes and plusargs
# ------------------------------------------------------------------------------

test noise-white-step {-95 dBc/Hz at 1 MHz from 6.0 GHz is 0.148 ps a 2.5 ns cycle} -body {
    set steps [model::noise_steps [model::read_noise_sizes [file join $cases noise_sizes_good.tcl]]]
    list [close_to [dict get $steps white_ps] 0.14819 0.0001] \
         [close_to [dict get $steps flicker_ps] 0.010479 0.00001] \
         [close_to [dict get $steps input_ps] 0.31623 0.0001]
} -result {ok ok ok}

# sigma^2 = (1e6 / 1e9)^2 * 1e-10 * 2.5e-9 = 2.5e-25 s^2. Taking L as the
# double-sideband density would give 0.354 ps.
test noise-convention {-100 dBc/Hz at 1 MHz from 1 GHz is 0.5 ps a 2.5 ns cycle} -body {
    set sizes [model::read_noise_sizes [file join $cases noise_sizes_good.tcl]]
    dict set sizes dco_white_dbc_1mhz -100
    close_to [dict get [model::noise_steps $sizes 1e9] white_ps] 0.5 0.0005
} -result ok

test noise-white-6db {6 dB more phase noise doubles the step} -body {
    set sizes [model::read_noise_sizes [file join $cases noise_sizes_good.tcl]]
    dict set sizes dco_white_dbc_1mhz -88.9794
    close_to [dict get [model::noise_steps $sizes] white_ps] [expr {2 * 0.148190}] 0.0002
} -result ok

test noise-flicker-corner {the flicker step grows with the root of the corner} -body {
    set sizes [model::read_noise_sizes [file join $cases noise_sizes_good.tcl]]
    dict set sizes dco_flicker_corner_hz 4e6
    close_to [dict get [model::noise_steps $sizes] flicker_ps] [expr {2 * 0.0104786}] 0.00002
} -result ok

test noise-sizes-missing-file {a missing noise sizes file fails} -body {
    model::read_noise_sizes [file join $cases no_such_sizes.tcl]
} -returnCodes error -match glob -result {no noise sizes file*}

test noise-sizes-missing-key {a noise sizes file without the flicker corner fails} -body {
    model::read_noise_sizes [file join $cases noise_sizes_no_corner.tcl]
} -returnCodes error -match glob -result {*has no dco_flicker_corner_hz}

test noise-sizes-garbled {a value with its unit left in fails} -body {
    model::read_noise_sizes [file join $cases noise_sizes_garbled.tcl]
} -returnCodes error -match glob -result {*dco_white_dbc_1mhz*is not a number*}

test noise-sizes-unset {a file that does not set noise_sizes fails} -body {
    model::read_noise_sizes [file join $cases noise_sizes_unset.tcl]
} -returnCodes error -match glob -result {noise sizes file*}

test noise-plusargs {plusargs carry the steps and the named seeds} -body {
    model::noise_plusargs {white_ps 0.148 flicker_ps 0.0105 input_ps 0.316} {white 11 flicker 12 input 13}
} -result {+noise+on +noise_white_ps+0.148 +noise_flicker_ps+0.0105 +noise_input_ps+0.316 +noise_seed_white+11 +noise_seed_flicker+12 +noise_seed_input+13}

test noise-plusargs-seed {a seed that is not an integer fails} -body {
    model::noise_plusargs {white_ps 0.148 flicker_ps 0.0105 input_ps 0.316} {white 11 flicker x12 input 13}
} -returnCodes error -result {noise seeds have no integer flicker seed}

# ------------------------------------------------------------------------------
# Noise in the deck
# ------------------------------------------------------------------------------

test deck-noiseless {a noiseless deck bridges no noise bit and keeps the comparator on dt} -body {
    set deck [model::deck [model::check_params $params] w.vvp s l d 1e-6]
    list [regexp {q_noise} $deck] [regexp {d_noise_step15} $deck] [regexp {v\(wrapped\)>v\(th_flag\)} $deck] \
         [regexp {\nsave } $deck]
} -result {0 1 1 0}

test deck-noise {a noise deck is the noiseless one with the plusargs, an edge breakpoint and its vectors} -body {
    set checked [model::check_params $params]
    set quiet [split [model::deck $checked w.vvp s l d 1e-6] \n]
    set noisy [split [model::deck $checked w.vvp s l d 1e-6 {+noise+on +noise_white_ps+0.1}] \n]
    set differing {}
    foreach line $noisy {
        if {[lsearch -exact $quiet $line] < 0} {
            lappend differing [lindex [split $line] 0]
        }
    }
    list $differing [regexp {q_noise} [join $noisy]] [regexp {v\(wrapped\)>v\(th_flag\)} [join $noisy]] \
         [regexp {wrdata d v\(err\) v\(freq\) v\(q_run\) v\(wrapped\)} [join $noisy]]
} -result {{.model vedge save linearize wrdata} 0 1 1}

test offset-plusargs {the fine offset takes its band's range and the deck's advance} -body {
    model::offset_plusargs $params 36
} -result {+noise_band+36 +noise_fmax_ghz+6.159 +noise_fmin_ghz+5.733 +noise_advance+0.0384}

test offset-plusargs-slot {the range follows the scale of slot 0} -body {
    lrange [model::offset_plusargs [dict set params slots {{0.5 0.0}}] 32] 1 2
} -result {+noise_fmax_ghz+2.8795 +noise_fmin_ghz+2.6665}

# ------------------------------------------------------------------------------
# Resolution tracking figures
# ------------------------------------------------------------------------------

set tracking_tdc {{0 -1.0 0.0 1.0 2.0} {127 -21.0 0.3 21.0 43.0}}

test tres-at-code {Tres is half the lo to hi spacing, linear in code} -body {
    list [close_to [model::tres_at $tracking_tdc 20] 4.14961 0.0001] \
         [close_to [model::tres_at $tracking_tdc 127] 21.0 1e-9]
} -result {ok ok}

test flag-place {the flag place is flag - mid over Tres} -body {
    close_to [model::flag_place $tracking_tdc 127] [expr {42.7 / 21.0}] 1e-9
} -result ok

test log-windows {window lines of the cycle log} -body {
    dict get [model::read_log [file join $cases model_windows.cycles]] windows
} -result {{4 1 2 2 0 254}}

# Cycles 1 to 6 in the tracking gear, windows of 2 cycles ending at edges 3,
# 5 and 7
proc window_records {} {
    return [dict create cycle {1 2 3 4 5 6} flag {0 1 1 0 0 1} tres {20 20 20 20 21 21} \
        gear {3 3 3 3 3 3} run {1 1 1 1 1 1} \
        tdc_in {1e-12 -1e-12 2e-12 -2e-12 3e-12 -3e-12} \
        windows {{3 1 1 1 1 40} {5 3 1 1 0 40} {7 5 1 1 0 42}}]
}

test windows-known {windows take their decisions from the edges before the closing one} -body {
    set windows [model::tracking_windows [window_records] $tracking_tdc 2]
    list [lmap window $windows {dict get $window code}] [lmap window $windows {dict get $window samples}] \
         [close_to [dict get [lindex $windows 0] tres_ps] 4.14961 0.0001]
} -result {{20 20 21} {{1e-12 -1e-12} {2e-12 -2e-12} {3e-12 -3e-12}} ok}

test windows-flag-mismatch {a window count that the cycle log does not hold fails} -body {
    set records [window_records]
    dict set records windows {{3 1 2 2 0 40}}
    model::tracking_windows $records $tracking_tdc 2
} -returnCodes error -match glob -result {*2 flags counted, 1 in the cycle log}

# The gears step back at edge 3, so the second window pauses there and
# counts edges 4 and 5; the flag of edge 3 is not its own.
test windows-paused {a window counts its tracking cycles alone} -body {
    set records [window_records]
    dict set records gear {3 3 2 3 3 3}
    dict set records tres {20 20 20 20 20 21}
    dict set records windows {{3 1 1 1 1 40} {6 3 0 0 0 40}}
    set windows [model::tracking_windows $records $tracking_tdc 2]
    lmap window $windows {dict get $window samples}
} -result {{1e-12 -1e-12} {2e-12 -2e-12 3e-12}}

test windows-short {a window with fewer tracking cycles than its length fails} -body {
    set records [window_records]
    dict set records gear {3 3 3 2 3 3}
    model::tracking_windows $records $tracking_tdc 2
} -returnCodes error -match glob -result {*1 tracking cycles from edge 3, not 2}

test windows-two-codes {a window that runs at two codes fails} -body {
    set records [window_records]
    dict set records tres {20 21 20 20 21 21}
    model::tracking_windows $records $tracking_tdc 2
} -returnCodes error -match glob -result {*runs at Tres codes 20 21}

test windows-noiseless {records of a noiseless run fail} -body {
    model::tracking_windows [dict remove [window_records] tdc_in] $tracking_tdc 2
} -returnCodes error -match glob -result {*not a noise run}

proc figure_windows {} {
    set result {}
    foreach tres {10.0 8.0 4.0 4.2} flags {9 7 3 2} counted {7 7 3 2} code {60 50 22 24} {
        lappend result [dict create tres_ps $tres flags $flags counted $counted code $code \
            samples {-2e-12 2e-12}]
    }
    return $result
}

test figures-known {Tres mean, sigma, error against 1.5 sigma and clipping} -body {
    set figures [model::tracking_figures [figure_windows] 2]
    list [close_to [dict get $figures tres_ps] 4.1 1e-9] [close_to [dict get $figures sigma_ps] 2.30940 0.0001] \
         [close_to [dict get $figures error_pct] 18.3568 0.001] [dict get $figures converged_windows] \
         [dict get $figures windows_at_7] [dict get $figures windows_clipped] [dict get $figures flags_lost] \
         [dict get $figures code] [close_to [dict get $figures code_mean] 23.0 1e-9]
} -result {ok ok ok 3 2 1 2 24 ok}

test figures-too-few {fewer windows than the mean needs fail} -body {
    model::tracking_figures [lrange [figure_windows] 0 1] 32
} -returnCodes error -result {2 tracking windows, 32 needed for the mean}

cleanupTests
