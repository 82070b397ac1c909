# ==============================================================================
# wire_study_table.tcl  doc/wire_study.rst from the make wire-study runs
# ==============================================================================

if {[llength $argv] < 3} {
    puts stderr "usage: tclsh doc/wire_study_table.tcl RUN_FOLDER OUTPUT RUN..."
    exit 2
}
set argv [lassign $argv folder output]
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root doc run_figures.tcl]

set loads   {0.15 0.3}
set benches {dco tdc divider clock_buffer loop}

# Figures without a row, with their units
set extras {
    dco          {fine_step_pct % ring_power_mw mW start_delay_ps ps restart_overspeed {}
                  fixed_drift_supply_pct_per_pct %/% fixed_drift_ppm_per_c ppm/C}
    tdc          {tau_o_ps ps settle_ps ps hold_ps ps thr_mid_code64_ps ps tres_arb_code64_ps ps
                  tres_arb_step_min_ps ps flag_ratio_worst {} decision_errors {} early_late_errors {} tdc_power_mw mW}
    divider      {fmax_n8_ghz GHz fmax_n15_ghz GHz fb_latency_ps ps div_power_mw mW}
    clock_buffer {duty_pct % rise_ps ps fall_ps ps buffer_power_mw mW}
    loop         {start_trim {} dt_start_ps ps lock_ns ns power_mw mW locked {} dt_max_last16_ps ps tres_bound_ps ps
                  sign_changes_last16 {} frequency_error_pct % step_error_pct %}
}

# Figures that stand for a block's function, with their design targets
set functions {
    dco          {restart_overspeed {max 1.02}}
    tdc          {decision_errors {max 0} early_late_errors {max 0}}
    divider      {fmax_n8_ghz {min 6.2} fmax_n15_ghz {min 6.2}}
    clock_buffer {duty_pct {min 45 max 55}}
    loop         {}
}

