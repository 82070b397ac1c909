# ==============================================================================
# crossings_table.tcl  doc/crossings.rst from the make crossings runs
# ==============================================================================

if {[llength $argv] < 3} {
    puts stderr "usage: tclsh doc/crossings_table.tcl RUN_FOLDER OUTPUT RUN..."
    exit 2
}
set argv [lassign $argv folder output]
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root doc run_figures.tcl]

# Each case: the corner whose rows apply and how it was run
set cases {
    slow_cold          {ss "ss transistors, 0 C, 0.665 V"}
    fast_hot_low       {ff "ff transistors, 105 C, 0.665 V"}
    slow_fast_passives {ss "ss transistors and supply, resistors and capacitors at 0.8 (the ff spread)"}
    fast_slow_passives {ff "ff transistors and supply, resistors and capacitors at 1.2 (the ss spread)"}
}
set benches {dco tdc divider clock_buffer}

# Figures without a row, with their units and design targets. A target with
# works set to 1 is a function of the block and decides whether it works.
set extras {
    dco          {fine_step_pct % {} ring_power_mw mW {} start_delay_ps ps {}
                  restart_overspeed {} {max 1.02 works 1}
                  fixed_drift_supply_pct_per_pct %/% {} fixed_drift_ppm_per_c ppm/C {}}
    tdc          {tau_o_ps ps {} settle_ps ps {} thr_mid_code64_ps ps {} tres_arb_code64_ps ps {}
                  tres_arb_step_min_ps ps {} flag_ratio_worst {} {} decision_errors {} {max 0 works 1}
                  early_late_errors {} {max 0 works 1} tdc_power_mw mW {max 1 works 0}}
    divider      {fmax_n8_ghz GHz {min 6.2 works 1} fmax_n15_ghz GHz {min 6.2 works 1}
                  fb_latency_ps ps {} div_power_mw mW {max 2 works 0}}
    clock_buffer {duty_pct % {min 45 max 55 works 1} rise_ps ps {max 25 works 0} fall_ps ps {max 25 works 0}
                  buffer_power_mw mW {max 4 works 0}}
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

set specs [runs::limits [runs::read_text [file join $root signoff woltile.limits.toml]]]

foreach run $argv {
    if {![regexp {^crossing-(\w+)-(dco|tdc|divider|clock_buffer)$} $run -> case bench]} {
        error "run name '$run' is not crossing-CASE-BENCH"
    }
    if {![dict exists $cases $case]} {
        error "run $run has a case that the table does not hold"
    }
    set found($case,$bench) [runs::run $folder $run $bench]
}
foreach case [dict keys $cases] {
    foreach bench $benches {
        if {![info exists found($case,$bench)]} {
            error "no run of $bench in the case $case"
        }
    }
}

# Distance to a design target, positive when met
proc target_margin {target value} {
    set margins {}
    if {[dict exists $target min]} {
        lappend margins [expr {$value - [dict get $target min]}]
    }
    if {[dict exists $target max]} {
        lappend margins [expr {[dict get $target max] - $value}]
    }
    return [tcl::mathfunc::min {*}$margins]
}

proc target_text {target} {
    set words {}
    if {[dict exists $target min]} {
        lappend words ">= [dict get $target min]"
    }
    if {[dict exists $target max]} {
        lappend words "<= [dict get $target max]"
    }
    return [join $words ", "]
}

# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

set row_lines {}
set target_lines {}
set verdict_lines {}
set missed {}
set cpu_lines {}
set failures {}
set notes {}
set commits {}
dict for {case entry} $cases {
    lassign $entry corner about
    foreach bench $benches {
        set run $found($case,$bench)
        dict lappend commits [dict get $run commit] $case
        if {[dict get $run state] ne "ran"} {
            lappend failures "[dict get $run run]: [dict get $run reason]"
            lappend verdict_lines [list $case $bench "no, the bench failed"]
            lappend missed "$bench in $case: the bench failed ([dict get $run reason])"
            lappend cpu_lines [list [dict get $run run] [dict get $run commit] "" failed]
            continue
        }
        set works 1
        set reasons {}
        dict for {place figures} [dict get $run places] {
            set at [runs::place_text $place]
            lappend cpu_lines [list [dict get $run run] [dict get $run commit] $at \
                [format %.1f [dict get $figures cpu_s]]]
            foreach spec [runs::rows_of $specs $bench $corner] {
                set value [runs::row_value $run $place $figures $spec]
                set margin [runs::margin $spec $value]
                lappend row_lines [list $case $bench [dict get $spec name] $at [runs::limit_text $spec] \
                    [runs::format_value $value] [runs::format_value $margin]]
                if {$margin < 0 && ![dict get $spec stretch]} {
                    set works 0
                    lappend reasons "[dict get $spec name] missed"
                    lappend missed "[dict get $spec name] in $case ($at): [runs::format_value $value] against [runs::limit_text $spec]"
                }
            }
            foreach {name unit target} [dict get $extras $bench] {
                if {![dict exists $figures $name]} {
                    error "run [dict get $run run] printed no $name at $place"
                }
                set value [dict get $figures $name]
                set margin ""
                if {[llength $target] > 0} {
                    set margin [target_margin $target $value]
                    if {$margin < 0 && [dict get $target works]} {
                        set works 0
                        lappend reasons "$name misses its design target"
                    }
                    if {$margin < 0} {
                        lappend missed "$name of $bench in $case ($at): [runs::format_value $value] $unit against the design target [target_text $target]"
                    }
                    set margin [runs::format_value $margin]
                }
                lappend target_lines [list $case $bench $name $unit $at [target_text $target] \
                    [runs::format_value $value] $margin]
            }
            foreach note [dict get $run notes] {
                lappend notes "[dict get $run run]: $note"
            }
        }
        lappend verdict_lines [list $case $bench [expr {$works ? "yes" : "no, [join [lsort -unique $reasons] {, }]"}]]
    }
}
set commit_text [runs::join_words [lsort [dict keys $commits]]]
set case_lines [lmap {case entry} $cases {list $case [lindex $entry 0] [lindex $entry 1]}]

# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

proc bullets {items none} {
    if {[llength $items] == 0} {
        return $none
    }
    return [join [lmap item $items {format "* %s" $item}] \n]
}

set text [subst {.. Generated by doc/crossings_table.tcl (make crossings) from runs at
.. $commit_text, and section 5 gives the commit of each run. Do not edit by hand.

Corner crossings
================

1. Cases
--------

The sign-off corners move process, supply, temperature and the spread of
the resistors and capacitors together. The specified ranges also allow them
to cross, so the shortest bench of each block (dco, tdc, divider and
clock_buffer, with the bias inside the dco bench) is run once at each of the
cases in the following table, outside CI, by \`\`make -j3 crossings\`\`. A case
is held to the rows of the corner whose transistors it uses. Every figure
comes from the schematic with the nominal wire load of 0.15 fF.

[runs::grid_table {case corner settings} $case_lines]

2. Rows
-------

The rows of the specification in each case are given in the following
table, with margins signed so that a positive margin is met.

[runs::grid_table {case bench row at limit value margin} $row_lines]

3. Figures without a row
------------------------

The block figures without a row are given in the following table. Where the
architecture sets a design target, the margin to it is given too.

[runs::grid_table {case bench figure unit at target value margin} $target_lines]

4. Blocks
---------

A block works in a case when its bench completes, every row is met and the
figures that stand for its function meet their design targets: the restart
overspeed of the DCO, the wrong decisions of the TDC, the highest count of
the divider and the duty cycle of the output buffer. The outcome of each
case is given in the following table.

[runs::grid_table {case bench works} $verdict_lines]

Rows and targets missed:

[bullets $missed "None."]

5. Runs
-------

The CPU time of each bench run is given in the following table.

[runs::grid_table {run commit at cpu_s} $cpu_lines]

Failed runs:

[bullets $failures "None."]

Notes printed by the benches:

[bullets $notes "None."]
}]

set handle [open $output w]
puts -nonewline $handle $text
close $handle
puts "wrote $output from [llength $argv] runs"
