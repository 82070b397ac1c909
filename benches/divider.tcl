# ==============================================================================
# divider.tcl  divider count range, first edge, restart and power
# ==============================================================================

source [file join [file dirname [info script]] lib spice.tcl]
source [file join [file dirname [info script]] lib divider_fixture.tcl]

set corner [spice::corner]
set vdd    [dict get $corner vdd]
set dir    [dict get $corner dir]

# Input frequencies in GHz, lowest first. A ratio is checked upward until its
# first failure, and no frequency above that is run.
set frequencies {5.0 6.2 7.0 8.0 9.0 10.0}

# fb periods checked after the first fb edge
set fb_periods 2

set run_ps   $divider::run_ps
set clock_ps $divider::clock_ps

# Restart case: N 15 stopped after clk edge 16, while fb is high, then N 11
# after a stop of 500 ps. The second release puts clk edge 1 at 5 ps after run
# crosses 50 %, the closest edge that must still count.
set restart_from   15
set restart_to     11
set restart_edges  16
set restart_stop   500.0
set release_margin 5.0

# ------------------------------------------------------------------------------
# Waveform checks
# ------------------------------------------------------------------------------

# Rising crossings
proc rising_edges {times values level} {
    set edges {}
    set last_time  [lindex $times 0]
    set last_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$last_value < $level && $value >= $level} {
            lappend edges [expr {$last_time + ($level - $last_value) / ($value - $last_value) * ($time - $last_time)}]
        }
        set last_time  $time
        set last_value $value
    }
    return $edges
}

proc falling_edges {times values level} {
    return [rising_edges $times [lmap value $values {expr {-$value}}] [expr {-$level}]]
}

proc maximum_between {times values from to} {
    set result 0.0
    foreach time $times value $values {
        if {$time >= $to} {
            break
        }
        if {$time >= $from} {
            set result [expr {max($result, $value)}]
        }
    }
    return $result
}

proc edges_after {edges limit} {
    return [lmap edge $edges {if {$edge > $limit} {set edge} else continue}]
}

# Check of the last start. Given a reference latency, the first fb edge must
# sit where it sat in the reference run.
proc check_run {waves ratio frequency reference spacing_range} {
    global vdd fb_periods
    set period [expr {1e-9 / $frequency}]
    set level  [expr {$vdd / 2.0}]
    set times  [dict get $waves time]
    set result [dict create pass 0 reason "" first_edge 0 latency 0.0 spacing 0.0]

    set run_edges [rising_edges $times [dict get $waves run] $level]
    if {[llength $run_edges] == 0} {
        error "divider bench: run never rises"
    }
    set release [lindex $run_edges end]
    set clocks [edges_after [rising_edges $times [dict get $waves clk] $level] $release]
    set spacing [expr {([lindex $clocks 0] - $release) * 1e12}]
    lassign $spacing_range low high
    if {$spacing < $low || $spacing > $high} {
        error "divider bench: first clk edge [format %.1f $spacing] ps after run, expected $low to $high ps"
    }
    dict set result spacing $spacing

    # Outputs must be low while stopped, from 100 ps after run falls
    set hold_from 0.0
    set run_falls [falling_edges $times [dict get $waves run] $level]
    if {[llength $run_falls] > 0} {
        set hold_from [expr {[lindex $run_falls end] + 100e-12}]
    }
    foreach output {fb sd} {
        if {[maximum_between $times [dict get $waves $output] $hold_from $release] > 0.1 * $vdd} {
            dict set result reason "$output is not held low while run is low"
            return $result
        }
    }

    set fb [edges_after [rising_edges $times [dict get $waves fb] $level] $release]
    set sd [edges_after [rising_edges $times [dict get $waves sd] $level] $release]
    if {[llength $fb] != $fb_periods + 1} {
        dict set result reason "[llength $fb] fb edges, expected [expr {$fb_periods + 1}]"
        return $result
    }
    for {set k 1} {$k < [llength $fb]} {incr k} {
        set count [expr {([lindex $fb $k] - [lindex $fb [expr {$k - 1}]]) / $period}]
        if {abs($count - $ratio) > 0.25} {
            dict set result reason "fb period of [format %.2f $count] clk periods, expected $ratio"
            return $result
        }
    }
    set expected_sd [expr {int(([lindex $fb end] - [lindex $clocks 0]) / $period / 4.0)}]
    if {[llength $sd] < $expected_sd} {
        dict set result reason "[llength $sd] sd edges, expected at least $expected_sd"
        return $result
    }
    for {set k 1} {$k < [llength $sd]} {incr k} {
        set count [expr {([lindex $sd $k] - [lindex $sd [expr {$k - 1}]]) / $period}]
        if {abs($count - 4.0) > 0.25} {
            dict set result reason "sd period of [format %.2f $count] clk periods, expected 4"
            return $result
        }
    }

    # first fb edge, counted from clk edge 1 after release
    set first [lindex $fb 0]
    if {$reference eq ""} {
        set edge 0
        foreach clock $clocks {
            if {$clock < $first} {
                incr edge
            }
        }
        set latency [expr {$first - [lindex $clocks [expr {$edge - 1}]]}]
        if {$latency > 0.9 * $period} {
            dict set result reason "fb latency [format %.1f [expr {$latency * 1e12}]] ps is close to a clk period, so the first edge is ambiguous"
            return $result
        }
    } else {
        lassign $reference edge reference_latency
        set latency [expr {$first - [lindex $clocks 0] - ($edge - 1) * $period}]
        if {abs($latency - $reference_latency) > 0.5 * $period} {
            dict set result reason "first fb edge moved by [format %.1f [expr {($latency - $reference_latency) * 1e12}]] ps from the release seen at [lindex $::frequencies 0] GHz"
            return $result
        }
    }
    dict set result first_edge $edge
    dict set result latency $latency
    dict set result pass 1
    return $result
}

