# ==============================================================================
# run_figures.test  limits, values and logs read by the study tables
# ==============================================================================

package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root doc run_figures.tcl]
set cases [file join $root tests cases run_figures]

proc close_to {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value is not within $tolerance of $expected"
}

set limits {
kind = "models"

[[corner]]
name    = "tt"
params  = { res_scale = 1.0, wire_cap = 0.15e-15 }

# a comment
[[spec]]
name   = "tuning_low"
figure = "dco.f_low_ghz"
max    = 3.2
unit   = "GHz"
at     = { temp = [0, 105] }

[[spec]]
name    = "jitter_stretch"
figure  = "jitter.rms_ps"
max     = 4
corners = ["tt"]
stretch = true

[[spec]]
name    = "jitter"
figure  = "jitter.rms_ps"
max     = 5
corners = ["tt"]

[[spec]]
name   = "tuning_high"
figure = "dco.f_high_ghz"
min    = 6.0
}

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

test limits-read {every spec table with its bound, corners and stretch} -body {
    lmap spec [runs::limits $limits] {
        list [dict get $spec name] [dict get $spec figure] [runs::limit_text $spec] [dict get $spec stretch]
    }
} -result {{tuning_low dco.f_low_ghz {<= 3.2} 0} {jitter_stretch jitter.rms_ps {<= 4} 1} {jitter jitter.rms_ps {<= 5} 0} {tuning_high dco.f_high_ghz {>= 6.0} 0}}

test limits-corners {a corner list reads as a list} -body {
    dict get [lindex [runs::limits $limits] 1] corners
} -result tt

test limits-project {the locked file of the project is read} -body {
    set specs [runs::limits [runs::read_text [file join $root signoff woltile.limits.toml]]]
    lsort [lmap spec [runs::rows_of $specs dco ss] {dict get $spec name}]
} -result {band_overlap tuning_high tuning_low}

test limits-both {a spec with min and max fails} -body {
    runs::limits "\[\[spec\]\]\nname = \"x\"\nfigure = \"a.b\"\nmin = 1\nmax = 2\n"
} -returnCodes error -match glob -result {*2 of min and max*}

test limits-garbled {a line that is not a key and a value fails} -body {
    runs::limits "\[\[spec\]\]\nname = \"x\"\nfigure = \"a.b\"\nmax 2\n"
} -returnCodes error -match glob -result {*line 4 is not a key and a value*}

test limits-bound-word {a bound that is not a number fails} -body {
    runs::limits "\[\[spec\]\]\nname = \"x\"\nfigure = \"a.b\"\nmax = \"two\"\n"
} -returnCodes error -match glob -result {*not a number*}

test limits-none {a file without spec tables fails} -body {
    runs::limits "kind = \"models\"\n"
} -returnCodes error -match glob -result {*no \[\[spec\]\]*}

test rows-corner {rows of another corner are left out, stretch rows come last} -body {
    set specs [runs::limits $limits]
    list [lmap spec [runs::rows_of $specs jitter tt] {dict get $spec name}] \
        [lmap spec [runs::rows_of $specs jitter ss] {dict get $spec name}] \
        [lmap spec [runs::rows_of $specs dco ss] {dict get $spec name}]
} -result {{jitter jitter_stretch} {} {tuning_low tuning_high}}

# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------

test margin-max {a maximum met gives a positive margin} -body {
    close_to [runs::margin {name a max 3.2} 2.551] 0.649 1e-9
} -result ok

test margin-max-missed {a maximum missed gives a negative margin} -body {
    close_to [runs::margin {name a max 3.2} 3.3] -0.1 1e-9
} -result ok

test margin-min {a minimum met gives a positive margin} -body {
    close_to [runs::margin {name a min 6.0} 7.955] 1.955 1e-9
} -result ok

test margin-min-missed {a minimum missed gives a negative margin} -body {
    close_to [runs::margin {name a min 25} 24.5] -0.5 1e-9
} -result ok

