# ==============================================================================
# model_fit.tcl  transistor block parameters for the phase-domain model
# ==============================================================================

set fit_here [file dirname [file normalize [info script]]]
source [file join $fit_here spice.tcl]
source [file join $fit_here measure.tcl]
source [file join $fit_here dco_fixture.tcl]
source [file join $fit_here divider_fixture.tcl]
unset fit_here

namespace eval fit {
    variable band_spacing  9
    variable target_hz     6.0e9
    variable reference_hz  400e6
    variable ratios        {8 9 10 11 12 13 14 15}
    variable tdc_codes     {0 22 64 127}
    variable tdc_outputs   {lo mid hi flag}

    # maximum transient steps, tried in turn. At tt the start delays at 2 ps
    # lie within 0.05 ps of those at 1 ps and the divider delays at 3 ps
    # within 0.55 ps of those at 2 ps, for about 40 % less CPU in each; at
    # ff most divider runs stop at 3 ps and run again at 2 ps. The bands at
    # 3.3 ps moved up to 0.1 % and stay at 2.5 ps. The ends only place the
    # windows of the sweep, so they run at 5 ps.
    variable band_steps    {2.5e-12 2e-12 1.5e-12}
    variable end_steps     {5e-12 4e-12 3e-12}
    variable start_steps   {2e-12 1.5e-12 1e-12}
    variable divider_steps {3e-12 2e-12 1.5e-12}

    # Ends of the band table {band fine dither settle window}, each window
    # holding 1.6 periods at 1.45 GHz (band 0) and 4.6 GHz (band 63)
    variable end_codes {
        {0  63 1 800e-12 1.1e-9}
        {0  0  0 150e-12 1.0e-9}
        {63 0  0 300e-12 0.35e-9}
        {63 63 1 150e-12 0.35e-9}
    }

    # The sweep takes whole periods of both edges over 1.75 periods of the
    # guessed frequency. Against three periods of rising edges alone, the
    # bands moved by at most 0.07 % (0.6 fine load, band 63 at ff).
    variable sweep_timing  {periods 1.75}

    # The divider delay differs by about 3 ps between odd and even N and by
    # at most 0.6 ps between ratios of one parity, about the step error of a
    # 3 ps run, so the two shortest runs give every N.
    variable divider_runs  {8 9}
}

# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

# Delay from the first rising ref crossing to the first rising osc crossing.
# An osc edge ahead of the ref edge means the ring ran before it was fired.
proc fit::start_delay {times ref osc level} {
    set ref_edges [measure::crossings $times $ref $level rise]
    set osc_edges [measure::crossings $times $osc $level rise]
    if {[llength $ref_edges] == 0} {
        error "ref never rises"
    }
    if {[llength $osc_edges] == 0} {
        error "the ring never starts"
    }
    set ref_edge [lindex $ref_edges 0]
    set osc_edge [lindex $osc_edges 0]
    if {$osc_edge < $ref_edge} {
        error "the ring rises at $osc_edge, ahead of the ref edge at $ref_edge"
    }
    return [expr {$osc_edge - $ref_edge}]
}

# Delay from clk edge N after the release to the first fb edge, which must
# come after that clk edge and before the next one.
proc fit::divider_delay {release clk_edges fb_edges ratio} {
    measure::number release $release
    measure::numbers "clk edges" $clk_edges 1
    measure::numbers "fb edges" $fb_edges 1
    if {![string is integer -strict $ratio] || $ratio < 1} {
        error "ratio must be a positive integer, not '$ratio'"
    }
    set clocks [lmap edge $clk_edges {expr {$edge > $release ? $edge : [continue]}}]
    set fbs    [lmap edge $fb_edges  {expr {$edge > $release ? $edge : [continue]}}]
    if {[llength $fbs] == 0} {
        error "no fb edge after the release"
    }
    set first [lindex $fbs 0]
    set count 0
    foreach clock $clocks {
        if {$clock < $first} {
            incr count
        }
    }
    if {$count != $ratio} {
        error "the first fb edge follows clk edge $count, not $ratio"
    }
    return [expr {$first - [lindex $clocks [expr {$ratio - 1}]]}]
}

