# ==============================================================================
# measure.tcl  waveform measurements for the benches
# ==============================================================================

namespace eval measure {}

# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

proc measure::number {what value} {
    if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
        error "$what is not a finite number: '$value'"
    }
}

proc measure::numbers {what values minimum} {
    if {[catch {llength $values} count]} {
        error "$what is not a list"
    }
    if {$count < $minimum} {
        error "$what has $count values, at least $minimum needed"
    }
    foreach value $values {
        measure::number "a value of $what" $value
    }
}

# Times must not decrease, and ties are allowed because a segment of zero
# width is skipped wherever it would divide.
proc measure::increasing {what times} {
    set previous -Inf
    foreach time $times {
        if {$time < $previous} {
            error "$what decreases at $time"
        }
        set previous $time
    }
}

proc measure::waveform {times values minimum} {
    measure::numbers times $times $minimum
    measure::numbers values $values $minimum
    if {[llength $times] != [llength $values]} {
        error "[llength $times] times but [llength $values] values"
    }
    measure::increasing times $times
}

# ------------------------------------------------------------------------------
# Edges and frequency
# ------------------------------------------------------------------------------

# A sample that lands exactly on the level counts once, at the sample, and a
# waveform that never crosses gives an empty list for the caller to judge.
proc measure::crossings {times values level edge} {
    measure::waveform $times $values 2
    measure::number level $level
    switch -- $edge {
        rise    { set sign  1.0 }
        fall    { set sign -1.0 }
        default { error "edge must be rise or fall, not '$edge'" }
    }

    set found {}
    set time0  [lindex $times 0]
    set value0 [lindex $values 0]
    foreach time1 [lrange $times 1 end] value1 [lrange $values 1 end] {
        set before [expr {$sign * ($value0 - $level)}]
        set after  [expr {$sign * ($value1 - $level)}]
        if {$before < 0 && $after >= 0} {
            lappend found [expr {$time0 + ($level - $value0) * ($time1 - $time0) / double($value1 - $value0)}]
        }
        set time0  $time1
        set value0 $value1
    }
    return $found
}

proc measure::frequency {times values level {from 0} {to inf}} {
    measure::number from $from
    if {![string is double -strict $to] || [catch {expr {$to + 0.0 > $from}} later] || !$later} {
        error "window end '$to' is not a number after $from"
    }

    set edges {}
    foreach time [measure::crossings $times $values $level rise] {
        if {$time >= $from && $time <= $to} {
            lappend edges $time
        }
    }
    set count [llength $edges]
    if {$count < 3} {
        error "$count rising crossings of $level in \[$from, $to\], at least 3 needed"
    }
    set span [expr {[lindex $edges end] - [lindex $edges 0]}]
    if {$span <= 0} {
        error "rising crossings span no time"
    }
    return [expr {($count - 1) / $span}]
}

# ------------------------------------------------------------------------------
# Phase error
# ------------------------------------------------------------------------------

# Both edge lists are walked once in time order, so only the feedback edges
# on either side of each reference edge are candidates.
proc measure::time_errors {ref_edges fb_edges period} {
    measure::numbers "reference edges" $ref_edges 1
    measure::numbers "feedback edges"  $fb_edges  1
    measure::increasing "reference edges" $ref_edges
    measure::increasing "feedback edges"  $fb_edges
    measure::number period $period
    if {$period <= 0} {
        error "period must be positive, not $period"
    }

    set half  [expr {$period / 2.0}]
    set last  [expr {[llength $fb_edges] - 1}]
    set index 0
    set pairs {}
    foreach ref $ref_edges {
        while {$index < $last && [lindex $fb_edges $index+1] <= $ref} {
            incr index
        }
        set best {}
        foreach candidate [lrange $fb_edges $index $index+1] {
            set dt [expr {$candidate - $ref}]
            if {abs($dt) <= $half && ($best eq "" || abs($dt) < abs($best))} {
                set best $dt
            }
        }
        if {$best ne ""} {
            lappend pairs [list $ref $best]
        }
    }
    if {[llength $pairs] == 0} {
        error "no feedback edge within [expr {$half * 1e12}] ps of any reference edge"
    }
    return $pairs
}

# ------------------------------------------------------------------------------
# Lock
# ------------------------------------------------------------------------------

