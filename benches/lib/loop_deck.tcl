# ==============================================================================
# loop_deck.tcl  woltile loop decks and DCO preset search
# ==============================================================================

source [file join [file dirname [info script]] reference.tcl]

namespace eval loop {
    variable reference_hz 400e6
    variable fine_loads   63

    # At 3.3 ps, 50 steps of a 6 GHz cycle, an open run takes 0.7 of its CPU
    # time at 2 ps. At 5 ps the ring ran 7 % fast and stopped within 1.5 ns,
    # and 4 ps lies too near that edge. WOLTILE_LOOP_STEP_PS sets another
    # step for a step study.
    variable max_step     3.3e-12
    if {[info exists ::env(WOLTILE_LOOP_STEP_PS)]} {
        set max_step $::env(WOLTILE_LOOP_STEP_PS)
        if {![string is double -strict $max_step] || $max_step < 1 || $max_step > 4} {
            error "WOLTILE_LOOP_STEP_PS must be 1 to 4, not '$max_step'"
        }
        set max_step [expr {$max_step * 1e-12}]
    }

    # First time error that the start trim aims at. WOLTILE_LOOP_START_PS
    # sets another aim (60 to 100 ps), as the recorded loop runs of the
    # agreement tests do.
    variable start_aim 80e-12
    if {[info exists ::env(WOLTILE_LOOP_START_PS)]} {
        set start_aim $::env(WOLTILE_LOOP_START_PS)
        if {![string is double -strict $start_aim] || $start_aim < 60 || $start_aim > 100} {
            error "WOLTILE_LOOP_START_PS must be 60 to 100, not '$start_aim'"
        }
        set start_aim [expr {$start_aim * 1e-12}]
    }

    # Maximum step that the last open run of several codes ended at
    variable segments_step {}

    # Steps of a retry after "timestep too small". At ff the preset decks
    # stopped at 3.3 and 2.97 ps within 2.2 ns of their start and ran through
    # at 2.64 ps, so their first retry is at 0.8 of the step. The closed loop
    # at ff stopped at 2.64 ps 32.5 ns in and ran through at 1.98 ps, so its
    # first retry goes there. In the start decks these stops come on divider
    # edges, where the step stays at its maximum because the default chgtol
    # (1e-14 C) keeps the truncation check idle. With a chgtol of 5e-17 the
    # whole ff loop ran through at 3.3 ps, but its phase-step error against
    # the model rose from 5.4 to 24.6 %, so the retries stay.
    variable retry_factors        {1.0 0.8 0.6 0.45}
    variable closed_retry_factors {1.0 0.6 0.45}

    # open runs of several codes: settling after each change, then a window
    # of at least four target periods
    variable segment_settle 0.3e-9
    variable segment_window 0.5e-9

