# ==============================================================================
# agreement.test  known-answer tests of the loop bench's model agreement
# ==============================================================================
#
# The loop bench compares the phase model with the transistor loop on the
# approach from the first time error and on a step in lock
# (loop::model_response). These tests run that comparison on recorded
# transistor runs (tests/cases/loop_record_*.tcl, made by make
# agreement-records) against models with a known fault: DCO gain 1.3 and
# 0.75 times the fitted one and half the Tres must score over the 20 % limit
# of model_agreement, and the fitted model, gain 0.97 and 1.03 times and the
# centre 0.5 ps off must score under it. A case listed in
# tests/agreement_misses.txt is a known miss: it stays in, its figure is
# printed, and it fails only when it no longer misses.

package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set osdi [file join $root build model phase_dco.osdi]
source [file join $root benches lib spice.tcl]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib model.tcl]
source [file join $root benches lib loop_deck.tcl]

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] woltile_agreement_[pid]]
file delete -force $scratch
file mkdir $scratch

set limit 20.0
set records [lsort [glob -nocomplain -directory [file join $root tests cases] loop_record_*.tcl]]

# model variants {name side}: side "under" must score under the limit
set variants {
    fitted      under
    gain_0.97   under
    gain_1.03   under
    centre_0.5  under
    gain_1.3    over
    gain_0.75   over
    tres_0.5    over
}

