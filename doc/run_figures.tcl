# ==============================================================================
# run_figures.tcl  figures, rows and margins of signoff sim runs
# ==============================================================================

namespace eval runs {}

# A finite number, which string is double alone does not assure (nan, inf)
proc runs::finite {word} {
    if {![string is double -strict $word]} {
        return 0
    }
    return [expr {$word == $word && abs($word) < 1e300}]
}

proc runs::read_text {path} {
    if {![file exists $path]} {
        error "no file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------
# Only the [[spec]] tables are read. Each must hold a name and a figure and
# exactly one of min and max, and every line inside one must be a key and a
# value, so a file that this reader does not follow stops the table.

proc runs::limits {text} {
    set specs {}
    set spec {}
    set inside 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[?([\w.]+)\]\]?$} $line -> table]} {
            if {$inside} {
                lappend specs [runs::checked_spec $spec]
            }
            set inside [expr {$table eq "spec" && [string match {\[\[*} $line]}]
            set spec {}
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            error "limits line $number is not a key and a value: $line"
        }
        dict set spec $key [runs::toml_value [string trim $value] $number]
    }
    if {$inside} {
        lappend specs [runs::checked_spec $spec]
    }
    if {[llength $specs] == 0} {
        error "the limits hold no \[\[spec\]\] table"
    }
    return $specs
}

# Strings lose their quotes, arrays become lists and true and false become 1
# and 0. Inline tables are kept as text.
proc runs::toml_value {value number} {
    if {[regexp {^"([^"]*)"$} $value -> string]} {
        return $string
    }
    if {$value eq "true" || $value eq "false"} {
        return [expr {$value eq "true"}]
    }
    if {[string is double -strict $value]} {
        return $value
    }
    if {[regexp {^\[(.*)\]$} $value -> items]} {
        set result {}
        foreach item [split $items ,] {
            set item [string trim $item]
            if {$item ne ""} {
                lappend result [runs::toml_value $item $number]
            }
        }
        return $result
    }
    if {[regexp {^\{.*\}$} $value]} {
        return $value
    }
    error "limits line $number has a value that is not read: $value"
}

proc runs::checked_spec {spec} {
    foreach key {name figure} {
        if {![dict exists $spec $key]} {
            error "a \[\[spec\]\] table has no $key: $spec"
        }
    }
    set bounds [expr {[dict exists $spec min] + [dict exists $spec max]}]
    if {$bounds != 1} {
        error "spec [dict get $spec name] has $bounds of min and max, not one"
    }
    foreach key {min max} {
        if {[dict exists $spec $key] && ![string is double -strict [dict get $spec $key]]} {
            error "spec [dict get $spec name] has a $key that is not a number"
        }
    }
    if {![dict exists $spec stretch]} {
        dict set spec stretch 0
    }
    return $spec
}

# Rows held to a bench figure at a corner, stretch rows last
proc runs::rows_of {specs bench corner} {
    set found {}
    foreach spec $specs {
        lassign [split [dict get $spec figure] .] owner figure
        if {$owner ne $bench} {
            continue
        }
        if {[dict exists $spec corners] && [lsearch -exact [dict get $spec corners] $corner] < 0} {
            continue
        }
        lappend found $spec
    }
    return [lsort -command runs::stretch_last $found]
}

proc runs::stretch_last {spec0 spec1} {
    return [expr {[dict get $spec0 stretch] - [dict get $spec1 stretch]}]
}

# Distance to the limit, positive when the row is met
proc runs::margin {spec value} {
    if {![runs::finite $value]} {
        error "value of [dict get $spec name] is not a number: $value"
    }
    if {[dict exists $spec min]} {
        return [expr {$value - [dict get $spec min]}]
    }
    return [expr {[dict get $spec max] - $value}]
}

proc runs::limit_text {spec} {
    if {[dict exists $spec min]} {
        return ">= [dict get $spec min]"
    }
    return "<= [dict get $spec max]"
}

# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------

