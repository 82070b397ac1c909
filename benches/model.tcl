# ==============================================================================
# model.tcl  cold start, relock and DVFS on the phase-domain model
# ==============================================================================

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib spice.tcl]
source [file join $here lib model_fit.tcl]
source [file join $here lib model.tcl]
source [file join $here lib cycle_measure.tcl]

# ------------------------------------------------------------------------------
# Run settings
# ------------------------------------------------------------------------------

set period       [expr {$model::period_ps * 1e-12}]
set settle_after 600e-9
set window       16
set step_limit   25e-12

# Condition slots of the DCO, {scale offset_ps}: nominal, 1 % slower (codes
# 1 % stale, and the step in tracking), 3 % slower, the first edge of a start
# a quarter to a whole DCO period at 6.0 GHz late, and the ring 3 % faster,
# 6 % slower and faster and 9 % slower and faster than at calibration, as
# after the die heats or cools. The last four carry the end of the ramp
# (0.94 / 1.06, 11.3 % slower) and the rings that DVFS steps meet after it.
set dco_period_ps [expr {1e12 / (15 * $model::reference_hz)}]
set lateness     {25 50 75 100}
set slots        {{1.0 0.0} {0.99 0.0} {0.97 0.0}}
foreach percent $lateness {
    lappend slots [list 1.0 [expr {$percent / 100.0 * $dco_period_ps}]]
}
set stale_cases  {p3 1.03 m6 0.94 p6 1.06 m9 0.91 p9 1.09}
set stale_first  [llength $slots]
foreach {name scale} $stale_cases {
    lappend slots [list $scale 0.0]
}

# The ramp runs at N = 15 through the slots of this list, each a step of
# 1 to 3 % in tracking. Each DVFS step after it scales the ring by its own
# factor while the ring is stopped, so that the new N's entry, shifted by
# the drift, is stale by exactly that much.
set ramp_end     [expr {0.94 / 1.06}]
set ramp_slot    [llength $slots]
lappend slots    [list $ramp_end 0.0]
set ramp_slots   [list 0 2 [expr {$stale_first + 1}] [expr {$stale_first + 3}] $ramp_slot]
set drift_cases  {p6 1.06 m9 0.91 p9 1.09 m6 0.94}
set drift_slots  {}
set drift_scale  $ramp_end
foreach {name factor} $drift_cases {
    set drift_scale [expr {$drift_scale * $factor}]
    set slot [lsearch -exact [lmap pair $slots {format %.6f [lindex $pair 0]}] [format %.6f $drift_scale]]
    if {$slot < 0} {
        set slot [llength $slots]
        lappend slots [list $drift_scale 0.0]
    }
    lappend drift_slots $slot
}

# register addresses and CONTROL values
set CONTROL      0x0
set RATIO        0x1
set TABLE_INDEX  0xD
set TABLE_ENTRY  0xE
set STATUS       0xA
set RUNNING      0x3
set SLEEPING     0x7
set CALIBRATING  0xB

# Segment lengths in reference cycles. A held segment gives 5 us (2000
# cycles) past the last gear shift, which comes about 200 cycles after a
# start.
set tour_cycles    60
set run_cycles     600
set standby_cycles 40
set relock_cycles  600
set dvfs_cycles    800
set hold_segment   2400
set step_cycles    1000
set step2_cycles   1000
set stale_cycles   1000
set ramp_cycles    400
set drift_cycles   800
set return_cycles  400

# DVFS steps between other pairs of N, from N = 15 on, and the tolerance of
# the ring's own frequency against N once a step has locked
set pairs          {15 9 9 12 12 15}
set ratio_tolerance 0.01

set corner    [spice::corner]
set start_cpu [spice::cpu_seconds]
cd [dict get $corner dir]

# ------------------------------------------------------------------------------
# Blocks of this corner
# ------------------------------------------------------------------------------

# The noiseless run holds Tres at its initial code, because no segment stays
# in the tracking gear for the two resolution windows (4000 cycles) that its
# first change takes. The TDC is searched at that code alone, and the run is
# checked to have stayed there.
set tres_code 127
set fit::tdc_codes [list $tres_code]

