# ==============================================================================
# model_trace.tcl  model step trace rebuilt from a loop run
# ==============================================================================

# Loop runs made before the bench wrote model_trace.csv keep the model's
# cycle log and waveform (preset.cycles, preset.data). This reads them with
# the model library and takes the same cycles after the firing edge as
# model::run_preset.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches lib spice.tcl]
source [file join $root benches lib model.tcl]

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh doc/plots/model_trace.tcl LOOP_RUN_DIR CYCLES OUT.csv"
    exit 2
}
lassign $argv dir cycles output
if {![string is integer -strict $cycles] || $cycles < 1} {
    error "cycles must be a positive whole number, not '$cycles'"
}

set records [model::read_log [file join $dir preset.cycles]]
model::add_samples records [spice::read_wrdata [file join $dir preset.data] {v(err) v(freq) v(q_run)}]

set fire [lsearch -exact [dict get $records run] 1]
if {$fire < 0} {
    error "the ring never fired in the preset run of $dir"
}
set period [expr {$model::period_ps * 1e-12}]
set handle [open $output w]
puts $handle "t_ref_ns,dt_ps,code"
for {set step 1} {$step <= $cycles} {incr step} {
    set index [expr {$fire + $step}]
    if {$index >= [llength [dict get $records cycle]]} {
        close $handle
        error "the preset run ended $step cycles after the firing edge"
    }
    puts $handle [format "%.4f,%.3f,%d" [expr {$step * $period * 1e9}] \
        [expr {[lindex [dict get $records dt] $index] * 1e12}] [lindex [dict get $records code] $index]]
}
close $handle
