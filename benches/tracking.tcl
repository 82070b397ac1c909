# ==============================================================================
# tracking.tcl  resolution tracking of the TDC on the noisy model
# ==============================================================================

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib spice.tcl]
source [file join $here lib model_fit.tcl]
source [file join $here lib model.tcl]
source [file join $here lib tdc_search.tcl]
source [file join $here lib cycle_measure.tcl]

# ------------------------------------------------------------------------------
# Run settings
# ------------------------------------------------------------------------------

set ratio          15
set window         2000
set mean_windows   32
set start_cycles   200
set timing_cycles  {10000 20000}
set tdc_codes      {0 2 4 8 22 127}
set band_offsets   {-12 -8 -4 0 4 8}

# The TDC thresholds are searched at the codes that tracking settles on, at
# code 22 for the flag offset of the worst seed, and at code 127 where the
# loop starts. Tres is linear in the code to within 1 % between them, and the
# loop passes the codes above 22 only while the flag is silent.
#
# From code 127 the acquisition gear of the resolution loop reaches the
# codes of the noise of the jitter bench within about 16 windows, so the
# white case runs 52 windows and the 32-window mean starts after it has
# converged.
#
# The flicker case starts where a restart after calibration would, from the
# Tres code that the white case left, raised by flicker_start_codes so that
# the loop still has to come down. That code is below 127, so the normal
# loop alone brings it down. It runs 42 windows, which leaves 10 to settle
# ahead of the mean.
#
# The white case runs the budget's spectrum. The flicker case raises its
# corner fourfold, so that flicker FM sets most of sigma(dt). A tenfold
# corner puts 1.5 sigma(dt) above the Tres of code 127.
set flicker_raise       4.0
set flicker_start_codes 4

# The noisy case is the white case from code 127 with the DCO's 1/f^2 noise
# at 1 MHz raised to noisy_dco_dbc, which is the 7.33 kT/P ring bound at
# this ring's power scaled by a channel-noise factor of about 2.0 for the
# kit's devices at full gate drive. Its flicker corner stays the budget's.
set noisy_dco_dbc       -91.5
set case_windows        {white 52 flicker 42 noisy 52}
if {[info exists ::env(WOLTILE_NOISY_DBC)]} {
    set noisy_dco_dbc $::env(WOLTILE_NOISY_DBC)
    if {![string is double -strict $noisy_dco_dbc] || $noisy_dco_dbc < -110 || $noisy_dco_dbc > -80} {
        error "WOLTILE_NOISY_DBC must be a level of -110 to -80 dBc/Hz, not '$noisy_dco_dbc'"
    }
}
puts [format "noisy_dco_dbc = %.2f" $noisy_dco_dbc]

# After its windows the white case goes on with the same noise: standby and
# relock at N = 15, a DVFS step to step_ratio and one back. Each segment
# reaches tracking and holds it for less than a resolution window, so the
# first gears run at the Tres code that tracking left.
set step_ratio      14
set standby_cycles  40
set segment_cycles  1800

# Fixed seeds of the two cases and the timing runs
set case_seeds {
    white   {white 7301 flicker 7302 input 7303}
    flicker {white 7311 flicker 7312 input 7313}
    noisy   {white 7321 flicker 7322 input 7323}
}

# Seed of the worst flag offset at code 22 in the TDC mismatch run, by corner
set flag_mismatch_seeds {tt mismatch_15 ss mismatch_17 ff mismatch_15}

# Tracking shift, the register's reset value unless WOLTILE_TRACK_SHIFT
# names another
set track_shift 6
if {[info exists ::env(WOLTILE_TRACK_SHIFT)]} {
    set track_shift $::env(WOLTILE_TRACK_SHIFT)
    if {![string is integer -strict $track_shift] || $track_shift < 0 || $track_shift > 8} {
        error "WOLTILE_TRACK_SHIFT must be a shift of 0 to 8, not '$track_shift'"
    }
}

set noise_path [file join $root model noise_sizes.tcl]
if {[info exists ::env(WOLTILE_NOISE_SIZES)]} {
    set noise_path $::env(WOLTILE_NOISE_SIZES)
}

# register addresses
set CONTROL      0x0
set RATIO        0x1
set BAND_PRESET  0x2
set INTEGER      0x3
set FRACTION     0x4
set TRACK_SHIFT  0x5
set TRES_INITIAL 0x7
set RUNNING      0x3
set SLEEPING     0x7