set params [fit::blocks $corner $root]
dict set params slots $slots
set fit_cpu [expr {[spice::cpu_seconds] - $start_cpu}]
puts [format "fit_cpu_s = %.1f" $fit_cpu]
foreach {part seconds} [dict get $params cpu_parts_s] {
    puts [format "fit_%s_cpu_s = %.1f" $part $seconds]
}

# fitted figures
foreach row [dict get $params bands] {
    lassign $row band fmax fmin
    puts [format "fit_band%02d_fmax_ghz = %.5f" $band [expr {$fmax / 1e9}]]
    puts [format "fit_band%02d_fmin_ghz = %.5f" $band [expr {$fmin / 1e9}]]
}
set trim 0
foreach delay [dict get $params start_ps] {
    puts [format "fit_start_trim%d_ps = %.3f" $trim $delay]
    incr trim
}
foreach n {8 9 10 11 12 13 14 15} delay [dict get $params divider_n_ps] {
    puts [format "fit_divider_n%02d_ps = %.3f" $n $delay]
}
foreach row [dict get $params tdc] {
    foreach output {lo mid hi flag} value [lrange $row 1 end] {
        puts [format "fit_tdc_code%d_%s_ps = %.3f" [lindex $row 0] $output $value]
    }
}
puts "model: no noise is injected in this run"

# ------------------------------------------------------------------------------
# Scenario script
# ------------------------------------------------------------------------------

# Script steps. A condition slot changes 4 cycles after a standby write, once
# the ring has stopped, so that the running ring never sees the change.
set steps {}
proc step {name cycles address value} {
    lappend ::steps [list $name $cycles $address $value]
}

# A write to RATIO during a band search is illegal and changes nothing, so
# each ratio step waits for cal_busy to fall, as software must. Without a
# search the write comes on the same cycle as before.
proc dvfs_step {name cycles index} {
    step {}    [expr {$cycles - 1}] $model::op_wait 0
    step $name 1                    $::RATIO $index
}

# cold start of all eight N, then the table read back
step enable        2  $CONTROL $RUNNING
step calibrate     4  $CONTROL $CALIBRATING
step calibrated    8  $model::op_wait 0
for {set index 0} {$index < 8} {incr index} {
    step {}        1  $TABLE_INDEX $index
    step entry$index 1 $model::op_read $TABLE_ENTRY
}
step status        1  $model::op_read $STATUS

# A short DVFS step to each N starts the ring from its entry, which shows
# the whole entry (the register holds only its integer part) and its first
# time error. A ratio step waits for 16 locked cycles after its write, so
# each N is held long enough to lock before the next write.
for {set index 0} {$index < 8} {incr index} {
    step tour$index  $tour_cycles     $RATIO $index
}

# relock from standby at N = 15 with retained codes
step sleep         $run_cycles      $CONTROL $SLEEPING
step relock        $standby_cycles  $CONTROL $RUNNING

# DVFS 15 to 8 and back, each held for the lock check, then steps between
# other pairs of N
dvfs_step dvfs_down     $relock_cycles   0
dvfs_step dvfs_up       $hold_segment    7
set wait $hold_segment
foreach {from to} $pairs {
    dvfs_step [format dvfs_n%02d_n%02d $from $to] $wait [expr {$to - 8}]
    set wait $relock_cycles
}

# relock with the first edge of the start late by part of a DCO period
set slot 3
foreach percent $lateness {
    step {}                    $wait            $CONTROL $SLEEPING
    step {}                    4                $model::op_slot $slot
    step relock_late$percent   $standby_cycles  $CONTROL $RUNNING
    set wait $relock_cycles
    incr slot
}

# 1 % frequency step in tracking
step frequency_step $relock_cycles  $model::op_slot 1

# The table follows the ring's drift through every relock and ratio step,
# so a case is stale against the ring that the entries were last shifted
# to: a standby relock by the ratio of its slot to that ring, and a ratio
# step by the slot that it takes while the ring is stopped. The relocks
# that bring the ring back to nominal between cases are not measured.
proc sleep_slot {name cycles slot} {
    step {}    $cycles           $::CONTROL $::SLEEPING
    step {}    4                 $model::op_slot $slot
    step $name $::standby_cycles $::CONTROL $::RUNNING
}

proc dvfs_stop {name cycles index slot} {
    step {}    [expr {$cycles - 2}] $model::op_wait 0
    step {}    1                    $model::op_stop $slot
    step $name 1                    $::RATIO $index
}