    # Reference edges up to the firing edge come at this period, because the
    # logic only counts them while it writes its registers and the ring is
    # stopped. The stopped ring costs about as much CPU time a nanosecond as
    # the running one.
    variable setup_period   0.5e-9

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

# Maximum steps of a run and its retries
proc loop::steps {{factors {}}} {
    if {[llength $factors] == 0} {
        set factors $loop::retry_factors
    }
    return [lmap factor $factors {format %.4g [expr {$loop::max_step * $factor}]}]
}

proc loop::closed_steps {} {
    return [loop::steps $loop::closed_retry_factors]
}

# Maximum step that run name ended at, from the logs of its stopped tries
proc loop::ended_step {corner name steps} {
    set stopped [glob -nocomplain -directory [dict get $corner dir] $name.stopped_*ps.log]
    return [lindex $steps [llength $stopped]]
}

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
# woltile is measured alone. Given a list of rising edges, the source is a
# PWL through them, each pulse high for half the time to the next edge.
proc loop::reference {first {edges {}}} {
    set period [expr {1.0 / $loop::reference_hz}]
    if {[llength $edges] == 0} {
        set source "pulse(0 {vdd} [expr {$first - 20e-12}] 20p 20p [expr {$period / 2 - 20e-12}] $period)"
    } else {
        set points {0 0}
        foreach edge $edges next [lrange $edges 1 end] {
            set high [expr {($next eq "" ? $period : $next - $edge) / 2}]
            foreach {time level} [list [expr {$edge - 20e-12}] 0 $edge {{vdd}} \
                    [expr {$edge + $high - 20e-12}] {{vdd}} [expr {$edge + $high}] 0] {
                lappend points [format %.9g $time] $level
            }
        }
        set source "pwl([join $points])"
    }
    return [join [list \
        "vdrv      vdrv     0        {vdd}" \
        "vrefsrc   refsrc   0        $source" \
        [reference::driver refsrc ref vdrv 0]] \n]
}

# The stopped ring and its start flops have more than one operating point,
# so the solution starts from the stopped state; the transistor DCO's nodes
# are only held where that block is not behavioural. deck is tile for the
# top netlist, or ring or start for the preset decks, whose blocks are not
# inside xtop.
#
# The TDC's output latches are held at the decisions that they give while
# the ring is stopped. From the operating point they sat at mid-supply, and
# at ff their resolution on the first reference edge stopped every whole
# deck with "timestep too small" at a 3.3 ps step.
proc loop::initial_state {vdd behavioural {deck tile}} {
    set top [expr {$deck eq "tile" ? "xtop." : ""}]
    set line ".ic"
    if {"dco" ni $behavioural} {
        foreach {node level} {vring 1 vgate 1 ring1 0 ring2 1 ring3 0 armed_n 1 fire 0 fire_n 1 stop_n 1 run_n 1} {
            append line " v(${top}xdco.$node)=[expr {$level * $vdd}]"
        }
        append line " v(${top}run)=0"
    }
    if {$deck eq "tile" && "tdc" ni $behavioural} {
        foreach {name level} {lo 0 mid 1 hi 1 flag 1} {
            append line " v(tdc_$name)=[expr {$level * $vdd}] v(xtop.xtdc.${name}_bar)=[expr {(1 - $level) * $vdd}]"
        }
    }
    return [expr {$line eq ".ic" ? "" : $line}]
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

# Blocks of a preset deck, wired and loaded as in the top netlist. The ring
# deck holds the bias, the DCO and the clock buffer, with the divider's clock
# input inverter as a stand-in on osc, because osc is buffered from the ring
# and the frequency needs nothing else. At tt, band 37, fine codes 32 and 16
# ran within 0.006 % of the whole deck with or without a stand-in. The start
# deck adds the divider for the first feedback edge, with the TDC's input
# inverters on ref and clk_fb as stand-ins for the port loads.
proc loop::preset_blocks {deck} {
    set dco [list vdd 0 vbp ref dco_arm start_trim0 start_trim1 start_trim2]
    for {set bit 0} {$bit < 6} {incr bit} { lappend dco band$bit }
    for {set bit 0} {$bit < $loop::fine_loads} {incr bit} { lappend dco fine$bit }
    lappend dco dither osc run
    set lines [list \
        "vdd       vdd      0        {vdd}" \
        "xbias     vdd      0        vbp      bias" \
        "xdco      $dco dco" \
        "xbuf      vdd      0        osc      clk_out  clock_buffer" \
        "cload     clk_out  0        100f"]
    set nets [loop::preset_controls $deck]
    lappend nets vbp osc run
    foreach net $nets {
        lappend lines "cw_$net $net 0 {wire_cap}"
    }
    lappend lines "cw_tile_ref ref 0 {wire_cap}"

    if {$deck eq "ring"} {
        set stand_ins {
            clock_in    osc        clock_bar  slvt 1
        }
    } elseif {$deck eq "start"} {
        lappend lines \
            "xdiv      vdd      0        osc      run      ratio0 ratio1 ratio2 clk_fb clk_sd divider" \
            "cw_clk_fb clk_fb   0        {wire_cap}" \
            "cw_clk_sd clk_sd   0        {wire_cap}" \
            "clogic_fb clk_fb   0        1f" \
            "clogic_sd clk_sd   0        1f"
        set stand_ins {
            ref_in      ref        ref_bar       lvt 4
            clock_in    ref        clock_bar     lvt 2
            fb_in       clk_fb     fb_bar        lvt 4
            fb_dummy_in clk_fb     fb_dummy_bar  lvt 2
        }
    } else {
        error "no preset deck $deck"
    }
    foreach {name in out flavour fins} $stand_ins {
        lappend lines \
            "N${name}_p $out $in vdd vdd pmos_$flavour l=20n nfin=$fins" \
            "N${name}_n $out $in 0 0 nmos_$flavour l=20n nfin=$fins" \
            "cw_$out $out 0 {wire_cap}"
    }
    return [join $lines \n]
}

# Control ports that a preset deck drives
proc loop::preset_controls {deck} {
    set names {}
    foreach name $loop::controls {
        if {[string match tres* $name] || ([string match ratio* $name] && $deck ne "start")} {
            continue
        }
        lappend names $name
    }
    return $names
}

# ------------------------------------------------------------------------------
# Open loop at fixed codes
# ------------------------------------------------------------------------------

# Control levels of one set of codes
proc loop::control_levels {codes} {
    dict with codes {}
    set levels {}
    for {set bit 0} {$bit < 6} {incr bit} { dict set levels band$bit [expr {($band >> $bit) & 1}] }
    for {set bit 0} {$bit < 63} {incr bit} { dict set levels fine$bit [expr {$bit < $fine}] }
    dict set levels dither 0
    for {set bit 0} {$bit < 3} {incr bit} { dict set levels ratio$bit [expr {($ratio >> $bit) & 1}] }
    for {set bit 0} {$bit < 7} {incr bit} { dict set levels tres$bit 1 }
    dict set levels dco_arm 1
    for {set bit 0} {$bit < 3} {incr bit} { dict set levels start_trim$bit [expr {($trim >> $bit) & 1}] }
    return $levels
}

# Control sources for fixed codes, each through 1 kOhm as a logic output.
# changes is a list of times and code dicts, whose codes replace those in
# force from that time on with a 10 ps edge.
proc loop::static_controls {codes {changes {}} {names {}}} {
    if {[llength $names] == 0} {
        set names $loop::controls
    }
    set segments [list [loop::control_levels $codes]]
    set times {}
    set last -1.0
    foreach {time change} $changes {
        if {![string is double -strict $time] || $time <= $last || $time <= 65e-12} {
            error "code change at '$time' is not after the arm edge and the change before it"
        }
        set codes [dict merge $codes $change]
        lappend segments [loop::control_levels $codes]
        lappend times $time
        set last $time
    }

    # arm rises after the operating point, as the logic raises it
    set lines {}
    foreach name $names {
        set values [lmap levels $segments {dict get $levels $name}]
        set level [expr {[lindex $values 0] ? "{vdd}" : "0"}]
        if {$name eq "dco_arm"} {
            set level "pwl(0 0 50p 0 65p {vdd})"
        } elseif {[llength [lsort -unique $values]] > 1} {
            set points [list 0 $level]
            foreach time $times before [lrange $values 0 end-1] after [lrange $values 1 end] {
                if {$before != $after} {
                    lappend points [format %.9g $time] [expr {$before ? "{vdd}" : "0"}]
                    lappend points [format %.9g [expr {$time + 10e-12}]] [expr {$after ? "{vdd}" : "0"}]
                }
            }
            set level "pwl([join $points])"
        }
        lappend lines "vc_$name c_$name 0 $level"
        lappend lines "rc_$name c_$name $name 1k"
    }
    return [join $lines \n]
}

# One open-loop run from a start: the rising edges of the tile clock and the
# time error of the first feedback edge at the TDC ports. A run shorter
# than a reference period gives edges only.
proc loop::open_run {corner root behavioural codes {length ""} {deck start}} {
    set first   200e-12
    set period  [expr {1.0 / $loop::reference_hz}]
    set stop    [expr {$first + ($length eq "" ? $period + 0.3e-9 : $length)}]
    set name    [format "%s_b%02d_f%02d_t%d" [loop::open_prefix $deck] [dict get $codes band] [dict get $codes fine] [dict get $codes trim]]
    set body [join [list \
        [loop::open_blocks $root $deck $first $codes] \
        [loop::initial_state [dict get $corner vdd] $behavioural $deck] \
        ".options method=trap klu" \
        ".tran 1p $stop 0 @step@" \
        ".control" \
        "run" \
        "wrdata [file join [dict get $corner dir] $name.data] v(clk_out) v(ref) v(clk_fb)" \
        ".endc"] \n]
    spice::run_tried $corner $name [loop::steps] $body [loop::behavioural_blocks $root $behavioural]

    set wave  [spice::read_wrdata [file join [dict get $corner dir] $name.data] {v(clk_out) v(ref) v(clk_fb)}]
    set times [dict get $wave time]
    set half  [expr {[dict get $corner vdd] / 2.0}]
    set edges     [measure::crossings $times [dict get $wave v(clk_out)] $half rise]
    set ref_edges [measure::crossings $times [dict get $wave v(ref)] $half rise]
    set fb_edges  [measure::crossings $times [dict get $wave v(clk_fb)] $half rise]

    set dt ""
    if {[llength $ref_edges] >= 2 && [llength $fb_edges] > 0} {
        set dt [expr {[lindex $fb_edges 0] - [lindex $ref_edges 1]}]
    }
    return [dict create edges $edges dt $dt]
}

# Reference, blocks and control sources of an open deck: the top netlist
# (tile) or a preset deck (ring, start)
proc loop::open_blocks {root deck first codes {changes {}}} {
    if {$deck eq "tile"} {
        return [join [list \
            ".include \"[file join $root circuits woltile.sp]\"" \
            [loop::reference $first] \
            [loop::top] \
            [loop::static_controls $codes $changes]] \n]
    }
    return [join [list \
        [loop::reference $first] \
        [loop::preset_blocks $deck] \
        [loop::static_controls $codes $changes [loop::preset_controls $deck]]] \n]
}

proc loop::open_prefix {deck} {
    return [dict get {tile open ring ring start start} $deck]
}

# Delay that a second start adds to the first, from the third rising edge of
# the tile clock. The start trim loads only the firing node, so the ring
# runs the same after its first edge and the first feedback edge moves by
# the same delay. The second edge must agree within 1 ps.
proc loop::start_shift {edges later} {
    foreach list [list $edges $later] {
        if {[llength $list] < 3} {
            error "a start with [llength $list] rising edges, at least 3 needed"
        }
        foreach edge [lrange $list 0 2] {
            if {![string is double -strict $edge]} {
                error "edge time '$edge' is not a number"
            }
        }
    }
    set shift  [expr {[lindex $later 2] - [lindex $edges 2]}]
    set second [expr {[lindex $later 1] - [lindex $edges 1]}]
    if {abs($shift - $second) > 1e-12} {
        error "start delay differs between the second and third edges: [expr {$second * 1e12}] and [expr {$shift * 1e12}] ps"
    }
    return $shift
}

# One open-loop run through several codes: the first set from the start,
# each further one a segment later. Each segment settles and then holds for
# its window, one for all or one a setting. Returns the ring frequency of
# every segment, measured after it has settled.
proc loop::open_segments {corner root behavioural codes settings windows {steps {}} {deck ring}} {
    set first   200e-12
    set count   [llength $settings]
    if {$count == 0} {
        error "no codes for an open run"
    }
    if {[llength $windows] == 1} {
        set windows [lrepeat $count $windows]
    }
    set begins  [loop::segment_begins $first $windows]
    set stop    [expr {[lindex $begins end] + $loop::segment_settle + [lindex $windows end] + 20e-12}]
    set changes {}
    set words   {}
    foreach setting $settings begin $begins index [loop::indices $count] {
        set merged [dict merge $codes $setting]
        lappend words [format "b%02df%02d" [dict get $merged band] [dict get $merged fine]]
        if {$index > 0} {
            lappend changes $begin $setting
        }
    }
    set codes [dict merge $codes [lindex $settings 0]]
    set name "[loop::open_prefix $deck]_[join $words _]_t[dict get $codes trim]"
    if {[llength $steps] == 0} {
        set steps [loop::steps]
    } else {
        append name [format "_s%.2f" [expr {[lindex $steps 0] * 1e12}]]
        set name [string map {. p} $name]
    }
    set body [join [list \
        [loop::open_blocks $root $deck $first $codes $changes] \
        [loop::initial_state [dict get $corner vdd] $behavioural $deck] \
        ".options method=trap klu" \
        ".save v(clk_out)" \
        ".tran 1p $stop 0 @step@" \
        ".control" \
        "run" \
        "wrdata [file join [dict get $corner dir] $name.data] v(clk_out)" \
        ".endc"] \n]
    spice::run_tried $corner $name $steps $body [loop::behavioural_blocks $root $behavioural]
    set loop::segments_step [loop::ended_step $corner $name $steps]

    set wave [spice::read_wrdata [file join [dict get $corner dir] $name.data] {v(clk_out)}]
    return [loop::segment_frequencies [dict get $wave time] [dict get $wave v(clk_out)] \
        [expr {[dict get $corner vdd] / 2.0}] $first $windows]
}

proc loop::indices {count} {
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        lappend result $index
    }
    return $result
}

# Start of each segment
proc loop::segment_begins {first windows} {
    set begins {}
    set begin $first
    foreach window $windows {
        if {![string is double -strict $window] || $window <= 0} {
            error "segment window '$window' is not a positive number"
        }
        lappend begins $begin
        set begin [expr {$begin + $loop::segment_settle + $window}]
    }
    return $begins
}

# Frequency of each segment, from its settling time to its end
proc loop::segment_frequencies {times values level first windows} {
    set result {}
    foreach begin [loop::segment_begins $first $windows] window $windows {
        set from [expr {$begin + $loop::segment_settle}]
        lappend result [measure::frequency $times $values $level $from [expr {$from + $window}]]
    }
    return $result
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
# error lies nearest the aim (loop::start_aim) in size. One run measures
# bands 32, 48 and 16,
# the last over twice the window because it can run at about half the
# target. Each further run measures the pair of bands around the estimate
# at fine codes 32 and 16, until two neighbouring bands bracket the target.
proc loop::choose_preset {corner root behavioural ratio target} {
    set codes  [dict create band 32 fine 32 ratio $ratio trim 0]
    set window [expr {max($loop::segment_window, 4.0 / $target)}]
    set seen   {}
    set fine16 {}
    set settings [lmap band {32 48 16} {dict create band $band fine 32}]
    set windows  [list $window $window [expr {2 * $window}]]
    set steps32 {}
    set steps16 {}
    foreach setting $settings frequency [loop::open_segments $corner $root $behavioural $codes $settings $windows] {
        dict set seen [dict get $setting band] $frequency
        dict set steps32 [dict get $setting band] $loop::segments_step
    }

    for {set try 0} {1} {incr try} {
        lassign [loop::bracket $seen $target] low high
        if {$high - $low == 1 && [dict exists $fine16 $low] && [dict exists $fine16 $high]} {
            break
        }
        if {$low == 63 || $high == 0 || $try == 4} {
            error "no band brackets [expr {$target / 1e9}] GHz at mid fine code"
        }
        set pair [loop::band_pair $seen $target]
        set settings {}
        foreach band $pair {
            if {![dict exists $seen $band]} {
                lappend settings [dict create band $band fine 32]
            }
        }
        foreach band $pair {
            lappend settings [dict create band $band fine 16]
        }
        foreach setting $settings frequency [loop::open_segments $corner $root $behavioural $codes $settings $window] {
            if {[dict get $setting fine] == 32} {
                dict set seen [dict get $setting band] $frequency
                dict set steps32 [dict get $setting band] $loop::segments_step
            } else {
                dict set fine16 [dict get $setting band] $frequency
                dict set steps16 [dict get $setting band] $loop::segments_step
            }
        }
    }
    set best $low
    if {abs([dict get $seen $high] - $target) < abs([dict get $seen $low] - $target)} {
        set best $high
    }

    dict set codes band $best
    set f16 [dict get $fine16 $best]
    set f32 [dict get $seen $best]
    set gain [expr {($f16 - $f32) / 16.0}]
    if {$gain <= 0} {
        error "fine gain is not positive in band $best: [expr {$f16 / 1e9}] GHz at 16, [expr {$f32 / 1e9}] GHz at 32"
    }
    set fine [expr {16 + ($f16 - $target) / $gain}]
    set fine [expr {min(max($fine, 4.0), 59.0)}]

    # Start trim from the first time error at both trim ends, the one whose
    # error lies nearest the aim in size. The run at trim 7 stops after three
    # edges of the ring.
    dict set codes fine [expr {int(round($fine))}]
    dict set codes trim 0
    set run0 [loop::open_run $corner $root $behavioural $codes]
    set dt0  [loop::start_error $run0]
    dict set codes trim 7
    set run7 [loop::open_run $corner $root $behavioural $codes [expr {0.4e-9 + 3.0 / $target}]]
    set dt7  [expr {$dt0 + [loop::start_shift [dict get $run0 edges] [dict get $run7 edges]]}]
    set trim 0
    for {set code 1} {$code <= 7} {incr code} {
        set dt [expr {$dt0 + ($dt7 - $dt0) * $code / 7.0}]
        if {abs(abs($dt) - $loop::start_aim) < abs(abs($dt0 + ($dt7 - $dt0) * $trim / 7.0) - $loop::start_aim)} {
            set trim $code
        }
    }
    set dt_start [expr {$dt0 + ($dt7 - $dt0) * $trim / 7.0}]

    return [dict create band $best fine $fine trim $trim dt_start $dt_start \
        kdco_pct [expr {100.0 * $gain / $target}] frequency_fine16 $f16 frequency_fine32 $f32 \
        step_fine16 [dict get $steps16 $best] step_fine32 [dict get $steps32 $best]]
}

# Highest band below the target and lowest band at or above it among the
# bands seen, -1 and 64 where there is none
proc loop::bracket {seen target} {
    set low  -1
    set high 64
    foreach band [lsort -integer [dict keys $seen]] {
        set frequency [dict get $seen $band]
        if {![string is double -strict $frequency]} {
            error "band $band has no frequency: '$frequency'"
        }
        if {$frequency < $target} {
            set low [expr {max($low, $band)}]
        } else {
            set high [expr {min($high, $band)}]
        }
    }
    if {$low >= $high} {
        error "band frequencies do not rise with the band: $seen"
    }
    return [list $low $high]
}

# Neighbouring bands around the band estimated for the target, inside the
# bracket. The estimate is the inverse quadratic through the three bands
# seen nearest the target in frequency, or the line through two.
proc loop::band_pair {seen target} {
    lassign [loop::bracket $seen $target] low high
    set nearest [lsort -real -index 1 [lmap band [dict keys $seen] {
        list $band [expr {abs([dict get $seen $band] - $target)}]
    }]]
    set points [lmap pair [lrange $nearest 0 2] {lindex $pair 0}]
    if {[llength $points] < 2} {
        error "two bands are needed for an estimate, not [llength $points]"
    }
    set estimate 0.0
    foreach band $points {
        set term $band
        foreach other $points {
            if {$other == $band} {
                continue
            }
            set f  [dict get $seen $band]
            set fo [dict get $seen $other]
            if {$f == $fo} {
                error "bands $band and $other have the same frequency"
            }
            set term [expr {$term * ($target - $fo) / ($f - $fo)}]
        }
        set estimate [expr {$estimate + $term}]
    }
    set lower [expr {max($low, 0)}]
    set upper [expr {min($high, 63) - 1}]
    set band [expr {min(max(int(floor($estimate)), $lower), $upper)}]
    return [list $band [expr {$band + 1}]]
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

    # The logic raises dco_arm on this reference edge after its register
    # writes (edges counted from 0), and the ring fires on the next edge.
    variable arm_after_writes 3
    variable stop_margin      0.1e-9

    # The logic's state trace in the run folder (woltile_cosim.sv), whose
    # name is lower case because ngspice lowercases sim_args
    variable state_trace      loop_state.trace
    variable xspice_trtol     7
}

# Register writes that the logic wrapper makes for a preset, from the line
# it prints at time zero
proc loop::register_writes {text} {
    if {![regexp {woltile_cosim:.*\y(\d+) register writes} $text -> count]} {
        error "no register write count in the logic output: [string range $text 0 200]"
    }
    if {$count < 1} {
        error "the logic writes no register, not even its control register"
    }
    return $count
}

proc loop::logic_arguments {preset ratio} {
    return [list "woltile_cosim.vvp" "+ratio=$ratio" "+band=[dict get $preset band]" \
        "+integ=[format %.6f [dict get $preset fine]]" "+trim=[dict get $preset trim]" "+tres=127"]
}

# Rising reference edges of the closed loop: edges up to the firing edge,
# the first after the arm edge, at the setup period, then the reference
# period to the stop. A phase step {count seconds} delays every edge from
# the count-th after the arm edge on by that time, as a reference that
# steps later.
proc loop::reference_edges {first arm stop {step {}}} {
    set period [expr {1.0 / $loop::reference_hz}]
    if {![string is integer -strict $arm] || $arm < 1} {
        error "arm edge '$arm' is not a positive edge number"
    }
    set later 0.0
    set from  -1
    if {[llength $step] > 0} {
        lassign $step from later
        if {[llength $step] != 2 || ![string is integer -strict $from] || $from < 1
                || ![string is double -strict $later] || abs($later) >= $period / 4} {
            error "phase step is not {count seconds} with a count of at least 1 and under a quarter period: '$step'"
        }
    }
    set edges {}
    set edge  $first
    for {set index 0} {$index <= $arm || $edge <= $stop} {incr index} {
        set count [expr {$index - $arm}]
        lappend edges [expr {$from > 0 && $count >= $from ? $edge + $later : $edge}]
        set edge [expr {$edge + ($index <= $arm ? $loop::setup_period : $period)}]
    }
    return $edges
}

# Stop time of a closed run whose ring fires on the edge after arm and that
# needs rows comparisons after it, with a phase step of step seconds on the
# later edges: one period past the last row, the step where it delays
# edges, and the margin
proc loop::stop_time {arm rows step} {
    set period [expr {1.0 / $loop::reference_hz}]
    foreach {what value} [list "arm edge" $arm rows $rows] {
        if {![string is integer -strict $value] || $value < 1} {
            error "$what '$value' is not a positive count"
        }
    }
    if {![string is double -strict $step] || abs($step) >= $period / 4} {
        error "phase step '$step' is not a number under a quarter period"
    }
    return [expr {$loop::first_edge + ($arm + 1) * $loop::setup_period + ($rows + 1) * $period
                  + max($step, 0.0) + $loop::stop_margin}]
}

# Refuses a run whose reference edges up to the stop time do not close its
# rows: the arm edge, the firing edge, rows comparisons and the edge after
# the last
proc loop::check_edges {edges stop arm rows} {
    set needed [expr {$arm + $rows + 3}]
    set inside 0
    foreach edge $edges {
        if {$edge <= $stop} {
            incr inside
        }
    }
    if {$inside < $needed} {
        error "$inside reference edges up to the stop at $stop s, $needed needed: the run is refused"
    }
}

# The logic's state trace of a closed run (woltile_cosim.sv): one
# {lo mid hi flag integrator fine_word gear gear_count locked} a comparison
# from the first after the firing edge, for rows comparisons. The bits are
# the TDC decisions of that comparison, and the rest the loop filter's state
# after the edge that compares, before the logic has acted on the decision.
proc loop::read_state_trace {path rows} {
    if {![file exists $path]} {
        error "no state trace $path"
    }
    set handle [open $path r]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    set fire  ""
    set last  ""
    set result {}
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 12 || [lindex $words 0] ne "s"} {
            error "state trace line $number is garbled: '$line'"
        }
        foreach word [lrange $words 1 end] {
            if {![string is integer -strict $word] || $word < 0} {
                error "state trace line $number holds a value that is not a count: '$line'"
            }
        }
        lassign [lrange $words 1 end] edge arm lo mid hi flag integrator fine_word gear gear_count locked
        if {$last ne "" && $edge != $last + 1} {
            error "state trace line $number is edge $edge after edge $last"
        }
        set last $edge
        foreach bit [list $arm $lo $mid $hi $flag $locked] {
            if {$bit > 1} {
                error "state trace line $number holds a bit that is not 0 or 1: '$line'"
            }
        }
        if {$fire eq "" && $arm} {
            set fire [expr {$edge + 1}]
        } elseif {$fire ne "" && $edge > $fire && [llength $result] < $rows} {
            lappend result [list $lo $mid $hi $flag $integrator $fine_word $gear $gear_count $locked]
        }
    }
    if {$fire eq ""} {
        error "the state trace $path never arms the ring"
    }
    if {[llength $result] < $rows} {
        error "the state trace $path holds [llength $result] comparisons after the firing edge, $rows needed"
    }
    return $result
}