set corner    [spice::corner]
set start_cpu [spice::cpu_seconds]
cd [dict get $corner dir]

set sizes [model::read_noise_sizes $noise_path]
puts "noise sizes from $noise_path: $sizes"
if {![dict exists $flag_mismatch_seeds [dict get $corner corner]]} {
    error "no worst flag seed for corner [dict get $corner corner]"
}
set flag_mismatch_seed [dict get $flag_mismatch_seeds [dict get $corner corner]]

# ------------------------------------------------------------------------------
# Blocks of this corner
# ------------------------------------------------------------------------------

# Bands near 6.0 GHz
proc bands_near {corner target} {
    set vdd [dict get $corner vdd]
    set segments [dco::timed [dco::end_codes]]
    set wave [fit::code_run $corner fit_ends $segments]
    set ends [dco::segment_frequencies $wave $vdd $segments]
    lassign $ends bottom_loaded bottom top top_loaded
    set low  [expr {($bottom + $bottom_loaded) / 2.0}]
    set high [expr {($top + $top_loaded) / 2.0}]
    set guess [expr {int(round(63.0 * ($target - $low) / ($high - $low)))}]

    set bands {}
    foreach offset $::band_offsets {
        set band [expr {min(max($guess + $offset, 0), 63)}]
        if {[lsearch -exact $bands $band] < 0} {
            lappend bands $band
        }
    }
    set segments [dco::timed [dco::sweep_codes [lsort -integer $bands] $ends]]
    set wave [fit::code_run $corner fit_bands $segments]
    foreach segment $segments frequency [dco::segment_frequencies $wave $vdd $segments] {
        lassign $segment start band fine
        set measured($band,[expr {$fine > 0}]) $frequency
    }
    set result {}
    foreach band [lsort -integer $bands] {
        lappend result [list $band $measured($band,0) $measured($band,1)]
    }
    return $result
}

set target [expr {$ratio * $model::reference_hz}]
set clock [spice::cpu_seconds]
set bands [bands_near $corner $target]
set bands_cpu [expr {[spice::cpu_seconds] - $clock}]

set clock [spice::cpu_seconds]
set fit::tdc_codes $tdc_codes
set tdc [fit::tdc_thresholds $corner $root]
set tdc_cpu [expr {[spice::cpu_seconds] - $clock}]

# Flag offset of the worst seed against the centre, at code 22
set clock [spice::cpu_seconds]
set seeded [tdc::thresholds $corner {22} {mid flag} $flag_mismatch_seed]
set nominal [lsearch -index 0 -inline $tdc 22]
set flag_offset [expr {([dict get $seeded 22 flag] - [dict get $seeded 22 mid]) \
    - ([lindex $nominal 4] - [lindex $nominal 2])}]
set seed_cpu [expr {[spice::cpu_seconds] - $clock}]

# Band and fine code of a target frequency, from the measured bands
proc preset_codes {bands target label} {
    set band [fit::nearest_band $bands 32 $target]
    if {$band == [lindex $bands 0 0] || $band == [lindex $bands end 0]} {
        error "band $band for $label lies at the edge of the measured bands [lmap row $bands {lindex $row 0}]"
    }
    set fmax [fit::band_frequency $bands $band 0]
    set fmin [fit::band_frequency $bands $band 64]
    set fine [expr {($fmax - $target) / ($fmax - $fmin) * 64.0}]
    if {$fine < 1 || $fine > 62} {
        error "fine code $fine for $label lies outside band $band"
    }
    return [list $band $fine]
}

lassign [preset_codes $bands $target "6.0 GHz"] band fine

# Preset of the DVFS step, from the same bands
set step_target [expr {$step_ratio * $model::reference_hz}]
lassign [preset_codes $bands $step_target "N = $step_ratio"] step_band step_fine

