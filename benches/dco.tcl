# ==============================================================================
# dco.tcl  tuning range, band overlap and fine step of the DCO
# ==============================================================================

source [file join [file dirname [info script]] lib spice.tcl]
source [file join [file dirname [info script]] lib measure.tcl]
source [file join [file dirname [info script]] lib dco_fixture.tcl]

set corner [spice::corner]
set vdd    [dict get $corner vdd]
set target 6.0e9

# ------------------------------------------------------------------------------
# Band sweep
# ------------------------------------------------------------------------------
# Frequencies are taken from ring1, whose slow edges give crossings ten times
# steadier than the output buffer's at the same step. The ends only place the
# windows and steps of the sweep, so they run short at 5 ps.

lappend dco::vectors v(xdco.ring1)
set ring v(xdco.ring1)

set end_codes {
    {0  63 1 600e-12 1.2e-9}
    {0  0  0 150e-12 1.2e-9}
    {63 0  0 450e-12 0.3e-9}
    {63 63 1 150e-12 0.3e-9}
}
set segments [dco::timed $end_codes]
set wave [dco::code_run $corner dco_ends $segments 5e-12]
set ends [dco::segment_frequencies $wave $vdd $segments $ring any]

# The sweep runs in four decks of 16 bands, each at 25 steps a period of its
# fastest band and at most 5 ps, and each but the last also measures the
# first band of the next, so that every adjacent pair comes from one deck. A
# change of band bit 4 or 5 settles in 600 ps, the others in 120 ps. The
# windows hold 1.6 periods of the guessed frequency, 7 % below the straight
# line through the ends, and every band runs at or above that line, so a
# window holds at least 1.7 periods against the 1.6 that one whole period of
# either edge needs. At 25 steps against 40 a band end reads up to 0.3 %
# lower and an overlap moves by up to 2.4 points at tt, well inside the 18
# points by which the smallest overlap clears its limit at ss.
set timing [dict create start 600e-12 band 120e-12 fine 120e-12 high 480e-12 periods 1.6]
set bands {}
for {set band 0} {$band < 64} {incr band} {
    lappend bands $band
}
set fmin     [lrepeat 64 0]
set fmax     [lrepeat 64 0]
set overlaps {}
set index    0
foreach run [dco::band_runs $bands 16] {
    set segments [dco::timed [dco::sweep_codes $run $ends $timing]]
    set wave [dco::code_run $corner dco_sweep$index $segments [dco::run_step $run $ends 25 5e-12]]
    foreach segment $segments frequency [dco::segment_frequencies $wave $vdd $segments $ring any] {
        lassign $segment start band fine
        set measured($band,[expr {$fine > 0}]) $frequency
    }
    lappend overlaps {*}[measure::band_overlaps \
        [lmap band $run {set measured($band,1)}] [lmap band $run {set measured($band,0)}]]
    foreach band $run {
        lset fmin $band $measured($band,1)
        lset fmax $band $measured($band,0)
    }

    # start delay, reference to first output edge
    if {$index == 0} {
        set times [dict get $wave time]
        set ref_edge [lindex [measure::crossings $times [dict get $wave v(ref)] [expr {$vdd / 2.0}] rise] 0]
        set osc_edge [lindex [measure::crossings $times [dict get $wave v(osc)] [expr {$vdd / 2.0}] rise] 0]
        if {$ref_edge eq "" || $osc_edge eq "" || $osc_edge < $ref_edge} {
            error "dco: no start edge after the first reference edge"
        }
    }
    incr index
}
lassign [measure::worst_min $overlaps] worst_band worst_overlap

# ------------------------------------------------------------------------------
# Fine step at 6.0 GHz
# ------------------------------------------------------------------------------
# The band that holds 6.0 GHz nearest its centre is taken. Three codes four
# loads apart give the local step, and the middle one the power.

set band6g -1
set best inf
for {set band 0} {$band < 64} {incr band} {
    set low  [lindex $fmin $band]
    set high [lindex $fmax $band]
    if {$low <= $target && $target <= $high} {
        set distance [expr {abs($target - ($low + $high) / 2.0)}]
        if {$distance < $best} {
            set best $distance
            set band6g $band
        }
    }
}
if {$band6g < 0} {
    error "dco: no band holds [expr {$target / 1e9}] GHz"
}
set low  [lindex $fmin $band6g]
set high [lindex $fmax $band6g]
set code [expr {round(64.0 * ($high - $target) / ($high - $low))}]
set code [expr {min(max($code, 4), 59)}]