# listed misses, one "RECORD VARIANT" a line
set listed {}
set handle [open [file join $root tests agreement_misses.txt] r]
foreach line [split [read $handle] \n] {
    set line [string trim $line]
    if {$line ne "" && ![string match #* $line]} {
        lappend listed $line
    }
}
close $handle

# ------------------------------------------------------------------------------
# Child: every variant on one record
# ------------------------------------------------------------------------------

# It runs in its own tclsh under a time-out, because ngspice can hang once
# Icarus fails to open its file. It prints {variant {start step}} in percent.
set child {
    lassign $argv root osdi dir path variants
    source [file join $root benches lib spice.tcl]
    source [file join $root benches lib measure.tcl]
    source [file join $root benches lib model.tcl]
    source [file join $root benches lib loop_deck.tcl]

    # The fitted band row with its gain scaled about the preset's fine code,
    # so that the ring starts at the same frequency
    proc scaled_gain {record factor} {
        set params [dict get $record params]
        lassign [lindex [dict get $params bands] 0] band fmax fmin
        set fine [dict get $record preset fine]
        set gain [expr {($fmax - $fmin) / 64.0}]
        set at   [expr {$fmax - $fine * $gain}]
        set top  [expr {$at + $fine * $gain * $factor}]
        dict set params bands [list [list $band $top [expr {$top - 64 * $gain * $factor}]]]
        dict set record params $params
        return $record
    }
    # The TDC row with its lo, hi and flag thresholds scaled about mid, or all
    # four moved
    proc tdc_changed {record factor shift} {
        set params [dict get $record params]
        lassign [lindex [dict get $params tdc] 0] code lo mid hi flag
        set row [list $code]
        foreach value [list $lo $mid $hi $flag] {
            lappend row [expr {$mid + ($value - $mid) * $factor + $shift}]
        }
        dict set params tdc [list $row]
        dict set record params $params
        return $record
    }

    file mkdir $dir
    set handle [open [file join $dir header.spice] w]
    puts $handle "* model run\n.control\npre_osdi $osdi\n.endc"
    close $handle
    set handle [open [file join $dir cells.spice] w]
    puts $handle "* no cell"
    close $handle
    set corner [dict create dir $dir header [file join $dir header.spice] netlist [file join $dir cells.spice]]
    set record [loop::read_record $path]
    set result {}
    foreach name $variants {
        switch -- $name {
            fitted     { set changed $record }
            gain_0.97  { set changed [scaled_gain $record 0.97] }
            gain_1.03  { set changed [scaled_gain $record 1.03] }
            gain_1.3   { set changed [scaled_gain $record 1.3] }
            gain_0.75  { set changed [scaled_gain $record 0.75] }
            centre_0.5 { set changed [tdc_changed $record 1.0 0.5] }
            tres_0.5   { set changed [tdc_changed $record 0.5 0.0] }
            default    { error "no variant $name" }
        }
        set response [loop::model_response $corner $root $changed]
        dict set result $name [list [format %.2f [expr {100.0 * [dict get $response start_error]}]] \
            [format %.2f [expr {100.0 * [dict get $response step_error]}]]]
    }
    puts $result
}

set script [file join $scratch child.tcl]
set handle [open $script w]
puts $handle $child
close $handle

# The records run one after another. Side by side, three children pinned to
# two cores did not end within five minutes, because d_cosim's Icarus thread
# and ngspice hand over by waiting on each other.
set scores {}
set names [dict keys $variants]
foreach path $records {
    set case [file rootname [file tail $path]]
    if {[catch {exec timeout 300 [info nameofexecutable] $script $root $osdi \
            [file join $scratch $case] $path $names 2>@1} output]} {
        dict set scores $case [list error $output]
    } else {
        dict set scores $case [list ok [lindex [split [string trim $output] \n] end]]
    }
}

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test records-present {three recorded transistor runs are there} -body {
    llength $records
} -result 3

foreach path $records {
    set case [file rootname [file tail $path]]
    set first [lindex [loop::record_column [loop::read_record $path] dt_s] 0]
    test $case-ran "every model on $case ran" -body {
        lindex [dict get $scores $case] 0
    } -result ok
    foreach {name side} $variants {
        test $case-$name "$name scores $side $limit % on $case ([format %.1f [expr {$first * 1e12}]] ps first error)" -body {
            lassign [dict get $scores $case] status figures
            if {$status ne "ok"} {
                error "the runs failed: $figures"
            }
            lassign [dict get $figures $name] start step
            set score [expr {max($start, $step)}]
            set missed [expr {$side eq "under" ? $score >= $limit : $score <= $limit}]
            puts "$case $name: approach $start %, step $step %, score $score % (must be $side $limit %)"
            set miss "$case $name"
            if {$missed && $miss in $listed} {
                return "listed miss"
            } elseif {$missed} {
                return "missed at $score %"
            } elseif {$miss in $listed} {
                return "listed miss now passes at $score %, take it off the list"
            }
            return ok
        } -result [expr {"$case $name" in $listed ? "listed miss" : "ok"}]
    }
}

# ------------------------------------------------------------------------------
# The comparison refuses what it cannot judge
# ------------------------------------------------------------------------------

set record [loop::read_record [lindex $records 0]]
set corner_dir [file join $scratch refused]

test state-mismatch {a record whose logic state at the step differs from the replayed model's is refused} -body {
    file mkdir $corner_dir
    set handle [open [file join $corner_dir header.spice] w]
    puts $handle "* model run\n.control\npre_osdi $osdi\n.endc"
    close $handle
    set handle [open [file join $corner_dir cells.spice] w]
    puts $handle "* no cell"
    close $handle
    set corner [dict create dir $corner_dir header [file join $corner_dir header.spice] netlist [file join $corner_dir cells.spice]]
    set changed $record
    set at [expr {[dict get $record step_row] - 1}]
    set rows [dict get $record rows]
    set row [lindex $rows $at]
    lset row 8 [expr {[lindex $row 8] + 256}]
    lset rows $at $row
    dict set changed rows $rows
    loop::model_response $corner $root $changed
} -returnCodes error -match glob -result {the model logic meets the step in state *}

test record-missing {a missing record file fails} -body {
    loop::read_record [file join $scratch none.tcl]
} -returnCodes error -match glob -result {no record *}

test record-garbled {a record file that is not Tcl fails} -body {
    set path [file join $scratch garbled.tcl]
    set handle [open $path w]
    puts $handle "set record \{"
    close $handle
    loop::read_record $path
} -returnCodes error -match glob -result {record * does not read*}

test record-no-record {a file that sets no record fails} -body {
    set path [file join $scratch empty.tcl]
    set handle [open $path w]
    puts $handle "set other 1"
    close $handle
    loop::read_record $path
} -returnCodes error -match glob -result {record * sets no record}

test record-no-key {a record without its step fails} -body {
    loop::check_record [dict remove $record step_s]
} -returnCodes error -match glob -result {the record has no step_s}

test record-short {a record with fewer rows than the step needs fails} -body {
    loop::check_record [dict replace $record rows [lrange [dict get $record rows] 0 44]]
} -returnCodes error -match glob -result {the record holds 45 rows, * needed}

test record-row-length {a row with a value missing fails} -body {
    set rows [dict get $record rows]
    lset rows 3 [lrange [lindex $rows 3] 0 end-1]
    loop::check_record [dict replace $record rows $rows]
} -returnCodes error -match glob -result {record row 4 holds 12 values*}

test record-row-number {a row with a word for a value fails} -body {
    set rows [dict get $record rows]
    lset rows 3 0 abc
    loop::check_record [dict replace $record rows $rows]
} -returnCodes error -match glob -result {record row 4 holds a value that is not a number*}

test record-row-bit {a decision of 2 fails} -body {
    set rows [dict get $record rows]
    lset rows 3 5 2
    loop::check_record [dict replace $record rows $rows]
} -returnCodes error -match glob -result {record row 4 holds a decision that is not 0 or 1*}

test record-step-zero {a zero step fails} -body {
    loop::check_record [dict replace $record step_s 0.0]
} -returnCodes error -match glob -result {record step_s '0.0' is not a non-zero number}

test record-round-trip {a written record reads back the same} -body {
    set path [file join $scratch copy.tcl]
    loop::write_record $path $record {{a header line}}
    expr {[loop::read_record $path] eq $record}
} -result 1

file delete -force $scratch
cleanupTests
