# ==============================================================================
# tdc_search.tcl  TDC fixture and arbiter threshold search
# ==============================================================================

source [file join [file dirname [info script]] spice.tcl]
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] mismatch.tcl]
source [file join [file dirname [info script]] reference.tcl]

namespace eval tdc {
    # With trap, ASAP7 stops now and then with "timestep too small" as a
    # latch resolves: at steps of 4 ps and more, and at the default abstol
    # (1 pA) and chgtol (10 fC) at any step. rshunt (1 GOhm on every node),
    # abstol of 0.1 nA and chgtol of 0.1 aC make it rare at 3 ps, and a run
    # that stops is tried again with the next smaller step. Gmin stepping is
    # skipped, because at code 0 it fails slowly on the unit loads held off
    # and source stepping finds the operating point at once.
    variable options ".options abstol=1e-10 chgtol=1e-16 rshunt=1e9 gminsteps=0"
    variable steps   {2.5e-12 2e-12 1.5e-12}
    variable ramp    15e-12
    variable edge    60e-12

    # The divider's output stage brings fb to its port 12 to 21 ps after the
    # reference driver brings ref to its own, so a threshold 20 ps early at
    # the ports needs the fb source about 40 ps ahead of the ref source. In a
    # search deck the ref source rises ref_lag after the edge time and the fb
    # source at the edge time plus dt, which keeps every fb source after the
    # start of the run.
    variable ref_lag 25e-12

    # Every search bisects a window of 2.4 ps around the threshold that the
    # tap delays predict, five halvings to 0.075 ps. The searches run at a
    # 1 ps maximum step, because at 2.5 ps the thresholds at code 8 move by
    # up to 0.25 ps and the spacing by 11 %.
    variable window       1.2e-12
    variable halvings     5
    variable search_steps {1e-12 0.8e-12 0.6e-12}

    # With mismatch the seed's own tap delays place the window, but the
    # offsets of an arbiter's own devices move its threshold by up to a few
    # ps more. A seeded search bisects 6.4 ps, six halvings to 0.1 ps, and
    # is run again at twice and four times the width if it does not bracket.
    variable seeded_window   3.2e-12
    variable seeded_halvings 6

    # A probe lasts until the later input of its arbiter has risen, plus the
    # time the arbiter and output latch take at the slowest corner.
    variable decide 60e-12

    variable outputs {lo mid hi flag}
}

# ------------------------------------------------------------------------------
# Fixture
# ------------------------------------------------------------------------------

proc tdc::pwl {points} {
    set words {}
    foreach {time level} $points {
        lappend words [format "%.6e %s" $time $level]
    }
    return "pwl([join $words { }])"
}

proc tdc::wire {net} {
    return [format "Cw_%-12s %-16s 0  {wire_cap}" $net $net]
}

# ref and fb are driven and loaded as in the top netlist. ref comes through
# the reference driver of the tile's benches and carries the DCO start flop's
# gates (pmos 4 fins, nmos 5 fins) and two wires, the bench's and the top
# netlist's. fb comes through the divider's output stage and carries the
# logic's clk_fb input of 1 fF and the top netlist's wire. The code bits
# come through 1 kOhm, as from a logic output.
proc tdc::fixture {vdd ref_source fb_source code_sources} {
    set lines {}
    lappend lines "Vbench vdd 0 {vdd}"
    lappend lines "Vtdc   vdd_tdc 0 {vdd}"

    lappend lines "" "* ref: reference driver, DCO start flop and wires"
    lappend lines "Vref_source ref_source 0 $ref_source"
    lappend lines [reference::driver ref_source ref vdd 0]
    lappend lines \
        "Nstart_ref_p     start_ref        ref              vdd  vdd  pmos_lvt  l=20n  nfin=4" \
        "Nstart_ref_n     start_ref        ref              0    0    nmos_lvt  l=20n  nfin=5" \
        [tdc::wire start_ref] "Cw_top_ref       ref              0  {wire_cap}"

    lappend lines "" "* fb: the divider's output stage, the logic's clk_fb input and the wire"
    lappend lines "Vfb_source  fb_source  0 $fb_source"
    lappend lines "Xfb_out          vdd              0                fb_source        vdd  fb  divider_output"
    lappend lines "Clogic_fb        fb               0  {1e-15*cap_scale}" [tdc::wire fb]

    lappend lines "" "* Tres code"
    foreach bit {0 1 2 3 4 5 6} source $code_sources {
        lappend lines "Vtres${bit}_source tres${bit}_source 0 $source"
        lappend lines "Rtres${bit} tres${bit}_source tres${bit} {1e3*res_scale}"
        lappend lines [tdc::wire tres$bit]
    }

    # The output latches and the early hold start cleared. Left to the
    # operating point they sit at their metastable point, which also takes
    # long to find.
    lappend lines "" "* device under test"
    lappend lines "Xtdc vdd_tdc 0 ref fb tres0 tres1 tres2 tres3 tres4 tres5 tres6 lo mid hi flag clk_ref tdc"
    set nodes {}
    foreach latch {lo mid hi flag hold late} {
        lappend nodes "v(xtdc.$latch)=0" "v(xtdc.${latch}_bar)=$vdd"
    }
    lappend lines ".ic [join $nodes { }]"

    lappend lines "" "* logic inputs of 0.5 fF, and 5 fF of clock"
    foreach output {lo mid hi flag} {
        lappend lines "C${output}_input $output 0 {0.5e-15*cap_scale}" [tdc::wire $output]
    }
    lappend lines "Cclock_input clk_ref 0 {5e-15*cap_scale}" [tdc::wire clk_ref]
    return [join $lines \n]
}