set segments [dco::timed [list \
    [list $band6g [expr {$code - 4}] 0 500e-12 0.6e-9] \
    [list $band6g $code              0 150e-12 0.6e-9] \
    [list $band6g [expr {$code + 4}] 0 150e-12 0.6e-9]]]
set wave [dco::code_run $corner dco_fine $segments 1e-12]
lassign [dco::segment_frequencies $wave $vdd $segments $ring any] f_before f_code f_after
set step [expr {($f_before - $f_after) / 8.0}]
if {$step <= 0} {
    error "dco: fine loads do not lower the frequency (step [expr {$step / 1e6}] MHz)"
}
set fine6g [expr {min(max($code + round(($f_code - $target) / $step), 0), 63)}]

# power and header drop over whole periods of the middle code
lassign [lindex $segments 1] start band fine dither settle end
set edges {}
set times [dict get $wave time]
foreach edge [measure::crossings $times [dict get $wave v(osc)] [expr {$vdd / 2.0}] rise] {
    if {$edge >= $start + $settle && $edge <= $end} {
        lappend edges $edge
    }
}
set from  [lindex $edges 0]
set to    [lindex $edges end]
set power [measure::average_power $times [dict get $wave i(vdco)] $vdd $from $to]
set drop  [expr {$vdd - [measure::time_average $times [dict get $wave v(xdco.vring)] $from $to]}]

# tuning points for the datasheet plot
set handle [open [file join [dict get $corner dir] tuning.csv] w]
puts $handle "band,fine,temp_c,frequency_ghz"
foreach band $bands {
    puts $handle [format "%d,0,%g,%.6f" $band [dict get $corner temp] [expr {[lindex $fmax $band] / 1e9}]]
    puts $handle [format "%d,63,%g,%.6f" $band [dict get $corner temp] [expr {[lindex $fmin $band] / 1e9}]]
}
foreach fine [list [expr {$code - 4}] $code [expr {$code + 4}]] frequency [list $f_before $f_code $f_after] {
    puts $handle [format "%d,%d,%g,%.6f" $band6g $fine [dict get $corner temp] [expr {$frequency / 1e9}]]
}
close $handle

# ------------------------------------------------------------------------------
# Fixed codes over supply and temperature
# ------------------------------------------------------------------------------
# The 6.0 GHz codes of this run are held while the supply steps through the
# specified range at this temperature, and the temperature moves to the other
# end at this supply.

set temp       [dict get $corner temp]
set other_temp [expr {$temp < 52.5 ? 105 : 0}]
set supplies   {0.665 0.700 0.735}
if {[lsearch -real $supplies $vdd] < 0} {
    lappend supplies $vdd
}
# At 2 ps these frequencies read 0.04 % lower than at 1 ps, alike at every
# supply and temperature, so the drifts keep their value.
set fixed [dco::timed [list [list $band6g $fine6g 0 500e-12 0.6e-9]]]

set supply_points {}
foreach supply $supplies {
    set name [format dco_fixed_%03.0fmv [expr {$supply * 1000}]]
    set wave [dco::fixed_run $corner $name $fixed 2e-12 $supply $temp]
    set frequency [lindex [dco::segment_frequencies $wave $supply $fixed $ring any] 0]
    lappend supply_points [list $supply $frequency]
    if {abs($supply - $vdd) < 1e-6} {
        set f_fixed $frequency
    }
}
set wave [dco::fixed_run $corner dco_fixed_other_temp $fixed 2e-12 $vdd $other_temp]
set f_other_temp [lindex [dco::segment_frequencies $wave $vdd $fixed $ring any] 0]

set f_vdd_low     [lindex [lsort -real -index 0 $supply_points] 0 1]
set f_vdd_high    [lindex [lsort -real -index 0 $supply_points] end 1]
set f_vdd_nominal [lindex $supply_points [lsearch -real -index 0 $supply_points 0.700] 1]
set span_pct      [dco::fine_span_pct [lindex $fmin $band6g] [lindex $fmax $band6g] $target]
set supply_pct    [dco::supply_drift $supply_points 0.700]
set drift_ppm     [dco::temperature_drift $temp $f_fixed $other_temp $f_other_temp]