puts [format "fit_bands_cpu_s = %.1f" $bands_cpu]
puts [format "fit_tdc_cpu_s = %.1f" $tdc_cpu]
puts [format "flag_seed_cpu_s = %.1f" $seed_cpu]
puts [format "flag_offset_worst_seed_ps = %.3f" $flag_offset]
puts "preset band $band fine [format %.4f $fine] for 6.0 GHz, measured bands [lmap row $bands {lindex $row 0}]"
puts "preset band $step_band fine [format %.4f $step_fine] for N = $step_ratio"
foreach row $tdc {
    set code [lindex $row 0]
    puts [format "tres_code%03d_ps = %.3f" $code [model::tres_at $tdc $code]]
    puts [format "flag_place_code%03d = %.3f" $code [model::flag_place $tdc $code]]
}

# The start error is zero, as in lock, so start_ps is set to cancel (N - 1)/f
# and the divider delay is left out. The divider delay of step_ratio does the
# same for its own (N - 1)/f.
set start [expr {$model::period_ps - ($ratio - 1) / $target * 1e12}]
set dividers [lrepeat 8 0.0]
lset dividers [expr {$step_ratio - 8}] \
    [expr {(($ratio - 1) / $target - ($step_ratio - 1) / $step_target) * 1e12}]
set params [dict create bands $bands tdc $tdc start_ps [lrepeat 8 $start] \
    divider_ps 0.0 divider_n_ps $dividers]

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

proc script {cycles {tres_initial 127}} {
    global RATIO BAND_PRESET INTEGER FRACTION TRACK_SHIFT TRES_INITIAL CONTROL RUNNING
    set word [expr {int(round($::fine * 16384.0))}]
    return [list \
        [list 2 $RATIO [expr {$::ratio - 8}]] \
        [list 1 $BAND_PRESET $::band] \
        [list 1 $INTEGER [expr {$word >> 14}]] \
        [list 1 $FRACTION [expr {$word & 0x3FFF}]] \
        [list 1 $TRACK_SHIFT $::track_shift] \
        [list 1 $TRES_INITIAL $tres_initial] \
        [list 1 $CONTROL $RUNNING] \
        [list $cycles $model::op_end 0]]
}

# Lines that follow the white case, each named for the figures. Software
# writes the presets of the new N ahead of each ratio step, because no
# calibration has stored an entry, and copies the Tres code into
# TRES_INITIAL, which a completed calibration would keep.
proc relock_lines {cycles} {
    global RATIO BAND_PRESET INTEGER FRACTION CONTROL RUNNING SLEEPING
    set lines {}
    lappend lines [list white_end $cycles $model::op_tres 0]
    lappend lines [list {} 1 $CONTROL $SLEEPING]
    lappend lines [list relock $::standby_cycles $CONTROL $RUNNING]
    set wait $::segment_cycles
    foreach {name n preset_band preset_fine} [list dvfs_down $::step_ratio $::step_band $::step_fine \
            dvfs_up $::ratio $::band $::fine] {
        set word [expr {int(round($preset_fine * 16384.0))}]
        lappend lines [list {} $wait $BAND_PRESET $preset_band]
        lappend lines [list {} 1 $INTEGER [expr {$word >> 14}]]
        lappend lines [list {} 1 $FRACTION [expr {$word & 0x3FFF}]]
        lappend lines [list {} 1 $model::op_tres 0]
        lappend lines [list $name 1 $RATIO [expr {$n - 8}]]
    }
    lappend lines [list {} $wait $model::op_end 0]
    return $lines
}

proc case_sizes {name} {
    set sizes $::sizes
    if {$name eq "flicker"} {
        dict set sizes dco_flicker_corner_hz [expr {$::flicker_raise * [dict get $sizes dco_flicker_corner_hz]}]
    }
    if {$name eq "noisy"} {
        dict set sizes dco_white_dbc_1mhz $::noisy_dco_dbc
    }
    return $sizes
}

# The DVFS step runs in a second band, whose fine gain the noise source
# needs as well.
proc case_noise {name} {
    set next {}
    foreach argument [model::offset_plusargs $::params $::step_band] {
        if {[string match +noise_band+* $argument] || [string match +noise_fm*_ghz+* $argument]} {
            lappend next +noise_next_[string range $argument 7 end]
        }
    }
    return [concat [model::noise_plusargs [model::noise_steps [case_sizes $name]] [dict get $::case_seeds $name]] \
        [model::offset_plusargs $::params $::band] $next]
}

