# ==============================================================================
# area_table.tcl  device area estimate of the analog blocks
# ==============================================================================

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches lib spice.tcl]

namespace eval area {
    variable fin_pitch    27e-9
    variable gate_pitch   54e-9
    variable gate_length  20e-9
    variable break_pitches 2
    variable overhead     2.0
    variable cap_length   60e-9
    variable globals      {cap_scale 1.0 res_scale 1.0 wire_cap 0.0 vdd 0.7 vt_sigma_fin 0.0}
    variable blocks       {bias dco tdc divider clock_buffer}
}

# ------------------------------------------------------------------------------
# Values and expressions
# ------------------------------------------------------------------------------

# A SPICE number with an optional scale suffix, or "" when the word is none
proc area::number {word} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*$} \
            $word -> mantissa suffix]} {
        return ""
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return $value
}

# Value of a number or a {braced expression} over the parameters of scope
proc area::evaluate {text scope} {
    set body [string trim $text]
    if {[regexp {^\{(.*)\}$} $body -> inner]} {
        set body $inner
    } elseif {[set value [area::number $body]] ne ""} {
        return $value
    }
    set pattern {[A-Za-z_][A-Za-z_0-9]*|(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?(?:[Mm][Ee][Gg]|[TtGgKkMmUuNnPpFf])?|[-+*/(),<>=!?:&|]|\S}
    set functions {abs sqrt exp log log10 min max ceil floor round pow}
    set words [regexp -all -inline $pattern $body]
    if {[llength $words] == 0} {
        error "empty value '$text'"
    }
    set expression ""
    foreach word $words {
        if {[regexp {^[A-Za-z_]} $word]} {
            set key [string tolower $word]
            if {[dict exists $scope $key]} {
                append expression "([dict get $scope $key])"
            } elseif {$key in $functions} {
                append expression $key
            } else {
                error "unknown parameter '$word' in '$text'"
            }
        } elseif {[regexp {^[0-9.]} $word]} {
            set value [area::number $word]
            if {$value eq ""} {
                error "'$word' is not a number in '$text'"
            }
            append expression $value
        } elseif {[string first $word {+-*/(),<>=!?:&|}] >= 0} {
            append expression $word
        } else {
            error "'$word' cannot stand in the value '$text'"
        }
    }
    if {[catch {expr $expression} value] || ![spice::finite $value]} {
        error "value '$text' does not evaluate to a number"
    }
    return [expr {double($value)}]
}

# A positive whole count, such as nfin or m
proc area::count {text scope what} {
    set value [area::evaluate $text $scope]
    set whole [expr {round($value)}]
    if {$whole < 1 || abs($value - $whole) > 1e-6} {
        error "$what '$text' is not a positive whole number ($value)"
    }
    return $whole
}

# ------------------------------------------------------------------------------
# Netlist reader
# ------------------------------------------------------------------------------

# Logical lines of a netlist with comments dropped and continuations joined.
# Spaces inside braces and around = are removed so that every word stands
# alone.
proc area::lines {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        regsub {(^|\s)\$.*$} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $result] == 0} {
                error "$path:$number: continuation with no line before it"
            }
            lset result end 1 "[lindex $result end 1] [string range $line 1 end]"
            continue
        }
        lappend result [list $number $line]
    }
    return [lmap entry $result {
        lassign $entry number line
        while {[regsub -all {(\{[^{}]*)\s+([^{}]*\})} $line {\1\2} line]} {}
        regsub -all {\s*=\s*} $line {=} line
        list $number $line
    }]
}

# Words of a card split into positions and name=value parameters
proc area::split_card {words} {
    set positions {}
    set params {}
    foreach word $words {
        if {[string tolower $word] eq "params:"} {
            continue
        }
        if {[regexp {^([A-Za-z_][A-Za-z_0-9]*)=(.+)$} $word -> key value]} {
            dict set params [string tolower $key] $value
        } elseif {[string first = $word] >= 0} {
            error "garbled parameter '$word'"
        } else {
            lappend positions $word
        }
    }
    return [list $positions $params]
}

