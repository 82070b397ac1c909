# ==============================================================================
# spice.tcl  ngspice runs for the command benches
# ==============================================================================

namespace eval spice {}

# ------------------------------------------------------------------------------
# Corner environment
# ------------------------------------------------------------------------------

# Corner values from signoff
proc spice::corner {} {
    set names {CORNER PROCESS VDD TEMP DIR HEADER NETLIST RES_SCALE CAP_SCALE WIRE_CAP VT_SIGMA_FIN SEED}
    set result {}
    foreach name $names {
        if {[info exists ::env(SIGNOFF_$name)]} {
            dict set result [string tolower $name] $::env(SIGNOFF_$name)
        }
    }
    foreach name {header netlist dir} {
        if {![dict exists $result $name]} {
            error "SIGNOFF_[string toupper $name] is not set: run the bench through signoff sim"
        }
    }
    return $result
}

# ------------------------------------------------------------------------------
# Deck run
# ------------------------------------------------------------------------------

# An error line, a failed measure or a missing analysis raises an error,
# because ngspice can exit 0 after an abort. Lines in before go ahead of the
# cell netlist, because ngspice keeps the first definition of a subcircuit.
proc spice::run {corner name body {before {}}} {
    set dir [dict get $corner dir]
    set deck [file join $dir $name.sp]
    set log  [file join $dir $name.log]
    set handle [open $deck w]
    puts $handle "* $name"
    puts $handle ".include \"[dict get $corner header]\""
    if {$before ne ""} {
        puts $handle $before
    }
    puts $handle ".include \"[dict get $corner netlist]\""
    puts $handle $body
    puts $handle ".end"
    close $handle

    set status [catch {exec ngspice -b $deck >& $log} message]
    set text [spice::text $log]

    set problems [spice::problems $text]
    if {$status != 0 && [llength $problems] == 0} {
        lappend problems "ngspice exit: $message"
    }
    if {[llength $problems] > 0} {
        error "ngspice run $name failed: [lindex $problems 0] (log $log)"
    }
    return $text
}

# ASAP7 latches now and then stop a run with "timestep too small" as they
# resolve, so the deck is run again with @step@ set to the next smaller step.
# The log of a stopped try is kept under its step. Every run is run: none
# is taken from another run or bench.
proc spice::run_tried {corner name steps body {before {}}} {
    if {[llength $steps] == 0} {
        error "$name has no step to try"
    }
    set dir [dict get $corner dir]
    foreach try $steps next [lrange $steps 1 end] {
        if {![catch {spice::run $corner $name [string map [list @step@ $try] $body] $before} result]} {
            return $result
        }
        set log [file join $dir $name.log]
        if {![file exists $log] || ![regexp -nocase {timestep too small} [spice::text $log]]} {
            error $result
        }
        set kept [file join $dir [format "%s.stopped_%gps.log" $name [expr {$try * 1e12}]]]
        file rename -force $log $kept
        set message [format "%s stopped with timestep too small at a %g ps maximum step (log %s)" \
            $name [expr {$try * 1e12}] [file tail $kept]]
        if {$next ne ""} {
            append message [format ", run again at %g ps" [expr {$next * 1e12}]]
        }
        puts stderr $message
    }
    error "$name stopped with timestep too small at every step down to [expr {$try * 1e12}] ps: $result"
}

# Retry steps
proc spice::steps_from {first} {
    return [lmap factor {1.0 0.8 0.6} {format %.4g [expr {$first * $factor}]}]
}

proc spice::text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Log lines that void a run
proc spice::problems {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y|simulation\(s\) aborted|timestep too small|failed!|no such vector|unable to open|undefined parameter|too (few|many) parameters} $line]} {
            lappend found [string trim $line]
        }
    }
    if {![regexp {Doing analysis at TEMP} $text]} {
        lappend found "no analysis was run"
    }
    return $found
}

# Named value in a log
proc spice::value {text name} {
    set pattern "^\\s*[spice::quote $name]\\s*=\\s*(\\S+)"
    if {![regexp -line -nocase $pattern $text -> number]} {
        error "no value $name in the log"
    }
    if {![spice::finite $number]} {
        error "value $name is not a number: $number"
    }
    return $number
}

# Name as a literal regular expression
proc spice::quote {name} {
    return [regsub -all {[][\\$^.*+?(){}|]} $name {\\&}]
}

# A finite number, which string is double alone does not assure (nan, inf)
proc spice::finite {word} {
    if {![string is double -strict $word]} {
        return 0
    }
    return [expr {$word == $word && abs($word) < 1e300}]
}

# wrdata columns by name, up to the time until if one is given (linearize
# fills a stopped run's vectors out to the stop time of its .tran)
proc spice::read_wrdata {path names {until {}}} {
    if {![file exists $path]} {
        error "no waveform file $path"
    }
    set handle [open $path r]
    set columns {}
    foreach name [list time {*}$names] {
        dict set columns $name {}
    }
    set width [expr {2 * [llength $names]}]
    while {[gets $handle line] >= 0} {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        if {[llength $words] != $width} {
            close $handle
            error "wrdata line with [llength $words] columns, expected $width: $line"
        }
        foreach word $words {
            if {![spice::finite $word]} {
                close $handle
                error "wrdata value is not a number: $word"
            }
        }
        if {$until ne "" && [lindex $words 0] > $until} {
            break
        }
        dict lappend columns time [lindex $words 0]
        set index 1
        foreach name $names {
            dict lappend columns $name [lindex $words $index]
            incr index 2
        }
    }
    close $handle
    if {[llength [dict get $columns time]] == 0} {
        error "waveform file $path holds no data"
    }
    return $columns
}

# CPU seconds with children
proc spice::cpu_seconds {} {
    set handle [open /proc/self/stat r]
    set fields [split [read $handle] " "]
    close $handle
    set ticks 100.0
    return [expr {([lindex $fields 13] + [lindex $fields 14] + [lindex $fields 15] + [lindex $fields 16]) / $ticks}]
}
