# ==============================================================================
# loop_deck.test  known-answer tests of the loop deck helpers
# ==============================================================================

package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root benches lib spice.tcl]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib loop_deck.tcl]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc close_list {values expected tolerance} {
    if {[llength $values] != [llength $expected]} {
        return "[llength $values] values, expected [llength $expected]: $values"
    }
    foreach value $values want $expected {
        if {abs($value - $want) > $tolerance} {
            return "$value is not within $tolerance of $want"
        }
    }
    return ok
}

# Clock of 0 and 0.7 V with 2 ps edges that runs at each frequency in turn
# for one segment, starting high at the start time
proc segment_clock {start length frequencies} {
    set times  {0.0}
    set values {0.0}
    set time   $start
    foreach frequency $frequencies index [loop::indices [llength $frequencies]] {
        set end [expr {$start + ($index + 1) * $length}]
        while {$time < $end} {
            set half [expr {0.5 / $frequency}]
            lappend times [expr {$time + 2e-12}] [expr {$time + $half}] [expr {$time + $half + 2e-12}]
            lappend values 0.7 0.7 0.0
            set time [expr {$time + 2 * $half}]
            lappend times $time
            lappend values 0.0
        }
    }
    return [list $times $values]
}

proc read_case {name} {
    return [spice::text [file join $::cases $name]]
}

# ------------------------------------------------------------------------------
# loop::segment_frequencies
# ------------------------------------------------------------------------------

test segments-known {three segments give their own frequencies} -body {
    lassign [segment_clock 200e-12 1.0e-9 {6.0e9 5.5e9 6.5e9}] times values
    close_list [loop::segment_frequencies $times $values 0.35 200e-12 {0.7e-9 0.7e-9 0.7e-9}] \
        {6.0e9 5.5e9 6.5e9} 1e6
} -result ok

test segments-settling {a wrong first period inside the settling time is not counted} -body {
    lassign [segment_clock 200e-12 1.0e-9 {6.0e9 6.0e9}] times values
    set times [lmap time $times {expr {$time < 250e-12 && $time > 0 ? $time + 20e-12 : $time}}]
    close_list [loop::segment_frequencies $times $values 0.35 200e-12 0.7e-9] {6.0e9} 1e6
} -result ok

test segments-missing {a segment past the end of the waveform fails} -body {
    lassign [segment_clock 200e-12 1.0e-9 {6.0e9 6.0e9}] times values
    loop::segment_frequencies $times $values 0.35 200e-12 {0.7e-9 0.7e-9 0.7e-9}
} -returnCodes error -match glob -result {0 rising crossings*}

test segments-stopped {a segment with a stopped ring fails} -body {
    loop::segment_frequencies {0 1e-9 2e-9} {0.0 0.0 0.0} 0.35 200e-12 0.5e-9
} -returnCodes error -match glob -result {0 rising crossings*}

test segments-garbled {a sample that is not a number fails} -body {
    loop::segment_frequencies {0 1e-9 2e-9} {0.0 x 0.7} 0.35 200e-12 0.5e-9
} -returnCodes error -match glob -result {*not a finite number*}

test segments-windows {segments of their own windows follow one another} -body {
    set times  {0.0}
    set values {0.0}
    set time 200e-12
    foreach frequency {6.0e9 3.0e9} end {1.2e-9 2.8e-9} {
        while {$time < $end} {
            set half [expr {0.5 / $frequency}]
            lappend times [expr {$time + 2e-12}] [expr {$time + $half}] [expr {$time + $half + 2e-12}] [expr {$time + 2 * $half}]
            lappend values 0.7 0.7 0.0 0.0
            set time [expr {$time + 2 * $half}]
        }
    }
    close_list [loop::segment_frequencies $times $values 0.35 200e-12 {0.7e-9 1.3e-9}] {6.0e9 3.0e9} 1e6
} -result ok

test segments-bad-window {a window that is not a positive number fails} -body {
    loop::segment_frequencies {0 1e-9 2e-9} {0.0 0.7 0.0} 0.35 200e-12 {0.5e-9 -1}
} -returnCodes error -match glob -result {segment window '-1' is not*}

# ------------------------------------------------------------------------------
# loop::bracket and loop::band_pair
# ------------------------------------------------------------------------------