test margin-word {a value that is not a number fails} -body {
    runs::margin {name a min 25} failed
} -returnCodes error -match glob -result {*not a number*}

# ------------------------------------------------------------------------------
# values.csv
# ------------------------------------------------------------------------------

test values-read {rows with their place} -body {
    runs::values_csv "row,where,value,unit,netlist\ntuning_low,tt temp=0 wire_cap=3e-16,2.5515,GHz,schematic\r\n"
} -result {{tuning_low {tt temp=0 wire_cap=3e-16} 2.5515}}

test values-quoted {a quoted field may hold a comma} -body {
    runs::values_csv "row,where,value,unit,netlist\nband_overlap,\"tt, temp=0\",47.38,%,schematic\n"
} -result {{band_overlap {tt, temp=0} 47.38}}

test values-header-only {a header alone gives no rows} -body {
    runs::values_csv "row,where,value,unit,netlist\n"
} -result {}

test values-fields {a short line fails} -body {
    runs::values_csv "row,where,value,unit,netlist\ntuning_low,tt,2.55\n"
} -returnCodes error -match glob -result {*3 fields, not 5*}

test values-word {a value that is not a number fails} -body {
    runs::values_csv "row,where,value,unit,netlist\ntuning_low,tt,n/a,GHz,schematic\n"
} -returnCodes error -match glob -result {*not a number*}

test values-column {a header without a value column fails} -body {
    runs::values_csv "row,where,figure\n"
} -returnCodes error -match glob -result {*no value column*}

test values-empty {an empty file fails} -body {
    runs::values_csv ""
} -returnCodes error -match glob -result {*empty*}

# ------------------------------------------------------------------------------
# Bench logs
# ------------------------------------------------------------------------------

test log-figures {figures and a retry note} -body {
    runs::bench_log "f_low_ghz = 2.5515\ndco_fine stopped with timestep too small at a 1 ps maximum step (log x), run again at 0.8 ps\ncpu_s = 402.1\n"
} -result {{f_low_ghz 2.5515 cpu_s 402.1} {{dco_fine stopped with timestep too small at a 1 ps maximum step (log x), run again at 0.8 ps}}}

test log-divider-note {a divider miss is kept as a note} -body {
    lindex [runs::bench_log "divider N 15 fails at 10 GHz: wrong count\ncpu_s = 30\n"] 1
} -result {{divider N 15 fails at 10 GHz: wrong count}}

test log-garbled {a line that is not read fails} -body {
    runs::bench_log "f_low_ghz = 2.5515\n    while executing\ncpu_s = 1\n"
} -returnCodes error -match glob -result {*not read:*while executing*}

test log-word {a figure that is not a number fails} -body {
    runs::bench_log "f_low_ghz = nan\ncpu_s = 1\n"
} -returnCodes error -match glob -result {*not read: f_low_ghz = nan*}

test log-cpu {a log without cpu_s fails} -body {
    runs::bench_log "f_low_ghz = 2.5515\n"
} -returnCodes error -match glob -result {*no cpu_s*}

# ------------------------------------------------------------------------------
# Places
# ------------------------------------------------------------------------------

test place-temp {temperature with the wire load left out} -body {
    runs::place_text tt_temp_105_wire_cap_3e-16
} -result {105 C}

test place-plain {a corner alone gives no settings} -body {
    runs::place_text tt_wire_cap_1.5e-16
} -result {}

test place-crossing {temperature and supply} -body {
    runs::place_text ss_temp_0.0_vdd_0.665
} -result {0 C, 0.665 V}

test place-passives {resistor and capacitor spread} -body {
    runs::place_text ff_res_scale_1.2_cap_scale_1.2
} -result {res_scale 1.2, cap_scale 1.2}

test place-unknown {a setting that is not read fails} -body {
    runs::place_text tt_seed_3
} -returnCodes error -match glob -result {*not read: seed*}

# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