# Frequency at a band and fine code from the measured bands, linear between
# bands and in equal steps of (fmax - fmin) / 64 a fine load
proc fit::band_frequency {bands band fine} {
    if {[catch {llength $bands} count] || $count < 2} {
        error "at least two measured bands are needed"
    }
    set previous -Inf
    foreach entry $bands {
        if {[llength $entry] != 3} {
            error "band entry is not {band fmax fmin}: '$entry'"
        }
        measure::numbers "band entry" $entry 3
        if {[lindex $entry 0] <= $previous} {
            error "measured bands do not ascend at band [lindex $entry 0]"
        }
        set previous [lindex $entry 0]
    }
    measure::number band $band
    measure::number fine $fine
    set first [lindex $bands 0 0]
    set last  [lindex $bands end 0]
    if {$band < $first || $band > $last} {
        error "band $band is outside the measured bands $first to $last"
    }
    foreach lower [lrange $bands 0 end-1] upper [lrange $bands 1 end] {
        lassign $lower band0 fmax0 fmin0
        lassign $upper band1 fmax1 fmin1
        if {$band <= $band1} {
            set weight [expr {double($band - $band0) / ($band1 - $band0)}]
            set fmax [expr {$fmax0 + $weight * ($fmax1 - $fmax0)}]
            set fmin [expr {$fmin0 + $weight * ($fmin1 - $fmin0)}]
            return [expr {$fmax - $fine * ($fmax - $fmin) / 64.0}]
        }
    }
}

# Band whose frequency at the given fine code lies nearest the target; ties
# keep the lower band
proc fit::nearest_band {bands fine target} {
    measure::number target $target
    set best    -1
    set nearest Inf
    for {set band [lindex $bands 0 0]} {$band <= [lindex $bands end 0]} {incr band} {
        set distance [expr {abs([fit::band_frequency $bands $band $fine] - $target)}]
        if {$distance < $nearest} {
            set nearest $distance
            set best    $band
        }
    }
    return $best
}

# ------------------------------------------------------------------------------
# Band table
# ------------------------------------------------------------------------------

proc fit::measured_bands {spacing} {
    set result {}
    for {set band 0} {$band < 63} {incr band $spacing} {
        lappend result $band
    }
    lappend result 63
    return $result
}

proc fit::bands {corner} {
    variable band_spacing
    variable end_codes
    variable end_steps
    variable sweep_timing
    set vdd [dict get $corner vdd]

    set segments [dco::timed $end_codes]
    set wave [fit::code_run $corner fit_ends $segments $end_steps]
    set ends [dco::segment_frequencies $wave $vdd $segments v(osc) any]

    set segments [dco::timed [dco::sweep_codes [fit::measured_bands $band_spacing] $ends $sweep_timing]]
    set wave [fit::code_run $corner fit_bands $segments]

    foreach segment $segments frequency [dco::segment_frequencies $wave $vdd $segments v(osc) any] {
        lassign $segment start band fine
        set measured($band,[expr {$fine > 0}]) $frequency
    }
    set result {}
    foreach band [fit::measured_bands $band_spacing] {
        lappend result [list $band $measured($band,0) $measured($band,1)]
    }
    return $result
}

proc fit::code_run {corner name segments {steps {}}} {
    variable band_steps
    if {$steps eq ""} {
        set steps $band_steps
    }
    set sources [dco::code_sources_armed $corner $segments]
    spice::run_tried $corner $name $steps \
        [dco::deck $corner $name $sources [lindex $segments end 5] @step@]
    return [dco::waves $corner $name]
}

# ------------------------------------------------------------------------------
# Start delay
# ------------------------------------------------------------------------------

