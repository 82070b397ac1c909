# ==============================================================================
# model_run.test  short runs of the phase model in ngspice
# ==============================================================================

package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set osdi [file join $root build model phase_dco.osdi]
source [file join $root benches lib spice.tcl]
source [file join $root benches lib model.tcl]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] woltile_model_run_[pid]]
file delete -force $scratch
file mkdir $scratch

# A preset start of 40 cycles at N = 15 on the two-band set of model.test.
# It runs in its own tclsh under a time-out, because ngspice can hang once
# Icarus fails to open its file.
set child {
    lassign $argv root osdi dir base step_row step_ps replay
    if {$base ne ""} {
        cd $base
    }
    source [file join $root benches lib spice.tcl]
    source [file join $root benches lib model.tcl]
    file mkdir $dir
    set handle [open [file join $dir header.spice] w]
    puts $handle "* model run\n.control\npre_osdi $osdi\n.endc"
    close $handle
    set handle [open [file join $dir cells.spice] w]
    puts $handle "* no cell"
    close $handle
    set corner [dict create dir $dir header [file join $dir header.spice] netlist [file join $dir cells.spice]]
    set params [dict create \
        bands      {{32 5.759e9 5.333e9} {40 6.559e9 6.133e9}} \
        tdc        {{0 -0.5 0.0 0.5 1.0} {127 -20.0 0.3 20.0 42.0}} \
        start_ps   {121 130 139 148 157 166 175 184} \
        divider_ps 97.0 \
        replay     $replay]
    set rows [model::run_preset $corner $root $params {band 36 fine 32.0 trim 0} 15 40]
    if {$step_row ne ""} {
        set edge [lindex $rows [expr {$step_row - 1}] 3]
        dict set params reference_steps [list [list [expr {($edge - 0.5) * 2.5e-9}] $step_ps]]
        set rows [model::run_preset $corner $root $params {band 36 fine 32.0 trim 0} 15 40]
    }
    puts $rows
}

proc preset_run {folder {base {}} {step {{} {}}} {replay {}}} {
    if {![file exists $::osdi]} {
        error "no $::osdi: run make build first"
    }
    set script [file join $::scratch child.tcl]
    set handle [open $script w]
    puts $handle $::child
    close $handle
    set dir [expr {$base eq "" ? [file join $::scratch $folder] : $folder}]
    if {[catch {exec timeout 30 [info nameofexecutable] $script $::root $::osdi $dir $base {*}$step $replay 2>@1} rows]} {
        if {[lindex $::errorCode 0] eq "CHILDSTATUS" && [lindex $::errorCode 2] == 124} {
            error "the preset run in $dir did not end within 30 s"
        }
        error $rows
    }
    if {[llength $rows] != 40} {
        error "the preset run in $dir gave [llength $rows] cycles, not 40"
    }
    return $rows
}

# A start at Tres code 40, TRES_INITIAL then written to 100 and the code
# copied back with the TRES line, and a relock from standby. The child prints
# the Tres code before the copy and after the relock.
set tres_child {
    lassign $argv root dir
    source [file join $root benches lib spice.tcl]
    source [file join $root benches lib model.tcl]
    file mkdir $dir
    set handle [open [file join $dir header.spice] w]
    puts $handle "* model run\n.control\npre_osdi [file join $root build model phase_dco.osdi]\n.endc"
    close $handle
    set handle [open [file join $dir cells.spice] w]
    puts $handle "* no cell"
    close $handle
    set corner [dict create dir $dir header [file join $dir header.spice] netlist [file join $dir cells.spice]]
    set params [dict create \
        bands      {{32 5.759e9 5.333e9} {40 6.559e9 6.133e9}} \
        tdc        {{0 -0.5 0.0 0.5 1.0} {127 -20.0 0.3 20.0 42.0}} \
        start_ps   {121 130 139 148 157 166 175 184} \
        divider_ps 97.0]
    set lines [list {2 1 7} {1 2 36} {1 3 32} {1 7 40} {1 0 3} {30 7 100} [list 1 $model::op_tres 0] {1 0 7} {5 0 3} {20 19 0}]
    set records [model::run $corner $root $params $lines tres_copy]
    set copy [dict get $records actions 6]
    set first [lindex [dict get $records cycle] 0]
    puts [list [lindex [dict get $records tres] [expr {$copy - $first}]] [lindex [dict get $records tres] end]]
}

# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

test run-lower-case {a preset run gives 40 cycles with a first error of 71.6 ps} -body {
    set rows [preset_run lower]
    format %.1f [expr {[lindex $rows 0 1] * 1e12}]
} -result 71.6

test run-capital {a run folder with a capital letter gives the same cycles} -body {
    expr {[preset_run Upper/Run] eq [preset_run lower]}
} -result 1

test run-relative {a run folder given relative to the working folder gives the same cycles} -body {
    expr {[preset_run Relative/Run $scratch] eq [preset_run lower]}
} -result 1

test run-reference-step {a reference step lowers the cycle it reaches by its size and no earlier one} -body {
    set free    [preset_run free]
    set stepped [preset_run stepped {} {30 25.0}]
    set before  [expr {[lrange $free 0 28] eq [lrange $stepped 0 28]}]
    list $before [format %.2f [expr {([lindex $free 29 1] - [lindex $stepped 29 1]) * 1e12}]]
} -result {1 25.00}

test run-replay {replayed decisions reach the logic for their comparisons, and the model's own after them} -body {
    set rows [preset_run replay {} {{} {}} [lrepeat 5 {0 0 0 0}]]
    lmap row [lrange $rows 0 5] {lindex $row 2}
} -result {-3 -3 -3 -3 -3 3}

test run-tres-copy {the TRES line makes a relock keep the Tres code in use} -body {
    set script [file join $scratch tres_child.tcl]
    set handle [open $script w]
    puts $handle $tres_child
    close $handle
    exec timeout 30 [info nameofexecutable] $script $root [file join $scratch tres]
} -result {40 40}

test run-name-capital {a run name with a capital letter is refused} -body {
    model::run {dir /nonexistent} $root {} {} Model
} -returnCodes error -match glob -result {model run name 'Model' must be lower case*}

file delete -force $scratch
cleanupTests