# Band table that is linear in the band, 4.0 GHz at 0 and 0.06 GHz a band
proc linear {bands} {
    set seen {}
    foreach band $bands {
        dict set seen $band [expr {4.0e9 + 0.06e9 * $band}]
    }
    return $seen
}

test bracket-known {the nearest bands on both sides of the target} -body {
    loop::bracket [linear {16 32 48}] 6.0e9
} -result {32 48}

test bracket-below {a target below every band seen has no lower band} -body {
    loop::bracket [linear {16 32 48}] 4.5e9
} -result {-1 16}

test bracket-above {a target above every band seen has no upper band} -body {
    loop::bracket [linear {16 32 48}] 7.5e9
} -result {48 64}

test bracket-falling {a band table that falls with the band fails} -body {
    loop::bracket {16 6.0e9 32 5.0e9} 5.5e9
} -returnCodes error -match glob -result {band frequencies do not rise*}

test bracket-garbled {a frequency that is not a number fails} -body {
    loop::bracket {16 6.0e9 32 fast} 5.5e9
} -returnCodes error -match glob -result {band 32 has no frequency*}

test pair-linear {a linear table gives the pair around the exact band} -body {
    loop::band_pair [linear {16 32 48}] [expr {4.0e9 + 0.06e9 * 36.6}]
} -result {36 37}

test pair-curved {the inverse quadratic follows a curved table} -body {
    set seen {}
    foreach band {16 32 48} {
        dict set seen $band [expr {4.0e9 + 0.06e9 * $band + 0.5e6 * $band * $band}]
    }
    loop::band_pair $seen [expr {4.0e9 + 0.06e9 * 36.6 + 0.5e6 * 36.6 * 36.6}]
} -result {36 37}

test pair-inside-bracket {the pair stays inside the bracket of the bands seen} -body {
    loop::band_pair [linear {16 32 36 37 48}] [expr {4.0e9 + 0.06e9 * 36.6}]
} -result {36 37}

test pair-top {a target above the table gives the top pair} -body {
    loop::band_pair [linear {16 32 48}] 9.0e9
} -result {62 63}

test pair-bottom {a target below the table gives the bottom pair} -body {
    loop::band_pair [linear {16 32 48}] 3.0e9
} -result {0 1}

test pair-one-band {one band seen is not enough for an estimate} -body {
    loop::band_pair [linear {32}] 6.0e9
} -returnCodes error -match glob -result {two bands are needed*}

# ------------------------------------------------------------------------------
# loop::start_shift
# ------------------------------------------------------------------------------

test shift-known {the delay of the later start at its third edge} -body {
    close_list [list [loop::start_shift {341.60e-12 511.31e-12 677.95e-12 844.65e-12} \
        {424.35e-12 594.06e-12 760.74e-12}]] {82.79e-12} 1e-15
} -result ok

test shift-short {a start with two edges fails} -body {
    loop::start_shift {341.6e-12 511.3e-12 678.0e-12} {424.4e-12 594.1e-12}
} -returnCodes error -match glob -result {a start with 2 rising edges*}

test shift-empty {a start without edges fails} -body {
    loop::start_shift {} {424.4e-12 594.1e-12 760.7e-12}
} -returnCodes error -match glob -result {a start with 0 rising edges*}

test shift-garbled {an edge that is not a number fails} -body {
    loop::start_shift {341.6e-12 late 678.0e-12} {424.4e-12 594.1e-12 760.7e-12}
} -returnCodes error -match glob -result {edge time 'late' is not a number}

test shift-uneven {a ring that runs differently after the start fails} -body {
    loop::start_shift {341.6e-12 511.3e-12 678.0e-12} {424.4e-12 594.1e-12 770.0e-12}
} -returnCodes error -match glob -result {start delay differs*}

# ------------------------------------------------------------------------------
# loop::register_writes
# ------------------------------------------------------------------------------

test writes-known {the count of the wrapper line} -body {
    loop::register_writes [read_case logic_writes.log]
} -result 5

test writes-missing {output without the wrapper line fails} -body {
    loop::register_writes [read_case logic_no_writes.log]
} -returnCodes error -match glob -result {no register write count*}

