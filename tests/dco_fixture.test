# ==============================================================================
# dco_fixture.test  fixed-code drift and decks of the DCO fixture
# ==============================================================================

package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib spice.tcl]
source [file join $root benches lib dco_fixture.tcl]

proc close_to {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value is not within $tolerance of $expected"
}

# ------------------------------------------------------------------------------
# Fine span
# ------------------------------------------------------------------------------

test span-known {7.1 % of 6.0 GHz between 5.833 and 6.259 GHz} -body {
    close_to [dco::fine_span_pct 5.833e9 6.259e9 6.0e9] 7.1 1e-9
} -result ok

test span-reversed {ends swapped fail} -body {
    dco::fine_span_pct 6.259e9 5.833e9 6.0e9
} -returnCodes error -match glob -result {*empty or reversed*}

test span-garbled {a word in place of a frequency fails} -body {
    dco::fine_span_pct 5.833e9 high 6.0e9
} -returnCodes error -match glob -result *

# ------------------------------------------------------------------------------
# Supply drift
# ------------------------------------------------------------------------------
# 5.714, 6.002 and 6.260 GHz at 0.665, 0.700 and 0.735 V move 0.546 GHz over
# 10 % of supply, 0.910 % for each percent.

test supply-known {0.9 % for each percent of supply} -body {
    close_to [dco::supply_drift {{0.665 5.714e9} {0.700 6.002e9} {0.735 6.260e9}} 0.700] 0.90970 1e-4
} -result ok

test supply-order {the points may come in any order} -body {
    close_to [dco::supply_drift {{0.735 6.260e9} {0.665 5.714e9} {0.700 6.002e9}} 0.700] 0.90970 1e-4
} -result ok

test supply-sign {a ring that slows with supply gives a negative drift} -body {
    close_to [dco::supply_drift {{0.665 6.260e9} {0.700 6.002e9} {0.735 5.714e9}} 0.700] -0.90970 1e-4
} -result ok

test supply-nominal {the drift is referred to the nominal point, not the first} -body {
    close_to [dco::supply_drift {{0.665 5.714e9} {0.700 3.001e9} {0.735 6.260e9}} 0.700] 1.81940 1e-4
} -result ok

test supply-missing-nominal {no point at the nominal supply fails} -body {
    dco::supply_drift {{0.665 5.714e9} {0.690 6.002e9} {0.735 6.260e9}} 0.700
} -returnCodes error -match glob -result {*no frequency at the nominal*}

test supply-two {two points fail} -body {
    dco::supply_drift {{0.665 5.714e9} {0.700 6.002e9}} 0.700
} -returnCodes error -match glob -result {*three supplies*}

test supply-zero {a stopped ring fails} -body {
    dco::supply_drift {{0.665 0} {0.700 6.002e9} {0.735 6.260e9}} 0.700
} -returnCodes error -match glob -result {*not positive*}

# ------------------------------------------------------------------------------
# Temperature drift
# ------------------------------------------------------------------------------
# 6.198 GHz at 0 C and 5.522 GHz at 105 C

test temp-rising {cold to hot gives -1039 ppm/C of the cold frequency} -body {
    close_to [dco::temperature_drift 0 6.198e9 105 5.522e9] -1038.77 0.05
} -result ok

test temp-falling {hot to cold gives the same sign, in ppm of the hot frequency} -body {
    close_to [dco::temperature_drift 105 5.522e9 0 6.198e9] -1165.94 0.05
} -result ok

test temp-same {one temperature twice fails} -body {
    dco::temperature_drift 25 6.0e9 25 6.1e9
} -returnCodes error -match glob -result {*both temperatures*}

# ------------------------------------------------------------------------------
# Headroom of the middle code
# ------------------------------------------------------------------------------

test headroom-supply {7.1 % span at 0.9 %/% lasts 3.94 % of supply} -body {
    close_to [dco::fine_headroom 7.1 0.9] 3.9444 1e-4
} -result ok

test headroom-temp {7.1 % span at -1070 ppm/C lasts 33.2 C} -body {
    close_to [dco::fine_headroom 7.1 -0.107] 33.178 1e-3
} -result ok

test headroom-none {no drift fails} -body {
    dco::fine_headroom 7.1 0
} -returnCodes error -match glob -result {*no drift*}

# ------------------------------------------------------------------------------
# Decks at another supply and temperature
# ------------------------------------------------------------------------------

set corner [dict create dir /tmp vdd 0.7 temp 25]

test deck-supply {every fixture source takes the new supply} -body {
    set body [dco::deck $corner fixed {} 2e-9 1e-12 0 [dict create vdd 0.665 temp 105]]
    list [string first "{vdd}" $body] [regexp {vdco\s+vdd_dco\s+0\s+0.665\n} $body] \
        [regexp {pulse\(0 0.665 } $body] [regexp {v\(xdco.vring\)=0.665} $body]
} -result {-1 1 1 1}

test deck-temp {the temperature is set ahead of the run} -body {
    set body [dco::deck $corner fixed {} 2e-9 1e-12 0 [dict create vdd 0.665 temp 105]]
    regexp {option temp=105\nrun\n} $body
} -result 1

test deck-plain {without conditions the deck keeps the corner supply and temperature} -body {
    set body [dco::deck $corner plain {} 2e-9 1e-12]
    list [regexp {vdco\s+vdd_dco\s+0\s+\{vdd\}} $body] [string first "option temp" $body]
} -result {1 -1}

cleanupTests
