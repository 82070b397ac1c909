# ==============================================================================
# loop.tcl  closed woltile loop with the logic in d_cosim
# ==============================================================================

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib spice.tcl]
source [file join $here lib measure.tcl]
source [file join $here lib loop_deck.tcl]
source [file join $here lib tdc_search.tcl]
source [file join $here lib model.tcl]

# ------------------------------------------------------------------------------
# Run settings
# ------------------------------------------------------------------------------

# The ratio comes from WOLTILE_LOOP_N (8 to 15), and sign-off runs the
# default, N = 15 at 6.0 GHz. make loops sets it for N = 8 and 11.
set divide      15
if {[info exists env(WOLTILE_LOOP_N)]} {
    set divide $env(WOLTILE_LOOP_N)
}
if {![string is integer -strict $divide] || $divide < 8 || $divide > 15} {
    error "WOLTILE_LOOP_N must be 8 to 15, not '$divide'"
}
set ratio       [expr {$divide - 8}]
set target_hz   [expr {$divide * 400e6}]
set cycles      38
set step_cycles 10
set step_tres   1.5
set tolerance   0.001
set error_min   60e-12
set error_max   100e-12
set tres_code   127

# The behavioural loop swaps the named blocks (dco, tdc, divider) for their
# behavioural subcircuits. The sign-off bench runs with no argument, on
# transistors alone.
set behavioural $argv
set corner [spice::corner]
set dir    [dict get $corner dir]
set vdd    [dict get $corner vdd]
set half   [expr {$vdd / 2.0}]
set period [expr {1.0 / $loop::reference_hz}]
set start_cpu [spice::cpu_seconds]

# d_cosim loads the logic from the folder that ngspice runs in
cd $dir
exec iverilog -g2012 -o woltile_cosim.vvp -s woltile_cosim \
    {*}[lsort [glob [file join $root rtl *.sv]]] [file join $root model woltile_cosim.sv]

# ------------------------------------------------------------------------------
# DCO preset at this corner
# ------------------------------------------------------------------------------

set preset [loop::choose_preset $corner $root $behavioural $ratio $target_hz]
puts [format "preset_band = %d" [dict get $preset band]]
puts [format "preset_fine = %.4f" [dict get $preset fine]]
puts [format "kdco_pct = %.4f" [dict get $preset kdco_pct]]
puts [format "start_trim = %d" [dict get $preset trim]]
puts [format "dt_open_ps = %.2f" [expr {[dict get $preset dt_start] * 1e12}]]
set preset_cpu [expr {[spice::cpu_seconds] - $start_cpu}]

# ------------------------------------------------------------------------------
# Tres in use
# ------------------------------------------------------------------------------

# The run stays at its initial Tres code, and the lock bound is the Tres of
# that code, half the spacing of the lo and hi thresholds.
set bound_cpu [spice::cpu_seconds]
if {"tdc" in $behavioural} {
    set tres_bound [loop::behavioural_tres $root $tres_code]
} else {
    set thresholds [dict get [tdc::thresholds $corner [list $tres_code] {lo mid hi flag}] $tres_code]
    set tres_bound [expr {([dict get $thresholds hi] - [dict get $thresholds lo]) / 2.0 * 1e-12}]
}
set bound_cpu [expr {[spice::cpu_seconds] - $bound_cpu}]

# ------------------------------------------------------------------------------
# Closed loop
# ------------------------------------------------------------------------------

# The logic arms the ring a fixed number of reference edges after its last
# register write, and the ring fires on the next edge. Edges up to the
# firing edge come at the setup period, and the run stops just after the
# edge that closes the last cycle.
#
# Lock is judged on the first cycles, and power on the last 16 of them. The
# reference steps later by step_tres times the Tres in use from the second
# cycle after them, which the step_cycles from there show in lock. The logic
# asserts lock on cycle 22 at every corner and must hold it over 16 cycles,
# so 38 cycles leave one cycle of margin before the step.
set step     [expr {round($step_tres * $tres_bound * 1e13) / 1e13}]
set step_row [expr {$cycles + 2}]
set total    [expr {$step_row + $step_cycles - 1}]
set writes   [loop::register_writes [exec vvp {*}[loop::logic_arguments $preset $ratio]]]
set arm      [expr {$writes + $loop::arm_after_writes}]
set stop     [loop::stop_time $arm $total $step]
set edges    [loop::reference_edges $loop::first_edge $arm $stop [list [expr {$step_row + 1}] $step]]
loop::check_edges $edges $stop $arm $total
file delete -force [file join $dir $loop::state_trace]
spice::run_tried $corner loop [loop::closed_steps] \
    [loop::closed_deck $corner $root $behavioural $preset $ratio $stop $edges] [loop::behavioural_blocks $root $behavioural]