test writes-garbled {a count that is not a number fails} -body {
    loop::register_writes [read_case logic_garbled_writes.log]
} -returnCodes error -match glob -result {no register write count*}

test writes-empty {empty output fails} -body {
    loop::register_writes ""
} -returnCodes error -match glob -result {no register write count*}

test writes-none {a count of zero fails} -body {
    loop::register_writes "woltile_cosim: ratio 7, 0 register writes"
} -returnCodes error -match glob -result {the logic writes no register*}

# ------------------------------------------------------------------------------
# loop::reference_edges and loop::reference
# ------------------------------------------------------------------------------

test steps-retries {a run starts at the maximum step and retries at 0.8, 0.6 and 0.45 of it} -body {
    loop::steps
} -result [lmap factor {1.0 0.8 0.6 0.45} {format %.4g [expr {$loop::max_step * $factor}]}]

test steps-closed {the closed loop retries at 0.6 and 0.45 of the step} -body {
    loop::closed_steps
} -result [lmap factor {1.0 0.6 0.45} {format %.4g [expr {$loop::max_step * $factor}]}]

test edges-known {setup edges up to the firing edge, then the reference period} -body {
    close_list [loop::reference_edges 0.5e-9 3 11.0e-9] \
        {0.5e-9 1.0e-9 1.5e-9 2.0e-9 2.5e-9 5.0e-9 7.5e-9 10.0e-9} 1e-15
} -result ok

test edges-bad-arm {an arm edge that is not a positive number fails} -body {
    loop::reference_edges 0.5e-9 x 11.0e-9
} -returnCodes error -match glob -result {arm edge 'x' is not*}

test edges-zero-arm {an arm on the first edge fails} -body {
    loop::reference_edges 0.5e-9 0 11.0e-9
} -returnCodes error -match glob -result {arm edge '0' is not*}

test edges-step {a phase step delays its edge and every later one} -body {
    close_list [loop::reference_edges 0.5e-9 3 11.0e-9 {2 30e-12}] \
        {0.5e-9 1.0e-9 1.5e-9 2.0e-9 2.5e-9 5.03e-9 7.53e-9 10.03e-9} 1e-15
} -result ok

test edges-step-bad {a step of a quarter period or more fails} -body {
    loop::reference_edges 0.5e-9 3 11.0e-9 {2 700e-12}
} -returnCodes error -match glob -result {phase step is not*}

test stop-covers-step {the stop time of a run with a 150 ps step closes every row} -body {
    set stop  [loop::stop_time 12 51 150e-12]
    set edges [loop::reference_edges $loop::first_edge 12 $stop {43 150e-12}]
    loop::check_edges $edges $stop 12 51
} -result {}

test stop-refused {edges that end before the stepped rows are refused before the run} -body {
    set stop  [expr {[loop::stop_time 12 51 0.0]}]
    set edges [loop::reference_edges $loop::first_edge 12 $stop {43 150e-12}]
    loop::check_edges $edges $stop 12 51
} -returnCodes error -match glob -result {65 reference edges up to the stop at * 66 needed: the run is refused}

test stop-early-step {a step that brings edges earlier adds no time} -body {
    expr {[loop::stop_time 12 51 -150e-12] == [loop::stop_time 12 51 0.0]}
} -result 1

test stop-quarter {a step of a quarter period fails} -body {
    loop::stop_time 12 51 625e-12
} -returnCodes error -match glob -result {phase step '625e-12' is not a number under a quarter period}

test stop-rows {a row count of zero fails} -body {
    loop::stop_time 12 0 0.0
} -returnCodes error -match glob -result {rows '0' is not a positive count}

test reference-pulse {without edges the source is a pulse} -body {
    regexp {vrefsrc\s+refsrc\s+0\s+pulse\(0 \{vdd\} 4.8e-10 20p 20p} [loop::reference 0.5e-9]
} -result 1

test reference-pwl {with edges the source is a PWL high for half of each interval} -body {
    set text [loop::reference 0.5e-9 {0.5e-9 1.5e-9 4.0e-9}]
    regexp {pwl\(([^)]*)\)} $text -> points
    set points
} -result {0 0 4.8e-10 0 5e-10 {vdd} 9.8e-10 {vdd} 1e-09 0 1.48e-09 0 1.5e-09 {vdd} 2.73e-09 {vdd} 2.75e-09 0 3.98e-09 0 4e-09 {vdd} 5.23e-09 {vdd} 5.25e-09 0}

