# ==============================================================================
# loop_deck.tcl  woltile loop decks and DCO preset search
# ==============================================================================

namespace eval loop {
    variable reference_hz 400e6
    variable fine_loads   63

    # Steps of 4 ps and more stalled ASAP7 latch decisions. At 2.5 ps the
    # closed loop at ff stopped with "timestep too small" as the arbiters
    # resolved, late in the run, so a retry cost a second run. At 2 ps the
    # loop takes about 10 to 15 % more CPU than at 2.5 ps.
    variable max_step     2e-12

    # control ports of the top netlist, in the order of its port list
    variable controls {}
    foreach bit {0 1 2 3 4 5} { lappend controls band$bit }
    for {set bit 0} {$bit < 63} {incr bit} { lappend controls fine$bit }
    lappend controls dither ratio0 ratio1 ratio2
    foreach bit {0 1 2 3 4 5 6} { lappend controls tres$bit }
    lappend controls dco_arm start_trim0 start_trim1 start_trim2
}

# ------------------------------------------------------------------------------
# Shared deck parts
# ------------------------------------------------------------------------------

# Behavioural subcircuits, which must come ahead of the corner netlist
proc loop::behavioural_blocks {root behavioural} {
    set lines {}
    foreach block $behavioural {
        if {$block ni {dco tdc divider}} {
            error "no behavioural block $block"
        }
        lappend lines ".include \"[file join $root model behavioural $block.sp]\""
    }
    return [join $lines \n]
}

# Reference from a pulse source through the output resistance of a clock
# buffer and two inverters on their own supply, so the supply current of
# woltile is measured alone.
proc loop::reference {first} {
    set period [expr {1.0 / $loop::reference_hz}]
    return [join [list \
        "vdrv      vdrv     0        {vdd}" \
        "vrefsrc   refsrc   0        pulse(0 {vdd} [expr {$first - 20e-12}] 20p 20p [expr {$period / 2 - 20e-12}] $period)" \
        "rref      refsrc   refa     500" \
        "Nrefp1    refb     refa     vdrv     vdrv  pmos_lvt  l=20n nfin=4" \
        "Nrefn1    refb     refa     0        0     nmos_lvt  l=20n nfin=4" \
        "Nrefp2    ref      refb     vdrv     vdrv  pmos_lvt  l=20n nfin=8" \
        "Nrefn2    ref      refb     0        0     nmos_lvt  l=20n nfin=8" \
        "cw_refa   refa     0        {wire_cap}" \
        "cw_refb   refb     0        {wire_cap}" \
        "cw_ref    ref      0        {wire_cap}"] \n]
}

# The stopped ring and its start flops have more than one operating point,
# so the solution starts from the stopped state; the transistor DCO's nodes
# are only held where that block is not behavioural.
proc loop::initial_state {vdd behavioural} {
    if {"dco" in $behavioural} {
        return ""
    }
    set line ".ic"
    foreach {node level} {vring 1 vgate 1 ring1 0 ring2 1 ring3 0 armed_n 1 fire 0 fire_n 1 stop_n 1 run_n 1} {
        append line " v(xtop.xdco.$node)=[expr {$level * $vdd}]"
    }
    return "$line v(xtop.run)=0"
}

# Top netlist and clock load
proc loop::top {} {
    set ports [list vdd 0 ref clk_out {*}$loop::controls tdc_lo tdc_mid tdc_hi tdc_flag clk_ref clk_fb clk_sd]
    return [join [list \
        "vdd       vdd      0        {vdd}" \
        "xtop      $ports woltile" \
        "cload     clk_out  0        100f" \
        "clogic_ref clk_ref 0        2f" \
        "clogic_fb clk_fb   0        1f" \
        "clogic_sd clk_sd   0        1f" \
        "clogic_lo tdc_lo   0        0.5f" \
        "clogic_mid tdc_mid 0        0.5f" \
        "clogic_hi tdc_hi   0        0.5f" \
        "clogic_flag tdc_flag 0      0.5f"] \n]
}

# ------------------------------------------------------------------------------
# Open loop at fixed codes
# ------------------------------------------------------------------------------