set loop_cpu [expr {[spice::cpu_seconds] - $start_cpu - $preset_cpu - $bound_cpu}]

set names {v(ref) v(clk_fb) v(clk_out) v(lock_probe) i(vdd) v(tdc_lo) v(tdc_mid) v(tdc_hi) v(fine_probe) v(dco_arm)}
set wave  [spice::read_wrdata [file join $dir loop.data] $names]
set times [dict get $wave time]

# ------------------------------------------------------------------------------
# Per reference cycle
# ------------------------------------------------------------------------------

set ref_edges [measure::crossings $times [dict get $wave v(ref)] $half rise]
set fb_edges  [measure::crossings $times [dict get $wave v(clk_fb)] $half rise]
set arm_edges [measure::crossings $times [dict get $wave v(dco_arm)] $half rise]
if {[llength $arm_edges] == 0} {
    error "the logic never armed the ring"
}
set fire {}
foreach edge $ref_edges {
    if {$edge > [lindex $arm_edges 0]} {
        set fire $edge
        break
    }
}
if {$fire eq "" || $fire + ($total + 0.9) * $period + $step > $stop} {
    error "the ring fired too late for $total cycles: arm at [lindex $arm_edges 0] s"
}
if {$fire != [lindex $ref_edges [expr {$arm + 1}]]} {
    error "the ring fired at $fire s, not on reference edge [expr {$arm + 1}], the first after the setup edges"
}
set errors [measure::time_errors $ref_edges $fb_edges $period]
if {[llength $ref_edges] < $arm + $total + 3} {
    error "[llength $ref_edges] reference edges, [expr {$arm + $total + 3}] needed"
}

# The first comparison is one reference period after the firing edge.
set records {}
set trace {}
set first_error {}
set row 0
for {set index 0} {$index < [llength $ref_edges] - 1} {incr index} {
    set edge [lindex $ref_edges $index]
    set next [lindex $ref_edges [expr {$index + 1}]]
    if {$edge < $fire + 0.5 * $period} {
        continue
    }
    if {[incr row] > $total} {
        break
    }
    set sample [expr {$edge + 0.5 * $period}]
    set bits 0
    foreach name {v(tdc_lo) v(tdc_mid) v(tdc_hi)} {
        incr bits [expr {[loop::sample $times [dict get $wave $name] $sample] > $half}]
    }
    set code [expr {2 * $bits - 3}]
    set dt [loop::error_at $errors $edge]
    if {$first_error eq "" && $dt ne ""} {
        set first_error $dt
    }
    set fine  [expr {[loop::sample $times [dict get $wave v(fine_probe)] $sample] / $vdd}]
    set level [expr {[loop::sample $times [dict get $wave v(lock_probe)] $sample] / $vdd}]
    set frequency [measure::frequency $times [dict get $wave v(clk_out)] $half $edge $next]
    lappend trace [list [expr {$edge - $fire}] $dt $code $fine]
    if {$row <= $cycles} {
        lappend records [list $sample $level $dt $code $frequency]
    }
    if {$row == $cycles + 1} {
        set power_end $edge
    }
}
loop::write_trace [file join $dir loop_trace.csv] $trace

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

set decision [measure::lock_decision $records $target_hz $tolerance $tres_bound]
set power [measure::average_power $times [dict get $wave i(vdd)] $vdd [expr {$power_end - 16 * $period}] $power_end]
set lock_time [dict get $decision lock_time]