# ------------------------------------------------------------------------------
# loop::read_state_trace
# ------------------------------------------------------------------------------

set trace_dir [file join [tcltest::temporaryDirectory] state_traces]
file mkdir $trace_dir

# Writes a trace of edges 1 to count, armed after edge arm; lines replaces
# lines by index.
proc state_trace {name count arm {lines {}}} {
    set text {}
    for {set edge 1} {$edge <= $count} {incr edge} {
        set armed [expr {$edge >= $arm}]
        set bits [expr {$edge % 2 ? "1 1 0 0" : "0 0 0 0"}]
        lappend text "s $edge $armed $bits [expr {500000 + $edge}] [expr {500100 + $edge}] 1 [expr {60 - $edge}] 1"
    }
    dict for {index line} $lines {
        lset text $index $line
    }
    set path [file join $::trace_dir $name]
    set handle [open $path w]
    puts $handle [join $text \n]
    close $handle
    return $path
}

test trace-known {rows start at the comparison one edge after the firing edge} -body {
    set rows [loop::read_state_trace [state_trace known 20 5] 3]
    list [llength $rows] [lindex $rows 0]
} -result {3 {1 1 0 0 500007 500107 1 53 1}}

test trace-short {a trace that ends before the rows needed fails} -body {
    loop::read_state_trace [state_trace short 10 5] 5
} -returnCodes error -match glob -result {the state trace * holds 4 comparisons after the firing edge, 5 needed}

test trace-missing {a missing trace fails} -body {
    loop::read_state_trace [file join $trace_dir none.trace] 3
} -returnCodes error -match glob -result {no state trace *}

test trace-garbled {a line with a field missing fails} -body {
    loop::read_state_trace [state_trace garbled 20 5 {7 {s 8 1 0 0 0 0 1 2 1 1}}] 3
} -returnCodes error -match glob -result {state trace line 8 is garbled*}

test trace-word {a word for a value fails} -body {
    loop::read_state_trace [state_trace word 20 5 {7 {s 8 1 0 0 0 0 1 x 1 1 1}}] 3
} -returnCodes error -match glob -result {state trace line 8 holds a value that is not a count*}

test trace-gap {a skipped edge fails} -body {
    loop::read_state_trace [state_trace gap 20 5 {7 {s 9 1 0 0 0 0 1 2 1 1 1}}] 3
} -returnCodes error -match glob -result {state trace line 8 is edge 9 after edge 7}

test trace-bit {a decision of 2 fails} -body {
    loop::read_state_trace [state_trace bit 20 5 {7 {s 8 1 2 0 0 0 1 2 1 1 1}}] 3
} -returnCodes error -match glob -result {state trace line 8 holds a bit that is not 0 or 1*}

test trace-never-armed {a trace that never arms the ring fails} -body {
    loop::read_state_trace [state_trace unarmed 20 30] 3
} -returnCodes error -match glob -result {the state trace * never arms the ring}

# ------------------------------------------------------------------------------
# loop::static_controls
# ------------------------------------------------------------------------------

set codes [dict create band 32 fine 32 ratio 7 trim 0]

test controls-fixed {fixed codes give constant sources} -body {
    set text [loop::static_controls $::codes]
    list [regexp {vc_band5 c_band5 0 \{vdd\}\n} $text] [regexp {vc_band0 c_band0 0 0\n} $text] \
        [regexp {vc_fine31 c_fine31 0 \{vdd\}\n} $text] [regexp {vc_fine32 c_fine32 0 0\n} $text]
} -result {1 1 1 1}

test controls-change {a band change switches only the bits that differ} -body {
    set text [loop::static_controls $::codes {1.2e-9 {band 48} 2.2e-9 {band 16}}]
    list [regexp {vc_band5 c_band5 0 pwl\(0 \{vdd\} 2.2e-09 \{vdd\} 2.21e-09 0\)} $text] \
        [regexp {vc_band4 c_band4 0 pwl\(0 0 1.2e-09 0 1.21e-09 \{vdd\}\)} $text] \
        [regexp {vc_band3 c_band3 0 0\n} $text] [regexp {vc_fine0 c_fine0 0 \{vdd\}\n} $text]
} -result {1 1 1 1}