# ------------------------------------------------------------------------------
# Stop, band change and restart
# ------------------------------------------------------------------------------
# The ring runs in band 19, is stopped, moved to band 4, started again and
# taken back the same way, first with its band bits 10 ps apart and then
# 50 ps apart. arm changes 300 ps after a reference edge, as the logic drives
# it, so the ring starts on edges 0, 2, 4, 6 and 8 and stops after the odd
# edges. Every cycle after a change is held against one at 1.02 x 6.0 GHz,
# the highest output frequency that a DVFS step may reach.

set first_edge   100e-12
set period       2.5e-9
set changes      {{1 4 10e-12} {3 19 10e-12} {5 4 50e-12} {7 19 50e-12}}
set cycle_limit  [expr {1.0 / (1.02 * $target)}]
set restart_cpu  [spice::cpu_seconds]

set arm_steps [list [list 0 $vdd]]
for {set edge 0} {$edge < 8} {incr edge} {
    lappend arm_steps [list [expr {$first_edge + $edge * $period + 300e-12}] [expr {$edge % 2 ? $vdd : 0}]]
}
set sources [list [dco::stepped_source arm arm $arm_steps]]
for {set bit 0} {$bit < 6} {incr bit} {
    set steps [list [list 0 [expr {(19 >> $bit) & 1 ? $vdd : 0}]]]
    foreach change $changes {
        lassign $change edge band skew
        set time [expr {$first_edge + $edge * $period + 1e-9 + $bit * $skew}]
        lappend steps [list $time [expr {($band >> $bit) & 1 ? $vdd : 0}]]
    }
    lappend sources [dco::stepped_source band$bit band$bit $steps]
}
for {set load 0} {$load < 63} {incr load} {
    lappend sources [dco::stepped_source fine$load fine$load [list [list 0 [expr {$load < 32 ? $vdd : 0}]]]]
}
lappend sources [dco::stepped_source dither dither {{0 0}}]
set wave [dco::deck_run $corner dco_restart [join $sources \n] \
    [expr {$first_edge + 8 * $period + 1.4e-9}] 4e-12]
set restart_cpu [expr {[spice::cpu_seconds] - $restart_cpu}]

# Output edges split into bursts at gaps longer than a reference half period
set times [dict get $wave time]
set level [expr {$vdd / 2.0}]
set rises [measure::crossings $times [dict get $wave v(osc)] $level rise]
set falls [measure::crossings $times [dict get $wave v(osc)] $level fall]
set bursts {}
set burst {}
foreach rise $rises {
    if {[llength $burst] > 0 && $rise - [lindex $burst end] > $period / 2.0} {
        lappend bursts $burst
        set burst {}
    }
    lappend burst $rise
}
lappend bursts $burst
if {[llength $bursts] != [llength $changes] + 1} {
    error "dco: the output ran in [llength $bursts] bursts, not [expr {[llength $changes] + 1}], over [llength $changes] stops and restarts"
}

# The first burst is the start from rest. Each later one follows a band
# change, and its shortest cycle counts for that change's skew.
set shortest inf
set overspeed 0.0
set skew_shortest [dict create 10 inf 50 inf]
set index 0
foreach burst $bursts {
    if {[llength $burst] < 4} {
        error "dco: a burst of [llength $burst] output edges is too short to judge"
    }
    set steady [expr {[lindex $burst end] - [lindex $burst end-1]}]
    set burst_shortest inf
    foreach rise0 [lrange $burst 0 end-1] rise1 [lrange $burst 1 end] {
        set burst_shortest [expr {min($burst_shortest, $rise1 - $rise0)}]
        set overspeed [expr {max($overspeed, $steady / ($rise1 - $rise0))}]
    }
    set shortest [expr {min($shortest, $burst_shortest)}]
    if {$index > 0} {
        set skew [expr {round([lindex $changes $index-1 2] * 1e12)}]
        dict set skew_shortest $skew [expr {min([dict get $skew_shortest $skew], $burst_shortest)}]
    }
    incr index
}