puts [format "ratio_n = %d" $divide]
puts [format "dt_start_ps = %.2f" [expr {$first_error * 1e12}]]
puts [format "locked = %d" [dict get $decision locked]]
puts [format "lock_ns = %.2f" [expr {$lock_time < 0 ? -1 : ($lock_time - $fire) * 1e9}]]
puts [format "lock_held_cycles = %d" [dict get $decision lock_held_cycles]]
puts [format "dt_max_last16_ps = %.2f" [expr {[dict get $decision dt_max] * 1e12}]]
puts [format "tres_bound_ps = %.2f" [expr {$tres_bound * 1e12}]]
puts [format "sign_changes_last16 = %d" [dict get $decision sign_changes]]
puts [format "frequency_error_pct = %.4f" [dict get $decision freq_error_pct]]
puts [format "power_mw = %.3f" [expr {$power * 1e3}]]
puts [format "cycles = %d" [llength $records]]

# ------------------------------------------------------------------------------
# Response against the model
# ------------------------------------------------------------------------------

# The model starts from this run's preset and first time error, with the
# band taken as linear through its two open-run frequencies and the TDC
# thresholds of the code in use, moved to the centre that the loop's own
# decisions give from the first sign change to the step. start_ps and
# divider_ps are only placeholders, because first_error_ps replaces them.
# The record holds all that the comparison reads, and the agreement tests
# run the same comparison on recorded copies of it.
set dts   [lmap row $trace {lindex $row 1}]
set codes [lmap row $trace {lindex $row 2}]
set steps [lmap row $trace {lrange $row 0 1}]
set change [measure::first_sign_change [lrange $dts 0 [expr {$cycles - 1}]]]
lassign [loop::loop_centre [lrange $dts $change [expr {$cycles - 1}]] [lrange $codes $change [expr {$cycles - 1}]]] \
    centre below above
set quarter [measure::quarter_time [lrange $steps 0 [expr {$cycles - 1}]]]

# The model's band line comes from the preset search's frequencies at fine
# codes 32 and 16 where their open runs ended at the step that the closed
# run ended at. At the 1.98 ps of a retry the ring ran 0.1 % faster than at
# the 3.3 ps of the search's open runs, which took the model's time error
# 100 ps from the transistor's over 41 replayed cycles, so where the steps
# differ both are measured again at the closed run's step. The first segment
# of that run only settles the ring's supply: measured from the start, the
# ring at ss ran 0.18 % faster than in the search (failure note 2.9).
set model_cpu [spice::cpu_seconds]
set loop_step [loop::ended_step $corner loop [loop::closed_steps]]
set retries   [lsearch -exact [loop::closed_steps] $loop_step]
set f16 [dict get $preset frequency_fine16]
set f32 [dict get $preset frequency_fine32]
set band_measured 0
if {$loop_step != [dict get $preset step_fine16] || $loop_step != [dict get $preset step_fine32]} {
    set fit_codes [dict create band [dict get $preset band] fine 32 ratio $ratio trim [dict get $preset trim]]
    lassign [loop::open_segments $corner $root $behavioural $fit_codes {{fine 32} {fine 32} {fine 16}} \
        [expr {max($loop::segment_window, 4.0 / $target_hz)}] [lrange [loop::closed_steps] $retries end]] - f32 f16
    set band_measured 1
    if {$loop::segments_step != $loop_step} {
        error "the open run of the model's band ended at a [expr {$loop::segments_step * 1e12}] ps step, not at the closed run's [expr {$loop_step * 1e12}] ps"
    }
}
set gain [expr {($f16 - $f32) / 16.0}]
if {"tdc" in $behavioural} {
    set half_tres [expr {$tres_bound * 1e12}]
    set thresholds [dict create lo [expr {-$half_tres}] mid 0.0 hi $half_tres flag [expr {2 * $half_tres}]]
}
set shift [expr {$centre * 1e12 - [dict get $thresholds mid]}]
set params [dict create \
    bands          [list [list [dict get $preset band] [expr {$f32 + 32 * $gain}] [expr {$f32 - 32 * $gain}]]] \
    tdc            [list [list $tres_code {*}[lmap name {lo mid hi flag} {expr {[dict get $thresholds $name] + $shift}}]]] \
    edge_breakpoints 1 \
    start_ps       [lrepeat 8 0.0] \
    divider_ps     0.0 \
    first_error_ps [expr {$first_error * 1e12}]]