# relock 1 % fast after the step and 3 % slow, each followed by ratio steps
# with the ring 1 or 3 % slower and faster
sleep_slot relock_stale1    $step_cycles   0
dvfs_stop  dvfs_down_stale1 $relock_cycles 0 1
dvfs_stop  dvfs_up_stale1   $dvfs_cycles   7 0
sleep_slot relock_stale3    $dvfs_cycles   2
dvfs_stop  dvfs_down_stale3 $relock_cycles 0 0
dvfs_stop  dvfs_up_stale3   $dvfs_cycles   7 2

# relock with codes 3 % fast, and 6 and 9 % stale both ways, each from the
# nominal ring and given 2.5 us, several times the longest relock
set slot $stale_first
set wait $dvfs_cycles
foreach {name scale} $stale_cases {
    sleep_slot {}                  $wait          0
    sleep_slot relock_stale_$name  $return_cycles $slot
    set wait $stale_cycles
    incr slot
}

# Loss of lock from a step of the ring 2 % slower and 2 % faster in tracking,
# between the 1 % and 3 % slots, from a relock at the 1 % slot
step {}            $stale_cycles    $CONTROL $SLEEPING
step {}            4                $model::op_slot 1
step {}            $standby_cycles  $CONTROL $RUNNING
step step_slow2    $dvfs_cycles     $model::op_slot 2
step step_fast2    $step2_cycles    $model::op_slot 1

# Ramp of the ring by -11.3 % at N = 15 in steps of at most 3.2 %, as 0 to
# 105 C moves it at fixed codes, then a ratio step to N = 8 from its shifted
# entry, and ratio steps with the ring scaled during the stop
set wait $step2_cycles
set index 0
foreach slot $ramp_slots {
    step ramp$index    $wait            $model::op_slot $slot
    set wait $ramp_cycles
    incr index
}
dvfs_step dvfs_ramp    $ramp_cycles     0
set drift_steps [list dvfs_ramp 8]
set wait $relock_cycles
set to 7
foreach {name factor} $drift_cases slot $drift_slots {
    step {}            [expr {$wait - 2}] $model::op_wait 0
    step {}            1                $model::op_stop $slot
    step dvfs_drift_$name 1             $RATIO $to
    lappend drift_steps dvfs_drift_$name [expr {$to + 8}]
    set wait $drift_cycles
    set to [expr {7 - $to}]
}
step status_end    $wait            $model::op_read $STATUS
step end           1                $model::op_end 0

set lines [lmap item $steps {lrange $item 1 3}]
set names [lmap item $steps {lindex $item 0}]

# ------------------------------------------------------------------------------
# One run of every scenario
# ------------------------------------------------------------------------------

set records [model::run $corner $root $params $lines model]
set model_cpu [dict get $records cpu_s]
set first_cycle [lindex [dict get $records cycle] 0]
set last_cycle  [lindex [dict get $records cycle] end]
set actions [dict get $records actions]

set codes [lsort -unique -integer [dict get $records tres]]
if {$codes ne [list $tres_code]} {
    error "model: the run left Tres code $tres_code, the only code searched (codes $codes)"
}

# Cycle of a named step
proc action {name} {
    set line [lsearch -exact $::names $name]
    if {$line < 0} {
        error "no step named $name"
    }
    if {[dict exists $::actions $line]} {
        return [dict get $::actions $line]
    }
    return ""
}

# Record column over cycles
proc column {name first last} {
    set from [expr {$first - $::first_cycle}]
    set to   [expr {min($last, $::last_cycle) - $::first_cycle}]
    return [lrange [dict get $::records $name] $from $to]
}

# Segment end
proc segment_end {name} {
    set line [lsearch -exact $::names $name]
    for {set next [expr {$line + 1}]} {$next < [llength $::names]} {incr next} {
        if {[dict exists $::actions $next]} {
            return [expr {[dict get $::actions $next] - 1}]
        }
    }
    return $::last_cycle
}

proc edge_time {cycle} {
    return [expr {$cycle * $::period}]
}