# Levels above 0.5 count as asserted. That suits both 0/1 model samples and a
# detector voltage at any corner supply (0.665 to 0.735 V).
# The frequency error is returned as a magnitude in percent.
proc measure::lock_decision {lock_samples freq_samples target tolerance} {
    if {[catch {llength $lock_samples} count] || $count == 0} {
        error "no lock detector samples"
    }
    set previous -Inf
    foreach sample $lock_samples {
        if {[catch {llength $sample} width] || $width != 2} {
            error "lock sample is not {time level}: '$sample'"
        }
        lassign $sample time level
        measure::number "lock sample time" $time
        measure::number "lock sample level" $level
        if {$time < $previous} {
            error "lock sample times decrease at $time"
        }
        set previous $time
    }
    measure::numbers "frequency samples" $freq_samples 16
    measure::number target $target
    measure::number tolerance $tolerance
    if {$target <= 0 || $tolerance < 0} {
        error "target $target must be positive and tolerance $tolerance not negative"
    }

    # final asserted run
    set asserted  0
    set lock_time -1
    foreach sample [lreverse $lock_samples] {
        lassign $sample time level
        if {$level <= 0.5} {
            break
        }
        set asserted  1
        set lock_time $time
    }

    set sum 0.0
    foreach frequency [lrange $freq_samples end-15 end] {
        set sum [expr {$sum + $frequency}]
    }
    set error_pct [expr {abs($sum / 16.0 - $target) / $target * 100.0}]
    set locked [expr {$asserted && $error_pct <= $tolerance * 100.0}]
    return [dict create locked $locked lock_time $lock_time freq_error_pct $error_pct]
}

# ------------------------------------------------------------------------------
# Supply power
# ------------------------------------------------------------------------------

proc measure::average_power {times current vdd from to} {
    measure::waveform $times $current 2
    measure::number vdd $vdd
    measure::number from $from
    measure::number to $to
    if {$from >= $to} {
        error "power window \[$from, $to\] is empty"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "power window \[$from, $to\] is outside the data \[[lindex $times 0], [lindex $times end]\]"
    }

    # trapezoids clipped to the window
    set area 0.0
    set time0    [lindex $times 0]
    set current0 [lindex $current 0]
    foreach time1 [lrange $times 1 end] current1 [lrange $current 1 end] {
        set start [expr {max($time0, $from)}]
        set end   [expr {min($time1, $to)}]
        if {$end > $start} {
            set slope [expr {($current1 - $current0) / double($time1 - $time0)}]
            set left  [expr {$current0 + $slope * ($start - $time0)}]
            set right [expr {$current0 + $slope * ($end - $time0)}]
            set area  [expr {$area + ($left + $right) / 2.0 * ($end - $start)}]
        }
        set time0    $time1
        set current0 $current1
    }
    return [expr {-$vdd * $area / ($to - $from)}]
}

# ------------------------------------------------------------------------------
# Tuning bands
# ------------------------------------------------------------------------------

# A negative overlap is a gap between the two bands.
proc measure::band_overlaps {fmin fmax} {
    measure::numbers fmin $fmin 2
    measure::numbers fmax $fmax 2
    if {[llength $fmin] != [llength $fmax]} {
        error "[llength $fmin] fmin values but [llength $fmax] fmax values"
    }
    foreach low $fmin high $fmax {
        if {$high <= $low} {
            error "band with fmax $high not above fmin $low"
        }
    }

    set overlaps {}
    foreach low [lrange $fmin 0 end-1] high [lrange $fmax 0 end-1] \
            next_low [lrange $fmin 1 end] next_high [lrange $fmax 1 end] {
        set width [expr {min($high - $low, $next_high - $next_low)}]
        lappend overlaps [expr {($high - $next_low) / $width * 100.0}]
    }
    return $overlaps
}

# ------------------------------------------------------------------------------
# List figures
# ------------------------------------------------------------------------------

proc measure::steps {values} {
    measure::numbers values $values 2
    set result {}
    foreach previous [lrange $values 0 end-1] value [lrange $values 1 end] {
        lappend result [expr {$value - $previous}]
    }
    return $result
}

# Ties keep the first index.
proc measure::worst_min {values} {
    measure::numbers values $values 1
    set best 0
    for {set index 1} {$index < [llength $values]} {incr index} {
        if {[lindex $values $index] < [lindex $values $best]} {
            set best $index
        }
    }
    return [list $best [lindex $values $best]]
}

proc measure::worst_max {values} {
    measure::numbers values $values 1
    set best 0
    for {set index 1} {$index < [llength $values]} {incr index} {
        if {[lindex $values $index] > [lindex $values $best]} {
            set best $index
        }
    }
    return [list $best [lindex $values $best]]
}