set states [loop::read_state_trace [file join $dir $loop::state_trace] $total]
set record [loop::record $preset $params $ratio $cycles $step_row $step_cycles $step $trace $states]
loop::write_record [file join $dir loop_record.tcl] $record

set response [loop::model_response $corner $root $record]
set handle [open [file join $dir model_trace.csv] w]
puts $handle "t_ref_ns,dt_ps,code,dt_stepped_ps,code_stepped"
foreach row [dict get $response free] stepped [dict get $response stepped] {
    lassign $row cycle dt code
    set stepped_dt   [expr {$stepped eq "" ? "" : [format %.3f [expr {[lindex $stepped 1] * 1e12}]]}]
    set stepped_code [expr {$stepped eq "" ? "" : [lindex $stepped 2]}]
    puts $handle [format "%.4f,%.3f,%d,%s,%s" [expr {$cycle * $period * 1e9}] [expr {$dt * 1e12}] $code $stepped_dt $stepped_code]
}
close $handle
set model_steps [lmap row [lrange [dict get $response free] 0 [expr {$cycles - 1}]] {
    list [expr {[lindex $row 0] * $period}] [lindex $row 1]
}]
set quarter_model [measure::quarter_time $model_steps]
set model_cpu [expr {[spice::cpu_seconds] - $model_cpu}]

set start_error [expr {100.0 * [dict get $response start_error]}]
set step_error  [expr {100.0 * [dict get $response step_error]}]
puts [format "model_band_step_ps = %.2f" [expr {$loop_step * 1e12}]]
puts [format "model_band_measured = %d" $band_measured]
puts [format "model_fine32_shift_pct = %.4f" [expr {100.0 * ($f32 / [dict get $preset frequency_fine32] - 1.0)}]]
puts [format "quarter_time_ns = %.3f" [expr {$quarter * 1e9}]]
puts [format "quarter_time_model_ns = %.3f" [expr {$quarter_model * 1e9}]]
puts [format "tdc_centre_search_ps = %.2f" [dict get $thresholds mid]]
puts [format "tdc_centre_loop_ps = %.2f" [expr {$centre * 1e12}]]
puts [format "tdc_centre_loop_bracket_ps = %.2f" [expr {($above - $below) * 1e12}]]
puts [format "trace_code_mismatches = %d" [dict get $record code_mismatches]]
puts [format "start_crossing_cycle = %d" [dict get $response start_crossing]]
puts [format "start_approach_error_pct = %.2f" $start_error]
puts [format "lock_step_ps = %.2f" [expr {$step * 1e12}]]
puts [format "lock_step_cycle = %d" $step_row]
puts [format "lock_step_gear = %d" [dict get $response step_gear]]
puts [format "lock_step_realign_ps = %.2f" [expr {[dict get $response realign] * 1e12}]]
puts [format "lock_step_rms_error_pct = %.2f" [expr {100.0 * [dict get $response step_rms]}]]
puts [format "lock_step_peak_error_pct = %.2f" $step_error]
puts [format "step_error_pct = %.2f" [expr {max($start_error, $step_error)}]]
puts [format "model_cpu_s = %.1f" $model_cpu]

puts [format "tres_search_cpu_s = %.1f" $bound_cpu]
puts [format "preset_cpu_s = %.1f" $preset_cpu]
puts [format "loop_cpu_s = %.1f" $loop_cpu]
puts [format "max_step_ps = %.2f" [expr {$loop::max_step * 1e12}]]
puts [format "loop_retries = %d" $retries]
puts [format "transistor_cycles = %d" $total]
puts [format "fire_ns = %.3f" [expr {$fire * 1e9}]]
puts [format "cpu_s = %.1f" [expr {[spice::cpu_seconds] - $start_cpu}]]
puts [format "cpu_per_cycle_s = %.2f" [expr {$loop_cpu * $period / ($stop - $loop::first_edge)}]]

if {abs($first_error) < $error_min || abs($first_error) > $error_max} {
    puts stderr "the first time error, [format %.1f [expr {$first_error * 1e12}]] ps, lies outside 60 to 100 ps"
    exit 1
}
