# ==============================================================================
# jitter_decks.tcl  kicked ring and frozen noise decks of the DCO
# ==============================================================================

namespace eval jitter {
    variable forced  {ring1 ring2 ring3 vring}
    variable pinned  {run_n}
    variable fixed   {vgate}
    variable held    {armed_n fire fire_n stop_n run_n}
    variable vectors {v(osc) v(xdco.ring1) v(xdco.ring2) v(xdco.ring3) v(xdco.vring) v(vbp)
                      v(xdco.vgate) v(xdco.armed_n) v(xdco.fire) v(xdco.fire_n) v(xdco.stop_n)
                      v(xdco.run_n) v(run) i(vdco)}
}

# ------------------------------------------------------------------------------
# Kicks
# ------------------------------------------------------------------------------

# Kick plan {time node charge} from a list of {node charge phase}. Each kick
# lands at its phase after an osc rising edge, at least spacing periods
# after the one before.
proc jitter::kick_plan {edge period spacing entries} {
    set plan {}
    set cycle 0
    set last 0.0
    foreach entry $entries {
        lassign $entry node charge phase
        set cycle [expr {max($cycle, int(ceil($last + $spacing - $phase)))}]
        set last [expr {$cycle + $phase}]
        lappend plan [list [expr {$edge + $last * $period}] $node $charge]
    }
    return $plan
}

# Triangular kicks, 4 ps at the base
proc jitter::kick_sources {plan} {
    set width 4e-12
    set lines {}
    foreach node [lsort -unique [lmap kick $plan {lindex $kick 1}]] {
        set points [list 0 0]
        foreach kick $plan {
            lassign $kick time target charge
            if {$target ne $node} {
                continue
            }
            lappend points [format %.6e $time] 0 \
                [format %.6e [expr {$time + $width / 2.0}]] [format %.6e [expr {2.0 * $charge / $width}]] \
                [format %.6e [expr {$time + $width}]] 0
        }
        lappend lines "ikick_$node 0 xdco.$node pwl([join $points { }])"
    }
    return [join $lines \n]
}

proc jitter::write_plan {path plan} {
    set handle [open $path w]
    puts $handle "# time_s node charge_c"
    foreach kick $plan {
        puts $handle [format "%.9e %s %.6e" {*}$kick]
    }
    close $handle
}

# ------------------------------------------------------------------------------
# Transient at fixed codes
# ------------------------------------------------------------------------------

proc jitter::transient {corner name codes stop step {plan {}}} {
    lassign $codes band fine
    set segments [list [list 0.0 $band $fine 0 0 $stop]]
    set data [file join [dict get $corner dir] $name.txt]
    set body "[dco::fixture 0]\n[dco::code_sources_armed $corner $segments]\n"
    if {[llength $plan] > 0} {
        append body "[jitter::kick_sources $plan]\n"
    }
    append body "[dco::initial_state [dict get $corner vdd]]\n"
    append body ".options method=trap klu\n.tran @step@ [format %.4e $stop] 0 @step@\n"
    append body ".control\nrun\nwrdata $data [join $jitter::vectors]\n.endc\n"
    spice::run_tried $corner $name [spice::steps_from $step] $body
    return [spice::read_wrdata $data $jitter::vectors]
}

# ------------------------------------------------------------------------------
# Frozen ring
# ------------------------------------------------------------------------------
# The ring nodes and vring are held through noiseless 1 mOhm resistors, so
# each device's noise current into a held node reads as a voltage. KLU is
# left off because it breaks .noise. The flops start from their running
# state, because a frozen ring has more than one operating point, and gmin
# stepping is off because it fails there slowly before source stepping
# finds the same point. run_n is pinned as well, because source stepping
# settles the flops stopped, which cuts the stage 1 pull-ups and silences
# their noise. vgate lags the stage 1 pull-up current through its own
# capacitance, so its DC level is up to 44 mV off the running ring's. It is
# held through 1 H instead, which sets its running level but leaves it free
# above 1 kHz (over 6 kOhm against a few ohms), so that it passes on the
# noise of the gate switch as it does in the ring.