# ------------------------------------------------------------------------------
# Count range and first edge
# ------------------------------------------------------------------------------

foreach ratio {15 8} {
    set fmax($ratio) 0
    set first_edge($ratio) 0
    set latency($ratio) 0.0
    set reference ""
    foreach frequency $frequencies {
        set period_ps [expr {1000.0 / $frequency}]
        set stop_ps [expr {$clock_ps + ($ratio - 1 + $fb_periods * $ratio) * $period_ps + 250.0}]
        set name [format "divider_n%d_%s" $ratio [string map {. p} $frequency]]
        spice::run_tried $corner $name [spice::steps_from 2e-12] \
            [divider::deck $dir $name $frequency $stop_ps [divider::single_start $ratio] {} @step@]
        set waves [divider::waves $dir $name]
        set outcome [check_run $waves $ratio $frequency $reference {10.0 80.0}]
        if {![dict get $outcome pass]} {
            puts "divider N $ratio fails at $frequency GHz: [dict get $outcome reason]"
            break
        }
        if {$reference eq ""} {
            set first_edge($ratio) [dict get $outcome first_edge]
            set latency($ratio) [dict get $outcome latency]
            set reference [list $first_edge($ratio) $latency($ratio)]
            set spacing($ratio) [dict get $outcome spacing]
        }
        set fmax($ratio) $frequency
    }
}

# ------------------------------------------------------------------------------
# Restart with a ratio change, late release
# ------------------------------------------------------------------------------
# The clk path delay less the run path delay comes from the N 15 run at the
# lowest frequency, which must have passed.

set first_edge($restart_to) 0
if {$fmax($restart_from) > 0} {
    set frequency   [lindex $frequencies 0]
    set period_ps   [expr {1000.0 / $frequency}]
    set skew_ps     [expr {$spacing($restart_from) - ($clock_ps - $run_ps)}]
    set run_again   [expr {$clock_ps + ($restart_edges - 0.75) * $period_ps + $restart_stop}]
    set clock_again [expr {$run_again + $release_margin - $skew_ps}]
    set starts [list \
        [dict create run $run_ps clock $clock_ps ratio $restart_from edges $restart_edges] \
        [dict create run $run_again clock $clock_again ratio $restart_to edges 0]]
    set stop_ps [expr {$clock_again + ($restart_to - 1 + $fb_periods * $restart_to) * $period_ps + 250.0}]
    spice::run_tried $corner divider_restart [spice::steps_from 2e-12] \
        [divider::deck $dir divider_restart $frequency $stop_ps $starts {} @step@]
    set waves [divider::waves $dir divider_restart]
    set outcome [check_run $waves $restart_to $frequency "" [list [expr {$release_margin - 1.0}] [expr {$release_margin + 2.0}]]]
    if {[dict get $outcome pass]} {
        set first_edge($restart_to) [dict get $outcome first_edge]
    } else {
        puts "divider restart to N $restart_to fails: [dict get $outcome reason]"
    }
}

# ------------------------------------------------------------------------------
# Power at 6.0 GHz, N 15
# ------------------------------------------------------------------------------
# one fb period after the first fb edge

set period_ps [expr {1000.0 / 6.0}]
set from [expr {$clock_ps + 17.0 * $period_ps}]
set to   [expr {$from + 15.0 * $period_ps}]
set stop_ps [expr {$to + 100.0}]
set log [spice::run_tried $corner divider_power [spice::steps_from 2e-12] \
    [divider::deck $dir divider_power 6.0 $stop_ps [divider::single_start 15] [list $from $to] @step@]]
set power_mw [expr {-1e3 * [spice::value $log supply] * $vdd}]

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

puts [format "fmax_n15_ghz = %.1f" $fmax(15)]
puts [format "fmax_n8_ghz = %.1f" $fmax(8)]
puts "first_edge_n15 = $first_edge(15)"
puts "first_edge_n11 = $first_edge(11)"
puts "first_edge_n8 = $first_edge(8)"
puts [format "fb_latency_ps = %.1f" [expr {1e12 * $latency(15)}]]
puts [format "div_power_mw = %.4f" $power_mw]
puts [format "cpu_s = %.1f" [spice::cpu_seconds]]
