# ==============================================================================
# spice.tcl  ngspice runs for the command benches
# ==============================================================================

namespace eval spice {
    # Project root, for the keys of reused runs
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    # Folder of reused runs; empty while no bench asks for reuse
    variable reuse_dir {}
    # Runs taken from it so far
    variable reused_count 0
}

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
# The log of a stopped try is kept under its step. A bench that sets
# spice::reuse_dir takes a finished sequence of tries from there when every
# input of ngspice is the same (spice::reuse_key), and stores it otherwise.
proc spice::run_tried {corner name steps body {before {}}} {
    if {[llength $steps] == 0} {
        error "$name has no step to try"
    }
    variable reuse_dir
    if {$reuse_dir ne ""} {
        return [spice::run_reused $corner $name $steps $body $before]
    }
    return [spice::run_steps $corner $name $steps $body $before]
}

proc spice::run_steps {corner name steps body before} {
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

# ------------------------------------------------------------------------------
# Reused runs
# ------------------------------------------------------------------------------
# A run is reused only when ngspice would read the same text: the deck with
# the run folder, the sign-off folder and the project root written as names,
# every file that the deck, the corner header and the netlist include (to any
# depth), the .spiceinit that signoff gives and each OSDI library that it
# loads, the d_cosim program in the run folder, and the ngspice version. The
# planted model fault changes none of these for the transistor runs, so its
# copy of the project takes them from the spec phase.

# Text with the folders of this run written as names
proc spice::reuse_text {corner text} {
    variable root
    set dir [dict get $corner dir]
    set out [file dirname [file dirname [file dirname $dir]]]
    set pairs {}
    foreach {path name} [list $dir @dir@ $out @out@ $root @root@] {
        lappend pairs [list [string length $path] $path $name]
    }
    set map {}
    foreach pair [lsort -integer -decreasing -index 0 $pairs] {
        lappend map [lindex $pair 1] [lindex $pair 2]
    }
    return [string map $map $text]
}

# Files that a deck text names in .include, .lib or osdi lines
proc spice::included {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(?:\.include|\.inc|\.lib|osdi)\s+(?:"([^"]+)"|'([^']+)'|(\S+))} $line -> a b c]} {
            lappend found [string cat $a $b $c]
        }
    }
    return $found
}

proc spice::sha256 {text} {
    return [lindex [exec sha256sum << $text] 0]
}

proc spice::reuse_key {corner name steps body before} {
    set dir [dict get $corner dir]
    set parts [list "steps $steps" "name $name"]
    lappend parts [spice::reuse_text $corner "$before\n$body"]
    lappend parts [exec ngspice --version]

    set pending [list [dict get $corner header] [dict get $corner netlist] {*}[spice::included "$before\n$body"]]
    if {[info exists ::env(SPICE_USERINIT_DIR)]} {
        lappend pending [file join $::env(SPICE_USERINIT_DIR) .spiceinit]
    }
    if {[regexp {sim_args\s*=\s*\[\s*"?([^" \]]+\.vvp)} $body -> program]} {
        lappend pending [file join $dir $program]
    }
    set seen {}
    while {[llength $pending] > 0} {
        set pending [lassign $pending path]
        set path [file normalize [file join $dir $path]]
        if {[dict exists $seen $path]} {
            continue
        }
        if {![file isfile $path]} {
            error "$name: $path, read by ngspice, is not a file"
        }
        set handle [open $path rb]
        set bytes [read $handle]
        close $handle
        if {[string match *.osdi $path]} {
            dict set seen $path [spice::sha256 $bytes]
            continue
        }
        if {[string match *.vvp $path]} {
            set bytes [spice::vvp_labels $bytes]
        }
        dict set seen $path [spice::sha256 [spice::reuse_text $corner $bytes]]
        lappend pending {*}[lmap file [spice::included $bytes] {file join [file dirname $path] $file}]
    }
    # in the order of the names, which is the same in every copy
    set named {}
    dict for {path hash} $seen {
        lappend named "[spice::reuse_text $corner $path] $hash"
    }
    lappend parts {*}[lsort $named]
    return [spice::sha256 [join $parts \n]]
}

# Icarus names the objects of a compiled program by their memory addresses,
# which change from one compile to the next, so each address is numbered in
# the order of its first use.
proc spice::vvp_labels {text} {
    set map {}
    set count 0
    foreach address [regexp -all -inline {0x[0-9a-f]+} $text] {
        if {![dict exists $map $address]} {
            dict set map $address "@[incr count]@"
        }
    }
    # longest first, so that no address is taken for the start of a longer one
    set ordered {}
    foreach address [lsort -command {apply {{a b} {expr {[string length $b] - [string length $a]}}}} [dict keys $map]] {
        lappend ordered $address [dict get $map $address]
    }
    return [string map $ordered $text]
}

# Files of the run folder with their size and time
proc spice::folder_state {dir} {
    set state {}
    foreach path [glob -nocomplain -directory $dir -types f *] {
        dict set state [file tail $path] [list [file size $path] [file mtime $path]]
    }
    return $state
}

proc spice::run_reused {corner name steps body before} {
    variable reuse_dir
    set dir   [dict get $corner dir]
    set key   [spice::reuse_key $corner $name $steps $body $before]
    set store [file join $reuse_dir $key]
    if {[file isdirectory $store]} {
        set files [glob -nocomplain -directory $store -types f *]
        if {![file isfile [file join $store $name.log]]} {
            error "$name: the reused run $key holds no $name.log"
        }
        foreach path $files {
            if {[string match command.log* [file tail $path]]} {
                error "$name: the reused run $key holds a bench log, [file tail $path]"
            }
            file copy -force $path $dir
        }
        variable reused_count
        incr reused_count
        puts stderr "$name: [llength $files] files of an earlier identical run taken from [file tail $reuse_dir]/$key"
        return [spice::text [file join $dir $name.log]]
    }

    set before_state [spice::folder_state $dir]
    set result [spice::run_steps $corner $name $steps $body $before]
    # the log, the logs of stopped tries, the wrdata files and whatever else
    # changed (file times count whole seconds, so the named files are taken
    # whatever their time), but not the decks, which name this run's
    # folders, nor the bench's own output, which signoff writes to
    # command.log in the same folder while the runs go on
    set written [list $name.log {*}[lmap path [glob -nocomplain -directory $dir $name.stopped_*.log] {file tail $path}]]
    foreach {-> path} [regexp -all -inline -nocase -line {^\s*wrdata\s+(\S+)} $body] {
        if {[file dirname [file normalize $path]] eq [file normalize $dir] && [file isfile $path]} {
            lappend written [file tail $path]
        }
    }
    dict for {file state} [spice::folder_state $dir] {
        if {![dict exists $before_state $file] || [dict get $before_state $file] ne $state} {
            lappend written $file
        }
    }
    set written [lsort -unique [lmap file $written {
        if {[string match command.log* $file] || [string match *.sp $file]} continue
        set file
    }]]
    if {![file isfile [file join $dir $name.log]]} {
        error "$name: the run wrote no $name.log"
    }
    file mkdir $reuse_dir
    set partial [file join $reuse_dir $key.[pid]]
    file delete -force $partial
    file mkdir $partial
    foreach file $written {
        file copy [file join $dir $file] $partial
    }
    if {[catch {file rename $partial $store}]} {
        file delete -force $partial
    }
    return $result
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
