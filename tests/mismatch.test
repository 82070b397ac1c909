# ==============================================================================
# mismatch.test  seeded offsets and netlist rewrite of the mismatch bench
# ==============================================================================

package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib spice.tcl]
source [file join $root benches lib mismatch.tcl]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc close_to {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value is not within $tolerance of $expected"
}

set cell {* two devices and a capacitor
.subckt pair vdd vss in out
Nup         out  in  vdd  vdd  pmos_lvt  l=20n  nfin=4   $ pull-up
Ndown       out  in  vss  vss  nmos_lvt  l=20n  nfin=1
Cw_out      out  vss  {wire_cap}
.ends pair
Nbench      in   0   0    0    nmos_lvt  l=20n  nfin=2}

# Standard deviation of draws over many device names, in units of sigma
proc spread {seed nfin count} {
    set sum 0.0
    for {set index 0} {$index < $count} {incr index} {
        set value [mismatch::offset $seed device$index $nfin 0.030]
        set sum [expr {$sum + $value * $value}]
    }
    return [expr {sqrt($sum / $count) / (0.030 / sqrt($nfin))}]
}

# ------------------------------------------------------------------------------
# Draw
# ------------------------------------------------------------------------------

test draw-repeat {the same seed and device give the same offset} -body {
    expr {[mismatch::offset mismatch_07 Nmid_in_ref 4 0.030] == [mismatch::offset mismatch_07 Nmid_in_ref 4 0.030]}
} -result 1

test draw-case {device names are read without case} -body {
    expr {[mismatch::normal mismatch_07 Nmid_in_ref] == [mismatch::normal mismatch_07 NMID_IN_REF]}
} -result 1

test draw-seeds {two seeds give different offsets} -body {
    expr {[mismatch::normal mismatch_01 Nmid_in_ref] != [mismatch::normal mismatch_02 Nmid_in_ref]}
} -result 1

test draw-nfin {four fins give half the offset of one fin} -body {
    close_to [expr {[mismatch::offset mismatch_03 Nlo_in_fb 4 0.030] / [mismatch::offset mismatch_03 Nlo_in_fb 1 0.030]}] 0.5 1e-12
} -result ok

test draw-sigma-one {one-fin draws spread by vt_sigma_fin} -body {
    close_to [spread mismatch_01 1 4000] 1.0 0.05
} -result ok

test draw-sigma-sixteen {sixteen-fin draws spread by a quarter of vt_sigma_fin} -body {
    close_to [spread mismatch_02 16 4000] 1.0 0.05
} -result ok

test draw-mean {draws have no bias} -body {
    set sum 0.0
    for {set index 0} {$index < 4000} {incr index} {
        set sum [expr {$sum + [mismatch::normal mismatch_05 device$index]}]
    }
    close_to [expr {$sum / 4000}] 0.0 0.05
} -result ok

test draw-nfin-zero {nfin of 0 fails} -body {
    mismatch::offset mismatch_01 Nup 0 0.030
} -returnCodes error -match glob -result {nfin 0 of Nup*}

test draw-sigma-missing {an empty vt_sigma_fin fails} -body {
    mismatch::offset mismatch_01 Nup 4 ""
} -returnCodes error -match glob -result {vt_sigma_fin * is not a positive number}

test draw-no-seed {an empty seed fails} -body {
    mismatch::normal "" Nup
} -returnCodes error -result {a draw needs a seed and a device name}

# ------------------------------------------------------------------------------
# Netlist rewrite
# ------------------------------------------------------------------------------

test rewrite-devices {each transistor of the cell gets its own offset, scaled by nfin} -body {
    lassign [mismatch::draw_netlist $cell pair mismatch_04 0.030] text offsets
    set lines [split $text \n]
    list [dict keys $offsets] \
        [lindex $lines 2] \
        [lindex $lines 3] \
        [close_to [dict get $offsets Nup] [mismatch::offset mismatch_04 Nup 4 0.030] 1e-15]
} -result [list {Nup Ndown} \
    [format "Nup         out  in  vdd  vdd  pmos_lvt  l=20n  nfin=4 delvtrand=%.6e" [mismatch::offset mismatch_04 Nup 4 0.030]] \
    [format "Ndown       out  in  vss  vss  nmos_lvt  l=20n  nfin=1 delvtrand=%.6e" [mismatch::offset mismatch_04 Ndown 1 0.030]] \
    ok]

test rewrite-others {lines other than the cell's transistors are left as they were} -body {
    lassign [mismatch::draw_netlist $cell pair mismatch_04 0.030] text offsets
    set before [split $cell \n]
    set after  [split $text \n]
    set changed {}
    foreach old $before new $after {
        if {$old ne $new} {
            lappend changed [lindex $old 0]
        }
    }
    list $changed [regexp -all delvtrand $text]
} -result {{Nup Ndown} 2}