test controls-fine-change {a fine change moves the fine bits between the codes} -body {
    set text [loop::static_controls $::codes {1.2e-9 {fine 16}}]
    list [regexp {vc_fine15 c_fine15 0 \{vdd\}\n} $text] \
        [regexp {vc_fine16 c_fine16 0 pwl\(0 \{vdd\} 1.2e-09 \{vdd\} 1.21e-09 0\)} $text] \
        [regexp {vc_fine32 c_fine32 0 0\n} $text]
} -result {1 1 1}

test controls-early {a change before the arm edge fails} -body {
    loop::static_controls $::codes {50e-12 {band 48}}
} -returnCodes error -match glob -result {code change at '50e-12'*}

test controls-order {changes out of order fail} -body {
    loop::static_controls $::codes {2.2e-9 {band 48} 1.2e-9 {band 16}}
} -returnCodes error -match glob -result {code change at '1.2e-9'*}

test controls-garbled {a change time that is not a number fails} -body {
    loop::static_controls $::codes {soon {band 48}}
} -returnCodes error -match glob -result {code change at 'soon'*}

test controls-named {only the named controls get sources} -body {
    set text [loop::static_controls $::codes {} {band0 dco_arm}]
    list [regexp -all {\nvc_} "\n$text"] [regexp {vc_dco_arm c_dco_arm 0 pwl} $text] [regexp {tres|ratio} $text]
} -result {2 1 0}

# ------------------------------------------------------------------------------
# Preset decks and initial state
# ------------------------------------------------------------------------------

test preset-ring {the ring deck holds no divider or TDC and drives no ratio or Tres} -body {
    set text [loop::open_blocks $::root ring 200e-12 $::codes]
    list [regexp {\nxdco } $text] [regexp {\nxbuf } $text] [regexp {woltile|xdiv|xtdc} $text] \
        [regexp {vc_(ratio|tres)} $text] [regexp {Nclock_in_n clock_bar osc 0 0 nmos_slvt l=20n nfin=1} $text]
} -result {1 1 0 0 1}

test preset-start {the start deck adds the divider and the TDC port loads} -body {
    set text [loop::open_blocks $::root start 200e-12 $::codes]
    list [regexp {\nxdiv +vdd +0 +osc +run +ratio0 ratio1 ratio2 clk_fb clk_sd divider} $text] \
        [regexp {vc_ratio0 c_ratio0 0 \{vdd\}} $text] [regexp {vc_tres} $text] \
        [regexp -all {\nN(ref|clock|fb|fb_dummy)_in_p } $text]
} -result {1 1 0 4}

test preset-tile {the tile deck is the top netlist} -body {
    set text [loop::open_blocks $::root tile 200e-12 $::codes]
    list [regexp {woltile.sp} $text] [regexp {vc_tres6} $text]
} -result {1 1}

test preset-unknown {a preset deck of another name fails} -body {
    loop::preset_blocks whole
} -returnCodes error -result {no preset deck whole}

test state-tile {the top netlist holds the stopped ring and the TDC decisions of a stopped ring} -body {
    set text [loop::initial_state 0.7 {}]
    list [regexp {v\(xtop.xdco.ring2\)=0.7 } $text] [regexp {v\(xtop.run\)=0 } $text] \
        [regexp {v\(tdc_lo\)=0.0 v\(xtop.xtdc.lo_bar\)=0.7 } $text] [regexp {v\(tdc_flag\)=0.7 v\(xtop.xtdc.flag_bar\)=0.0$} $text]
} -result {1 1 1 1}

test state-ring {a preset deck holds the ring outside xtop and no TDC} -body {
    set text [loop::initial_state 0.7 {} ring]
    list [regexp {v\(xdco.ring2\)=0.7 } $text] [regexp {xtop|tdc} $text]
} -result {1 0}

test state-behavioural {behavioural blocks hold no node} -body {
    list [loop::initial_state 0.7 {dco tdc divider}] [regexp {tdc} [loop::initial_state 0.7 {dco}]] \
        [regexp {xdco} [loop::initial_state 0.7 {tdc}]]
} -result {{} 1 1}

file delete -force $trace_dir
cleanupTests