# Control levels for fixed codes, each through 1 kOhm as a logic output
proc loop::static_controls {codes} {
    dict with codes {}
    set levels {}
    for {set bit 0} {$bit < 6} {incr bit} { dict set levels band$bit [expr {($band >> $bit) & 1}] }
    for {set bit 0} {$bit < 63} {incr bit} { dict set levels fine$bit [expr {$bit < $fine}] }
    dict set levels dither 0
    for {set bit 0} {$bit < 3} {incr bit} { dict set levels ratio$bit [expr {($ratio >> $bit) & 1}] }
    for {set bit 0} {$bit < 7} {incr bit} { dict set levels tres$bit 1 }
    dict set levels dco_arm 1
    for {set bit 0} {$bit < 3} {incr bit} { dict set levels start_trim$bit [expr {($trim >> $bit) & 1}] }

    # arm rises after the operating point, as the logic raises it
    set lines {}
    foreach name $loop::controls {
        set level [expr {[dict get $levels $name] ? "{vdd}" : "0"}]
        if {$name eq "dco_arm"} {
            set level "pwl(0 0 50p 0 65p {vdd})"
        }
        lappend lines "vc_$name c_$name 0 $level"
        lappend lines "rc_$name c_$name $name 1k"
    }
    return [join $lines \n]
}

# One open-loop run: ring frequency from the tile clock after the start, and
# the time error of the first feedback edge at the TDC ports.
proc loop::open_run {corner root behavioural codes} {
    set first   200e-12
    set period  [expr {1.0 / $loop::reference_hz}]
    set from    [expr {$first + 0.6e-9}]
    set to      [expr {$first + 2.4e-9}]
    set stop    [expr {$first + $period + 0.3e-9}]
    set name    [format "open_b%02d_f%02d_t%d" [dict get $codes band] [dict get $codes fine] [dict get $codes trim]]
    set body [join [list \
        ".include \"[file join $root circuits woltile.sp]\"" \
        [loop::reference $first] \
        [loop::top] \
        [loop::static_controls $codes] \
        [loop::initial_state [dict get $corner vdd] $behavioural] \
        ".options method=trap klu" \
        ".tran 1p $stop 0 @step@" \
        ".control" \
        "run" \
        "wrdata [file join [dict get $corner dir] $name.data] v(clk_out) v(ref) v(clk_fb)" \
        ".endc"] \n]
    spice::run_tried $corner $name [spice::steps_from $loop::max_step] $body [loop::behavioural_blocks $root $behavioural]

    set wave  [spice::read_wrdata [file join [dict get $corner dir] $name.data] {v(clk_out) v(ref) v(clk_fb)}]
    set times [dict get $wave time]
    set half  [expr {[dict get $corner vdd] / 2.0}]
    set frequency [measure::frequency $times [dict get $wave v(clk_out)] $half $from $to]
    set ref_edges [measure::crossings $times [dict get $wave v(ref)] $half rise]
    set fb_edges  [measure::crossings $times [dict get $wave v(clk_fb)] $half rise]
    if {[llength $ref_edges] < 2} {
        error "open run $name: fewer than two reference edges"
    }

    # A band far below the target has no feedback edge inside the run, and
    # only its frequency is used.
    set dt ""
    if {[llength $fb_edges] > 0} {
        set dt [expr {[lindex $fb_edges 0] - [lindex $ref_edges 1]}]
    }
    return [dict create frequency $frequency dt $dt]
}

# Behavioural TDC Tres
proc loop::behavioural_tres {root code} {
    set text [spice::text [file join $root model behavioural tdc.sp]]
    foreach name {tres0_ps tres_step_ps} {
        if {![regexp "\\y$name=(\\S+)" $text -> value($name)] || ![spice::finite $value($name)]} {
            error "no parameter $name in the behavioural TDC"
        }
    }
    return [expr {($value(tres0_ps) + $code * $value(tres_step_ps)) * 1e-12}]
}

# Open-run time error
proc loop::start_error {run} {
    set dt [dict get $run dt]
    if {$dt eq ""} {
        error "open run near the target frequency had no feedback edge"
    }
    return $dt
}

# ------------------------------------------------------------------------------
# Preset search
# ------------------------------------------------------------------------------