proc jitter::frozen_ring {corner codes levels} {
    lassign $codes band fine
    set segments [list [list 0.0 $band $fine 0 0 1e-9]]
    set body "[dco::fixture 0]\n[dco::code_sources_armed $corner $segments]\n"
    append body "vnoise_in noise_in 0 dc 0 ac 1\nrnoise_in noise_in 0 1k noisy=0\n"
    foreach node [concat $jitter::forced $jitter::pinned] {
        append body [format "vhold_%s hold_%s 0 dc %.6f\nrhold_%s xdco.%s hold_%s 1e-3 noisy=0\n" \
            $node $node [dict get $levels $node] $node $node $node]
    }
    set line ".nodeset"
    foreach node $jitter::held {
        if {$node in $jitter::pinned} {
            continue
        }
        append line [format " v(xdco.%s)=%.6f" $node [dict get $levels $node]]
    }
    foreach node $jitter::fixed {
        append body [format "vhold_%s hold_%s 0 dc %.6f\nlhold_%s xdco.%s hold_%s 1\n" \
            $node $node [dict get $levels $node] $node $node $node]
    }
    append body [format "%s v(run)=%.6f\n.options gminsteps=0\n.control\n" $line [dict get $levels run]]
    return $body
}

# Sorted phases of the frozen points: count even ones from 0, and one each
# side of every mid-swing crossing of a ring node over the cycle from edge,
# offset apart in phase, unless a point lies within half the offset already.
# An offset of 0 adds no edge points, but every node must still cross twice.
# Phases are rounded to 1e-4, as in the noise table.
proc jitter::frozen_phases {times waves edge period count offset} {
    set phases {}
    for {set point 0} {$point < $count} {incr point} {
        lappend phases [format %.4f [expr {double($point) / $count}]]
    }
    foreach node {ring1 ring2 ring3} {
        set samples {}
        foreach time $times value [dict get $waves v(xdco.$node)] {
            if {$time >= $edge && $time <= $edge + $period} {
                lappend samples [list $time $value]
            }
        }
        if {[llength $samples] < 3} {
            error "jitter: no samples of $node over the frozen cycle"
        }
        set values [lmap sample $samples {lindex $sample 1}]
        set middle [expr {([tcl::mathfunc::min {*}$values] + [tcl::mathfunc::max {*}$values]) / 2.0}]
        set crossings 0
        foreach before [lrange $samples 0 end-1] after [lrange $samples 1 end] {
            lassign $before t0 v0
            lassign $after t1 v1
            if {($v0 < $middle) == ($v1 < $middle)} {
                continue
            }
            set at [expr {($t0 + ($middle - $v0) / ($v1 - $v0) * ($t1 - $t0) - $edge) / $period}]
            incr crossings
            if {$offset <= 0} {
                continue
            }
            foreach side {-1 1} {
                set phase [expr {$at + $side * $offset}]
                set phase [expr {$phase - floor($phase)}]
                set near 0
                foreach other $phases {
                    set gap [expr {abs($phase - $other)}]
                    if {min($gap, 1.0 - $gap) < $offset / 2.0} {
                        set near 1
                    }
                }
                if {!$near} {
                    lappend phases [format %.4f $phase]
                }
            }
        }
        if {$crossings != 2} {
            error "jitter: $node crosses mid-swing $crossings times over the frozen cycle, not 2"
        }
    }
    set phases [lmap phase $phases {format %.4f [expr {$phase >= 1.0 ? 0.0 : $phase}]}]
    return [lsort -real -unique $phases]
}

proc jitter::frozen_deck {corner name codes levels} {
    set body [jitter::frozen_ring $corner $codes $levels]
    set paths {}
    foreach node $jitter::forced {
        set path [file join [dict get $corner dir] $name.$node.noise]
        file delete $path
        append body "noise v(xdco.$node) vnoise_in lin 1 1e6 1e6 1\nprint all > $path\n"
        dict set paths $node $path
    }
    append body ".endc\n"
    spice::run $corner $name $body
    set rows {}
    dict for {node path} $paths {
        set rows [concat $rows [jitter::frozen_noise $node [spice::text $path]]]
    }
    return $rows
}