# The ring is armed from the start, so the first ref edge fires it, with the
# fine code at mid range and the dither off. Each run stops at the first
# step past the first rising osc crossing, which holds the whole delay; a
# ring that rises ahead of ref stops the run there and fails the measure.
# Gmin stepping is skipped, because at ss both of its kinds fail on the
# stopped ring's operating point after about 1400 iterations before source
# stepping finds it; the delays stay the same to 0.001 ps at tt.
proc fit::start_delays {corner band} {
    variable start_steps
    set vdd [dict get $corner vdd]
    set segments [dco::timed [list [list $band 32 0 0 600e-12]]]
    set sources  [dco::code_sources_armed $corner $segments]
    set stop     [format ".control\nstop when v(osc) > %.4f\n" [expr {$vdd / 2.0}]]
    set result {}
    for {set trim 0} {$trim < 8} {incr trim} {
        set name fit_start_trim$trim
        set body [dco::deck $corner $name $sources 600e-12 @step@ $trim]
        if {[string first ".control\n" $body] < 0} {
            error "start delay deck has no control block"
        }
        spice::run_tried $corner $name $start_steps [string map [list ".control\n" $stop] $body] \
            ".options gminsteps=0"
        set wave [dco::waves $corner $name]
        if {[catch {fit::start_delay [dict get $wave time] [dict get $wave v(ref)] \
                [dict get $wave v(osc)] [expr {$vdd / 2.0}]} delay]} {
            error "start delay at trim $trim: $delay"
        }
        lappend result [expr {$delay * 1e12}]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Divider delay
# ------------------------------------------------------------------------------

# Divider delay of each ratio, each taken from the run of its parity
proc fit::divider_delays {corner} {
    variable ratios
    variable reference_hz
    variable divider_steps
    variable divider_runs
    set dir [dict get $corner dir]
    set level [expr {[dict get $corner vdd] / 2.0}]
    set measured {}
    foreach ratio $divider_runs {
        set frequency [expr {$ratio * $reference_hz / 1e9}]
        set stop_ps [expr {$divider::clock_ps + ($ratio - 1) * 1000.0 / $frequency + 300.0}]
        set name fit_divider_n$ratio
        spice::run_tried $corner $name $divider_steps \
            [divider::deck $dir $name $frequency $stop_ps [divider::single_start $ratio] {} @step@]
        set waves [divider::waves $dir $name]
        set times [dict get $waves time]
        set release [lindex [measure::crossings $times [dict get $waves run] $level rise] 0]
        if {$release eq ""} {
            error "divider N $ratio: run never rises"
        }
        if {[catch {fit::divider_delay $release \
                [measure::crossings $times [dict get $waves clk] $level rise] \
                [measure::crossings $times [dict get $waves fb] $level rise] $ratio} delay]} {
            error "divider N $ratio: $delay"
        }
        lappend measured $ratio [expr {$delay * 1e12}]
    }
    return [fit::parity_delays $measured $ratios]
}

# Delay of each ratio from the measured ratio of the same parity
proc fit::parity_delays {measured ratios} {
    set by_parity {}
    foreach {ratio delay} $measured {
        set parity [expr {$ratio % 2}]
        if {[dict exists $by_parity $parity]} {
            error "two measured ratios of the parity of N $ratio"
        }
        dict set by_parity $parity $delay
    }
    set result {}
    foreach ratio $ratios {
        if {![dict exists $by_parity [expr {$ratio % 2}]]} {
            error "no divider run of the parity of N $ratio"
        }
        lappend result $ratio [dict get $by_parity [expr {$ratio % 2}]]
    }
    return $result
}

# ------------------------------------------------------------------------------
# TDC thresholds
# ------------------------------------------------------------------------------

proc fit::tdc_thresholds {corner root} {
    variable tdc_codes
    variable tdc_outputs
    if {[info commands ::tdc::thresholds] eq ""} {
        uplevel #0 [list source [file join $root benches lib tdc_search.tcl]]
    }
    set found [tdc::thresholds $corner $tdc_codes $tdc_outputs]
    set result {}
    foreach code $tdc_codes {
        if {![dict exists $found $code]} {
            error "tdc::thresholds gave no result for code $code"
        }
        set row [list $code]
        foreach output $tdc_outputs {
            if {![dict exists $found $code $output]} {
                error "tdc::thresholds gave no $output threshold at code $code"
            }
            set value [dict get $found $code $output]
            measure::number "$output threshold at code $code" $value
            lappend row $value
        }
        lappend result $row
    }
    return $result
}

# ------------------------------------------------------------------------------
# Whole fit
# ------------------------------------------------------------------------------

# Runs the corner's own blocks and returns the parameter dict of the model.
# The divider delay depends on the ratio by about 3 ps (odd N slower than
# even N), so divider_n_ps gives it for N 8 to 15 and divider_ps holds the
# value at N 15.
proc fit::blocks {corner root} {
    variable target_hz
    set clock [spice::cpu_seconds]
    set parts {}

    set bands [fit::bands $corner]
    set now [spice::cpu_seconds]
    lappend parts bands [expr {$now - $clock}]
    set clock $now

    set start_band [fit::nearest_band $bands 32 $target_hz]
    set start [fit::start_delays $corner $start_band]
    set now [spice::cpu_seconds]
    lappend parts start [expr {$now - $clock}]
    set clock $now

    set divider [fit::divider_delays $corner]
    set now [spice::cpu_seconds]
    lappend parts divider [expr {$now - $clock}]
    set clock $now

    set tdc [fit::tdc_thresholds $corner $root]
    set now [spice::cpu_seconds]
    lappend parts tdc [expr {$now - $clock}]

    set total 0.0
    foreach {part seconds} $parts {
        set total [expr {$total + $seconds}]
    }
    return [dict create \
        bands        $bands \
        tdc          $tdc \
        start_ps     $start \
        start_band   $start_band \
        divider_ps   [dict get $divider 15] \
        divider_n_ps [lmap ratio {8 9 10 11 12 13 14 15} {dict get $divider $ratio}] \
        cpu_parts_s  $parts \
        cpu_s        $total]
}