proc target_met {target value} {
    if {[dict exists $target min] && $value < [dict get $target min]} {
        return 0
    }
    if {[dict exists $target max] && $value > [dict get $target max]} {
        return 0
    }
    return 1
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

set specs [runs::limits [runs::read_text [file join $root signoff woltile.limits.toml]]]

foreach run $argv {
    if {![regexp {^wire-(\w+)-(tt|ss|ff)-([0-9.]+)$} $run -> bench corner load]} {
        error "run name '$run' is not wire-BENCH-CORNER-LOAD"
    }
    if {[lsearch -exact $benches $bench] < 0 || [lsearch -exact $loads $load] < 0} {
        error "run $run has a bench or wire load that the table does not hold"
    }
    set found($bench,$corner,$load) [runs::run $folder $run $bench]
    lappend corners($bench) $corner
}
foreach bench $benches {
    if {![info exists corners($bench)]} {
        error "no run of the $bench bench"
    }
    set corners($bench) [lsort -command runs::corner_order -unique $corners($bench)]
    foreach corner $corners($bench) {
        foreach load $loads {
            if {![info exists found($bench,$corner,$load)]} {
                error "no run of $bench at $corner with $load fF"
            }
        }
    }
}

# Figures of one place of a run, keyed by its settings without the wire load
proc places {run} {
    set result {}
    if {[dict get $run state] ne "ran"} {
        return $result
    }
    dict for {place figures} [dict get $run places] {
        dict set result [runs::place_text $place] [list $place $figures]
    }
    return $result
}

proc cell {run at name} {
    if {[dict get $run state] ne "ran"} {
        return failed
    }
    set places [places $run]
    if {![dict exists $places $at]} {
        error "run [dict get $run run] did not run at '$at'"
    }
    set figures [lindex [dict get $places $at] 1]
    if {![dict exists $figures $name]} {
        error "run [dict get $run run] printed no $name at '$at'"
    }
    return [dict get $figures $name]
}

# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

set row_lines {}
set wrong_side {}
foreach bench $benches {
    foreach corner $corners($bench) {
        set nominal $found($bench,$corner,0.15)
        set doubled $found($bench,$corner,0.3)
        set ats [dict keys [places $nominal]]
        if {[llength $ats] == 0} {
            set ats [dict keys [places $doubled]]
        }
        foreach spec [runs::rows_of $specs $bench $corner] {
            foreach at $ats {
                set cells [list $bench [dict get $spec name] $corner $at [runs::limit_text $spec]]
                set margins {}
                foreach run [list $nominal $doubled] {
                    if {[dict get $run state] ne "ran"} {
                        lappend cells failed
                        lappend margins {}
                        continue
                    }
                    lassign [dict get [places $run] $at] place figures
                    set value [runs::row_value $run $place $figures $spec]
                    lappend cells [runs::format_value $value]
                    lappend margins [runs::margin $spec $value]
                }
                lassign $margins before after
                lappend cells [runs::format_value $before] [runs::format_value $after]
                if {$before ne "" && $after ne ""} {
                    lappend cells [runs::format_change [expr {$after - $before}]]
                    if {$before >= 0 && $after < 0} {
                        lappend wrong_side "[dict get $spec name] at $corner, $at: margin [runs::format_value $before] at 0.15 fF, [runs::format_value $after] at 0.3 fF"
                    }
                } else {
                    lappend cells ""
                    if {$before ne "" && $before >= 0} {
                        lappend wrong_side "[dict get $spec name] at $corner, $at: the run at 0.3 fF failed"
                    }
                }
                lappend row_lines $cells
            }
        }
    }
}

set extra_lines {}
set broken {}
foreach bench $benches {
    foreach corner $corners($bench) {
        set nominal $found($bench,$corner,0.15)
        set doubled $found($bench,$corner,0.3)
        set ats [dict keys [places $nominal]]
        if {[llength $ats] == 0} {
            set ats [dict keys [places $doubled]]
        }
        foreach {name unit} [dict get $extras $bench] {
            foreach at $ats {
                set before [cell $nominal $at $name]
                set after  [cell $doubled $at $name]
                set change ""
                if {$before ne "failed" && $after ne "failed"} {
                    set change [runs::format_change [expr {$after - $before}]]
                }
                lappend extra_lines [list $bench $name $unit $corner $at \
                    [runs::format_value $before] [runs::format_value $after] $change]
                if {[dict exists $functions $bench $name] && $before ne "failed"} {
                    set target [dict get $functions $bench $name]
                    if {[target_met $target $before] && ($after eq "failed" || ![target_met $target $after])} {
                        lappend broken "$name of $bench at $corner[expr {$at eq {} ? {} : ", $at"}]: [runs::format_value $before] at 0.15 fF, [runs::format_value $after] at 0.3 fF"
                    }
                }
            }
        }
    }
}

set cpu_lines {}
set failures {}
set notes {}
set commits {}
foreach bench $benches {
    foreach corner $corners($bench) {
        foreach load $loads {
            set run $found($bench,$corner,$load)
            dict lappend commits [dict get $run commit] $bench
            if {[dict get $run state] ne "ran"} {
                lappend failures "[dict get $run run]: [dict get $run reason]"
                lappend cpu_lines [list [dict get $run run] [dict get $run commit] "" failed]
                continue
            }
            dict for {at entry} [places $run] {
                lappend cpu_lines [list [dict get $run run] [dict get $run commit] $at \
                    [format %.1f [dict get [lindex $entry 1] cpu_s]]]
            }
            foreach note [dict get $run notes] {
                lappend notes "[dict get $run run]: $note"
            }
        }
    }
}
set commit_text [runs::join_words [lsort [dict keys $commits]]]

# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

proc bullets {items none} {
    if {[llength $items] == 0} {
        return $none
    }
    return [join [lmap item $items {format "* %s" $item}] \n]
}

set text [subst {.. Generated by doc/wire_study_table.tcl (make wire-study) from runs at
.. $commit_text, and section 4 gives the commit of each run. Do not edit by hand.

Wire-load study
===============

1. Wire loads
-------------

Every local net of the blocks and every net between them carries a wire load
of wire_cap, 0.15 fF at every corner. Nothing analog is drawn on the PDK, so
the wire loads stand in for layout, and this study runs every block bench at
every corner and the transistor loop at tt with wire_cap doubled to 0.3 fF
(\`\`signoff sim signoff/woltile.toml BENCH --corner C --at wire_cap=0.3e-15\`\`)
and again at 0.15 fF. The runs are made with \`\`make -j3 wire-study\`\` outside CI.
All figures come from the schematic.

2. Rows
-------

The rows of the specification held to these benches are given in the
following table. Margins are signed so that a positive margin is met, and
the change is the margin at 0.3 fF less the margin at 0.15 fF.

[runs::grid_table {bench row corner at limit "0.15 fF" "0.3 fF" "margin 0.15 fF" "margin 0.3 fF" change} $row_lines]

Rows that move from met to missed when the wire loads double:

[bullets $wrong_side "None."]

3. Figures without a row
------------------------

The block figures that carry no row, and the loop figures at tt (start trim,
first time error, lock time, supply power and the lock decision), are given
in the following table.

[runs::grid_table {bench figure unit corner at "0.15 fF" "0.3 fF" change} $extra_lines]

Block functions that fail when the wire loads double (the restart overspeed
of the DCO within 1.02, no wrong decision of the TDC, a correct count of the
divider up to 6.2 GHz and the duty cycle of the output buffer within 45 to
55 %):

[bullets $broken "None."]

4. Runs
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