# Subcircuits of the files: name -> {ports defaults locals elements file}
proc area::read_netlists {paths} {
    set subckts {}
    foreach path $paths {
        set current ""
        foreach entry [area::lines $path] {
            lassign $entry number line
            set where "$path:$number"
            set words [regexp -all -inline {\S+} $line]
            set card [string tolower [lindex $words 0]]
            if {[catch {area::split_card $words} parts]} {
                error "$where: $parts"
            }
            lassign $parts positions params
            set arguments [lrange $positions 1 end]
            switch -glob -- $card {
                .subckt {
                    if {$current ne ""} {
                        error "$where: .subckt inside $current"
                    }
                    set current [string tolower [lindex $arguments 0]]
                    if {$current eq ""} {
                        error "$where: .subckt with no name"
                    }
                    if {[dict exists $subckts $current]} {
                        error "$where: subcircuit $current defined twice"
                    }
                    dict set subckts $current [dict create ports [lrange $arguments 1 end] \
                        defaults $params locals {} elements {} file $path]
                }
                .ends {
                    if {$current eq ""} {
                        error "$where: .ends with no open subcircuit"
                    }
                    set current ""
                }
                .param {
                    if {$current eq ""} {
                        error "$where: .param outside a subcircuit is not read"
                    }
                    dict with subckts $current {
                        foreach {key value} $params {
                            lappend locals $key $value
                        }
                    }
                }
                .end {
                }
                .* {
                    error "$where: card $card is not read by the area estimate"
                }
                default {
                    if {$current eq ""} {
                        error "$where: element outside a subcircuit"
                    }
                    set element [area::element $where $positions $params]
                    dict with subckts $current {
                        lappend elements $element
                    }
                }
            }
        }
        if {$current ne ""} {
            error "$path: subcircuit $current has no .ends"
        }
    }
    return $subckts
}

# One element as {kind name where fields params}
proc area::element {where positions params} {
    set name [lindex $positions 0]
    set kind [string tolower [string index $name 0]]
    switch -- $kind {
        n {
            if {[llength $positions] != 6} {
                error "$where: transistor $name needs four nodes and a model"
            }
            foreach key {l nfin} {
                if {![dict exists $params $key]} {
                    error "$where: transistor $name has no $key"
                }
            }
            return [list n $name $where [list model [lindex $positions 5]] $params]
        }
        c - r {
            if {[llength $positions] != 4} {
                error "$where: $name needs two nodes and a value"
            }
            return [list $kind $name $where [list value [lindex $positions 3]] $params]
        }
        x {
            if {[llength $positions] < 2} {
                error "$where: instance $name names no subcircuit"
            }
            return [list x $name $where [list subckt [string tolower [lindex $positions end]] \
                nodes [lrange $positions 1 end-1]] $params]
        }
        default {
            error "$where: element $name of a kind the area estimate does not read"
        }
    }
}

# ------------------------------------------------------------------------------
# Expansion
# ------------------------------------------------------------------------------

# Every device under a subcircuit, as {transistors capacitors resistors}:
# transistors {path model l nfin}, capacitors {path farad wire},
# resistors {path ohm}. Instance parameters override the defaults of the
# subcircuit, and m repeats a device or an instance.
proc area::expand {subckts name {params {}} {path ""} {depth 0}} {
    variable globals
    if {$depth > 16} {
        error "subcircuits nest deeper than 16 at $path"
    }
    if {![dict exists $subckts $name]} {
        error "no subcircuit $name[expr {$path eq {} ? {} : " (instance $path)"}]"
    }
    set subckt [dict get $subckts $name]
    set scope $globals
    foreach {key value} [dict get $subckt defaults] {
        dict set scope $key [area::evaluate $value $globals]
    }
    set scope [dict merge $scope $params]
    foreach {key value} [dict get $subckt locals] {
        dict set scope $key [area::evaluate $value $scope]
    }

    set transistors {}
    set capacitors {}
    set resistors {}
    foreach element [dict get $subckt elements] {
        lassign $element kind element_name where fields element_params
        set full [string trimleft "$path.$element_name" .]
        set repeat 1
        if {[dict exists $element_params m]} {
            set repeat [area::count [dict get $element_params m] $scope "$where: m"]
        }
        if {[catch {
            switch -- $kind {
                n {
                    set l    [area::evaluate [dict get $element_params l] $scope]
                    set nfin [area::count [dict get $element_params nfin] $scope nfin]
                    if {$l <= 0} {
                        error "gate length $l"
                    }
                    for {set copy 0} {$copy < $repeat} {incr copy} {
                        lappend transistors [list $full [dict get $fields model] $l $nfin]
                    }
                }
                c {
                    set text [dict get $fields value]
                    set wire [regexp -nocase {(^|[^A-Za-z_0-9])wire_cap([^A-Za-z_0-9]|$)} $text]
                    set value [area::evaluate $text $scope]
                    for {set copy 0} {$copy < $repeat} {incr copy} {
                        lappend capacitors [list $full $value $wire]
                    }
                }
                r {
                    set value [area::evaluate [dict get $fields value] $scope]
                    for {set copy 0} {$copy < $repeat} {incr copy} {
                        lappend resistors [list $full $value]
                    }
                }
                x {
                    set passed {}
                    foreach {key value} $element_params {
                        if {$key ne "m"} {
                            dict set passed $key [area::evaluate $value $scope]
                        }
                    }
                    set child [dict get $fields subckt]
                    if {![dict exists $subckts $child]} {
                        error "no subcircuit $child"
                    }
                    set ports [dict get [dict get $subckts $child] ports]
                    if {[llength $ports] != [llength [dict get $fields nodes]]} {
                        error "[llength [dict get $fields nodes]] nodes for the [llength $ports] ports of $child"
                    }
                    lassign [area::expand $subckts $child $passed $full [expr {$depth + 1}]] \
                        child_transistors child_capacitors child_resistors
                    for {set copy 0} {$copy < $repeat} {incr copy} {
                        lappend transistors {*}$child_transistors
                        lappend capacitors {*}$child_capacitors
                        lappend resistors {*}$child_resistors
                    }
                }
            }
        } message]} {
            if {[regexp {^\S+:[0-9]+: } $message]} {
                error $message
            }
            error "$where: $element_name: $message"
        }
    }
    return [list $transistors $capacitors $resistors]
}