# Lock time of a step in ns, the segment's length where it never locks
proc lock_figure {name} {
    set event [action $name]
    set end   [segment_end $name]
    if {$event eq ""} {
        return [list [expr {($::last_cycle - $::first_cycle) * $::period * 1e9}] 0]
    }
    set times [lmap cycle [column cycle $event $end] {edge_time $cycle}]
    set lock  [measure::lock_time $times [column locked $event $end] [edge_time $event]]
    if {$lock eq ""} {
        return [list [expr {($end - $event + 1) * $::period * 1e9}] 0]
    }
    return [list [expr {$lock * 1e9}] 1]
}

# A DVFS step that locked must have its ring at the new N from the lock to
# the end of its segment, judged on the ring's own frequency, because a write
# that the logic refused relocks at the old N. A step that fails is given as
# not locked and counted, rather than stopping the bench, because a bench
# error would void every row and hide a planted fault. The measured ratio, or
# an empty string where the step never locked.
set wrong_ratio       {}
set wrong_ratio_steps 0
proc ring_check {name n} {
    set event [action $name]
    if {$event eq ""} {
        return ""
    }
    set end [segment_end $name]
    lassign [lock_figure $name] lock locked
    if {!$locked} {
        return ""
    }
    set from [expr {$event + int(round($lock * 1e-9 / $::period))}]
    if {[catch {measure::ring_ratio [column frequency $from $end] [column ring $from $end] \
            $model::reference_hz $n $::ratio_tolerance 1} ratio]} {
        puts "model: $name locked after [format %.2f $lock] ns, but $ratio"
        dict set ::wrong_ratio $name 1
        incr ::wrong_ratio_steps
        return ""
    }
    return $ratio
}

# Lock time of a ratio step, not locked where its ring runs at another N
proc dvfs_lock_figure {name} {
    if {[dict exists $::wrong_ratio $name]} {
        return [list [expr {([segment_end $name] - [action $name] + 1) * $::period * 1e9}] 0]
    }
    return [lock_figure $name]
}

# Worst 16-cycle frequency error (%) from settle_after past a step to the end
# of its segment, and the highest ring frequency from the ring's restart to
# the end over target. The cycle of the write still runs at the old N, so
# it is left out.
proc dvfs_figures {name target} {
    set event [action $name]
    if {$event eq "" || [dict exists $::wrong_ratio $name]} {
        return {100.0 0.0}
    }
    set end   [segment_end $name]
    set first [expr {$event + int(ceil($::settle_after / $::period))}]

    # Windows lie inside runs of the ring, because dt restarts at a stop.
    set errors {}
    set run {}
    foreach dt [column dt $first $end] ring [column ring $first $end] {
        if {$ring} {
            lappend run $dt
            continue
        }
        if {[llength $run] > $::window} {
            lappend errors {*}[measure::window_frequency_errors $run $::period $::window]
        }
        set run {}
    }
    if {[llength $run] > $::window} {
        lappend errors {*}[measure::window_frequency_errors $run $::period $::window]
    }
    if {[llength $errors] == 0} {
        return {100.0 0.0}
    }
    set worst [expr {abs([measure::largest_magnitude $errors]) * 100.0}]
    set restart [measure::first_rise [column ring $event $end]]
    if {$restart eq ""} {
        error "model: the ring never stopped and restarted after $name"
    }
    set restart [expr {$event + $restart}]
    set running {}
    foreach frequency [column frequency $restart $end] ring [column ring $restart $end] {
        if {$ring} {
            lappend running $frequency
        }
    }
    return [list $worst [measure::peak_ratio $running $target]]
}

set high_target [expr {15 * $model::reference_hz}]

# ------------------------------------------------------------------------------
# Cold start
# ------------------------------------------------------------------------------

# Firing edge of the first start after a step: run rises after it
proc firing_edge {name} {
    set event [action $name]
    if {$event eq ""} {
        return ""
    }
    set previous 1
    set cycle $event
    foreach run [column run $event [segment_end $name]] {
        if {$run == 1 && $previous == 0} {
            return $cycle
        }
        set previous $run
        incr cycle
    }
    return ""
}

