# ==============================================================================
# cycle_measure.tcl  measurements on per-cycle loop records
# ==============================================================================

namespace eval measure {}

# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

proc measure::cycle_series {what values minimum} {
    if {[catch {llength $values} count]} {
        error "$what is not a list"
    }
    if {$count < $minimum} {
        error "$what has $count values, at least $minimum needed"
    }
    foreach value $values {
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            error "a value of $what is not a finite number: '$value'"
        }
    }
}

proc measure::edge_series {times levels} {
    measure::cycle_series "edge times" $times 1
    measure::cycle_series "levels" $levels 1
    if {[llength $times] != [llength $levels]} {
        error "[llength $times] edge times but [llength $levels] levels"
    }
    set previous -Inf
    foreach time $times level $levels {
        if {$time <= $previous} {
            error "edge times do not increase at $time"
        }
        if {$level != 0 && $level != 1} {
            error "level $level is neither 0 nor 1"
        }
        set previous $time
    }
}

# ------------------------------------------------------------------------------
# Lock
# ------------------------------------------------------------------------------

# Time from an event to the first rise of the lock flag after it, or an
# empty string where the flag does not rise. A flag already high at the
# event must fall first, so a lock left over from before never counts.
proc measure::lock_time {times locked event} {
    measure::edge_series $times $locked
    measure::cycle_series "event time" [list $event] 1
    set previous 1
    foreach time $times level $locked {
        if {$time <= $event} {
            set previous $level
            continue
        }
        if {$level == 1 && $previous == 0} {
            return [expr {$time - $event}]
        }
        set previous $level
    }
    return ""
}

proc measure::count_low {levels} {
    measure::cycle_series "levels" $levels 1
    set count 0
    foreach level $levels {
        if {$level != 0 && $level != 1} {
            error "level $level is neither 0 nor 1"
        }
        incr count [expr {$level == 0}]
    }
    return $count
}

# Lock and gears from the first locked cycle on: the unlocked cycles, the
# cycles whose gear is lower than the cycle before with lock held, and those
# of them that land in gear 0. A run that never locks counts every cycle
# unlocked.
proc measure::lock_after_first {locked gears} {
    set low [measure::count_low $locked]
    if {[llength $gears] != [llength $locked]} {
        error "[llength $gears] gears but [llength $locked] levels"
    }
    foreach gear $gears {
        if {$gear ni {0 1 2 3}} {
            error "gear $gear is not 0 to 3"
        }
    }
    set from [lsearch -exact $locked 1]
    if {$from < 0} {
        return [dict create unlocked $low steps_back 0 falls 0]
    }
    set steps_back 0
    set falls 0
    set previous [lindex $gears $from]
    foreach gear [lrange $gears $from+1 end] level [lrange $locked $from+1 end] {
        if {$level && $gear < $previous} {
            incr steps_back
            if {$gear == 0} {
                incr falls
            }
        }
        set previous $gear
    }
    return [dict create unlocked [measure::count_low [lrange $locked $from end]] \
        steps_back $steps_back falls $falls]
}

# ------------------------------------------------------------------------------
# Frequency from the time error
# ------------------------------------------------------------------------------

# Relative error of the output frequency averaged over each run of window
# reference cycles, from the time error dt (s) at consecutive reference
# edges: f / f_target = window T / (window T + dt(k + window) - dt(k)).
proc measure::window_frequency_errors {dts period window} {
    measure::cycle_series "period" [list $period] 1
    if {$period <= 0} {
        error "period must be positive, not $period"
    }
    if {![string is integer -strict $window] || $window < 1} {
        error "window must be a positive count of cycles, not '$window'"
    }
    measure::cycle_series "time errors" $dts [expr {$window + 1}]
    set span [expr {$window * $period}]
    set errors {}
    foreach first [lrange $dts 0 end-$window] last [lrange $dts $window end] {
        lappend errors [expr {$span / ($span + $last - $first) - 1.0}]
    }
    return $errors
}