# ------------------------------------------------------------------------------
# Area rules
# ------------------------------------------------------------------------------

# Gates in series that draw a gate length, each at the one drawn length
proc area::gates {length} {
    variable gate_length
    return [expr {max(1, int(ceil($length / $gate_length - 1e-6)))}]
}

# Device area in square metres, before the overhead
proc area::device_area {length nfin} {
    variable fin_pitch
    variable gate_pitch
    variable break_pitches
    return [expr {$nfin * $fin_pitch * ([area::gates $length] + $break_pitches) * $gate_pitch}]
}

# Fins of gate length cap_length that make a capacitance
proc area::cap_fins {farad per_fin} {
    if {$per_fin <= 0} {
        error "gate capacitance per fin $per_fin F"
    }
    return [expr {int(ceil($farad / $per_fin - 1e-9))}]
}

# Figures of one block: transistors fins device_m2 capacitors resistors
proc area::block {subckts name per_fin} {
    variable cap_length
    lassign [area::expand $subckts $name] transistors capacitors resistors
    set fins 0
    set device 0.0
    foreach transistor $transistors {
        lassign $transistor path model l nfin
        incr fins $nfin
        set device [expr {$device + [area::device_area $l $nfin]}]
    }
    set intentional {}
    set cap_area 0.0
    foreach capacitor $capacitors {
        lassign $capacitor path value wire
        if {$wire} {
            continue
        }
        set cap_fins [area::cap_fins $value $per_fin]
        set this [area::device_area $cap_length $cap_fins]
        lappend intentional [list $path $value $cap_fins $this]
        set cap_area [expr {$cap_area + $this}]
    }
    return [dict create transistors [llength $transistors] fins $fins device_m2 $device \
        capacitors $intentional cap_m2 $cap_area resistors $resistors]
}

# ------------------------------------------------------------------------------
# Gate capacitance per fin
# ------------------------------------------------------------------------------

# Gate capacitance at 1 MHz of the device line, whose gate is node gate, with
# the gate at bias and every other terminal at ground. The line goes into
# the netlist file, so an ideal capacitor can stand in for a known answer.
proc area::measure_gate_cap {dir device {bias 0.7} {temp 25}} {
    set dir [file normalize $dir]
    file mkdir $dir
    set spiceinit [file join $dir .spiceinit]
    set handle [open $spiceinit w]
    puts $handle "set num_threads=1"
    puts $handle "osdi [file join $::env(PDK_ROOT) asap7 models osdi bsimcmg.osdi]"
    close $handle
    set header [file join $dir gate_cap_header.spice]
    set handle [open $header w]
    puts $handle ".include [file join $::env(PDK_ROOT) asap7 models ngspice 7nm_TT.pm]"
    puts $handle ".temp $temp"
    close $handle
    set netlist [file join $dir gate_cap_device.spice]
    set handle [open $netlist w]
    puts $handle $device
    close $handle

    set corner [dict create dir $dir header $header netlist $netlist]
    set body [join [list \
        "Vgate gate 0 dc $bias ac 1" \
        ".control" \
        "ac lin 1 1meg 1meg" \
        "let cgg = abs(imag(i(vgate))) / (2 * pi * 1e6)" \
        "print cgg" \
        ".endc"] \n]
    set previous [pwd]
    cd $dir
    set status [catch {spice::run_tried $corner gate_cap {1} $body} text]
    cd $previous
    if {$status} {
        error $text
    }
    return [area::read_gate_cap $text]
}