# Logic outputs that drive the top netlist, each through 1 kOhm with 15 ps
# edges as a cell output would; the others only feed probes.
proc loop::logic {corner preset ratio} {
    set vdd  [dict get $corner vdd]
    set half [expr {$vdd / 2.0}]
    set arguments [list {*}[loop::logic_arguments $preset $ratio] "+trace+$loop::state_trace"]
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

# Whole loop deck. ngspice lowers trtol from 7 to 1 for the whole circuit
# once it holds an XSPICE device, which cut every ring edge into about ten
# steps of 1.2 ps. The bridges and d_cosim integrate no analog state, so
# xtrtol sets it back to 7, as in the open runs.
proc loop::closed_deck {corner root behavioural preset ratio stop {edges {}}} {
    set dir [dict get $corner dir]
    set names {v(ref) v(clk_fb) v(clk_out) v(lock_probe) i(vdd) v(tdc_lo) v(tdc_mid) v(tdc_hi) v(fine_probe) v(dco_arm)}
    return [join [list \
        ".include \"[file join $root circuits woltile.sp]\"" \
        [loop::reference $loop::first_edge $edges] \
        [loop::top] \
        [loop::logic $corner $preset $ratio] \
        [loop::initial_state [dict get $corner vdd] $behavioural] \
        ".options method=trap klu" \
        ".save [join $names]" \
        ".tran 1p $stop 0 @step@" \
        ".control" \
        "set xtrtol=$loop::xspice_trtol" \
        "run" \
        "wrdata [file join $dir loop.data] [join $names]" \
        ".endc"] \n]
}

# ------------------------------------------------------------------------------
# Response of the phase-domain model
# ------------------------------------------------------------------------------

# Centre threshold of the TDC as the loop sees it: midway between the latest
# time error read early (a negative code) and the earliest read late, over
# the cycles given. The fb edge in the loop comes from the divider, not from
# the search's own drivers, which moves every arbiter alike.
proc loop::loop_centre {dts codes} {
    set early {}
    set late  {}
    foreach dt $dts code $codes {
        measure::number "time error" $dt
        if {$code < 0} {
            lappend early $dt
        } elseif {$code > 0} {
            lappend late $dt
        }
    }
    if {[llength $early] == 0 || [llength $late] == 0} {
        error "the loop read [llength $early] early and [llength $late] late codes, so its centre is not bracketed"
    }
    set below [tcl::mathfunc::max {*}$early]
    set above [tcl::mathfunc::min {*}$late]
    return [list [expr {($below + $above) / 2.0}] $below $above]
}

# ------------------------------------------------------------------------------
# Record of a closed run for the model comparison
# ------------------------------------------------------------------------------

namespace eval loop {
    # columns of a record row: the bench's trace (reference edge after the
    # firing edge, time error, code and fine loads read from the waveforms)
    # and the logic's state trace
    variable record_columns {t_ref_s dt_s code fine lo mid hi flag integrator fine_word gear gear_count locked}
    variable record_keys    {preset params ratio cycles step_row step_cycles step_s rows}
}

# Record of a closed run: the model's preset and parameters, the cycle
# counts, the reference step and one row a comparison. code_mismatches counts
# the rows whose code read from the waveforms differs from the decisions that
# the logic took.
proc loop::record {preset params ratio cycles step_row step_cycles step trace states} {
    if {[llength $trace] != [llength $states]} {
        error "[llength $trace] trace rows against [llength $states] state rows"
    }
    set rows {}
    set mismatches 0
    foreach row $trace state $states {
        if {[llength $row] != 4 || [llength $state] != 9} {
            error "a trace row needs 4 values and a state row 9: '$row', '$state'"
        }
        lassign $state lo mid hi
        if {[lindex $row 2] != 2 * ($lo + $mid + $hi) - 3} {
            incr mismatches
        }
        lappend rows [list {*}$row {*}$state]
    }
    set record [dict create preset $preset params $params ratio $ratio cycles $cycles \
        step_row $step_row step_cycles $step_cycles step_s $step rows $rows]
    loop::check_record $record
    dict set record code_mismatches $mismatches
    return $record
}

proc loop::check_record {record} {
    variable record_columns
    variable record_keys
    if {[catch {dict size $record}]} {
        error "the record is not a dict"
    }
    foreach key $record_keys {
        if {![dict exists $record $key]} {
            error "the record has no $key"
        }
    }
    foreach key {ratio cycles step_row step_cycles} {
        set value [dict get $record $key]
        if {![string is integer -strict $value] || $value < 0} {
            error "record $key '$value' is not a count"
        }
    }
    set step [dict get $record step_s]
    if {![string is double -strict $step] || $step == 0} {
        error "record step_s '$step' is not a non-zero number"
    }
    set cycles [dict get $record cycles]
    set step_row [dict get $record step_row]
    set last [expr {$step_row + [dict get $record step_cycles] - 1}]
    if {$cycles < 2 || $step_row <= $cycles || [dict get $record step_cycles] < 4} {
        error "record cycles $cycles, step row $step_row and [dict get $record step_cycles] step cycles do not fit"
    }
    set rows [dict get $record rows]
    if {[llength $rows] < $last} {
        error "the record holds [llength $rows] rows, $last needed"
    }
    set number 0
    foreach row $rows {
        incr number
        if {[llength $row] != [llength $record_columns]} {
            error "record row $number holds [llength $row] values, not [llength $record_columns]: '$row'"
        }
        foreach value $row {
            if {![string is double -strict $value]} {
                error "record row $number holds a value that is not a number: '$row'"
            }
        }
        foreach value [lrange $row 4 7] {
            if {$value ni {0 1}} {
                error "record row $number holds a decision that is not 0 or 1: '$row'"
            }
        }
    }
    model::check_params [dict get $record params]
}

# Column of the record's rows by name
proc loop::record_column {record name} {
    set index [lsearch -exact $loop::record_columns $name]
    if {$index < 0} {
        error "no record column $name"
    }
    return [lmap row [dict get $record rows] {lindex $row $index}]
}

# One key a line and one row a line, with a header that names the run
proc loop::write_record {path record {header {}}} {
    set handle [open $path w]
    foreach line $header {
        puts $handle [string trimright "# $line"]
    }
    puts $handle "# columns: $loop::record_columns"
    puts $handle "set record {}"
    dict for {key value} $record {
        if {$key eq "rows"} {
            continue
        }
        puts $handle [list dict set record $key $value]
    }
    puts $handle "dict set record rows {"
    foreach row [dict get $record rows] {
        puts $handle "    [list $row]"
    }
    puts $handle "}"
    close $handle
}

# The record of a written file, checked; the file sets nothing else
proc loop::read_record {path} {
    if {![file exists $path]} {
        error "no record $path"
    }
    set text [spice::text $path]
    set interp [interp create -safe]
    set status [catch {interp eval $interp $text} message]
    if {$status} {
        interp delete $interp
        error "record $path does not read: $message"
    }
    if {[interp eval $interp {info exists record}] == 0} {
        interp delete $interp
        error "record $path sets no record"
    }
    set record [interp eval $interp {set record}]
    interp delete $interp
    loop::check_record $record
    return $record
}

# ------------------------------------------------------------------------------
# Model against the record
# ------------------------------------------------------------------------------

# Runs the model against a record and compares the two halves of the
# response, each as the largest difference of time errors over its own step:
#
#   approach  the model's free run from the run's preset and first time
#             error, against cycles 1 to the first crossing of zero,
#             normalised by the first time error
#   step      a model run that takes the transistor logic's decisions up to
#             the cycle before the reference step, so that its logic meets
#             the step in the transistor run's state, with its time error set
#             to the transistor's at the step; compared over the step_cycles
#             from the step on, normalised by the step. The first of them is
#             equal by construction and only the later ones count.
#
# The model logic's state at the step (integrator, fine word, gear, gear
# count, lock) must equal the transistor logic's, or the comparison fails.
proc loop::model_response {corner root record} {
    loop::check_record $record
    set period      [expr {1.0 / $loop::reference_hz}]
    set params      [dict get $record params]
    set preset      [dict get $record preset]
    set ratio       [dict get $record ratio]
    set cycles      [dict get $record cycles]
    set step_row    [dict get $record step_row]
    set step_cycles [dict get $record step_cycles]
    set step        [dict get $record step_s]
    set dts         [loop::record_column $record dt_s]
    set last        [expr {$step_row + $step_cycles - 1}]
    set at          [expr {$step_row - 1}]

    # approach
    set free [model::run_preset $corner $root $params $preset $ratio $last]
    set free_dts [lmap row $free {lindex $row 1}]
    set crossing [measure::first_sign_change [lrange $dts 0 [expr {$cycles - 1}]]]
    set start_error [measure::peak_difference \
        [lrange $dts 0 $crossing] [lrange $free_dts 0 $crossing] [expr {abs([lindex $dts 0])}]]

    # step, from the transistor logic's decisions up to the cycle before it
    set replay {}
    foreach row [lrange [dict get $record rows] 0 [expr {$at - 1}]] {
        lappend replay [lrange $row 4 7]
    }
    dict set params replay $replay
    set held [model::run_preset $corner $root $params $preset $ratio $step_row]
    lassign [lindex $held $at] - held_dt - edge
    set realign [expr {$held_dt - [lindex $dts $at]}]
    dict set params reference_steps [list [list [expr {($edge - 0.5) * $period}] [expr {$realign * 1e12}]]]
    set stepped [model::run_preset $corner $root $params $preset $ratio $last model_records]
    if {[lindex $stepped $at 3] != $edge} {
        error "the model's step run compares on edge [lindex $stepped $at 3], its replay run on $edge"
    }

    # The state after the edge of the step's comparison, before the logic has
    # acted on it
    set index [lsearch -exact [dict get $model_records cycle] $edge]
    if {$index < 0 || ![dict exists $model_records states $edge]} {
        error "the model's step run logged no state at edge $edge"
    }
    lassign [dict get $model_records states $edge] integrator gear_count
    set model_state [list $integrator [lindex [dict get $model_records fine_word] $index] \
        [lindex [dict get $model_records gear] $index] $gear_count [lindex [dict get $model_records locked] $index]]
    set want [lrange [lindex [dict get $record rows] $at] 8 12]
    if {$model_state ne $want} {
        error "the model logic meets the step in state {$model_state}, the transistor logic in {$want} (integrator fine_word gear gear_count locked)"
    }
    if {abs([lindex $stepped $at 1] - [lindex $dts $at]) > 0.01e-12} {
        error "the model's step run meets the step at [lindex $stepped $at 1] s, the transistor run at [lindex $dts $at] s"
    }

    set response       [lrange $dts $at [expr {$last - 1}]]
    set model_response [lmap row [lrange $stepped $at [expr {$last - 1}]] {lindex $row 1}]
    set step_rms   [measure::rms_difference [lrange $response 1 end] [lrange $model_response 1 end] [expr {abs($step)}]]
    set step_error [measure::peak_difference [lrange $response 1 end] [lrange $model_response 1 end] [expr {abs($step)}]]
    return [dict create \
        free $free stepped $stepped start_crossing [expr {$crossing + 1}] start_error $start_error \
        step_gear [lindex $want 2] realign [expr {$realign - $step}] step_error $step_error step_rms $step_rms]
}