# Band whose mid fine code lies nearest the target, the fine code with its
# fraction from the measured fine gain, and the start trim whose first time
# error lies nearest 80 ps in size.
proc loop::choose_preset {corner root behavioural ratio target} {
    set mid 32
    set codes [dict create band 32 fine $mid ratio $ratio trim 0]
    set seen {}
    set band 32
    set low -1
    set high 64
    for {set step 0} {$step < 8} {incr step} {
        dict set codes band $band
        set f [dict get [loop::open_run $corner $root $behavioural $codes] frequency]
        dict set seen $band $f
        if {$f < $target} { set low $band } else { set high $band }
        if {$high - $low <= 1} {
            break
        }
        # secant step from the two nearest bands seen, kept inside the bracket
        set guess [expr {($low + $high) / 2}]
        if {[dict size $seen] >= 2} {
            set bands [lsort -integer [dict keys $seen]]
            set b1 [lindex $bands 0]
            set b2 [lindex $bands end]
            set slope [expr {([dict get $seen $b2] - [dict get $seen $b1]) / double($b2 - $b1)}]
            if {$slope > 0} {
                set guess [expr {int(round($band + ($target - $f) / $slope))}]
            }
        }
        set band [expr {min(max($guess, $low + 1), $high - 1)}]
    }
    if {$low < 0 || $high > 63} {
        error "no band brackets [expr {$target / 1e9}] GHz at mid fine code"
    }
    set best $low
    if {abs([dict get $seen $high] - $target) < abs([dict get $seen $low] - $target)} {
        set best $high
    }

    dict set codes band $best
    dict set codes fine 16
    set f16 [dict get [loop::open_run $corner $root $behavioural $codes] frequency]
    set f32 [dict get $seen $best]
    set gain [expr {($f16 - $f32) / 16.0}]
    if {$gain <= 0} {
        error "fine gain is not positive in band $best: [expr {$f16 / 1e9}] GHz at 16, [expr {$f32 / 1e9}] GHz at 32"
    }
    set fine [expr {16 + ($f16 - $target) / $gain}]
    set fine [expr {min(max($fine, 4.0), 59.0)}]

    # start trim from the first time error at both trim ends
    dict set codes fine [expr {int(round($fine))}]
    dict set codes trim 0
    set dt0 [loop::start_error [loop::open_run $corner $root $behavioural $codes]]
    dict set codes trim 7
    set dt7 [loop::start_error [loop::open_run $corner $root $behavioural $codes]]
    set trim 0
    for {set code 1} {$code <= 7} {incr code} {
        set dt [expr {$dt0 + ($dt7 - $dt0) * $code / 7.0}]
        if {abs(abs($dt) - 80e-12) < abs(abs($dt0 + ($dt7 - $dt0) * $trim / 7.0) - 80e-12)} {
            set trim $code
        }
    }
    set dt_start [expr {$dt0 + ($dt7 - $dt0) * $trim / 7.0}]

    return [dict create band $best fine $fine trim $trim dt_start $dt_start \
        kdco_pct [expr {100.0 * $gain / $target}] frequency_fine16 $f16 frequency_fine32 $f32]
}

# ------------------------------------------------------------------------------
# Waveform helpers
# ------------------------------------------------------------------------------

# Waveform value at a time
proc loop::sample {times values time} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$time < [lindex $times 0] || $time > [lindex $times $high]} {
        error "sample time $time lies outside the waveform"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} { set low $middle } else { set high $middle }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Time error paired with a reference edge, or an empty string
proc loop::error_at {errors edge} {
    foreach pair $errors {
        if {abs([lindex $pair 0] - $edge) < 1e-15} {
            return [lindex $pair 1]
        }
    }
    return ""
}

proc loop::write_trace {path trace} {
    set handle [open $path w]
    puts $handle "t_ref_ns,dt_ps,code,fine"
    foreach row $trace {
        lassign $row edge dt code fine
        set dt_ps [expr {$dt eq "" ? "" : [format %.3f [expr {$dt * 1e12}]]}]
        puts $handle [format "%.4f,%s,%d,%.3f" [expr {$edge * 1e9}] $dt_ps $code $fine]
    }
    close $handle
}