# narrowest high or low pulse, idle gaps left out
set edges [lsort -real -index 0 [concat [lmap rise $rises {list $rise 1}] [lmap fall $falls {list $fall 0}]]]
set narrowest inf
foreach edge0 [lrange $edges 0 end-1] edge1 [lrange $edges 1 end] {
    set width [expr {[lindex $edge1 0] - [lindex $edge0 0]}]
    if {[lindex $edge0 1] == [lindex $edge1 1]} {
        error "dco: two [expr {[lindex $edge0 1] ? {rising} : {falling}}] output edges in a row"
    }
    if {$width < $period / 2.0} {
        set narrowest [expr {min($narrowest, $width)}]
    }
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

puts [format "f_low_ghz = %.4f" [expr {[lindex $fmin 0] / 1e9}]]
puts [format "f_high_ghz = %.4f" [expr {[lindex $fmax 63] / 1e9}]]
puts [format "overlap_min_pct = %.2f" $worst_overlap]
puts [format "overlap_min_band = %d" $worst_band]
for {set band 0} {$band < 63} {incr band} {
    puts [format "overlap_b%02d_pct = %.2f" $band [lindex $overlaps $band]]
}
for {set band 0} {$band < 64} {incr band} {
    puts [format "fmin_b%02d_ghz = %.4f" $band [expr {[lindex $fmin $band] / 1e9}]]
    puts [format "fmax_b%02d_ghz = %.4f" $band [expr {[lindex $fmax $band] / 1e9}]]
}
puts [format "band6g = %d" $band6g]
puts [format "fine6g = %d" $fine6g]
puts [format "f_fine6g_ghz = %.4f" [expr {$f_code / 1e9}]]
puts [format "ring_power_mw = %.3f" [expr {$power * 1e3}]]
puts [format "header_drop_mv = %.1f" [expr {$drop * 1e3}]]
puts [format "fine_step_mhz = %.3f" [expr {$step / 1e6}]]
puts [format "fine_step_pct = %.4f" [expr {$step / $f_code * 100.0}]]
puts [format "start_delay_ps = %.1f" [expr {($osc_edge - $ref_edge) * 1e12}]]
puts [format "restart_period_min_ps = %.1f" [expr {$shortest * 1e12}]]
puts [format "restart_overspeed = %.4f" $overspeed]
puts [format "restart_pulse_min_ps = %.1f" [expr {$narrowest * 1e12}]]
puts [format "restart_cycle_limit_ps = %.1f" [expr {$cycle_limit * 1e12}]]
dict for {skew cycle} $skew_shortest {
    puts [format "restart_skew%d_period_min_ps = %.1f" $skew [expr {$cycle * 1e12}]]
    puts [format "restart_skew%d_margin_ps = %.1f" $skew [expr {($cycle - $cycle_limit) * 1e12}]]
}
puts [format "restart_margin_ps = %.1f" [expr {([tcl::mathfunc::min {*}[dict values $skew_shortest]] - $cycle_limit) * 1e12}]]
puts [format "restart_cpu_s = %.1f" $restart_cpu]
puts [format "fixed_band = %d" $band6g]
puts [format "fixed_fine = %d" $fine6g]
puts [format "fixed_f_ghz = %.4f" [expr {$f_fixed / 1e9}]]
puts [format "fixed_f_vdd_low_ghz = %.4f" [expr {$f_vdd_low / 1e9}]]
puts [format "fixed_f_vdd_nominal_ghz = %.4f" [expr {$f_vdd_nominal / 1e9}]]
puts [format "fixed_f_vdd_high_ghz = %.4f" [expr {$f_vdd_high / 1e9}]]
puts [format "fixed_other_temp_c = %g" $other_temp]
puts [format "fixed_f_other_temp_ghz = %.4f" [expr {$f_other_temp / 1e9}]]
puts [format "fixed_drift_supply_pct_per_pct = %.3f" $supply_pct]
puts [format "fixed_drift_ppm_per_c = %.0f" $drift_ppm]
puts [format "fine_span_pct = %.3f" $span_pct]
puts [format "fine_headroom_supply_pct = %.2f" [dco::fine_headroom $span_pct $supply_pct]]
puts [format "fine_headroom_temp_c = %.1f" [dco::fine_headroom $span_pct [expr {$drift_ppm * 1e-4}]]]
puts [format "cpu_s = %.1f" [spice::cpu_seconds]]
