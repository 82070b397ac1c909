# ==============================================================================
# noise.test  known-answer tests of the model's noise source
# ==============================================================================

package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set work  [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] noise_test_[pid]]
file mkdir $work

set vvp [file join $work phase_noise_tb.vvp]
exec iverilog -g2012 -o $vvp -s phase_noise_tb \
    [file join $root model phase_noise.sv] [file join $cases phase_noise_tb.sv]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# Runs the source for a number of cycles and returns its output and the
# step and input words in ps
proc draw {cycles arguments} {
    set path [file join $::work samples.txt]
    file delete -force $path
    set output [exec vvp -n $::vvp +cycles=$cycles +out=$path {*}$arguments]
    set steps {}
    set inputs {}
    if {[file exists $path]} {
        set handle [open $path r]
        while {[gets $handle line] >= 0} {
            lassign $line step input
            lappend steps  [expr {$step * 1e-3}]
            lappend inputs [expr {$input * 1e-3}]
        }
        close $handle
    }
    return [list $output $steps $inputs]
}

proc noise {white flicker input} {
    return [list +noise+on +noise_white_ps+$white +noise_flicker_ps+$flicker +noise_input_ps+$input \
        +noise_seed_white+101 +noise_seed_flicker+202 +noise_seed_input+303]
}

proc variance {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / [llength $values]}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [expr {$squares / ([llength $values] - 1)}]
}

# Sums of consecutive blocks of length values
proc block_sums {values length} {
    set result {}
    set count [expr {[llength $values] / $length}]
    for {set block 0} {$block < $count} {incr block} {
        lappend result [tcl::mathop::+ 0.0 {*}[lrange $values [expr {$block * $length}] [expr {($block + 1) * $length - 1}]]]
    }
    return $result
}

# Allan variance of the per-cycle steps averaged over length cycles
proc allan {values length} {
    set means [lmap sum [block_sums $values $length] {expr {$sum / $length}}]
    set total 0.0
    foreach first [lrange $means 0 end-1] second [lrange $means 1 end] {
        set total [expr {$total + ($second - $first) ** 2}]
    }
    return [expr {$total / (2.0 * ([llength $means] - 1))}]
}

proc within {value expected fraction} {
    if {abs($value - $expected) <= $fraction * abs($expected)} {
        return ok
    }
    return "$value is not within [expr {$fraction * 100}] % of $expected"
}

# ------------------------------------------------------------------------------
# White steps and their random walk
# ------------------------------------------------------------------------------

lassign [draw 40000 [noise 0.5 0 0]] output white_steps white_inputs

test white-sigma {the per-cycle step has the rms it was given} -body {
    within [expr {sqrt([variance $white_steps])}] 0.5 0.03
} -result ok

test white-walk {the sum over 100 cycles grows as the root of the count} -body {
    within [variance [block_sums $white_steps 100]] [expr {100 * 0.25}] 0.2
} -result ok

test white-walk-allan {white steps give an Allan variance falling as 1/tau} -body {
    within [expr {[allan $white_steps 16] / [allan $white_steps 256]}] 16.0 0.3
} -result ok

test white-no-input {input noise stays zero when it is not asked for} -body {
    list [tcl::mathfunc::min {*}$white_inputs] [tcl::mathfunc::max {*}$white_inputs]
} -result {0.0 0.0}

# ------------------------------------------------------------------------------
# Flicker sections
# ------------------------------------------------------------------------------

# The sections sum to S(f) = flicker^2 / f of the step, whose Allan variance
# is 2 ln 2 flicker^2 at every averaging time inside the section spread.
lassign [draw 60000 [noise 0 0.2 0]] output flicker_steps flicker_inputs
set flat [expr {2.0 * log(2.0) * 0.04}]

test flicker-level {the Allan variance of flicker steps has its known level} -body {
    within [allan $flicker_steps 16] $flat 0.25
} -result ok

test flicker-slope {the Allan variance of flicker steps stays flat from 40 ns to 640 ns} -body {
    set slope [expr {log([allan $flicker_steps 256] / [allan $flicker_steps 16]) / log(16.0)}]
    expr {abs($slope) < 0.15 ? "ok" : "slope $slope"}
} -result ok

# ------------------------------------------------------------------------------
# TDC input noise
# ------------------------------------------------------------------------------

lassign [draw 20000 [noise 0 0 0.3]] output input_steps input_words

test input-sigma {input noise has the rms it was given} -body {
    within [expr {sqrt([variance $input_words])}] 0.3 0.03
} -result ok

test input-not-accumulated {input noise is not summed from cycle to cycle} -body {
    within [variance [block_sums $input_words 100]] [expr {100 * 0.09}] 0.2
} -result ok

test input-no-step {input noise does not move the DCO} -body {
    list [tcl::mathfunc::min {*}$input_steps] [tcl::mathfunc::max {*}$input_steps]
} -result {0.0 0.0}

test seeds-fixed {the same seeds give the same words} -body {
    set first  [lindex [draw 50 [noise 0.5 0.1 0.3]] 1]
    set second [lindex [draw 50 [noise 0.5 0.1 0.3]] 1]
    expr {$first eq $second && [llength $first] == 50}
} -result 1

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

test off-quiet {without +noise+on the words stay zero} -body {
    lassign [draw 20 {}] output steps inputs
    list [lsort -unique $steps] [lsort -unique $inputs] [regexp {enabled 0 failed 0} $output]
} -result {0.0 0.0 1}

test missing-seed {a missing seed stops the source} -body {
    set arguments [lsearch -all -inline -not [noise 0.5 0.1 0.3] +noise_seed_input+*]
    lassign [draw 20 $arguments] output steps
    list [regexp {noise_seed_input\+ is missing} $output] [regexp {failed 1} $output] [llength $steps]
} -result {1 1 0}

test garbled-value {a value with a unit left in stops the source} -body {
    set arguments [string map {+noise_white_ps+0.5 +noise_white_ps+0.5ps} [noise 0.5 0.1 0.3]]
    lassign [draw 20 $arguments] output steps
    list [regexp {noise_white_ps\+0.5ps is not a value} $output] [regexp {failed 1} $output]
} -result {1 1}

test garbled-seed {a seed with a letter stops the source} -body {
    set arguments [string map {+noise_seed_white+101 +noise_seed_white+10l} [noise 0.5 0.1 0.3]]
    lassign [draw 20 $arguments] output
    list [regexp {noise_seed_white\+10l is not a seed} $output] [regexp {failed 1} $output]
} -result {1 1}

test garbled-switch {a noise switch other than on stops the source} -body {
    lassign [draw 20 [string map {+noise+on +noise+yes} [noise 0.5 0.1 0.3]]] output
    regexp {failed 1} $output
} -result 1

file delete -force $work
cleanupTests
