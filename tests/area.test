# ==============================================================================
# area.test  netlist reader and rules of the area estimate
# ==============================================================================

package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root doc area_table.tcl]

proc case {name} {
    return [file join $::cases $name]
}

# Figures of one subcircuit of a case file, areas in nm^2
proc figures {file name {per_fin 1e-16}} {
    set subckts [area::read_netlists [list [case $file]]]
    set block [area::block $subckts $name $per_fin]
    return [list [dict get $block transistors] [dict get $block fins] \
        [format %.1f [expr {[dict get $block device_m2] * 1e18}]] \
        [format %.1f [expr {[dict get $block cap_m2] * 1e18}]]]
}

# ------------------------------------------------------------------------------
# Rules
# ------------------------------------------------------------------------------

test gates-length {a gate of 40 nm is two drawn gates, 150 nm is eight} -body {
    lmap length {20e-9 40e-9 60e-9 150e-9} {area::gates $length}
} -result {1 2 3 8}

# 4 fins x 27 nm x 3 x 54 nm
test device-area {one 20 nm device of four fins} -body {
    format %.1f [expr {[area::device_area 20e-9 4] * 1e18}]
} -result 17496.0

test values-suffix {scale suffixes and braced expressions} -body {
    lmap value [list [area::number 60n] [area::number 2meg] [area::number 10p] [area::number 1e-3] \
        [area::evaluate {{15*weight/4}} {weight 2.0}] [area::number 3m]] {format %.6g $value}
} -result {6e-08 2e+06 1e-11 0.001 7.5 0.003}

# ------------------------------------------------------------------------------
# Known netlists
# ------------------------------------------------------------------------------
# 4 fins at 20 nm: 4 x 27 x 162 = 17496 nm^2, 2 fins at 40 nm: 2 x 27 x 216 =
# 11664 nm^2. The 2 pF load at 0.1 fF a fin is 20000 fins at 60 nm, 20000 x
# 27 x 270 nm^2, and the wire load takes nothing.

test known-block {transistors, fins, devices and the load} -body {
    figures area_known.sp known
} -result {2 6 29160.0 145800000.0}

test known-lists {one intentional capacitor and one resistor} -body {
    set block [area::block [area::read_netlists [list [case area_known.sp]]] known 1e-16]
    list [lmap entry [dict get $block capacitors] {lrange $entry 0 2}] [dict get $block resistors]
} -result {{{Cload 2e-12 20000}} {{Rpull 10000.0}}}

test known-cap-per-fin {twice the capacitance a fin halves the fins} -body {
    lindex [figures area_known.sp known 2e-16] 3
} -result 72900000.0

# 165 fins at 20 nm and 110 fins at 40 nm: 165 x 27 x 162 + 110 x 27 x 216 nm^2
test nested-matches-flat {weighted instances count as the written-out drivers} -body {
    list [figures area_flat.sp drivers] [figures area_nested.sp drivers]
} -result {{8 275 1363230.0 0.0} {8 275 1363230.0 0.0}}

test nested-paths {instance paths name each device} -body {
    lmap entry [lindex [area::expand [area::read_netlists [list [case area_nested.sp]]] drivers] 0] {
        lrange $entry 0 0
    }
} -result {Xdrv0.Nsw Xdrv0.Nin Xdrv1.Nsw Xdrv1.Nin Xdrv2.Nsw Xdrv2.Nin Xdrv3.Nsw Xdrv3.Nin}

test repeat-m {m on a device and on its instance multiply} -body {
    lrange [figures area_repeat.sp top] 0 1
} -result {6 24}

# ------------------------------------------------------------------------------
# Broken netlists
# ------------------------------------------------------------------------------

test broken-no-nfin {a transistor without nfin fails} -body {
    area::read_netlists [list [case area_no_nfin.sp]]
} -returnCodes error -match glob -result {*:3: transistor N1 has no nfin}

test broken-garbled {a fin count that is no number fails} -body {
    figures area_garbled.sp broken
} -returnCodes error -match glob -result {*area_garbled.sp:3: N1: unknown parameter 'x4' in '4x4'}

test broken-unknown-param {a misspelt parameter fails} -body {
    figures area_unknown_param.sp drivers
} -returnCodes error -match glob -result {*unknown parameter 'wieght'*}

test broken-half-fin {a weight that leaves half a fin fails} -body {
    figures area_half_fin.sp drivers
} -returnCodes error -match glob -result {*nfin '{15\*weight}' is not a positive whole number (7.5)}

test broken-no-ends {an open subcircuit fails} -body {
    area::read_netlists [list [case area_no_ends.sp]]
} -returnCodes error -match glob -result {*subcircuit broken has no .ends}

test broken-missing-subckt {an instance of a missing subcircuit fails} -body {
    figures area_missing_subckt.sp drivers
} -returnCodes error -match glob -result {*area_missing_subckt.sp:3: Xdrv0: no subcircuit band_drivers}

test broken-missing-file {a missing netlist fails} -body {
    area::read_netlists [list [case area_not_there.sp]]
} -returnCodes error -match glob -result {couldn't open*}

# ------------------------------------------------------------------------------
# Gate capacitance
# ------------------------------------------------------------------------------
# Ideal capacitors from node gate stand in for the device, so the answer is
# known.

set run [file join [tcltest::temporaryDirectory] area_gate_cap]

test gate-cap-known {an ideal 1 fF reads 1 fF} -body {
    format %.4f [expr {[area::measure_gate_cap $run "Cknown gate 0 1f"] * 1e15}]
} -result 1.0000

test gate-cap-double {an ideal 2 fF reads 2 fF} -body {
    format %.4f [expr {[area::measure_gate_cap $run "Cknown gate 0 2f"] * 1e15}]
} -result 2.0000

test gate-cap-no-value {a log without the value fails} -body {
    area::read_gate_cap "Doing analysis at TEMP = 25\n"
} -returnCodes error -result {no value cgg in the log}

test gate-cap-nan {a value that is no number fails} -body {
    area::read_gate_cap "cgg = nan\n"
} -returnCodes error -result {value cgg is not a number: nan}

test gate-cap-broken-deck {a device ngspice cannot read fails} -body {
    area::measure_gate_cap $run "Ndut 0 gate 0 0 nokit_nmos l=60n nfin=1"
} -returnCodes error -match glob -result {ngspice run gate_cap failed*}

file delete -force $run
cleanupTests