# Retry at smaller steps
interp alias {} tdc::run_tried {} spice::run_tried

# Tres code as bit parameters
proc tdc::code_params {vdd code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 127} {
        error "Tres code $code is not in 0..127"
    }
    set lines {}
    for {set bit 0} {$bit < 7} {incr bit} {
        lappend lines "alterparam bit$bit = [expr {(($code >> $bit) & 1) * $vdd}]"
    }
    return $lines
}

# One edge pair, the fb source dt after the ref source less ref_lag
proc tdc::edge_deck {vdd {edge ""}} {
    variable ramp
    if {$edge eq ""} {
        set edge $tdc::edge
    }
    set start    [expr {$edge + $tdc::ref_lag}]
    set ref_edge [tdc::pwl [list 0 0 $start 0 [expr {$start + $ramp}] $vdd]]
    set fb_edge  "pwl(0 0 {$edge+dt} 0 {$edge+dt+$ramp} $vdd)"
    set bits {}
    for {set bit 0} {$bit < 7} {incr bit} {
        lappend bits "{bit$bit}"
    }
    return [join [list \
        ".param dt=0 bit0=0 bit1=0 bit2=0 bit3=0 bit4=0 bit5=0 bit6=0" \
        [tdc::fixture $vdd $ref_edge $fb_edge $bits]] \n]
}

# ------------------------------------------------------------------------------
# Decisions
# ------------------------------------------------------------------------------

# Number of wrong decisions of one output: its level at each capture time
# against the expected bit.
proc tdc::wrong_decisions {times values level captures expected} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "[llength $times] times and [llength $values] values"
    }
    if {[llength $captures] != [llength $expected] || [llength $captures] == 0} {
        error "[llength $captures] capture times and [llength $expected] expected bits"
    }
    set wrong 0
    foreach capture $captures bit $expected {
        if {$bit ni {0 1}} {
            error "expected bit $bit is neither 0 nor 1"
        }
        if {![spice::finite $capture] || $capture < [lindex $times 0] || $capture > [lindex $times end]} {
            error "capture time $capture lies outside the waveform"
        }
        set index [lsearch -sorted -real -bisect $times $capture]
        set value [lindex $values $index]
        if {![spice::finite $value]} {
            error "output value $value is not a number"
        }
        if {($value > $level) != $bit} {
            incr wrong
        }
    }
    return $wrong
}

# ------------------------------------------------------------------------------
# Tap delays
# ------------------------------------------------------------------------------

# Arbiter inputs, ref side first
proc tdc::taps {output} {
    switch -- $output {
        lo   {return {xtdc.ref_lo xtdc.fb_lo}}
        mid  {return {xtdc.ref_mid xtdc.fb_mid}}
        hi   {return {xtdc.ref_hi xtdc.fb_hi}}
        flag {return {xtdc.ref_flag xtdc.fb_flag}}
    }
    error "no TDC output $output"
}