# Rows of spec/values.csv as {row where value} lists. The header must name
# row, where and value, and every line must have as many fields.
proc runs::values_csv {text} {
    set lines [lmap line [split [string trim $text] \n] {string trimright $line \r}]
    if {[llength $lines] == 0 || [lindex $lines 0] eq ""} {
        error "values.csv is empty"
    }
    set header [split [lindex $lines 0] ,]
    foreach column {row where value} {
        set index($column) [lsearch -exact $header $column]
        if {$index($column) < 0} {
            error "values.csv has no $column column: [lindex $lines 0]"
        }
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [runs::csv_fields $line]
        if {[llength $fields] != [llength $header]} {
            error "values.csv line has [llength $fields] fields, not [llength $header]: $line"
        }
        set value [lindex $fields $index(value)]
        if {![runs::finite $value]} {
            error "values.csv value is not a number: $line"
        }
        lappend rows [list [lindex $fields $index(row)] [lindex $fields $index(where)] $value]
    }
    return $rows
}

proc runs::csv_fields {line} {
    set fields {}
    while {1} {
        if {[regexp {^"((?:[^"]|"")*)"(,|$)(.*)$} $line -> field comma rest]} {
            lappend fields [string map {{""} {"}} $field]
        } elseif {[regexp {^([^,"]*)(,|$)(.*)$} $line -> field comma rest]} {
            lappend fields $field
        } else {
            error "values.csv line is not read: $line"
        }
        if {$comma eq ""} {
            return $fields
        }
        set line $rest
    }
}

# Bench output lines that are neither figures nor errors
namespace eval runs {
    variable notes {
        {stopped with timestep too small}
        {^divider (N \d+|restart to N \d+) fails}
        {^the first time error, .* lies outside}
    }
}

# Figures of a command.log as a dict, and its notes. Any other line stops the
# table.
proc runs::bench_log {text} {
    set figures {}
    set notes {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^(\w+)\s*=\s*(\S+)$} $line -> name value] && [runs::finite $value]} {
            dict set figures $name $value
            continue
        }
        set known 0
        foreach pattern $runs::notes {
            if {[regexp $pattern $line]} {
                lappend notes $line
                set known 1
                break
            }
        }
        if {!$known} {
            error "bench log line is not read: $line"
        }
    }
    if {![dict exists $figures cpu_s]} {
        error "bench log has no cpu_s"
    }
    return [list $figures $notes]
}

# A run of one bench: its commit, its state, each place it ran at (the folder
# under spec/BENCH) with its figures and notes, and the rows of values.csv. A
# run whose sign-off output reports a failed bench has the state failed and
# the reason, and its figures are not read.
proc runs::run {folder run bench} {
    set result [dict create run $run bench $bench]
    dict set result commit [string trim [runs::read_text [file join $folder $run.commit]]]
    set output [runs::read_text [file join $folder $run.out]]
    foreach line [split $output \n] {
        if {[regexp -nocase {exited with [1-9]|timed? ?out|traceback} $line]} {
            dict set result state failed
            dict set result reason [string trim $line]
            return $result
        }
    }
    set places [lsort [glob -nocomplain -type d -directory [file join $folder $run spec $bench] *]]
    if {[llength $places] == 0} {
        error "run $run has no folder under spec/$bench"
    }
    set figures {}
    set notes {}
    foreach place $places {
        lassign [runs::bench_log [runs::read_text [file join $place command.log]]] found said
        dict set figures [file tail $place] $found
        lappend notes {*}$said
    }
    dict set result state ran
    dict set result places $figures
    dict set result notes $notes
    dict set result values [runs::values_csv [runs::read_text [file join $folder $run spec values.csv]]]
    return $result
}

# A row value from values.csv at a place, checked against the figure that the
# bench printed there. The place folder is the where column with its spaces
# and equals signs turned into underscores.
proc runs::row_value {run place figures spec} {
    set figure [lindex [split [dict get $spec figure] .] 1]
    if {![dict exists $figures $figure]} {
        error "run [dict get $run run] printed no $figure at $place"
    }
    set matches {}
    foreach row [dict get $run values] {
        lassign $row name where value
        if {$name eq [dict get $spec name] && [string map {{ } _ = _} $where] eq $place} {
            lappend matches $value
        }
    }
    if {[llength $matches] != 1} {
        error "run [dict get $run run]: [llength $matches] values of [dict get $spec name] at $place in values.csv"
    }
    set value [lindex $matches 0]
    set printed [dict get $figures $figure]
    if {abs($value - $printed) > 1e-6 * max(1.0, abs($printed))} {
        error "run [dict get $run run]: values.csv gives [dict get $spec name] = $value at $place, the bench printed $printed"
    }
    return $value
}

# Temperature and other settings of a place folder, such as
# ss_temp_0.0_vdd_0.665_wire_cap_3e-16, with the corner and wire load left out
proc runs::place_text {place} {
    set words [lrange [split $place _] 1 end]
    set text {}
    set index 0
    while {$index < [llength $words]} {
        set word [lindex $words $index]
        if {$word eq "wire" && [lindex $words $index+1] eq "cap"} {
            incr index 3
            continue
        }
        if {$word eq "temp"} {
            lappend text "[runs::number [lindex $words $index+1]] C"
        } elseif {$word eq "vdd"} {
            lappend text "[runs::number [lindex $words $index+1]] V"
        } elseif {$word in {res cap} && [lindex $words $index+1] eq "scale"} {
            lappend text "${word}_scale [runs::number [lindex $words $index+2]]"
            incr index
        } else {
            error "place folder $place has a setting that is not read: $word"
        }
        incr index 2
    }
    return [join $text ", "]
}

proc runs::number {word} {
    if {![string is double -strict $word]} {
        error "setting value is not a number: $word"
    }
    return [expr {$word == round($word) ? int($word) : $word}]
}

# ------------------------------------------------------------------------------
# Text
# ------------------------------------------------------------------------------

proc runs::format_value {value {digits 4}} {
    if {$value eq ""} {
        return ""
    }
    if {![string is double -strict $value]} {
        return $value
    }
    if {$value == round($value) && abs($value) < 1e6} {
        return [expr {int(round($value))}]
    }
    set places [expr {max(0, $digits - 1 - int(floor(log10(abs($value)))))}]
    return [format %.${places}f $value]
}

# A difference to three significant digits, with rounding noise read as zero
proc runs::format_change {value} {
    if {abs($value) < 1e-9} {
        return 0
    }
    return [format %.3g $value]
}

# Commits in a sentence: "commit a", "commits a and b", "commits a, b and c"
proc runs::join_words {commits} {
    if {[llength $commits] == 0} {
        error "no commit to name"
    }
    if {[llength $commits] == 1} {
        return "commit [lindex $commits 0]"
    }
    return "commits [join [lrange $commits 0 end-1] {, }] and [lindex $commits end]"
}

# Corners in the order of the sign-off
proc runs::corner_order {corner0 corner1} {
    set order {tt ss ff}
    return [expr {[lsearch -exact $order $corner0] - [lsearch -exact $order $corner1]}]
}

# reStructuredText grid table from a header and rows of equal length
proc runs::grid_table {header rows} {
    set widths [lmap title $header {string length $title}]
    foreach row $rows {
        if {[llength $row] != [llength $header]} {
            error "table row of [llength $row] cells under [llength $header] titles: $row"
        }
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule  "+[join [lmap width $widths {string repeat - [expr {$width + 2}]}] +]+"
    set title "+[join [lmap width $widths {string repeat = [expr {$width + 2}]}] +]+"
    set lines [list $rule [runs::grid_line $header $widths] $title]
    foreach row $rows {
        lappend lines [runs::grid_line $row $widths] $rule
    }
    return [join $lines \n]
}

proc runs::grid_line {cells widths} {
    set line "|"
    foreach cell $cells width $widths {
        append line " [format %-${width}s $cell] |"
    }
    return $line
}