# Noise currents at 1 MHz into one held node, as rows {node device total_a2hz
# flicker_a2hz}. Each device's total and its 1overf part are kept; the other
# parts add up to the total in power.
proc jitter::frozen_noise {node text} {
    set totals {}
    set flickers {}
    foreach line [split $text \n] {
        if {![regexp {^onoise_(\S+)\s*=\s*(\S+)} $line -> name value]} {
            continue
        }
        if {![spice::finite $value]} {
            error "noise of $name at $node is not a number: $value"
        }
        if {[regexp {^(.+)_1overf$} $name -> device]} {
            dict set flickers $device $value
        } elseif {[regexp {^[nr]\.|^r} $name] && ![regexp {_(corl|id|igb|igbd|igbs|igd|igs|rd|rg|rs|thermal)$} $name]} {
            dict set totals $name $value
        }
    }
    if {[dict size $totals] == 0} {
        error "no device noise at $node in the frozen deck"
    }
    set rows {}
    dict for {device total} $totals {
        set flicker [expr {[dict exists $flickers $device] ? [dict get $flickers $device] : 0.0}]
        lappend rows [list $node $device [expr {($total / 1e-3) ** 2}] [expr {($flicker / 1e-3) ** 2}]]
    }
    return $rows
}

# ------------------------------------------------------------------------------
# Bias spectrum
# ------------------------------------------------------------------------------
# The bias reaches the ring through the 160 kHz filter on vbp, so its noise
# current into vring is swept over frequency rather than read at 1 MHz. The
# rows are {frequency device density_a2hz}.

proc jitter::bias_sweep {corner name codes levels devices} {
    set body [jitter::frozen_ring $corner $codes $levels]
    set path [file join [dict get $corner dir] $name.data]
    file delete $path
    append body "noise v(xdco.vring) vnoise_in dec 5 1e3 1e9 1\nsetplot noise1\n"
    append body "wrdata $path [join [lmap device $devices {string cat onoise_ $device}]]\n.endc\n"
    spice::run $corner $name $body
    set columns [spice::read_wrdata $path [lmap device $devices {string cat onoise_ $device}]]
    set rows {}
    foreach device $devices {
        foreach frequency [dict get $columns time] value [dict get $columns onoise_$device] {
            lappend rows [list $frequency $device [expr {($value / 1e-3) ** 2}]]
        }
    }
    return $rows
}

# ------------------------------------------------------------------------------
# Ring with an injected white current
# ------------------------------------------------------------------------------
# A seeded Gaussian current, held for hold seconds at a time, flows into one
# ring node. The chain from current noise to phase noise is checked against
# it, so it is made far larger than the device noise and the numerical
# jitter. The corner header sets the seed option, which a second one in the
# deck cannot change, so setseed picks the draw before the run.

proc jitter::noisy_transient {corner name codes stop step node sigma hold delay seed} {
    set sources [format "vinjected injected 0 dc 0 trrandom(2 %.6e %.6e %.6e 0)\n" $hold $delay $sigma]
    append sources "binjected 0 xdco.$node i=v(injected)"
    return [jitter::ring_transient $corner $name $codes $stop $step $sources {v(injected)} $seed]
}

# Ring at fixed codes with added noise sources, osc and the vectors written
proc jitter::ring_transient {corner name codes stop step sources vectors seed} {
    lassign $codes band fine
    set segments [list [list 0.0 $band $fine 0 0 $stop]]
    set data [file join [dict get $corner dir] $name.txt]
    set body "[dco::fixture 0]\n[dco::code_sources_armed $corner $segments]\n"
    append body "$sources\n"
    append body "[dco::initial_state [dict get $corner vdd]]\n"
    append body ".options method=trap klu\n.tran @step@ [format %.4e $stop] 0 @step@\n"
    append body ".control\nsetseed $seed\nrun\nwrdata $data v(osc) [join $vectors]\n.endc\n"
    spice::run_tried $corner $name [spice::steps_from $step] $body
    return $data
}

# ------------------------------------------------------------------------------
# Ring with the noise of one device group
# ------------------------------------------------------------------------------
# The sources come from python3 -m budget.noise_check --plan in the file
# lines, whose unit draws are recorded beside osc.

proc jitter::group_transient {corner name codes stop step lines vectors seed} {
    return [jitter::ring_transient $corner $name $codes $stop $step [spice::text $lines] $vectors $seed]
}