# Records of the logged cycles first to last, and the windows inside them
proc records_span {records first last} {
    set start [lindex [dict get $records cycle] 0]
    set from [expr {$first - $start}]
    set to   [expr {$last - $start}]
    set result [dict create]
    dict for {key value} $records {
        if {$key in {actions reads windows cpu_s}} {
            dict set result $key $value
        } else {
            dict set result $key [lrange $value $from $to]
        }
    }
    set windows {}
    foreach window [dict get $records windows] {
        lassign $window end start
        if {$start >= $first && $end - 1 <= $last} {
            lappend windows $window
        }
    }
    dict set result windows $windows
    return $result
}

set errors {}
foreach name {white flicker noisy} {
    set steps [model::noise_steps [case_sizes $name]]
    puts [format "${name}_dco_white_step_ps = %.4f" [dict get $steps white_ps]]
    puts [format "${name}_dco_flicker_step_ps = %.4f" [dict get $steps flicker_ps]]
    puts [format "${name}_input_ps = %.4f" [dict get $steps input_ps]]

    set tres_initial 127
    if {$name eq "flicker"} {
        set tres_initial [expr {min(127, $white_code + $flicker_start_codes)}]
    }
    puts [format "${name}_tres_initial = %d" $tres_initial]
    set cycles [expr {$start_cycles + [dict get $case_windows $name] * $window}]
    set lines [script $cycles $tres_initial]
    if {$name eq "white"} {
        set relock_names [lrepeat [expr {[llength $lines] - 1}] {}]
        set lines [lrange $lines 0 end-1]
        foreach line [relock_lines $cycles] {
            lappend relock_names [lindex $line 0]
            lappend lines [lrange $line 1 3]
        }
    }
    set records [model::run $corner $root $params $lines tracking_$name 0 [case_noise $name]]
    set run_cycles [llength [dict get $records cycle]]

    # The white case's figures end where its relock lines begin.
    if {$name eq "white"} {
        set relock_records $records
        set line [lsearch -exact $relock_names white_end]
        if {![dict exists $records actions $line]} {
            error "the white case ended before its relock lines"
        }
        set records [records_span $records [lindex [dict get $records cycle] 0] [dict get $records actions $line]]
    }
    set windows [model::tracking_windows $records $tdc $window]
    set figures [model::tracking_figures $windows $mean_windows]

    # open-loop wander
    set first [expr {[dict get [lindex $windows end-[expr {$mean_windows - 1}]] end] - $window}]
    set offset [expr {$first - [lindex [dict get $records cycle] 0]}]
    set wander {}
    set sum 0.0
    foreach step [lrange [dict get $records noise_step] $offset end] {
        set sum [expr {$sum + $step}]
        lappend wander $sum
    }
    set locked [lrange [dict get $records locked] $offset end]

    puts [format "${name}_sigma_dt_ps = %.3f" [dict get $figures sigma_ps]]
    puts [format "${name}_tres_converged_ps = %.3f" [dict get $figures tres_ps]]
    puts [format "${name}_tres_error_pct = %.2f" [dict get $figures error_pct]]
    puts [format "${name}_tres_code = %d" [dict get $figures code]]
    puts [format "${name}_tres_code_mean = %.2f" [dict get $figures code_mean]]
    puts [format "${name}_flag_place = %.3f" [model::flag_place $tdc [dict get $figures code_mean]]]
    puts [format "${name}_windows = %d" [dict get $figures windows]]
    puts [format "${name}_windows_to_converge = %d" [dict get $figures converged_windows]]
    puts [format "${name}_converged_before_mean = %d" \
        [expr {[dict get $figures converged_windows] <= [dict get $figures windows] - $mean_windows}]]
    puts [format "${name}_windows_at_7 = %d" [dict get $figures windows_at_7]]
    puts [format "${name}_windows_clipped = %d" [dict get $figures windows_clipped]]
    puts [format "${name}_flags_lost = %d" [dict get $figures flags_lost]]
    puts [format "${name}_unlocked_cycles = %d" [measure::count_low $locked]]

    # Lock and gears over the whole case from its first lock. A gear that
    # falls while lock holds is the loop's answer to a run of outer codes.
    set after [measure::lock_after_first [dict get $records locked] [dict get $records gear]]
    puts [format "${name}_unlocked_after_lock = %d" [dict get $after unlocked]]
    puts [format "${name}_gear_steps_back = %d" [dict get $after steps_back]]
    puts [format "${name}_gear_falls_to_0 = %d" [dict get $after falls]]
    puts [format "${name}_dco_wander_ps = %.2f" [expr {[model::deviation $wander] * 1e12}]]
    puts [format "${name}_dco_step_rms_ps = %.4f" [expr {[model::deviation [lrange [dict get $records noise_step] $offset end]] * 1e12}]]
    puts [format "${name}_input_rms_ps = %.4f" [expr {[model::deviation [lrange [dict get $records noise_input] $offset end]] * 1e12}]]
    puts [format "${name}_fine_offset_peak = %.3f" \
        [expr {[tcl::mathfunc::max {*}[lmap value [dict get $records fine_offset] {expr {abs($value)}}]] / 1024.0}]]
    puts [format "${name}_model_cpu_s = %.1f" [dict get $records cpu_s]]
    puts [format "${name}_cpu_ms_per_cycle = %.3f" \
        [expr {[dict get $records cpu_s] / $run_cycles * 1e3}]]
    puts "$name flags a window: [lmap item $windows {dict get $item flags}]"
    puts "$name Tres codes a window: [lmap item $windows {dict get $item code}]"
    if {$name ne "noisy"} {
        lappend errors [dict get $figures error_pct]
    }
    if {$name eq "white"} {
        set white_code [dict get $figures code]
    }

    # The flag rate holds the flag threshold where the noise puts it, so a
    # flag offset moves the converged Tres by half of it. This is worked out
    # from the nominal run, not run with the seed.
    set target_tres [expr {1.5 * [dict get $figures sigma_ps]}]
    set seed_tres [expr {max([dict get $figures tres_ps] - $flag_offset / 2.0, [model::tres_at $tdc 0])}]
    puts [format "${name}_tres_worst_seed_ps = %.3f" $seed_tres]
    puts [format "${name}_tres_error_worst_seed_pct = %.1f" [expr {abs($seed_tres - $target_tres) / $target_tres * 100.0}]]
}