# ------------------------------------------------------------------------------
# Closed loop: the logic in d_cosim
# ------------------------------------------------------------------------------

namespace eval loop {
    # d_cosim pins of woltile_cosim, first pin on the most significant bit
    variable logic_inputs {clk_ref clk_fb clk_sd tdc_lo tdc_mid tdc_hi tdc_flag rst}
    variable logic_outputs {}
    foreach bit {5 4 3 2 1 0} { lappend logic_outputs band$bit }
    for {set bit 62} {$bit >= 0} {incr bit -1} { lappend logic_outputs fine$bit }
    lappend logic_outputs dither ratio2 ratio1 ratio0
    foreach bit {6 5 4 3 2 1 0} { lappend logic_outputs tres$bit }
    lappend logic_outputs dco_arm start_trim2 start_trim1 start_trim0
    lappend logic_outputs locked gear1 gear0 code_lo code_mid code_hi

    # reference cycles from reset release to the firing edge, then the run
    variable reset_release 0.3e-9
    variable first_edge    0.5e-9
}

# Logic outputs that drive the top netlist, each through 1 kOhm with 15 ps
# edges as a cell output would; the others only feed probes.
proc loop::logic {corner preset ratio} {
    set vdd  [dict get $corner vdd]
    set half [expr {$vdd / 2.0}]
    set arguments [list "woltile_cosim.vvp" "+ratio=$ratio" "+band=[dict get $preset band]" \
        "+integ=[format %.6f [dict get $preset fine]]" "+trim=[dict get $preset trim]" "+tres=127"]
    set quoted [join [lmap word $arguments {string cat \" $word \"}] " "]

    set lines [list \
        ".model logic_in  adc_bridge in_low=$half in_high=$half rise_delay=1e-12 fall_delay=1e-12" \
        ".model logic_out dac_bridge out_low=0 out_high=$vdd out_undef=0 input_load=1e-15 t_rise=15e-12 t_fall=15e-12" \
        ".model ctrl d_cosim simulation=\"ivlng\" delay=40e-12 sim_args=\[$quoted\]" \
        "vrst rst 0 pwl(0 0 $loop::reset_release 0 [expr {$loop::reset_release + 20e-12}] $vdd)"]
    set digital_in  [lmap name $loop::logic_inputs {string cat d_ $name}]
    set digital_out [lmap name $loop::logic_outputs {string cat o_ $name}]
    lappend lines "alogic_in \[$loop::logic_inputs\] \[$digital_in\] logic_in"
    lappend lines "alogic \[$digital_in\] \[$digital_out\] ctrl"
    lappend lines "alogic_out \[$digital_out\] \[[lmap name $loop::logic_outputs {string cat q_ $name}]\] logic_out"

    foreach name $loop::logic_outputs {
        if {$name in $loop::controls} {
            lappend lines "rq_$name q_$name $name 1k"
        }
    }
    lappend lines "rq_locked q_locked lock_probe 1k" "clock_probe lock_probe 0 1f"
    set terms {}
    for {set bit 0} {$bit < $loop::fine_loads} {incr bit} {
        lappend terms "v(fine$bit)"
    }
    lappend lines "bfine_probe fine_probe 0 v=[join $terms +]"
    return [join $lines \n]
}

# Whole loop deck
proc loop::closed_deck {corner root behavioural preset ratio stop} {
    set dir [dict get $corner dir]
    set names {v(ref) v(clk_fb) v(clk_out) v(lock_probe) i(vdd) v(tdc_lo) v(tdc_mid) v(tdc_hi) v(fine_probe) v(dco_arm)}
    return [join [list \
        ".include \"[file join $root circuits woltile.sp]\"" \
        [loop::reference $loop::first_edge] \
        [loop::top] \
        [loop::logic $corner $preset $ratio] \
        [loop::initial_state [dict get $corner vdd] $behavioural] \
        ".options method=trap klu" \
        ".save [join $names]" \
        ".tran 1p $stop 0 @step@" \
        ".control" \
        "run" \
        "wrdata [file join $dir loop.data] [join $names]" \
        ".endc"] \n]
}