test run-dco {both temperatures, with the row values checked against the logs} -body {
    set run [runs::run $cases wire-dco-tt-0.3 dco]
    set specs [runs::limits [runs::read_text [file join $root signoff woltile.limits.toml]]]
    set spec [lindex [lmap spec $specs {expr {[dict get $spec name] eq "band_overlap" ? $spec : [continue]}}] 0]
    set values {}
    dict for {place figures} [dict get $run places] {
        lappend values [runs::place_text $place] [runs::row_value $run $place $figures $spec]
    }
    list [dict get $run commit] [dict get $run state] $values
} -result {0000002 ran {{0 C} 47.51 {105 C} 49.85}}

test run-mismatch {a row value that the bench did not print fails} -body {
    set run [runs::run $cases wire-dco-tt-0.3 dco]
    dict set run values [lreplace [dict get $run values] 4 4 {band_overlap {tt temp=0 wire_cap=3e-16} 47.15}]
    set place tt_temp_0_wire_cap_3e-16
    runs::row_value $run $place [dict get $run places $place] {name band_overlap figure dco.overlap_min_pct min 25}
} -returnCodes error -match glob -result {*values.csv gives band_overlap = 47.15*printed 47.51*}

test run-buffer {a run without rows} -body {
    set run [runs::run $cases wire-clock_buffer-tt-0.3 clock_buffer]
    list [dict get $run values] [dict get [dict get $run places] tt_wire_cap_3e-16 duty_pct]
} -result {{} 50.51}

test run-failed {a bench that exited with an error is a failed run} -body {
    set run [runs::run $cases clock_buffer-failed clock_buffer]
    list [dict get $run state] [string match {*exited with 1*} [dict get $run reason]]
} -result {failed 1}

test run-missing {a run without its folder fails} -body {
    runs::run $cases wire-clock_buffer-tt-0.15 clock_buffer
} -returnCodes error -match glob -result {no file *wire-clock_buffer-tt-0.15.commit}

test run-wrong-bench {a run of another bench fails} -body {
    runs::run $cases wire-clock_buffer-tt-0.3 divider
} -returnCodes error -match glob -result {*no folder under spec/divider*}

# ------------------------------------------------------------------------------
# Text
# ------------------------------------------------------------------------------

test format-digits {four significant digits} -body {
    list [runs::format_value 2.55148] [runs::format_value 47.5123] [runs::format_value -0.0012345] [runs::format_value 402.1 4]
} -result {2.551 47.51 -0.001234 402.1}

test format-whole {a whole number prints without decimals} -body {
    list [runs::format_value 1.0000] [runs::format_value 0.0000] [runs::format_value 10] [runs::format_value -3]
} -result {1 0 10 -3}

test format-change {three significant digits, rounding noise as zero} -body {
    list [runs::format_change [expr {0.1243 - 0.1243}]] [runs::format_change -0.0004] \
        [runs::format_change 21.1000001] [runs::format_change [expr {2.2444 - 2.2442}]]
} -result {0 -0.0004 21.1 0.0002}

test join-words {one, two and three commits} -body {
    list [runs::join_words a1] [runs::join_words {a1 b2}] [runs::join_words {a1 b2 c3}]
} -result {{commit a1} {commits a1 and b2} {commits a1, b2 and c3}}

test join-none {no commit fails} -body {
    runs::join_words {}
} -returnCodes error -match glob -result {no commit*}

test corner-order {tt, ss and ff in sign-off order from either start} -body {
    list [lsort -command runs::corner_order {ff ss tt}] [lsort -command runs::corner_order {tt ff ss}]
} -result {{tt ss ff} {tt ss ff}}

test grid-table {cells padded to the widest} -body {
    runs::grid_table {a bb} {{1 2} {333 4}}
} -result {+-----+----+
| a   | bb |
+=====+====+
| 1   | 2  |
+-----+----+
| 333 | 4  |
+-----+----+}

test grid-short {a short row fails} -body {
    runs::grid_table {a bb} {{1}}
} -returnCodes error -match glob -result {*1 cells under 2 titles*}

cleanupTests