# ------------------------------------------------------------------------------
# Relock and DVFS at the tracked Tres
# ------------------------------------------------------------------------------

# Each segment runs from its write to the cycle before the next named line.
# An unlocked cycle after the first lock is charged to the gear in which
# lock was lost, because the gears fall to 0 as soon as it is. A fall to
# gear 0 with lock held is the loop's answer to a run of outer codes.
set period [expr {$model::period_ps * 1e-12}]
set records $relock_records
set first_cycle [lindex [dict get $records cycle] 0]
set last_cycle  [lindex [dict get $records cycle] end]
set named {}
foreach name $relock_names {
    if {$name ne ""} {
        lappend named $name
    }
}
set relock_worst_ns 0.0
set relock_locked 1
set relock_lost 0
set relock_falls 0
set relock_false 0
foreach name [lrange $named 1 end] next [lrange $named 2 end] {
    set line [lsearch -exact $relock_names $name]
    if {![dict exists $records actions $line]} {
        error "the white case ended before its $name line"
    }
    set event [dict get $records actions $line]
    set end $last_cycle
    if {$next ne ""} {
        set end [expr {[dict get $records actions [lsearch -exact $relock_names $next]] - 1}]
    }
    set span [records_span $records $event $end]
    set times [lmap cycle [dict get $span cycle] {expr {$cycle * $period}}]
    set lock [measure::lock_time $times [dict get $span locked] [expr {$event * $period}]]

    set lost [dict create 0 0 1 0 2 0 3 0]
    set losses 0
    set dt_max 0.0
    set lock_gear 0
    set previous 1
    set falls 0
    if {$lock ne ""} {
        set from [expr {int(round($lock / $period))}]
        foreach locked [lrange [dict get $span locked] $from end] gear [lrange [dict get $span gear] $from end] \
                dt [lrange [dict get $span dt] $from end] {
            if {$locked} {
                if {$previous && $gear == 0 && $lock_gear > 0} {
                    incr falls
                }
                set lock_gear $gear
                set dt_max [expr {max($dt_max, abs($dt))}]
                set previous 1
                continue
            }
            dict incr lost $lock_gear
            if {$previous} {
                incr losses
            }
            set previous 0
        }
    }
    set ran_bands {}
    foreach running_band [dict get $span band] run [dict get $span run] {
        if {$run && $running_band ni $ran_bands} {
            lappend ran_bands $running_band
        }
    }
    set false [model::false_lock_cycles $span {}]

    # Cycles from the write to the last entry into the tracking gear
    set tracking ""
    set index 0
    set last_gear 0
    foreach gear [dict get $span gear] {
        if {$gear == 3 && $last_gear != 3} {
            set tracking $index
        }
        set last_gear $gear
        incr index
    }
    set tres_before [lindex [dict get $records tres] [expr {$event - 1 - $first_cycle}]]

    puts [format "${name}_ratio = %d" [expr {[lindex [dict get $span ratio] end] + 8}]]
    puts [format "${name}_locked = %d" [expr {$lock ne ""}]]
    puts [format "${name}_lock_ns = %.2f" [expr {$lock eq "" ? ($end - $event + 1) * $period * 1e9 : $lock * 1e9}]]
    foreach gear {0 1 2 3} {
        puts [format "${name}_unlocked_gear%d = %d" $gear [dict get $lost $gear]]
    }
    puts [format "${name}_losses = %d" $losses]
    puts [format "${name}_gear_falls = %d" $falls]
    puts [format "${name}_tracking_ns = %.2f" [expr {($tracking eq "" ? $end - $event + 1 : $tracking) * $period * 1e9}]]
    puts [format "${name}_gear_end = %d" [lindex [dict get $span gear] end]]
    puts [format "${name}_dt_max_ps = %.2f" [expr {$dt_max * 1e12}]]
    puts [format "${name}_false_lock_cycles = %d" $false]
    puts [format "${name}_tres_before = %d" $tres_before]
    puts [format "${name}_tres_after = %d" [lindex [dict get $span tres] end]]
    puts [format "${name}_search = %d" [expr {[tcl::mathfunc::max {*}[dict get $span cal_busy]] > 0}]]
    puts "${name}_bands = $ran_bands"

    set relock_worst_ns [expr {max($relock_worst_ns, $lock eq "" ? ($end - $event + 1) * $period * 1e9 : $lock * 1e9)}]
    set relock_locked [expr {min($relock_locked, $lock ne "")}]
    incr relock_lost $losses
    incr relock_falls $falls
    incr relock_false $false
}
puts [format "relock_dvfs_lock_ns = %.2f" $relock_worst_ns]
puts [format "relock_dvfs_locked = %d" $relock_locked]
puts [format "relock_dvfs_losses = %d" $relock_lost]
puts [format "relock_dvfs_gear_falls = %d" $relock_falls]
puts [format "relock_dvfs_false_lock_cycles = %d" $relock_false]
puts [format "relock_dvfs_ratio_lock_cycles = %d" [model::ratio_lock_cycles $records]]
puts [format "relock_dvfs_cycles = %d" [expr {$last_cycle - [dict get $records actions [lsearch -exact $relock_names white_end]]}]]

