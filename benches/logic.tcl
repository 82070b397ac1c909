# ==============================================================================
# logic.tcl  self-checking logic bench in Icarus
# ==============================================================================

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib spice.tcl]
source [file join $here lib logic_log.tcl]

if {![info exists ::env(SIGNOFF_DIR)]} {
    puts stderr "SIGNOFF_DIR is not set: run the bench through signoff sim"
    exit 1
}
set dir       $::env(SIGNOFF_DIR)
set start_cpu [spice::cpu_seconds]

# ------------------------------------------------------------------------------
# Build and run
# ------------------------------------------------------------------------------

set sources [concat [lsort [glob [file join $root rtl *.sv]]] [lsort [glob [file join $root tb *.sv]]]]
set program [file join $dir woltile_ctrl_tb.vvp]
set log     [file join $dir logic.log]

set include [file join $root tb]
if {[catch {exec iverilog -g2012 -I$include -o $program -s woltile_ctrl_tb {*}$sources 2>@1} message]} {
    puts stderr "the logic bench does not build: $message"
    exit 1
}
if {[catch {exec vvp -n $program > $log 2>@1} message]} {
    puts stderr "the logic bench did not run to its end: $message"
    exit 1
}
if {[catch {logic::read_log $log} result]} {
    puts stderr $result
    exit 1
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

foreach name [dict get $result failures] {
    puts "failed check: $name"
}
puts [format "failures = %d" [dict get $result failed]]
puts [format "reset_unknown_outputs = %d" [dict get $result reset_unknown]]
puts [format "false_lock_cycles = %d" [dict get $result false_lock]]
puts [format "ratio_lock_cycles = %d" [dict get $result ratio_lock]]
puts [format "cases = %d" [expr {[dict get $result passed] + [dict get $result failed]}]]
puts [format "cpu_s = %.1f" [expr {[spice::cpu_seconds] - $start_cpu}]]