proc area::read_gate_cap {text} {
    set value [spice::value $text cgg]
    if {$value <= 0} {
        error "gate capacitance $value F is not positive"
    }
    return $value
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

proc area::um2 {m2} {
    return [format %.2f [expr {$m2 * 1e12}]]
}

# A paragraph broken into lines of at most 78 characters
proc area::wrap {text} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > 78} {
            lappend lines $line
            set line $word
        } else {
            set line [string trimleft "$line $word"]
        }
    }
    lappend lines $line
    return [join $lines \n]
}

# Rows of an rst list-table
proc area::table {title widths rows} {
    set lines [list ".. list-table:: $title" "   :header-rows: 1" "   :widths: $widths" ""]
    foreach row $rows {
        set first 1
        foreach cell $row {
            lappend lines [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
    return [join $lines \n]
}

proc area::report {subckts per_fin run} {
    variable fin_pitch
    variable gate_pitch
    variable break_pitches
    variable overhead
    variable cap_length
    variable blocks

    set block_rows [list {Block Transistors Fins "Devices (µm²)" "Capacitors (µm²)" "Estimate (µm²)"}]
    set cap_rows [list {Capacitor Value Fins "Area (µm²)"}]
    set resistor_rows [list {Resistor Value}]
    set sums {0 0 0.0 0.0}
    set largest ""
    set largest_m2 -1.0
    foreach name $blocks {
        set figures [area::block $subckts $name $per_fin]
        set transistors [dict get $figures transistors]
        set fins [dict get $figures fins]
        set device [dict get $figures device_m2]
        set caps [dict get $figures cap_m2]
        if {$device > $largest_m2} {
            set largest $name
            set largest_m2 $device
        }
        lappend block_rows [list $name $transistors $fins [area::um2 $device] [area::um2 $caps] \
            [area::um2 [expr {$overhead * ($device + $caps)}]]]
        lassign $sums sum_transistors sum_fins sum_device sum_caps
        set sums [list [expr {$sum_transistors + $transistors}] [expr {$sum_fins + $fins}] \
            [expr {$sum_device + $device}] [expr {$sum_caps + $caps}]]
        foreach capacitor [dict get $figures capacitors] {
            lassign $capacitor path value cap_fins this
            lappend cap_rows [list "$name $path" [format "%g pF" [expr {$value * 1e12}]] $cap_fins [area::um2 $this]]
        }
        foreach resistor [dict get $figures resistors] {
            lassign $resistor path value
            lappend resistor_rows [list "$name $path" [format "%g kΩ" [expr {$value / 1e3}]]]
        }
    }
    lassign $sums sum_transistors sum_fins sum_device sum_caps
    lappend block_rows [list total $sum_transistors $sum_fins [area::um2 $sum_device] [area::um2 $sum_caps] \
        [area::um2 [expr {$overhead * ($sum_device + $sum_caps)}]]]

    set lines {}
    lappend lines ".. Generated by doc/area_table.tcl (make area) from circuits/*.sp at $run."
    lappend lines ".. Edit the generator or the netlists, not this file."
    lappend lines ""
    lappend lines "=================="
    lappend lines "woltile block area"
    lappend lines "=================="
    lappend lines ""
    lappend lines "1. Estimate"
    lappend lines "==========="
    lappend lines ""
    lappend lines "The area of each analog block is an estimate from its transistors and\
capacitors in the schematic netlists, not from a layout, because nothing analog\
is drawn on ASAP7. Every transistor of a block is counted, including those\
inside its subcircuit instances, and a wire load (a capacitor of value\
``wire_cap``) takes no area. The logic is not included."
    lappend lines ""
    lappend lines "2. Rules"
    lappend lines "========"
    lappend lines ""
    lappend lines "A transistor of nfin fins and gate length l is taken as nfin fin pitches high.\
Its width is one contacted gate pitch for each gate in series plus a diffusion\
break. The kit draws every gate at exactly 20 nm (GATE.W.1), so a longer device\
is taken as ceil(l / 20 nm) gates in series. The break holds the 92 nm between\
the source and drain regions of different transistors (ACTIVE.S.2A), which\
rounds up to two gate pitches. Because the break is counted once for each\
device, as if it were drawn in a single finger, a wide device reads high\
against a folded layout with shared diffusion, by up to a factor of 3 at\
20 nm and 5/3 at 60 nm. The rules come from the ASAP7 PDK Design Rule Manual\
(PDK Release 1p7), sections 3.3 FIN Design Rules, 3.4 GATE Design Rules and\
3.5 ACTIVE Design Rules, and are listed in the following table."
    lappend lines ""
    lappend lines [area::table "Pitches and factors" "40 20 40" [list \
        {Quantity Value Source} \
        [list "fin pitch" "[format %g [expr {$fin_pitch * 1e9}]] nm" "FIN.S.1"] \
        [list "gate pitch" "[format %g [expr {$gate_pitch * 1e9}]] nm" "GATE.S.1"] \
        [list "diffusion break" "$break_pitches gate pitches" "ACTIVE.S.2A"] \
        [list "overhead" "×[format %g $overhead]" "estimate"]]]
    lappend lines ""
    lappend lines "The sum of device and capacitor areas is multiplied by [format %g $overhead] for routing, n and p\
wells with their taps, and the spacing between devices of different types.\
This factor is a judgement for a pre-layout estimate of hand-drawn blocks and\
is not derived from a layout."
    lappend lines ""
    lappend lines "3. Capacitors"
    lappend lines "============="
    lappend lines ""
    lappend lines "The capacitors of the netlists are ideal. Each intentional one is estimated\
as an nmos_lvt MOS capacitor of gate length [format %g [expr {$cap_length * 1e9}]] nm\
with as many fins as its value needs, under the rules of section 2. The gate\
capacitance per fin is [format %.4g [expr {$per_fin * 1e15}]] fF, measured in\
ngspice on the tt model cards at 25 °C with one fin at\
l = [format %g [expr {$cap_length * 1e9}]] nm, its gate at 0.7 V and source,\
drain and body at ground, from the gate current at 1 MHz (make area). The\
capacitors are listed in the following table."
    lappend lines ""
    lappend lines [area::table "Intentional capacitors" "40 20 20 20" $cap_rows]
    lappend lines ""
    lappend lines "4. Blocks"
    lappend lines "========="
    lappend lines ""
    lappend lines "The estimate of each block is the overhead factor times the sum of its device\
and capacitor areas, as given in the following table."
    lappend lines ""
    lappend lines [area::table "Block area" "20 15 15 17 17 16" $block_rows]
    lappend lines ""
    lappend lines "The intentional capacitors make [format %.0f [expr {100.0 * $sum_caps / ($sum_device + $sum_caps)}]] %\
of the total, and the transistors of the $largest block [format %.0f [expr {100.0 * $largest_m2 / ($sum_device + $sum_caps)}]] %."
    lappend lines ""
    lappend lines "5. Resistors"
    lappend lines "============"
    lappend lines ""
    lappend lines "The resistors are ideal and the kit carries no resistor device, so they are\
listed without an area in the following table."
    lappend lines ""
    lappend lines [area::table "Resistors without an area estimate" "50 50" $resistor_rows]
    set text {}
    foreach line $lines {
        lappend text [expr {[string length $line] > 78 && ![string match ".. *" $line] ? [area::wrap $line] : $line}]
    }
    return "[join $text \n]\n"
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

proc area::main {argv} {
    variable blocks
    variable cap_length
    global root
    if {[llength $argv] != 2} {
        error "usage: tclsh doc/area_table.tcl OUT.rst RUN_DIR"
    }
    lassign $argv output dir
    set start [spice::cpu_seconds]
    set subckts [area::read_netlists [lmap name $blocks {file join $root circuits $name.sp}]]
    set per_fin [area::measure_gate_cap $dir \
        "Ndut 0 gate 0 0 nmos_lvt l=[format %gn [expr {$cap_length * 1e9}]] nfin=1"]

    set commit [exec git -C $root rev-parse --short HEAD]
    if {[exec git -C $root status --porcelain -- circuits doc/area_table.tcl] ne ""} {
        append commit " with uncommitted changes"
    }
    set text [area::report $subckts $per_fin "commit $commit"]
    set handle [open $output w]
    puts -nonewline $handle $text
    close $handle
    puts [format "gate_cap_per_fin_ff = %.4f" [expr {$per_fin * 1e15}]]
    puts [format "cpu_s = %.1f" [expr {[spice::cpu_seconds] - $start}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    area::main $argv
}