# Threshold that the tap delays of one edge pair predict for each output (the
# ref path delay less the fb path delay), the time by which both inputs of
# its arbiter have risen, and the skew of the port crossings (fb less ref),
# from the columns of a wrdata file. The drivers of ref and fb differ, so the
# sources are dt apart while the ports are dt plus the skew apart.
proc tdc::predict {waves half} {
    set times [dict get $waves time]
    foreach port {ref fb} {
        set found [measure::crossings $times [dict get $waves $port] $half rise]
        if {[llength $found] != 1} {
            error "port $port rises [llength $found] times in a tap run"
        }
        set port_rise($port) [lindex $found 0]
    }
    set result {}
    foreach output $tdc::outputs {
        lassign [tdc::taps $output] ref_tap fb_tap
        foreach side {ref fb} tap [list $ref_tap $fb_tap] {
            set found [measure::crossings $times [dict get $waves $tap] $half rise]
            if {[llength $found] != 1} {
                error "$tap rises [llength $found] times in a tap run"
            }
            set tap_rise($side) [lindex $found 0]
        }
        set predicted [expr {($tap_rise(ref) - $port_rise(ref)) - ($tap_rise(fb) - $port_rise(fb))}]
        dict set result $output [list $predicted [expr {max($tap_rise(ref), $tap_rise(fb))}] \
            [expr {$port_rise(fb) - $port_rise(ref)}]]
    }
    return $result
}

# Tap runs at dt = 0
proc tdc::tap_runs {corner codes} {
    return [dict get [tdc::tap_cases $corner $codes {nominal {}} tdc_taps] nominal]
}

# Tap runs of several cases, such as seeds. options are added to the
# fixture's own.
proc tdc::tap_cases {corner codes cases name {edge ""} {stop 400e-12} {options ""}} {
    set vdd  [dict get $corner vdd]
    set dir  [dict get $corner dir]
    set nets {ref fb}
    foreach output $tdc::outputs {
        lappend nets {*}[tdc::taps $output]
    }
    set vectors {}
    foreach net $nets {
        lappend vectors "v($net)"
    }
    set control {}
    dict for {case lines} $cases {
        lappend control {*}$lines
        foreach code $codes {
            lappend control {*}[tdc::code_params $vdd $code] \
                "reset" \
                "tran 1p $stop 0 @step@" \
                "wrdata [file join $dir ${name}_${case}_$code.dat] [join $vectors { }]"
        }
    }
    tdc::run_tried $corner $name $tdc::steps [join [list \
        [tdc::edge_deck $vdd $edge] "" [string trim "$tdc::options $options"] \
        ".control" [join $control \n] ".endc"] \n]

    set result {}
    dict for {case lines} $cases {
        foreach code $codes {
            set waves [spice::read_wrdata [file join $dir ${name}_${case}_$code.dat] $nets]
            dict set result $case $code [tdc::predict $waves [expr {$vdd / 2.0}]]
        }
    }
    return $result
}

# ------------------------------------------------------------------------------
# Bisection
# ------------------------------------------------------------------------------

# Control lines of one search. An output at 1 means dt is above its
# threshold. A decision never seen in the bisection is tried at its end of
# the window, and the echo line carries the final bracket and whether each
# decision was seen.
proc tdc::search_control {name output low high halvings length {step @step@}} {
    set probe [list \
        "reset" \
        "tran 1p $length 0 $step" \
        "let level = v($output)\[length(time) - 1\]"]
    set lines [list \
        "let low = $low" \
        "let high = $high" \
        "let seen_zero = 0" \
        "let seen_one = 0" \
        "let count = 0" \
        "while count < $halvings" \
        "  let probe = (low + high) / 2" \
        "  alterparam dt = \$&probe" \
        {*}[lmap line $probe {string cat "  " $line}] \
        "  if level gt half" \
        "    let high = probe" \
        "    let seen_one = 1" \
        "  else" \
        "    let low = probe" \
        "    let seen_zero = 1" \
        "  end" \
        "  let count = count + 1" \
        "end"]
    foreach {seen end test} {seen_one high gt seen_zero low le} {
        lappend lines \
            "if $seen eq 0" \
            "  alterparam dt = \$&$end" \
            {*}[lmap line $probe {string cat "  " $line}] \
            "  if level $test half" \
            "    let $seen = 1" \
            "  end" \
            "end"
    }
    lappend lines "echo search $name \$&low \$&high \$&seen_zero \$&seen_one"
    return $lines
}

