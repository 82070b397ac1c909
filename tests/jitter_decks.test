# ==============================================================================
# jitter_decks.test  kick plan and frozen noise reader of the jitter bench
# ==============================================================================

package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib spice.tcl]
source [file join $root benches lib dco_fixture.tcl]
source [file join $root benches lib jitter_decks.tcl]

# ------------------------------------------------------------------------------
# Kick plan
# ------------------------------------------------------------------------------

test plan-times {one kick every spacing periods, each at its phase} -body {
    lmap kick [jitter::kick_plan 1e-9 100e-12 3 {{ring1 5e-15 0.25} {ring2 5e-15 0.5}}] {
        format "%.4g %s %g" {*}$kick
    }
} -result {{1.325e-09 ring1 5e-15} {1.65e-09 ring2 5e-15}}

test plan-wrap {a lower phase waits for the next cycle} -body {
    lmap kick [jitter::kick_plan 0 100e-12 3 {{ring1 5e-15 0.75} {ring2 5e-15 0.25}}] {
        format "%.4g" [lindex $kick 0]
    }
} -result {3.75e-10 7.25e-10}

test plan-pulse {the pulse peak is the charge over 2 ps} -body {
    jitter::kick_sources {{1e-9 ring1 5e-15}}
} -result {ikick_ring1 0 xdco.ring1 pwl(0 0 1.000000e-09 0 1.002000e-09 2.500000e-03 1.004000e-09 0)}

# ------------------------------------------------------------------------------
# Frozen noise
# ------------------------------------------------------------------------------
# Densities are printed in V/sqrt(Hz) across 1 mOhm; 2e-14 V/sqrt(Hz) is
# 4e-22 A^2/Hz.

set printed {
frequency = 1.0000000000e+06
inoise_spectrum = 3.3716839028e-04
onoise_n.xdco.ncoren1 = 2.0000000000e-14
onoise_n.xdco.ncoren1_1overf = 1.0000000000e-14
onoise_n.xdco.ncoren1_id = 1.7320508076e-14
onoise_n.xdco.ncoren1_igs = 0.0000000000e+00
onoise_r.xbias.rref = 3.0000000000e-15
onoise_r.xbias.rref_1overf = 0.0000000000e+00
onoise_r.xbias.rref_thermal = 3.0000000000e-15
onoise_spectrum = 2.0224984550e-14
}

test noise-rows {each device's total and flicker as A^2/Hz} -body {
    lmap row [lsort -index 1 [jitter::frozen_noise ring1 $printed]] {
        format "%s %s %.4g %.4g" {*}$row
    }
} -result {{ring1 n.xdco.ncoren1 4e-22 1e-22} {ring1 r.xbias.rref 9e-24 0}}

test noise-garbled {a value that is not a number fails} -body {
    jitter::frozen_noise ring1 "onoise_n.xdco.ncoren1 = 2.0e-14x\n"
} -returnCodes error -match glob -result {noise of n.xdco.ncoren1 at ring1 is not a number*}

test noise-empty {a print with no device fails} -body {
    jitter::frozen_noise ring2 "frequency = 1.0e+06\nonoise_spectrum = 1.0e-14\n"
} -returnCodes error -result {no device noise at ring2 in the frozen deck}

cleanupTests
