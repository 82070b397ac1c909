# ==============================================================================
# results_table.tcl  doc/results_table.rst from a sign-off run folder
# ==============================================================================

package require json

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root doc run_figures.tcl]

namespace eval results {
    variable sources {
        model        model
        tracking     model
        dco          schematic
        tdc          schematic
        tdc_mismatch schematic
        loop         schematic
        jitter       {estimate from schematic sensitivities}
        logic        RTL
        flow         {routed logic}
    }
    variable figure_sources {
        loop.step_error_pct {model against schematic}
    }
}

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

# Corner names of the [[corner]] tables, in file order
proc results::corners {text} {
    set corners {}
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^\[\[?([\w.]+)\]\]?$} $line -> table]} {
            set inside [expr {$table eq "corner"}]
            continue
        }
        if {$inside && [regexp {^name\s*=\s*"([^"]+)"$} $line -> name]} {
            lappend corners $name
        }
    }
    if {[llength $corners] == 0} {
        error "the limits hold no \[\[corner\]\] table"
    }
    return $corners
}

proc results::report {text} {
    if {[catch {json::json2dict $text} report]} {
        error "report.json is not read: $report"
    }
    foreach key {verdict checks} {
        if {![dict exists $report $key]} {
            error "report.json has no $key"
        }
    }
    if {![dict exists $report checks spec items] || ![dict exists $report checks spec notes]} {
        error "report.json has no spec check with items and notes"
    }
    return $report
}

proc results::read_run {folder} {
    set values [runs::values_csv [runs::read_text [file join $folder spec values.csv]]]
    set report [results::report [runs::read_text [file join $folder report.json]]]
    return [dict create values $values report $report]
}

# ------------------------------------------------------------------------------
# Places
# ------------------------------------------------------------------------------

# A where field of values.csv ("ss temp=105") as {corner temp}, temp empty
# where the row has none
proc results::place {where} {
    set words [split [string trim $where]]
    set corner [lindex $words 0]
    set temp {}
    foreach word [lrange $words 1 end] {
        if {[regexp {^temp=(\S+)$} $word -> temp]} {
            set temp [runs::number $temp]
            continue
        }
        error "place '$where' has a setting that is not read: $word"
    }
    if {$corner eq ""} {
        error "values.csv has an empty place"
    }
    return [list $corner $temp]
}

proc results::place_text {corner temp} {
    if {$temp eq ""} {
        return $corner
    }
    return "$corner, [runs::number $temp] C"
}

# Corners and temperatures a row is held at
proc results::row_corners {spec corners} {
    if {[dict exists $spec corners]} {
        foreach corner [dict get $spec corners] {
            if {$corner ni $corners} {
                error "spec [dict get $spec name] names a corner that the limits do not hold: $corner"
            }
        }
        return [dict get $spec corners]
    }
    return $corners
}

proc results::row_temps {spec} {
    if {![dict exists $spec at]} {
        return {{}}
    }
    if {![regexp {temp\s*=\s*\[([^\]]*)\]} [dict get $spec at] -> items]} {
        error "spec [dict get $spec name] has an at table that is not read: [dict get $spec at]"
    }
    return [lmap item [split $items ,] {runs::number [string trim $item]}]
}

# ------------------------------------------------------------------------------
# Figures of a row
# ------------------------------------------------------------------------------

proc results::source {spec} {
    variable sources
    variable figure_sources
    set figure [dict get $spec figure]
    if {[dict exists $figure_sources $figure]} {
        return [dict get $figure_sources $figure]
    }
    set bench [lindex [split $figure .] 0]
    if {![dict exists $sources $bench]} {
        error "spec [dict get $spec name] reads bench $bench, which has no source"
    }
    return [dict get $sources $bench]
}

# True when value0 is worse than value1 for the row. Equal values keep the
# first, so the corner named is the first in the run.
proc results::worse {spec value0 value1} {
    if {[dict exists $spec min]} {
        return [expr {$value0 < $value1}]
    }
    return [expr {$value0 > $value1}]
}

proc results::decimals {word} {
    if {[regexp {\.([0-9]+)$} $word -> fraction]} {
        return [string length $fraction]
    }
    return 0
}

# Margin to the limit in the unit of the row, positive when met, with as many
# decimals as the finer of the value and the limit
proc results::margin_text {spec value} {
    set limit [dict get $spec [expr {[dict exists $spec min] ? "min" : "max"}]]
    set places [expr {max([results::decimals $value], [results::decimals $limit])}]
    set text [format %.${places}f [runs::margin $spec $value]]
    if {[regexp {^-0\.?0*$} $text]} {
        set text [string range $text 1 end]
    }
    return $text
}