set calibrated [action calibrated]
puts [format "calibrated = %d" [expr {$calibrated ne ""}]]
if {$calibrated ne ""} {
    puts [format "cal_ns = %.1f" [expr {($calibrated - [action calibrate]) * $period * 1e9}]]
    set status [dict get [dict get $records reads] [lsearch -exact $names status]]
    puts [format "cal_fail = %d" [expr {($status >> 9) & 1}]]
    for {set index 0} {$index < 8} {incr index} {
        set entry [dict get [dict get $records reads] [lsearch -exact $names entry$index]]
        set n     [expr {$index + 8}]
        set valid [expr {($entry >> 15) & 1}]
        puts [format "cal_n%02d_valid = %d" $n $valid]
        set fire [firing_edge tour$index]
        if {!$valid || $fire eq ""} {
            continue
        }
        set band  [lindex [column band $fire $fire] 0]
        set fine  [expr {[lindex [column fine_word $fire $fire] 0] / 16384.0}]
        set error [expr {([model::frequency $params $band $fine] / ($n * $model::reference_hz) - 1.0) * 100.0}]
        set first [lindex [column dt [expr {$fire + 1}] [expr {$fire + 1}]] 0]
        puts [format "cal_n%02d_band = %d" $n $band]
        puts [format "cal_n%02d_fine = %.4f" $n $fine]
        puts [format "cal_n%02d_entry_error_pct = %.4f" $n $error]
        puts [format "cal_n%02d_first_error_ps = %.2f" $n [expr {$first * 1e12}]]
    }
} else {
    puts [format "cal_ns = %.1f" [expr {($last_cycle - $first_cycle) * $period * 1e9}]]
}

# An illegal write would leave a scenario undone while its figures are still
# printed.
set line [lsearch -exact $names status_end]
if {![dict exists [dict get $records reads] $line]} {
    error "model: the run ended before the last status read"
}
if {([dict get [dict get $records reads] $line] >> 10) & 1} {
    error "model: a script write was illegal (STATUS.write_error is set)"
}

# ------------------------------------------------------------------------------
# Relock and DVFS
# ------------------------------------------------------------------------------

foreach name {relock relock_stale1 relock_stale3} {
    lassign [lock_figure $name] time locked
    puts [format "${name}_ns = %.2f" $time]
    puts [format "${name}_locked = %d" $locked]
}

# Stale cases that run a band search lock only once it has ended
set times {}
foreach {name scale} $stale_cases {
    set event [action relock_stale_$name]
    set searched [expr {$event ne "" && [tcl::mathfunc::max {*}[column cal_busy $event [segment_end relock_stale_$name]]] > 0}]
    lassign [lock_figure relock_stale_$name] time locked
    puts [format "relock_stale_${name}_ns = %.2f" $time]
    puts [format "relock_stale_${name}_locked = %d" $locked]
    puts [format "relock_stale_${name}_search = %d" $searched]
    lappend times $time
}
puts [format "relock_stale_max_ns = %.2f" [tcl::mathfunc::max {*}$times]]

set times {}
foreach percent $lateness {
    lassign [lock_figure relock_late$percent] time locked
    puts [format "relock_late${percent}_ns = %.2f" $time]
    puts [format "relock_late${percent}_locked = %d" $locked]
    lappend times $time
}
puts [format "relock_late_max_ns = %.2f" [tcl::mathfunc::max {*}$times]]

foreach suffix {{} _stale1 _stale3} {
    set times {}
    set lockeds {}
    set errors {}
    set peaks {}
    foreach direction {down up} n {8 15} {
        set ratio [ring_check dvfs_${direction}$suffix $n]
        if {$ratio ne ""} {
            puts [format "dvfs_${direction}${suffix}_ring_ratio = %.4f" $ratio]
        }
        lassign [dvfs_lock_figure dvfs_${direction}$suffix] time locked
        puts [format "dvfs_${direction}${suffix}_lock_ns = %.2f" $time]
        lappend times $time
        lappend lockeds $locked
        lassign [dvfs_figures dvfs_${direction}$suffix $high_target] error peak
        puts [format "dvfs_${direction}${suffix}_frequency_error_pct = %.4f" $error]
        lappend errors $error
        lappend peaks $peak
    }
    set label [expr {$suffix eq "" ? "dvfs" : "dvfs$suffix"}]
    puts [format "${label}_lock_ns = %.2f" [tcl::mathfunc::max {*}$times]]
    puts [format "${label}_locked = %d" [tcl::mathfunc::min {*}$lockeds]]
    puts [format "${label}_frequency_error_pct = %.4f" [tcl::mathfunc::max {*}$errors]]
    puts [format "${label}_peak_ratio = %.4f" [tcl::mathfunc::max {*}$peaks]]
}