# Threshold (ps) of one search from its echo line. A search that never saw
# both decisions did not bracket its threshold and fails.
proc tdc::search_result {log name} {
    set pattern "^search [spice::quote $name] (\\S+) (\\S+) (\\S+) (\\S+)\\s*$"
    if {![regexp -line $pattern $log -> low high zero one]} {
        error "search $name left no result"
    }
    foreach word [list $low $high $zero $one] {
        if {![spice::finite $word]} {
            error "search $name left a value that is not a number: $word"
        }
    }
    if {$high < $low} {
        error "search $name ended with its bracket reversed"
    }
    if {!$zero || !$one} {
        error [format "search %s did not bracket its threshold in \[%.3f, %.3f\] ps" \
            $name [expr {$low * 1e12}] [expr {$high * 1e12}]]
    }
    return [expr {($low + $high) / 2.0 * 1e12}]
}

# ------------------------------------------------------------------------------
# Thresholds
# ------------------------------------------------------------------------------

# dt (ps) at which each output changes from 0 to 1, for each code: a dict of
# code to a dict of output to threshold. One deck runs every search. A seed
# name gives the thresholds with that seed's mismatch drawn into the TDC.
proc tdc::thresholds {corner codes outputs {seed ""}} {
    if {$seed eq ""} {
        return [dict get [tdc::threshold_cases $corner $codes $outputs {nominal {}} tdc {}] nominal]
    }
    set settings [dict create window $tdc::seeded_window halvings $tdc::seeded_halvings widen 2]
    return [dict get [tdc::seeded_thresholds $corner $codes $outputs [list $seed] tdc_seeded $settings] $seed]
}

# Thresholds of several seeds, a dict of seed to code to output to
# threshold, from one tap deck and one search deck. The netlist of each seed
# is written to the run folder as <name>_<seed>.sp. The decks include one copy
# with an offset parameter on every transistor, which alterparam loads with
# the same draws. The seed "nominal" sets every offset to 0.
proc tdc::seeded_thresholds {corner codes outputs seeds name settings} {
    if {[llength $seeds] == 0} {
        error "no seed to search"
    }
    if {![dict exists $corner vt_sigma_fin]} {
        error "the corner gives no vt_sigma_fin (SIGNOFF_VT_SIGMA_FIN)"
    }
    set sigma_fin [dict get $corner vt_sigma_fin]
    set dir       [dict get $corner dir]
    set text      [spice::text [dict get $corner netlist]]

    lassign [mismatch::param_netlist $text tdc] param_text names
    set cases [dict create]
    foreach seed $seeds {
        if {![regexp {^\w+$} $seed] || [dict exists $cases $seed]} {
            error "seed name '$seed' is not a single word or is given twice"
        }
        if {$seed eq "nominal"} {
            set offsets [dict map {device parameter} $names {expr 0.0}]
        } else {
            lassign [mismatch::draw_netlist $text tdc $seed $sigma_fin] drawn offsets
            tdc::write_file [file join $dir ${name}_$seed.sp] $drawn
        }
        dict set cases $seed [mismatch::alter_lines $names $offsets]
    }
    set param_netlist [file join $dir ${name}_offsets.sp]
    tdc::write_file $param_netlist $param_text
    dict set corner netlist $param_netlist
    return [tdc::threshold_cases $corner $codes $outputs $cases $name $settings]
}

proc tdc::write_file {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}

# Searches of every case, code and output in one deck. The settings may
# replace the window (half width around the threshold that the tap delays
# predict) and the halvings, each a number or a dict of output to number, the
# maximum steps of the searches, the time of the edges and the length of the
# tap runs, and may give a bias (s) for each output, added to the predicted
# threshold. With widen = N, a search that does not bracket its threshold is
# run again in a further deck with the window doubled and one more halving,
# up to N times, and fails after that. Outputs listed in coarse are searched
# at 2.5 times the deck's step. The probes save only the outputs, which takes
# a third off their time. options are added to the fixture's options line of
# every deck, the tap runs' included.
proc tdc::threshold_cases {corner codes outputs cases name settings} {
    tdc::search_counts $codes $outputs $settings
    set predicted [tdc::tap_cases $corner $codes $cases ${name}_taps \
        [tdc::setting $settings edge $tdc::edge] [tdc::setting $settings tap_stop 400e-12] \
        [tdc::setting $settings options {}]]
    return [tdc::search_cases $corner $codes $outputs $cases $name $settings $predicted]
}

# Window and halvings of each output
proc tdc::search_counts {codes outputs settings} {
    if {[llength $codes] == 0 || [llength $outputs] == 0} {
        error "no code or no output to search"
    }
    set result {}
    foreach key {window halvings} default [list $tdc::window $tdc::halvings] type {double integer} {
        set value [tdc::setting $settings $key $default]
        foreach output $outputs {
            tdc::taps $output
            if {[string is $type -strict $value]} {
                dict set result $output $key $value
            } elseif {[dict exists $value $output]} {
                dict set result $output $key [dict get $value $output]
            } else {
                error "no $key for output $output"
            }
        }
    }
    return $result
}