# Time errors wrapped as the TDC sees them, so a loop that slipped whole
# periods and locked again reads as locked
proc measure::wrap_period {values period} {
    measure::cycle_series "values" $values 1
    measure::cycle_series "period" [list $period] 1
    if {$period <= 0} {
        error "period must be positive, not $period"
    }
    set half [expr {$period / 2.0}]
    set result {}
    foreach value $values {
        set wrapped [expr {$value - $period * floor(($value + $half) / $period)}]
        if {$wrapped <= -$half} {
            set wrapped [expr {$wrapped + $period}]
        }
        lappend result $wrapped
    }
    return $result
}

# Signed largest magnitude
proc measure::largest_magnitude {values} {
    measure::cycle_series "values" $values 1
    set best [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($best)} {
            set best $value
        }
    }
    return $best
}

# Peak over reference
proc measure::peak_ratio {values reference} {
    measure::cycle_series "values" $values 1
    measure::cycle_series "reference" [list $reference] 1
    if {$reference <= 0} {
        error "reference must be positive, not $reference"
    }
    set peak [lindex $values 0]
    foreach value $values {
        if {$value > $peak} {
            set peak $value
        }
    }
    return [expr {$peak / double($reference)}]
}

# ------------------------------------------------------------------------------
# Ring against its ratio
# ------------------------------------------------------------------------------

# Ring cycles a reference period over the cycles where the ring runs, from
# the ring's own frequency at each reference edge. It must lie within
# tolerance (a fraction) of ratio, or the figures of a ratio change would
# belong to another N.
proc measure::ring_ratio {frequencies levels reference ratio tolerance {minimum 16}} {
    measure::cycle_series "ring frequencies" $frequencies 1
    measure::cycle_series "ring levels" $levels 1
    measure::cycle_series "reference" [list $reference $ratio $tolerance] 3
    if {[llength $frequencies] != [llength $levels]} {
        error "[llength $frequencies] ring frequencies but [llength $levels] levels"
    }
    if {$reference <= 0 || $ratio <= 0 || $tolerance <= 0} {
        error "reference, ratio and tolerance must be positive"
    }
    set cycles 0.0
    set count 0
    foreach frequency $frequencies level $levels {
        if {$level != 0 && $level != 1} {
            error "level $level is neither 0 nor 1"
        }
        if {$level} {
            set cycles [expr {$cycles + $frequency / double($reference)}]
            incr count
        }
    }
    if {$count < $minimum} {
        error "the ring ran $count reference cycles, at least $minimum needed"
    }
    set measured [expr {$cycles / $count}]
    if {abs($measured / $ratio - 1.0) > $tolerance} {
        error [format "the ring runs at %.4f times the reference, not at N = %s" $measured $ratio]
    }
    return $measured
}

# First cycle index at which a level rises after index from, or an empty
# string where it does not
proc measure::first_rise {levels {from 0}} {
    measure::cycle_series "levels" $levels 1
    set previous 1
    set index 0
    foreach level $levels {
        if {$level != 0 && $level != 1} {
            error "level $level is neither 0 nor 1"
        }
        if {$index > $from && $level == 1 && $previous == 0} {
            return $index
        }
        set previous $level
        incr index
    }
    return ""
}

# Time from an event to the first edge after which every |value| stays
# within limit, 0 where none exceeds it after the event, or an empty
# string where the last value still does.
proc measure::settle_time {times values event limit} {
    measure::cycle_series "edge times" $times 1
    measure::cycle_series "values" $values 1
    measure::cycle_series "event time" [list $event] 1
    measure::cycle_series "limit" [list $limit] 1
    if {[llength $times] != [llength $values]} {
        error "[llength $times] edge times but [llength $values] values"
    }
    set settled $event
    set outside 0
    foreach time $times value $values {
        if {$time <= $event} {
            continue
        }
        if {abs($value) > $limit} {
            set outside 1
        } elseif {$outside} {
            set settled $time
            set outside 0
        }
    }
    if {$outside} {
        return ""
    }
    return [expr {$settled - $event}]
}