# Other pairs of N, each peak against the higher of its two targets and
# against the new one
set times {}
set lockeds {}
set errors {}
set peaks {}
foreach {from to} $pairs {
    set name [format dvfs_n%02d_n%02d $from $to]
    set ratio [ring_check $name $to]
    if {$ratio ne ""} {
        puts [format "${name}_ring_ratio = %.4f" $ratio]
    }
    lassign [dvfs_lock_figure $name] time locked
    lassign [dvfs_figures $name [expr {max($from, $to) * $model::reference_hz}]] error peak
    puts [format "${name}_lock_ns = %.2f" $time]
    puts [format "${name}_locked = %d" $locked]
    puts [format "${name}_frequency_error_pct = %.4f" $error]
    puts [format "${name}_peak_ratio = %.4f" $peak]
    puts [format "${name}_peak_new_ratio = %.4f" [expr {$peak * max($from, $to) / double($to)}]]
    lappend times $time
    lappend lockeds $locked
    lappend errors $error
    lappend peaks $peak
}
puts [format "dvfs_pairs_lock_ns = %.2f" [tcl::mathfunc::max {*}$times]]
puts [format "dvfs_pairs_locked = %d" [tcl::mathfunc::min {*}$lockeds]]
puts [format "dvfs_pairs_frequency_error_pct = %.4f" [tcl::mathfunc::max {*}$errors]]
puts [format "dvfs_pairs_peak_ratio = %.4f" [tcl::mathfunc::max {*}$peaks]]
puts [format "dvfs_wrong_ratio_steps = %d" $wrong_ratio_steps]

# ------------------------------------------------------------------------------
# Lock held in tracking
# ------------------------------------------------------------------------------

# The span starts at the first shift into tracking after the step, so that a
# later loss of lock and its relock stay inside it.
foreach {name n} {dvfs_down 8 dvfs_up 15} {
    set label [format "hold_n%02d" $n]
    set event [action $name]
    set index -1
    if {$event ne ""} {
        set end   [segment_end $name]
        set gears [column gear $event $end]
        set index [lsearch -not -exact $gears 3]
        if {$index >= 0} {
            set index [lsearch -start $index -exact $gears 3]
        }
    }
    if {$index < 0 || [dict exists $wrong_ratio $name]} {
        puts "${label}_cycles = 0"
        continue
    }
    set shift [expr {$event + $index}]
    set dts [column dt $shift $end]
    puts [format "${label}_cycles = %d" [expr {$end - $shift + 1}]]
    puts [format "${label}_dt_max_ps = %.2f" [expr {abs([measure::largest_magnitude $dts]) * 1e12}]]
    puts [format "${label}_unlocked_cycles = %d" [measure::count_low [column locked $shift $end]]]
}

# ------------------------------------------------------------------------------
# Frequency steps in tracking
# ------------------------------------------------------------------------------
# The time error is taken as the TDC sees it, wrapped into the half periods,
# because a loop that slips whole periods and locks again is locked.

proc step_figures {label name} {
    set event [action $name]
    if {$event eq ""} {
        puts "${label}_locked = 0"
        return
    }
    set end    [segment_end $name]
    set times  [lmap cycle [column cycle $event $end] {edge_time $cycle}]
    set dts    [measure::wrap_period [column dt $event $end] $::period]
    set settle [measure::settle_time $times $dts [edge_time $event] $::step_limit]
    set locked_end [lindex [column locked $end $end] 0]
    puts [format "${label}_dt_max_ps = %.2f" [expr {abs([measure::largest_magnitude $dts]) * 1e12}]]
    puts [format "${label}_unlocked_cycles = %d" [measure::count_low [column locked $event $end]]]
    puts [format "${label}_settle_ns = %.2f" [expr {$settle eq "" ? ($end - $event + 1) * $::period * 1e9 : $settle * 1e9}]]
    puts [format "${label}_locked = %d" [expr {$settle ne "" && $locked_end == 1}]]
}

step_figures step1      frequency_step
step_figures step_slow2 step_slow2
step_figures step_fast2 step_fast2

# ------------------------------------------------------------------------------
# Drift of the ramp and DVFS from stale entries
# ------------------------------------------------------------------------------