# Searches around the thresholds of a tap run (tdc::tap_cases). Each search
# moves the fb source against the ref source, and its threshold is given as
# the time from the ref port's crossing to the fb port's, which adds the port
# skew of the tap run at dt = 0.
proc tdc::search_cases {corner codes outputs cases name settings predicted} {
    set counts  [tdc::search_counts $codes $outputs $settings]
    set steps   [tdc::setting $settings steps    $tdc::search_steps]
    set edge    [tdc::setting $settings edge     $tdc::edge]
    set bias    [tdc::setting $settings bias     {}]
    set widen   [tdc::setting $settings widen    0]
    set coarse  [tdc::setting $settings coarse   {}]
    set options [tdc::setting $settings options  {}]
    set vdd     [dict get $corner vdd]

    set open {}
    dict for {case lines} $cases {
        foreach code $codes {
            foreach output $outputs {
                lappend open [list $case $code $output]
            }
        }
    }
    set result {}
    set skews  {}
    for {set try 0} {[llength $open] > 0} {incr try} {
        set scale   [expr {2 ** $try}]
        set control [list "save [join [lmap output $outputs {string cat v( $output )}] { }]" \
            "let half = [expr {$vdd / 2.0}]" \
            "let coarse_step = 2.5 * @step@"]
        set last    ""
        foreach search $open {
            lassign $search case code output
            if {[list $case $code] ne $last} {
                lappend control "" "* $case, code $code" {*}[dict get $cases $case] \
                    {*}[tdc::code_params $vdd $code]
                set last [list $case $code]
            }
            lassign [dict get $predicted $case $code $output] centre inputs skew
            if {[dict exists $bias $output]} {
                set centre [expr {$centre + [dict get $bias $output]}]
            }
            set centre [expr {$centre - $skew}]
            dict set skews $search $skew
            set half_width [expr {[dict get $counts $output window] * $scale}]
            set step [expr {$output in $coarse ? {$&coarse_step} : {@step@}}]
            lappend control {*}[tdc::search_control ${case}_${output}_$code $output \
                [expr {$centre - $half_width}] [expr {$centre + $half_width}] \
                [expr {[dict get $counts $output halvings] + $try}] \
                [expr {$inputs + $half_width + $tdc::decide}] $step]
        }
        set deck [expr {$try == 0 ? "${name}_search" : "${name}_search_wider$try"}]
        set log  [tdc::run_tried $corner $deck $steps [join [list \
            [tdc::edge_deck $vdd $edge] "" [string trim "$tdc::options $options"] \
            ".control" [join $control \n] ".endc"] \n]]

        set left {}
        foreach search $open {
            lassign $search case code output
            if {[catch {tdc::search_result $log ${case}_${output}_$code} value]} {
                if {$try < $widen && [string match "*did not bracket*" $value]} {
                    lappend left $search
                    continue
                }
                error $value
            }
            dict set result $case $code $output [expr {$value + [dict get $skews $search] * 1e12}]
        }
        if {[llength $left] > 0} {
            puts stderr "[llength $left] searches of $name did not bracket and run again in a window twice as wide"
        }
        set open $left
    }
    return $result
}

# Thresholds (ps) of each output at one code without mismatch, and each
# threshold less its tap prediction (s), the bias for seeded searches
proc tdc::search_bias {corner code outputs name settings} {
    tdc::search_counts [list $code] $outputs $settings
    set cases     {nominal {}}
    set predicted [tdc::tap_cases $corner [list $code] $cases ${name}_taps \
        [tdc::setting $settings edge $tdc::edge] [tdc::setting $settings tap_stop 400e-12] \
        [tdc::setting $settings options {}]]
    set found [dict get [tdc::search_cases $corner [list $code] $outputs $cases $name $settings $predicted] \
        nominal $code]
    set result {}
    foreach output $outputs {
        dict set result $output [expr {[dict get $found $output] * 1e-12 \
            - [lindex [dict get $predicted nominal $code $output] 0]}]
    }
    return [list $found $result]
}

proc tdc::setting {settings key default} {
    if {[dict exists $settings $key]} {
        return [dict get $settings $key]
    }
    return $default
}
