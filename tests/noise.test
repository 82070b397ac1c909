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

proc noise {white flicker input {advance 0.04}} {
    return [list +noise+on +noise_white_ps+$white +noise_flicker_ps+$flicker +noise_input_ps+$input \
        +noise_seed_white+101 +noise_seed_flicker+202 +noise_seed_input+303 \
        +noise_band+0 +noise_fmax_ghz+6.3 +noise_fmin_ghz+5.7 +noise_advance+$advance]
}

# Fine words of each cycle as {in out}
proc fine_words {cycles arguments} {
    set path [file join $::work samples.txt]
    file delete -force $path
    exec vvp -n $::vvp +cycles=$cycles +out=$path {*}$arguments
    set result {}
    set handle [open $path r]
    while {[gets $handle line] >= 0} {
        lappend result [lrange $line 2 3]
    }
    close $handle
    return $result
}

# Ring period (ps) at N = 15 of a 16-bit word from 6.3 to 5.7 GHz, as the deck
# has it
proc ring_ps {word} {
    return [expr {15e3 / (6.3 - 0.6 * $word / 65536.0)}]
}

# Worst difference (ps) between the noise that the samples see, an advance
# fraction of the newest phase step missing, and the DCO steps summed plus
# the input noise of the next decision
proc sampled_error {steps inputs words advance} {
    set phase 0.0
    set walk 0.0
    set worst 0.0
    foreach step $steps input $inputs pair $words {
        lassign $pair in out
        set added [expr {[ring_ps $out] - [ring_ps $in]}]
        set phase [expr {$phase + $added}]
        set walk  [expr {$walk + $step}]
        set error [expr {($phase - $advance * $added) - ($walk - $advance * $step + $input)}]
        set worst [expr {max($worst, abs($error))}]
    }
    return $worst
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
# Fine offset
# ------------------------------------------------------------------------------

# One fine LSB moves the 2.5 ns period by about 3.8 fs at 6.0 GHz.
test offset-exact {the sampled phase follows the DCO steps and input noise to half an LSB} -body {
    set arguments [concat [noise 0.5 0.1 0.4] +fine=30000 +pattern=5]
    lassign [draw 3000 $arguments] output steps inputs
    set worst [sampled_error $steps $inputs [fine_words 3000 $arguments] 0.04]
    expr {$worst < 0.0021 ? "ok" : "worst $worst ps"}
} -result ok

# Each step carries the rounding of its own offset and of the one before.
test offset-no-advance {without an advance the step is the DCO step plus the change of input noise} -body {
    set arguments [concat [noise 0.5 0.0 0.4 0] +fine=40000]
    lassign [draw 200 $arguments] output steps inputs
    set words [fine_words 200 $arguments]
    set worst 0.0
    set previous 0.0
    foreach step $steps input $inputs pair $words {
        lassign $pair in out
        set wanted [expr {$step + $input - $previous}]
        set worst [expr {max($worst, abs([ring_ps $out] - [ring_ps $in] - $wanted))}]
        set previous $input
    }
    expr {$worst < 0.004 ? "ok" : "worst $worst ps"}
} -result ok

test offset-sign {a late DCO step adds fine loads, which lower the frequency} -body {
    set arguments [concat [noise 0.5 0.0 0.0 0] +fine=40000]
    lassign [draw 50 $arguments] output steps
    set agree 0
    foreach step $steps pair [fine_words 50 $arguments] {
        lassign $pair in out
        if {($step > 0.003 && $out > $in) || ($step < -0.003 && $out < $in) || abs($step) <= 0.003} {
            incr agree
        }
    }
    set agree
} -result 50

test offset-off {without +noise+on the fine word passes unchanged} -body {
    set words [fine_words 20 {+fine=1234 +pattern=3}]
    lsort -unique [lmap pair $words {expr {[lindex $pair 0] == [lindex $pair 1]}}]
} -result 1

test offset-range {an offset past the top of the fine word stops the source} -body {
    lassign [draw 400 [concat [noise 0.5 0.1 0.4] +fine=65500]] output steps
    list [regexp {leaves no room for the noise offset} $output] [regexp {failed 1} $output] [expr {[llength $steps] < 400}]
} -result {1 1 1}

test offset-band {a run at another band than the offsets are sized for stops the source} -body {
    lassign [draw 20 [concat [noise 0.5 0.1 0.4] +band=3]] output steps
    list [regexp {band 3 or slot 0 leaves no room} $output] [regexp {failed 1} $output]
} -result {1 1}

test offset-next-band {a second band given runs the source there with that band's gain} -body {
    set arguments [concat [noise 0.5 0.0 0.0 0] +noise_next_band+3 +noise_next_fmax_ghz+6.3 +noise_next_fmin_ghz+5.7 \
        +band=3 +fine=40000]
    lassign [draw 50 $arguments] output steps
    set words [fine_words 50 $arguments]
    set worst 0.0
    foreach step $steps pair $words {
        lassign $pair in out
        set worst [expr {max($worst, abs([ring_ps $out] - [ring_ps $in] - $step))}]
    }
    list [regexp {failed 0} $output] [llength $steps] [expr {$worst < 0.004}]
} -result {1 50 1}

test offset-next-band-gain {the second band's fine gain sets the offset there} -body {
    set arguments [concat [noise 0.5 0.0 0.0 0] +noise_next_band+3 +noise_next_fmax_ghz+6.6 +noise_next_fmin_ghz+5.4 \
        +band=3 +fine=40000]
    set spans {}
    foreach pair [fine_words 50 $arguments] reference [fine_words 50 [concat [noise 0.5 0.0 0.0 0] +fine=40000]] {
        lappend spans [expr {abs([lindex $pair 1] - [lindex $pair 0])}] [expr {abs([lindex $reference 1] - [lindex $reference 0])}]
    }
    set wide 0
    set narrow 0
    foreach {next first} $spans {
        incr wide $first
        incr narrow $next
    }
    expr {abs($narrow / double($wide) - 0.5) < 0.05 ? "ok" : "ratio [expr {$narrow / double($wide)}]"}
} -result ok

test offset-next-band-garbled {a garbled second band stops the source} -body {
    lassign [draw 20 [concat [noise 0.5 0.1 0.3] +noise_next_band+3 +noise_next_fmax_ghz+5.7 +noise_next_fmin_ghz+6.3]] output
    list [regexp {does not fall} $output] [regexp {failed 1} $output]
} -result {1 1}

test offset-missing-gain {a missing fine gain stops the source} -body {
    set arguments [lsearch -all -inline -not [noise 0.5 0.1 0.3] +noise_fmin_ghz+*]
    lassign [draw 20 $arguments] output steps
    list [regexp {noise_fmin_ghz\+ is missing} $output] [regexp {failed 1} $output] [llength $steps]
} -result {1 1 0}

test offset-rising-gain {a fine gain that raises the frequency stops the source} -body {
    lassign [draw 20 [string map {+noise_fmin_ghz+5.7 +noise_fmin_ghz+6.5} [noise 0.5 0.1 0.3]]] output
    list [regexp {does not fall} $output] [regexp {failed 1} $output]
} -result {1 1}

test offset-band-garbled {a band past 63 stops the source} -body {
    lassign [draw 20 [string map {+noise_band+0 +noise_band+64} [noise 0.5 0.1 0.3]]] output
    list [regexp {not a band from 0 to 63} $output] [regexp {failed 1} $output]
} -result {1 1}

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