# False-lock cycles of one segment, with the steps of the ring in tracking
# that fall inside it
proc segment_false_lock {first last steps} {
    set part {}
    foreach name {cycle locked ring frequency ratio dt} {
        dict set part $name [column $name $first $last]
    }
    set inside [lmap event $steps {expr {$event >= $first && $event <= $last ? $event : [continue]}}]
    return [model::false_lock_cycles $part $inside]
}

proc searched {first last} {
    return [expr {[tcl::mathfunc::max {*}[column cal_busy $first $last]] > 0}]
}

# Frequency error of the first running cycle after the restart, the entry
# as the loop found it
proc entry_error {name n} {
    set event [action $name]
    set end   [segment_end $name]
    set restart [measure::first_rise [column ring $event $end]]
    if {$restart eq ""} {
        return ""
    }
    set cycle [expr {$event + $restart}]
    set frequency [lindex [column frequency $cycle $cycle] 0]
    return [expr {($frequency / ($n * $model::reference_hz) - 1.0) * 100.0}]
}

set ramp_events {}
foreach index [lsearch -all $names ramp*] {
    set event [action [lindex $names $index]]
    if {$event ne ""} {
        lappend ramp_events $event
    }
}
if {[llength $ramp_events] == [llength $ramp_slots]} {
    set first [lindex $ramp_events 0]
    set last  [expr {[action dvfs_ramp] - 1}]
    set bands [column band $first $last]
    set runs  [column run $first $last]
    set changes 0
    set previous ""
    foreach band $bands run $runs {
        if {$run && $previous ne "" && $band != $previous} {
            incr changes
        }
        if {$run} {
            set previous $band
        }
    }
    puts [format "ramp_drift_pct = %.2f" [expr {($ramp_end - 1.0) * 100.0}]]
    puts [format "ramp_search = %d" [searched $first $last]]
    puts [format "ramp_band_changes = %d" $changes]
    puts [format "ramp_unlocked_cycles = %d" [measure::count_low [column locked $first $last]]]
    puts [format "ramp_false_lock_cycles = %d" [segment_false_lock $first $last $ramp_events]]
} else {
    puts "ramp_search = 1"
}

set times {}
set lockeds {}
foreach {name target} $drift_steps {
    set event [action $name]
    if {$event eq ""} {
        puts "${name}_locked = 0"
        lappend lockeds 0
        continue
    }
    set end [segment_end $name]
    set ratio [ring_check $name $target]
    lassign [dvfs_lock_figure $name] time locked
    set error [entry_error $name $target]
    if {$error ne ""} {
        puts [format "${name}_entry_error_pct = %.2f" $error]
    }
    if {$ratio ne ""} {
        puts [format "${name}_ring_ratio = %.4f" $ratio]
    }
    puts [format "${name}_lock_ns = %.2f" $time]
    puts [format "${name}_locked = %d" $locked]
    puts [format "${name}_search = %d" [searched $event $end]]
    puts [format "${name}_unlocked_cycles = %d" [measure::count_low [column locked $event $end]]]
    puts [format "${name}_false_lock_cycles = %d" [segment_false_lock $event $end {}]]
    if {$name ne "dvfs_ramp"} {
        lappend times $time
    }
    lappend lockeds $locked
}
puts [format "dvfs_drift_max_ns = %.2f" [tcl::mathfunc::max {*}$times]]
puts [format "dvfs_drift_locked = %d" [tcl::mathfunc::min {*}$lockeds]]

# ------------------------------------------------------------------------------
# False lock
# ------------------------------------------------------------------------------

set step_events $ramp_events
foreach name {frequency_step step_slow2 step_fast2} {
    set event [action $name]
    if {$event ne ""} {
        lappend step_events $event
    }
}
puts [format "false_lock_cycles = %d" [model::false_lock_cycles $records $step_events]]
puts [format "ratio_lock_cycles = %d" [model::ratio_lock_cycles $records]]

# ------------------------------------------------------------------------------
# Cost
# ------------------------------------------------------------------------------

set simulated [expr {$last_cycle - $first_cycle + 1}]
puts [format "model_cycles = %d" $simulated]
puts [format "model_cpu_s = %.1f" $model_cpu]
puts [format "cycles_per_cpu_s = %.0f" [expr {$simulated / max($model_cpu, 0.01)}]]
puts [format "cpu_s = %.1f" [expr {[spice::cpu_seconds] - $start_cpu}]]