puts [format "sigma_dt_budget_ps = %.3f" [dict get $sizes sigma_dt_ps]]
puts [format "tres_error_pct = %.2f" [tcl::mathfunc::max {*}$errors]]

# ------------------------------------------------------------------------------
# Cost against run length
# ------------------------------------------------------------------------------

# The cost grows the same way at every corner, so the pair runs at tt alone.
# The start of each run costs about 25 s whatever its length, so the ratio
# of the pair lies below 2 for a linear cost, and the cost a cycle of the
# added cycles is printed beside it.
if {[dict get $corner corner] ne "tt"} {
    set timing_cycles {}
    puts "timing runs: at tt only"
}
set times {}
foreach cycles $timing_cycles {
    set records [model::run $corner $root $params [script $cycles] timing_$cycles 0 [case_noise white]]
    puts [format "timing_%d_cpu_s = %.1f" $cycles [dict get $records cpu_s]]
    lappend times [dict get $records cpu_s]
}
if {[llength $times] == 2} {
    puts [format "timing_ratio = %.3f" [expr {[lindex $times 1] / max([lindex $times 0], 0.01)}]]
    puts [format "timing_added_ms_per_cycle = %.3f" [expr {([lindex $times 1] - [lindex $times 0]) \
        / ([lindex $timing_cycles 1] - [lindex $timing_cycles 0]) * 1e3}]]
}
puts [format "track_shift = %d" $track_shift]
puts [format "cpu_s = %.1f" [expr {[spice::cpu_seconds] - $start_cpu}]]