test rewrite-params {the parameter netlist names one parameter a transistor, set to 0} -body {
    lassign [mismatch::param_netlist $cell pair] text names
    set lines [split $text \n]
    list [lrange $lines 0 1] [lindex $lines 4] $names
} -result {{{.param dvt_nup=0} {.param dvt_ndown=0}} {Nup         out  in  vdd  vdd  pmos_lvt  l=20n  nfin=4 delvtrand={dvt_nup}} {Nup dvt_nup Ndown dvt_ndown}}

test rewrite-alter {alterparam lines carry the drawn offsets} -body {
    lassign [mismatch::param_netlist $cell pair] text names
    lassign [mismatch::draw_netlist $cell pair mismatch_04 0.030] drawn offsets
    mismatch::alter_lines $names $offsets
} -result [list \
    [format "alterparam dvt_nup = %.6e" [mismatch::offset mismatch_04 Nup 4 0.030]] \
    [format "alterparam dvt_ndown = %.6e" [mismatch::offset mismatch_04 Ndown 1 0.030]]]

test rewrite-alter-missing {offsets of another cell fail} -body {
    lassign [mismatch::param_netlist $cell pair] text names
    mismatch::alter_lines $names {Nup 0.01 Nother 0.02}
} -returnCodes error -result {no offset drawn for Ndown}

test rewrite-no-nfin {a transistor without nfin fails} -body {
    mismatch::draw_netlist [string map {"nfin=1" "w=1"} $cell] pair mismatch_01 0.030
} -returnCodes error -match glob -result {transistor line without nfin*}

test rewrite-garbled {a transistor line cut short fails} -body {
    mismatch::draw_netlist [string map {"Ndown       out  in  vss  vss  nmos_lvt" "Ndown out in"} $cell] pair mismatch_01 0.030
} -returnCodes error -match glob -result {transistor line with 5 words*}

test rewrite-garbled-parameter {a parameter that is not key=value fails} -body {
    mismatch::draw_netlist [string map {"nfin=1" "nfin 1"} $cell] pair mismatch_01 0.030
} -returnCodes error -match glob -result {transistor parameter 'nfin' is not key=value*}

test rewrite-twice {a transistor that already has delvtrand fails} -body {
    mismatch::draw_netlist [string map {"nfin=1" "nfin=1 delvtrand=0.01"} $cell] pair mismatch_01 0.030
} -returnCodes error -match glob -result {*already has delvtrand*}

test rewrite-continuation {a continuation line in the cell fails} -body {
    mismatch::draw_netlist [string map {"nfin=1" "nfin=1\n+ m=1"} $cell] pair mismatch_01 0.030
} -returnCodes error -match glob -result {continuation line*}

test rewrite-no-cell {a netlist without the cell fails} -body {
    mismatch::draw_netlist $cell tdc mismatch_01 0.030
} -returnCodes error -result {subcircuit tdc is defined 0 times in the netlist}

test rewrite-no-ends {a cell without .ends fails} -body {
    mismatch::draw_netlist [string map {".ends pair" ""} $cell] pair mismatch_01 0.030
} -returnCodes error -result {subcircuit pair has no .ends}

test rewrite-no-sigma {a missing vt_sigma_fin fails} -body {
    mismatch::draw_netlist $cell pair mismatch_01 ""
} -returnCodes error -match glob -result {vt_sigma_fin * is not a positive number}

# ------------------------------------------------------------------------------
# Worst seed
# ------------------------------------------------------------------------------

test worst-negative-last {a larger negative value after a positive one wins} -body {
    mismatch::worst {mismatch_01 0.8 mismatch_02 -1.3 mismatch_03 0.2}
} -result {mismatch_02 -1.3}

test worst-negative-first {the same values in the other order give the same seed} -body {
    mismatch::worst {mismatch_03 0.2 mismatch_02 -1.3 mismatch_01 0.8}
} -result {mismatch_02 -1.3}

test worst-positive {a larger positive value wins over a smaller negative one} -body {
    list [mismatch::worst {mismatch_01 -0.4 mismatch_02 0.9}] [mismatch::worst {mismatch_02 0.9 mismatch_01 -0.4}]
} -result {{mismatch_02 0.9} {mismatch_02 0.9}}

test worst-empty {no value fails} -body {
    mismatch::worst {}
} -returnCodes error -result {no value to pick the worst from}

test worst-nan {a value that is not a number fails} -body {
    mismatch::worst {mismatch_01 0.4 mismatch_02 nan}
} -returnCodes error -match glob -result {value of mismatch_02 is not a number*}

cleanupTests
