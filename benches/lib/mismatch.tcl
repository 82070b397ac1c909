# ==============================================================================
# mismatch.tcl  seeded threshold offsets of a cell's transistors
# ==============================================================================

namespace eval mismatch {
    variable mask   0xFFFFFFFFFFFFFFFF
    variable golden 0x9E3779B97F4A7C15
}

# ------------------------------------------------------------------------------
# Seeded draw
# ------------------------------------------------------------------------------

# splitmix64 output of one state
proc mismatch::mix {state} {
    variable mask
    variable golden
    set z [expr {($state + $golden) & $mask}]
    set z [expr {(($z ^ ($z >> 30)) * 0xBF58476D1CE4E5B9) & $mask}]
    set z [expr {(($z ^ ($z >> 27)) * 0x94D049BB133111EB) & $mask}]
    return [expr {$z ^ ($z >> 31)}]
}

# Standard normal value of one device under one seed. The state is the CRC-32
# of the seed name above that of the lower-case device name, so a device keeps
# its draw when other devices are added or moved. Two splitmix64 outputs give
# two uniforms in (0, 1) and Box-Muller the value.
proc mismatch::normal {seed device} {
    variable golden
    if {$seed eq "" || $device eq ""} {
        error "a draw needs a seed and a device name"
    }
    set state [expr {([zlib crc32 $seed] << 32) | [zlib crc32 [string tolower $device]]}]
    set first  [mismatch::mix $state]
    set second [mismatch::mix [expr {$state + $golden}]]
    set u1 [expr {(($first >> 11) + 0.5) / 9007199254740992.0}]
    set u2 [expr {(($second >> 11) + 0.5) / 9007199254740992.0}]
    return [expr {sqrt(-2.0 * log($u1)) * cos(2.0 * acos(-1.0) * $u2)}]
}

# Threshold offset (V) of a device of nfin fins
proc mismatch::offset {seed device nfin sigma_fin} {
    if {![string is integer -strict $nfin] || $nfin < 1} {
        error "nfin $nfin of $device is not a positive whole number"
    }
    if {![string is double -strict $sigma_fin] || $sigma_fin <= 0} {
        error "vt_sigma_fin $sigma_fin is not a positive number"
    }
    return [expr {$sigma_fin / sqrt($nfin) * [mismatch::normal $seed $device]}]
}

# ------------------------------------------------------------------------------
# Netlist rewrite
# ------------------------------------------------------------------------------

# Netlist text with delvtrand on every transistor of one subcircuit, and a
# dict of device name to offset. Lines outside the subcircuit pass unchanged.
# A device line that cannot be read, a continuation line or a subcircuit call
# inside the cell fails, because its devices would go without an offset.
proc mismatch::draw_netlist {text cell seed sigma_fin} {
    return [mismatch::rewrite $text $cell [list mismatch::drawn $seed $sigma_fin]]
}

# The same netlist with delvtrand={dvt_<device>} on every transistor, each
# parameter set to 0 ahead of the cell, so that alterparam can load a seed.
# The dict holds device name to parameter name.
proc mismatch::param_netlist {text cell} {
    lassign [mismatch::rewrite $text $cell mismatch::named] body names
    set lines {}
    dict for {device name} $names {
        lappend lines ".param $name=0"
    }
    return [list [join [concat $lines [list $body]] \n] $names]
}

proc mismatch::drawn {seed sigma_fin device nfin} {
    set offset [mismatch::offset $seed $device $nfin $sigma_fin]
    return [list [format "delvtrand=%.6e" $offset] $offset]
}

proc mismatch::named {device nfin} {
    set name dvt_[string tolower $device]
    return [list "delvtrand={$name}" $name]
}

# alterparam lines of a seed
proc mismatch::alter_lines {names offsets} {
    if {[dict size $names] != [dict size $offsets]} {
        error "[dict size $offsets] offsets for [dict size $names] devices"
    }
    set lines {}
    dict for {device name} $names {
        if {![dict exists $offsets $device]} {
            error "no offset drawn for $device"
        }
        lappend lines [format "alterparam %s = %.6e" $name [dict get $offsets $device]]
    }
    return $lines
}

# Transistor line walk
proc mismatch::rewrite {text cell command} {
    set lines  {}
    set values [dict create]
    set inside 0
    set found  0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string tolower [lindex $words 1]] eq [string tolower $cell]} {
            set inside 1
            incr found
        } elseif {$inside && $first eq ".ends"} {
            set inside 0
        } elseif {$inside && [string index $first 0] eq "+"} {
            error "continuation line in subcircuit $cell: $line"
        } elseif {$inside && [string index $first 0] eq "x"} {
            error "subcircuit call in $cell, whose devices would draw no offset: $line"
        } elseif {$inside && [string index $first 0] eq "n"} {
            lassign [mismatch::device_line $line] body device nfin
            if {[dict exists $values $device]} {
                error "transistor $device appears twice in $cell"
            }
            lassign [{*}$command $device $nfin] words value
            set line "$body $words"
            dict set values $device $value
        }
        lappend lines $line
    }
    if {$found != 1} {
        error "subcircuit $cell is defined $found times in the netlist"
    }
    if {$inside} {
        error "subcircuit $cell has no .ends"
    }
    if {[dict size $values] == 0} {
        error "subcircuit $cell holds no transistor"
    }
    return [list [join $lines \n] $values]
}

# One transistor line read as name, four nodes, a MOS model and key=value
# parameters, among them nfin: the line without a trailing $ comment, the
# name and nfin.
proc mismatch::device_line {line} {
    set body  [string trimright [regsub {\s\$.*$} $line {}]]
    set words [regexp -all -inline {\S+} $body]
    if {[llength $words] < 7} {
        error "transistor line with [llength $words] words: $line"
    }
    if {![regexp -nocase {^[np]mos_\w+$} [lindex $words 5]]} {
        error "transistor line without a MOS model: $line"
    }
    set nfin ""
    foreach word [lrange $words 6 end] {
        if {![regexp {^(\w+)=(\S+)$} $word -> key value]} {
            error "transistor parameter '$word' is not key=value: $line"
        }
        switch -- [string tolower $key] {
            nfin      {set nfin $value}
            delvtrand {error "transistor line already has delvtrand: $line"}
        }
    }
    if {$nfin eq ""} {
        error "transistor line without nfin: $line"
    }
    if {![string is integer -strict $nfin] || $nfin < 1} {
        error "nfin $nfin is not a positive whole number: $line"
    }
    return [list $body [lindex $words 0] $nfin]
}

# ------------------------------------------------------------------------------
# Worst case
# ------------------------------------------------------------------------------

# Name and value of the largest magnitude in a dict of name to value. The
# first name in the dict wins a tie.
proc mismatch::worst {values} {
    if {[dict size $values] == 0} {
        error "no value to pick the worst from"
    }
    set worst ""
    dict for {name value} $values {
        if {![spice::finite $value]} {
            error "value of $name is not a number: $value"
        }
        if {$worst eq "" || abs($value) > abs([dict get $values $worst])} {
            set worst $name
        }
    }
    return [list $worst [dict get $values $worst]]
}
