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

# A run is locked when, over its last 16 reference cycles, the detector stays
# asserted, |dt| stays within the bound, the TDC code changes sign at least
# twice and the mean output frequency lies within the tolerance of the target.
# Each cycle is {time level dt code frequency}. Levels above 0.5 count as
# asserted, which suits both 0/1 model samples and a detector voltage at any
# corner supply. dt may be empty before the last 16 cycles, where the start
# error can exceed half a reference period.
namespace eval measure {
    variable lock_window       16
    variable lock_sign_changes 2
}

proc measure::lock_decision {cycles target tolerance bound} {
    set window $measure::lock_window
    if {[catch {llength $cycles} count]} {
        error "cycles is not a list"
    }
    if {$count < $window} {
        error "$count cycles, at least $window needed"
    }
    measure::number target $target
    measure::number tolerance $tolerance
    measure::number bound $bound
    if {$target <= 0 || $tolerance < 0 || $bound <= 0} {
        error "target $target and bound $bound must be positive and tolerance $tolerance not negative"
    }

    # cycle checks
    set previous -Inf
    set index 0
    foreach cycle $cycles {
        if {[catch {llength $cycle} width] || $width != 5} {
            error "cycle is not {time level dt code frequency}: '$cycle'"
        }
        lassign $cycle time level dt code frequency
        measure::number "cycle time" $time
        measure::number "lock level" $level
        measure::number frequency $frequency
        if {$time < $previous} {
            error "cycle times decrease at $time"
        }
        set previous $time
        if {$dt ne "" || $index >= $count - $window} {
            measure::number "time error at $time" $dt
        }
        if {$code ni {-3 -1 1 3}} {
            error "code at $time is not -3, -1, 1 or 3: '$code'"
        }
        incr index
    }

    # final asserted run
    set held 0
    set lock_time -1
    foreach cycle [lreverse $cycles] {
        lassign $cycle time level
        if {$level <= 0.5} {
            break
        }
        incr held
        set lock_time $time
    }

    # last cycles
    set dt_max 0.0
    set changes 0
    set sum 0.0
    set last_code ""
    foreach cycle [lrange $cycles end-[expr {$window - 1}] end] {
        lassign $cycle time level dt code frequency
        set dt_max [expr {max($dt_max, abs($dt))}]
        if {$last_code ne "" && $code * $last_code < 0} {
            incr changes
        }
        set last_code $code
        set sum [expr {$sum + $frequency}]
    }
    set error_pct [expr {abs($sum / $window - $target) / $target * 100.0}]

    set locked [expr {$held >= $window && $dt_max <= $bound \
        && $changes >= $measure::lock_sign_changes && $error_pct <= $tolerance * 100.0}]
    return [dict create locked $locked lock_time $lock_time lock_held_cycles $held \
        dt_max $dt_max sign_changes $changes freq_error_pct $error_pct]
}

# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

# Time from the first sample {time dt} until dt first enters the band of a
# quarter of the first dt, linear between samples. An error that swings
# across the band inside one cycle enters it on the side it came from.
proc measure::quarter_time {samples} {
    if {[catch {llength $samples} count] || $count < 2} {
        error "at least two {time dt} samples needed"
    }
    set previous -Inf
    foreach sample $samples {
        if {[catch {llength $sample} width] || $width != 2} {
            error "sample is not {time dt}: '$sample'"
        }
        lassign $sample time dt
        measure::number "sample time" $time
        measure::number "time error" $dt
        if {$time <= $previous} {
            error "sample times do not increase at $time"
        }
        set previous $time
    }
    lassign [lindex $samples 0] start first
    if {$first == 0} {
        error "the first time error is zero"
    }
    set band [expr {abs($first) / 4.0}]

    lassign [lindex $samples 0] time0 dt0
    foreach sample [lrange $samples 1 end] {
        lassign $sample time1 dt1
        if {$dt0 > $band && $dt1 <= $band} {
            set edge $band
        } elseif {$dt0 < -$band && $dt1 >= -$band} {
            set edge [expr {-$band}]
        } else {
            set time0 $time1
            set dt0   $dt1
            continue
        }
        return [expr {$time0 + ($dt0 - $edge) / ($dt0 - $dt1) * ($time1 - $time0) - $start}]
    }
    error [format "the time error never falls to a quarter of %.3g" $first]
}

# Differences of two equal-length lists of time errors, as fractions of
# scale
proc measure::differences {first second scale} {
    if {[catch {llength $first} count] || [catch {llength $second} other] || $count != $other || $count == 0} {
        error "two lists of equal, non-zero length needed"
    }
    measure::number scale $scale
    if {$scale <= 0} {
        error "scale $scale must be positive"
    }
    set result {}
    foreach a $first b $second {
        measure::number "time error" $a
        measure::number "time error" $b
        lappend result [expr {($a - $b) / $scale}]
    }
    return $result
}

proc measure::rms_difference {first second scale} {
    set sum 0.0
    set differences [measure::differences $first $second $scale]
    foreach difference $differences {
        set sum [expr {$sum + $difference ** 2}]
    }
    return [expr {sqrt($sum / [llength $differences])}]
}

proc measure::peak_difference {first second scale} {
    return [tcl::mathfunc::max {*}[lmap difference [measure::differences $first $second $scale] {expr {abs($difference)}}]]
}

# First index whose value has the other sign from the first value
proc measure::first_sign_change {values} {
    if {[catch {llength $values} count] || $count < 1} {
        error "no values"
    }
    set first [lindex $values 0]
    measure::number "first value" $first
    if {$first == 0} {
        error "the first value is zero"
    }
    for {set index 1} {$index < $count} {incr index} {
        set value [lindex $values $index]
        measure::number value $value
        if {$value * $first < 0} {
            return $index
        }
    }
    error "the values never change sign"
}

# ------------------------------------------------------------------------------
# Supply power
# ------------------------------------------------------------------------------

# Mean of a waveform over a window, by trapezoids clipped to the window.
# Whole samples at the window ends would add up to a step's worth of area.
proc measure::time_average {times values from to} {
    measure::waveform $times $values 2
    measure::number from $from
    measure::number to $to
    if {$from >= $to} {
        error "window \[$from, $to\] is empty"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "window \[$from, $to\] is outside the data \[[lindex $times 0], [lindex $times end]\]"
    }
    set area   0.0
    set time0  [lindex $times 0]
    set value0 [lindex $values 0]
    foreach time1 [lrange $times 1 end] value1 [lrange $values 1 end] {
        set start [expr {max($time0, $from)}]
        set end   [expr {min($time1, $to)}]
        if {$end > $start} {
            set slope [expr {($value1 - $value0) / double($time1 - $time0)}]
            set left  [expr {$value0 + $slope * ($start - $time0)}]
            set right [expr {$value0 + $slope * ($end - $time0)}]
            set area  [expr {$area + ($left + $right) / 2.0 * ($end - $start)}]
        }
        set time0  $time1
        set value0 $value1
    }
    return [expr {$area / ($to - $from)}]
}

proc measure::average_power {times current vdd from to} {
    measure::waveform $times $current 2
    measure::number vdd $vdd
    if {[catch {measure::time_average $times $current $from $to} average]} {
        error "power $average"
    }
    return [expr {-$vdd * $average}]
}

# ------------------------------------------------------------------------------
# Tuning bands
# ------------------------------------------------------------------------------

# Band overlaps, negative for a gap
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