proc results::limit_text {spec} {
    set bound [expr {[dict exists $spec min] ? "min" : "max"}]
    set text "$bound [dict get $spec $bound]"
    if {[dict exists $spec unit] && [dict get $spec unit] ne ""} {
        append text " [dict get $spec unit]"
    }
    return $text
}

# Status from the sign-off report, met or missed, and not measured where a
# place of the row has no value. A stretch row has no item of its own and is
# read from its note.
proc results::status {spec report missing places} {
    set name [dict get $spec name]
    if {[llength $missing] > 0 && [llength $missing] == $places} {
        return "not measured"
    }
    if {[llength $missing] > 0} {
        return "not measured at [join $missing {, }]"
    }
    if {[dict get $spec stretch]} {
        foreach note [dict get $report checks spec notes] {
            if {[regexp "^stretch row ${name}, (\\w+)" $note -> word]} {
                return [expr {$word eq "met" ? "met (stretch)" : "missed (stretch)"}]
            }
        }
        error "report.json has no note on stretch row $name"
    }
    foreach item [dict get $report checks spec items] {
        if {[dict exists $item name] && [dict get $item name] eq $name} {
            switch -- [dict get $item status] {
                pass    {return met}
                fail    {return missed}
                default {error "report.json gives row $name the status [dict get $item status]"}
            }
        }
    }
    error "report.json has no item for row $name"
}

# One table line: row, limit, worst, margin, place of the worst, source,
# status and the worst at each corner of the run
proc results::row {spec corners values report} {
    set name [dict get $spec name]
    set held [results::row_corners $spec $corners]
    set temps [results::row_temps $spec]

    foreach line $values {
        lassign $line row where value
        if {$row ne $name} {
            continue
        }
        lassign [results::place $where] corner temp
        set key [list $corner $temp]
        if {[info exists found($key)]} {
            error "values.csv holds $name at $where twice"
        }
        set found($key) $value
        lappend order $key
    }

    # Worst over the run and at each corner
    set worst {}
    set missing {}
    foreach corner $corners {
        set cell($corner) ""
        if {$corner ni $held} {
            continue
        }
        set corner_worst {}
        set complete 1
        foreach temp $temps {
            set key [list $corner $temp]
            if {![info exists found($key)]} {
                lappend missing [results::place_text $corner $temp]
                set complete 0
                continue
            }
            if {$corner_worst eq "" || [results::worse $spec $found($key) $found($corner_worst)]} {
                set corner_worst $key
            }
        }
        set cell($corner) [expr {$complete ? $found($corner_worst) : "not measured"}]
    }
    if {[info exists order]} {
        foreach key $order {
            if {[lindex $key 0] ni $held || [lindex $key 1] ni $temps} {
                error "values.csv holds $name at [results::place_text {*}$key], where the row is not held"
            }
            if {$worst eq "" || [results::worse $spec $found($key) $found($worst)]} {
                set worst $key
            }
        }
    }

    set places [expr {[llength $held] * [llength $temps]}]
    set status [results::status $spec $report $missing $places]
    if {$worst eq ""} {
        set figures [list "not measured" "" ""]
    } else {
        set figures [list $found($worst) [results::margin_text $spec $found($worst)] [results::place_text {*}$worst]]
    }
    return [list $name [results::limit_text $spec] {*}$figures [results::source $spec] $status \
                {*}[lmap corner $corners {set cell($corner)}]]
}

# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

proc results::document {specs corners run label} {
    set report [dict get $run report]
    set rows [lmap spec $specs {results::row $spec $corners [dict get $run values] $report}]
    set header [list row limit worst margin "worst at" source status {*}$corners]
    set lines [list \
        ".. ==============================================================================" \
        ".. results_table.rst  generated by doc/results_table.tcl, not edited" \
        ".. ==============================================================================" \
        ".. Run: $label" \
        "" \
        "The figures below come from the $label,\nwhich ended with the verdict [dict get $report verdict]." \
        "" \
        [runs::grid_table $header $rows] \
        ""]
    return [join $lines \n]
}

proc results::write {folder label output limits_path} {
    if {[string trim $label] eq ""} {
        error "the run label is empty"
    }
    set limits [runs::read_text $limits_path]
    set text [results::document [runs::limits $limits] [results::corners $limits] [results::read_run $folder] $label]
    set handle [open $output w]
    puts -nonewline $handle $text
    close $handle
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2 || [llength $argv] > 3} {
        puts stderr "usage: tclsh doc/results_table.tcl RUN_FOLDER LABEL ?OUTPUT?"
        exit 2
    }
    lassign $argv folder label output
    if {$output eq ""} {
        set output [file join $root doc results_table.rst]
    }
    if {[catch {results::write $folder $label $output [file join $root signoff woltile.limits.toml]} message]} {
        puts stderr "results_table: $message"
        exit 1
    }
}
