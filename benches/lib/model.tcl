# ==============================================================================
# model.tcl  phase-domain loop of woltile in ngspice
# ==============================================================================

namespace eval model {
    variable reference_hz 400e6
    variable period_ps    2500.0

    # Steps of at most a quarter period keep clk_fb (at most about 600 MHz)
    # resolved. The reference is a digital oscillator, so it adds no analog
    # ramps, whose breakpoints would cut every step after them.
    variable max_step     625e-12
    variable ref_delay    5e-12
    variable logic_delay  20e-12
    variable code_edge    100e-12
    variable edge_lead    4e-12

    # script addresses of the model controls in woltile_model.sv
    variable op_slot  16
    variable op_wait  17
    variable op_read  18
    variable op_end   19
    variable op_stop  20
    variable op_tres  21

    # d_cosim output pins in declared order, first pin on the top bit
    variable outputs {}
    foreach bit {5 4 3 2 1 0}                 { lappend outputs band$bit }
    foreach bit {5 4 3 2 1 0}                 { lappend outputs integer$bit }
    foreach bit {9 8 7 6 5 4 3 2 1 0}         { lappend outputs fraction$bit }
    foreach bit {2 1 0}                       { lappend outputs ratio$bit }
    foreach bit {6 5 4 3 2 1 0}               { lappend outputs tres$bit }
    foreach bit {2 1 0}                       { lappend outputs trim$bit }
    lappend outputs run
    foreach bit {3 2 1 0}                     { lappend outputs slot$bit }
    lappend outputs done fb_on
    foreach bit {7 6 5 4 3 2 1 0}             { lappend outputs status$bit }
    for {set bit 15} {$bit >= 0} {incr bit -1} { lappend outputs noise_step$bit }
    for {set bit 15} {$bit >= 0} {incr bit -1} { lappend outputs noise_input$bit }

    variable columns {cycle edge_ps code flag band fine_word ratio tres trim arm run locked gear cal_busy cal_fail slot ratio_set}
}

# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

# Checks the fit dict and returns it with the optional keys filled in.
proc model::check_params {params} {
    foreach key {bands tdc start_ps divider_ps} {
        if {![dict exists $params $key]} {
            error "model parameters have no $key"
        }
    }
    set previous -1
    foreach row [dict get $params bands] {
        if {[llength $row] != 3} {
            error "band row is not {band fmax fmin}: '$row'"
        }
        lassign $row band fmax fmin
        foreach value $row {
            if {![string is double -strict $value]} {
                error "band row holds a value that is not a number: '$row'"
            }
        }
        # A fine gain of the wrong sign is a circuit fault for the loop to
        # show, so fmax and fmin need only be positive.
        if {$band <= $previous || $fmax <= 0 || $fmin <= 0} {
            error "band rows must ascend with positive frequencies: '$row'"
        }
        set previous $band
    }
    if {[llength [dict get $params bands]] == 0} {
        error "model parameters hold no band"
    }
    set previous -1
    foreach row [dict get $params tdc] {
        if {[llength $row] != 5} {
            error "TDC row is not {code lo mid hi flag}: '$row'"
        }
        foreach value $row {
            if {![string is double -strict $value]} {
                error "TDC row holds a value that is not a number: '$row'"
            }
        }
        if {[lindex $row 0] <= $previous} {
            error "TDC rows must ascend in code: '$row'"
        }
        set previous [lindex $row 0]
    }
    if {[llength [dict get $params tdc]] == 0} {
        error "model parameters hold no TDC row"
    }
    if {[llength [dict get $params start_ps]] != 8} {
        error "start_ps must hold 8 values, one a start trim"
    }
    foreach value [list {*}[dict get $params start_ps] [dict get $params divider_ps]] {
        if {![string is double -strict $value]} {
            error "start or divider delay is not a number: '$value'"
        }
    }
    # The divider delay can be given for every N (divider_n_ps, N = 8 to 15)
    # or once for all.
    if {![dict exists $params divider_n_ps]} {
        dict set params divider_n_ps [lrepeat 8 [dict get $params divider_ps]]
    }
    if {[llength [dict get $params divider_n_ps]] != 8} {
        error "divider_n_ps must hold 8 values, one an N from 8 to 15"
    }
    foreach value [dict get $params divider_n_ps] {
        if {![string is double -strict $value]} {
            error "divider delay is not a number: '$value'"
        }
    }
    # A breakpoint ahead of every reference edge, which noise decks have
    # anyway
    if {![dict exists $params edge_breakpoints]} {
        dict set params edge_breakpoints 0
    }
    if {[dict get $params edge_breakpoints] ni {0 1}} {
        error "edge_breakpoints must be 0 or 1, not '[dict get $params edge_breakpoints]'"
    }
    # Reference phase steps {time_s ps}, in time order, each well inside a
    # reference period so that one comparison sees the whole step
    if {![dict exists $params reference_steps]} {
        dict set params reference_steps {}
    }
    set previous 0.0
    foreach pair [dict get $params reference_steps] {
        if {[llength $pair] != 2 || ![string is double -strict [lindex $pair 0]]
                || ![string is double -strict [lindex $pair 1]] || [lindex $pair 0] <= $previous} {
            error "reference step is not {time_s ps} after the one before: '$pair'"
        }
        set previous [lindex $pair 0]
    }
    # TDC decisions {lo mid hi flag} that the logic takes for the first
    # comparisons after the ring fires, in place of the model's own
    if {![dict exists $params replay]} {
        dict set params replay {}
    }
    foreach row [dict get $params replay] {
        if {[llength $row] != 4} {
            error "replayed decision is not {lo mid hi flag}: '$row'"
        }
        foreach bit $row {
            if {$bit ni {0 1}} {
                error "replayed decision holds a bit that is not 0 or 1: '$row'"
            }
        }
    }
    if {[llength [dict get $params replay]] > 256} {
        error "[llength [dict get $params replay]] replayed decisions, more than the wrapper's 256"
    }
    # Condition slots of the DCO that a script selects: {scale offset_ps},
    # a frequency scale factor and an offset added to the start delay.
    if {![dict exists $params slots]} {
        dict set params slots {{1.0 0.0}}
    }
    set count [llength [dict get $params slots]]
    if {$count < 1 || $count > 16} {
        error "slots must hold 1 to 16 {scale offset_ps} pairs"
    }
    foreach slot [dict get $params slots] {
        if {[llength $slot] != 2 || ![string is double -strict [lindex $slot 0]]
                || ![string is double -strict [lindex $slot 1]] || [lindex $slot 0] <= 0} {
            error "slot is not {scale offset_ps} with a positive scale: '$slot'"
        }
    }
    return $params
}

# Ring frequency at band and fine
proc model::frequency {params band fine {scale 1.0}} {
    set fmax [model::interpolate [lmap row [dict get $params bands] {list [lindex $row 0] [lindex $row 1]}] $band]
    set fmin [model::interpolate [lmap row [dict get $params bands] {list [lindex $row 0] [lindex $row 2]}] $band]
    return [expr {$scale * ($fmax - $fine * ($fmax - $fmin) / 64.0)}]
}

# Linear in x between points, held flat past either end, as the deck's pwl
proc model::interpolate {points x} {
    lassign [lindex $points 0] x0 y0
    if {$x <= $x0} {
        return $y0
    }
    foreach point [lrange $points 1 end] {
        lassign $point x1 y1
        if {$x <= $x1} {
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}]
        }
        set x0 $x1
        set y0 $y1
    }
    return $y0
}

# pwl() needs two points, so a single point is repeated.
proc model::pwl {input points} {
    if {[llength $points] == 1} {
        lassign [lindex $points 0] x y
        lappend points [list [expr {$x + 1}] $y]
    }
    set terms {}
    foreach point $points {
        lassign $point x y
        lappend terms [format %.6g $x] [format %.9g $y]
    }
    return "pwl($input, [join $terms {, }])"
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

proc model::sum {nodes weights} {
    set terms {}
    foreach node $nodes weight $weights {
        lappend terms "$weight*v($node)"
    }
    return [join $terms +]
}


# noise holds the wrapper's noise plusargs, or nothing for a noiseless deck,
# which is then the deck of the model bench line for line.
proc model::deck {params vvp script log data stop {noise {}} {replay {}}} {
    variable period_ps
    set period [expr {$period_ps * 1e-12}]
    set inputs      {fb cmp_lo cmp_mid cmp_hi cmp_flag rst}
    set digital_in  [lmap name $inputs {string cat d_ $name}]
    set logic_in    {d_clk_ref d_fb d_tdc_lo d_tdc_mid d_tdc_hi d_tdc_flag d_rst}
    set digital_out [lmap name $model::outputs {string cat d_ $name}]
    set analog_out  {}
    set bridged     {}
    foreach name $model::outputs {
        if {[string match status* $name] || [string match noise* $name]} {
            continue
        }
        lappend bridged  d_$name
        lappend analog_out q_$name
    }
    set arguments [list $vvp "+script+$script" "+log+$log" {*}$noise]
    if {$replay ne ""} {
        lappend arguments "+replay+$replay"
    }
    set quoted [join [lmap word $arguments {string cat \" $word \"}] " "]
    set frequency [expr {1.0 / $period}]
    set logic_late [expr {$model::logic_delay + 1e-12}]

    set lines {}

    # Reference, rising within 1 ps of whole periods. Its edges set no analog
    # breakpoint, so the TDC flip-flops hold the comparators of the last
    # analog point ahead of the edge.
    lappend lines "vref_control ref_control 0 0.5"
    lappend lines ".model ref_clock d_osc cntl_array=\[0 1\] freq_array=\[$frequency $frequency\] duty_cycle=0.5 init_phase=180 rise_delay=$model::ref_delay fall_delay=$model::ref_delay"
    lappend lines "aref      ref_control d_ref ref_clock"
    lappend lines "vrst      rst      0  pwl(0 0 [expr {0.3 * $period}] 0 [expr {0.3 * $period + 10e-12}] 1)"

    # logic
    lappend lines ".model bridge_in  adc_bridge in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12"
    lappend lines ".model bridge_out dac_bridge out_low=0 out_high=1 out_undef=0 input_load=1e-15 t_rise=$model::code_edge t_fall=$model::code_edge"
    lappend lines ".model logic d_cosim simulation=\"ivlng\" delay=$model::logic_delay sim_args=\[$quoted\]"
    lappend lines "abridge_in  \[[join $inputs]\] \[[join $digital_in]\] bridge_in"

    # The TDC decisions are held from the rising ref edge, and clk_ref reaches
    # the logic together with them, so d_cosim is called once for both.
    lappend lines ".model tdc_hold d_dff clk_delay=$model::logic_delay set_delay=$model::logic_delay reset_delay=$model::logic_delay rise_delay=1e-12 fall_delay=1e-12"
    lappend lines ".model ref_late d_buffer rise_delay=$logic_late fall_delay=$logic_late"
    foreach name {lo mid hi flag} {
        lappend lines "ahold_$name d_cmp_$name d_ref NULL NULL d_tdc_$name NULL tdc_hold"
    }
    lappend lines "aref_late  d_ref d_clk_ref ref_late"
    lappend lines "alogic      \[[join $logic_in]\] \[[join $digital_out]\] logic"
    lappend lines "abridge_out \[[join $bridged]\] \[[join $analog_out]\] bridge_out"

    # codes
    lappend lines "bband     band     0  v=[model::sum {q_band5 q_band4 q_band3 q_band2 q_band1 q_band0} {32 16 8 4 2 1}]"
    set fraction [model::sum {q_fraction9 q_fraction8 q_fraction7 q_fraction6 q_fraction5 q_fraction4 q_fraction3 q_fraction2 q_fraction1 q_fraction0} \
        {512 256 128 64 32 16 8 4 2 1}]
    lappend lines "bfine     fine     0  v=[model::sum {q_integer5 q_integer4 q_integer3 q_integer2 q_integer1 q_integer0} {32 16 8 4 2 1}]+($fraction)/1024"
    lappend lines "bratio    ratio    0  v=8+[model::sum {q_ratio2 q_ratio1 q_ratio0} {4 2 1}]"
    lappend lines "btres     tres     0  v=[model::sum {q_tres6 q_tres5 q_tres4 q_tres3 q_tres2 q_tres1 q_tres0} {64 32 16 8 4 2 1}]"
    lappend lines "btrim     trim     0  v=[model::sum {q_trim2 q_trim1 q_trim0} {4 2 1}]"
    lappend lines "bslot     slot     0  v=[model::sum {q_slot3 q_slot2 q_slot1 q_slot0} {8 4 2 1}]"

    # ring frequency (GHz) and start delay (ps)
    set bands  [dict get $params bands]
    set scales  {}
    set offsets {}
    set slot 0
    foreach pair [dict get $params slots] {
        lappend scales  [list $slot [lindex $pair 0]]
        lappend offsets [list $slot [lindex $pair 1]]
        incr slot
    }
    set starts {}
    set trim 0
    foreach value [dict get $params start_ps] {
        lappend starts [list $trim $value]
        incr trim
    }
    set dividers {}
    set ratio 8
    foreach value [dict get $params divider_n_ps] {
        lappend dividers [list $ratio $value]
        incr ratio
    }
    lappend lines "bfmax     fmax     0  v=[model::pwl v(band) [lmap row $bands {list [lindex $row 0] [expr {[lindex $row 1] / 1e9}]}]]"
    lappend lines "bfmin     fmin     0  v=[model::pwl v(band) [lmap row $bands {list [lindex $row 0] [expr {[lindex $row 2] / 1e9}]}]]"
    lappend lines "bscale    scale    0  v=[model::pwl v(slot) $scales]"
    lappend lines "bfreq     freq     0  v=v(scale)*(v(fmax)-v(fine)*(v(fmax)-v(fmin))/64)"
    lappend lines "bstart    start    0  v=[model::pwl v(trim) $starts]+[model::pwl v(ratio) $dividers]+[model::pwl v(slot) $offsets]"

    # reference phase steps, each over 1 ps; without any the shift input is
    # tied to ground and adds no node
    set shift 0
    if {[llength [dict get $params reference_steps]] > 0} {
        set points {0 0}
        set level 0.0
        foreach pair [dict get $params reference_steps] {
            lassign $pair time step
            lappend points [format %.9g $time] $level
            set level [expr {$level + $step}]
            lappend points [format %.9g [expr {$time + 1e-12}]] $level
        }
        lappend lines "vshift    shift    0  pwl([join $points])"
        set shift shift
    }

    # DCO and divider
    lappend lines ".model phase_dco phase_dco period=$period_ps"
    lappend lines "ndco      freq ratio start $shift q_run q_fb_on err wrapped fb phase_dco"

    # Noise reaches the DCO as a fine offset from the logic, so a noise deck
    # differs only in the wrapper's plusargs and in the vectors it keeps.
    set samples {v(err) v(freq) v(q_run)}
    if {[llength $noise] > 0} {
        lappend samples v(wrapped)
    }

    # The flip-flops take the comparators of the last analog point before
    # the reference edge, and digital edges set no breakpoint, so that point
    # can lie up to a step ahead of the edge. A noise deck puts a breakpoint
    # ahead of each edge, because noise moves dt within every cycle, and so
    # does a deck whose decisions are compared cycle by cycle
    # (edge_breakpoints). The reference rises within 1 ps of its whole
    # period, so the breakpoint lies 4 ps ahead to keep the comparators clear
    # of the clock.
    if {[llength $noise] > 0 || [dict get $params edge_breakpoints]} {
        lappend lines "vedge     edge     0  pwl(0 0 $period 1) r=0 td=[expr {$period - $model::edge_lead}]"
    }

    # TDC thresholds at the Tres code and the four arbiters
    set index 1
    foreach name {lo mid hi flag} {
        set points [lmap row [dict get $params tdc] {list [lindex $row 0] [lindex $row $index]}]
        lappend lines "bth_$name  th_$name  0  v=[model::pwl v(tres) $points]"
        lappend lines "bcmp_$name cmp_$name 0  v=v(wrapped)>v(th_$name)?1:0"
        incr index
    }

    # run until the script ends, one sample a reference edge
    lappend lines ".tran $period $stop 0 $model::max_step"
    lappend lines ".control"
    # A long noise run keeps only the vectors it writes, because ngspice
    # holds every vector of every step in memory.
    if {[llength $noise] > 0} {
        lappend lines "save $samples v(q_done)"
    }
    lappend lines "stop when v(q_done) > 0.5"
    lappend lines "run"
    lappend lines "linearize [join $samples]"
    lappend lines "wrdata $data [join $samples]"
    lappend lines ".endc"
    return [join $lines \n]
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

# Script lines are {cycles address value}: the action comes that many
# reference cycles after the previous line's. wait_cycles bounds each WAIT
# line (the run's stop time), and the run stops at the END line.
proc model::run {corner root params lines {name model} {wait_cycles 40000} {noise {}}} {
    variable period_ps
    if {![regexp {^[a-z0-9_]+$} $name]} {
        error "model run name '$name' must be lower case letters, digits and underscores"
    }
    set params [model::check_params $params]
    foreach key {dir header netlist} {
        if {[dict exists $corner $key]} {
            dict set corner $key [file normalize [dict get $corner $key]]
        }
    }
    set dir    [dict get $corner dir]
    set script [file join $dir $name.script]
    set log    [file join $dir $name.cycles]
    set data   [file join $dir $name.data]
    set vvp    [file join $dir woltile_model.vvp]
    set replay [file join $dir $name.replay]
    file delete -force $log $data $replay
    if {[llength [dict get $params replay]] > 0} {
        set handle [open $replay w]
        foreach row [dict get $params replay] {
            puts $handle [join $row " "]
        }
        close $handle
    }

    set total 8
    set handle [open $script w]
    foreach line $lines {
        if {[llength $line] != 3} {
            close $handle
            error "script line is not {cycles address value}: '$line'"
        }
        lassign $line cycles address value
        if {![string is integer -strict $cycles] || $cycles < 1
                || ![string is integer -strict $address] || ![string is integer -strict $value]} {
            close $handle
            error "script line is not three integers with a count of at least 1: '$line'"
        }
        puts $handle [format "%d %d %d" $cycles $address $value]
        incr total $cycles
        if {$address == $model::op_wait} {
            incr total $wait_cycles
        }
    }
    close $handle
    set stop [expr {$total * $period_ps * 1e-12}]

    exec iverilog -g2012 -o $vvp -s woltile_model \
        {*}[lsort [glob [file join $root rtl *.sv]]] [file join $root model woltile_model.sv] \
        [file join $root model phase_noise.sv]

    # ngspice lowercases the sim_args of d_cosim, quoted or not, so a run
    # folder with a capital letter would hide these files from Icarus. The
    # deck names them bare and ngspice runs inside the folder, which is why
    # the corner's paths were made absolute.
    set deck [model::deck $params [file tail $vvp] [file tail $script] [file tail $log] [file tail $data] $stop $noise \
        [expr {[file exists $replay] ? [file tail $replay] : ""}]]
    set here [pwd]
    cd $dir
    set start_cpu [spice::cpu_seconds]
    set status [catch {spice::run $corner $name $deck} message options]
    set cpu [expr {[spice::cpu_seconds] - $start_cpu}]
    cd $here
    if {$status} {
        return -options $options $message
    }

    set cycles [model::read_log $log]
    dict set cycles cpu_s $cpu
    set vectors {v(err) v(freq) v(q_run)}
    if {[llength $noise] > 0} {
        if {![dict exists $cycles noise_step]} {
            error "noise run $name logged no noise"
        }
        lappend vectors v(wrapped)
    }
    # The run stops at the END line, well before the stop time that the WAIT
    # bounds give, and linearize fills the vectors out to that stop time, so
    # the samples are read up to the last logged cycle.
    set last {}
    if {[llength [dict get $cycles cycle]] > 0} {
        set last [expr {([lindex [dict get $cycles cycle] end] + 1) * $period_ps * 1e-12}]
    }
    model::add_samples cycles [spice::read_wrdata $data $vectors $last]
    return $cycles
}

# Wrapper log records: a list of values for each cycle column, and actions,
# reads, windows and (in a replay run) states {integrator gear_count} by cycle
proc model::read_log {path} {
    variable columns
    if {![file exists $path]} {
        error "no cycle log $path"
    }
    set result {}
    foreach column $columns {
        dict set result $column {}
    }
    dict set result actions {}
    dict set result reads {}
    dict set result windows {}
    dict set result states {}
    set noise {}
    set handle [open $path r]
    set number 0
    while {[gets $handle line] >= 0} {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set kind [lindex $words 0]
        set values [lrange $words 1 end]
        if {![dict exists {c 17 a 4 r 4 w 6 n 4 s 3} $kind] || [llength $values] != [dict get {c 17 a 4 r 4 w 6 n 4 s 3} $kind]} {
            close $handle
            error "cycle log line $number is garbled: '$line'"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                close $handle
                error "cycle log line $number holds a value that is not a number: '$line'"
            }
        }
        switch -- $kind {
            c {
                foreach column $columns value $values {
                    dict lappend result $column $value
                }
            }
            a { dict set result actions [lindex $values 0] [lindex $values 1] }
            r { dict set result reads [lindex $values 0] [lindex $values 3] }
            w { dict lappend result windows $values }
            n { lappend noise $values }
            s { dict set result states [lindex $values 0] [lrange $values 1 end] }
        }
    }
    close $handle
    if {[llength [dict get $result cycle]] == 0} {
        error "cycle log $path holds no cycle"
    }

    # Noise words (fs) come as s, and the fine offset in LSB of the DCO word.
    if {[llength $noise] > 0} {
        if {[lmap row $noise {lindex $row 0}] ne [dict get $result cycle]} {
            error "cycle log $path: the noise lines do not match the cycle lines one to one"
        }
        dict set result noise_step  [lmap row $noise {expr {[lindex $row 1] / 1e15}}]
        dict set result noise_input [lmap row $noise {expr {[lindex $row 2] / 1e15}}]
        dict set result fine_offset [lmap row $noise {lindex $row 3}]
    }
    return $result
}

# Adds dt (s), the ring frequency (Hz) and the running flag of the cycle
# ending at each logged edge, from the samples on whole periods. A noise run
# also gets the TDC input time error (tdc_in, s), which is dt wrapped, the
# input noise being part of the phase.
proc model::add_samples {cycles_name wave} {
    upvar 1 $cycles_name cycles
    variable period_ps
    set period [expr {$period_ps * 1e-12}]
    set times [dict get $wave time]
    set errors [dict get $wave v(err)]
    set freqs [dict get $wave v(freq)]
    set runs [dict get $wave v(q_run)]
    set dt {}
    set frequency {}
    set ring {}
    foreach cycle [dict get $cycles cycle] {
        if {$cycle >= [llength $times]} {
            error "no sample at cycle $cycle: the waveform ends at [lindex $times end] s"
        }
        if {abs([lindex $times $cycle] - $cycle * $period) > 1e-15} {
            error "sample $cycle lies at [lindex $times $cycle] s, not on its edge"
        }
        lappend dt [expr {[lindex $errors $cycle] * 1e-12}]
        lappend frequency [expr {[lindex $freqs $cycle] * 1e9}]
        lappend ring [expr {[lindex $runs $cycle] > 0.5}]
    }
    dict set cycles dt $dt
    dict set cycles frequency $frequency
    dict set cycles ring $ring
    if {[dict exists $wave v(wrapped)]} {
        set values [dict get $wave v(wrapped)]
        dict set cycles tdc_in [lmap cycle [dict get $cycles cycle] {
            expr {[lindex $values $cycle] * 1e-12}
        }]
    }
}

# ------------------------------------------------------------------------------
# Preset start for the loop bench
# ------------------------------------------------------------------------------

# One {cycle dt code edge} a reference cycle, dt being t_fb - t_ref in
# seconds and edge the model's count of the reference edge that compares.
# Cycle 1 is the first comparison, one period after the firing edge. The loop
# bench may pass a params dict with one band row, one TDC row and
# first_error_ps, which replaces the start and divider delays. records_name
# names a variable that gets the run's whole cycle log.
proc model::run_preset {corner root params preset ratio cycles {records_name {}}} {
    variable period_ps
    if {$records_name ne ""} {
        upvar 1 $records_name records
    }
    set params [model::check_params $params]
    foreach key {band fine trim} {
        if {![dict exists $preset $key]} {
            error "preset has no $key"
        }
    }
    set band [dict get $preset band]
    set fine [dict get $preset fine]
    set trim [dict get $preset trim]
    if {$fine < 0 || $fine >= 64} {
        error "preset fine code $fine lies outside 0 to 64"
    }
    if {[dict exists $params first_error_ps]} {
        set f [model::frequency $params $band $fine]
        set start [expr {[dict get $params first_error_ps] - ($ratio + 7) / $f * 1e12 + $period_ps}]
        dict set params start_ps [lrepeat 8 $start]
        dict set params divider_n_ps [lrepeat 8 0.0]
    }

    set word [expr {int(round($fine * 16384.0))}]
    set lines [list \
        [list 2 1 $ratio] \
        [list 1 2 $band] \
        [list 1 3 [expr {$word >> 14}]] \
        [list 1 4 [expr {$word & 0x3FFF}]] \
        [list 1 6 $trim] \
        [list 1 7 127] \
        [list 1 0 3] \
        [list [expr {$cycles + 8}] $model::op_end 0]]
    set records [model::run $corner $root $params $lines preset]

    set fire [lsearch -exact [dict get $records run] 1]
    if {$fire < 0} {
        error "the ring never fired in the preset run"
    }
    set result {}
    for {set step 1} {$step <= $cycles} {incr step} {
        set index [expr {$fire + $step}]
        if {$index >= [llength [dict get $records cycle]]} {
            error "the preset run ended $step cycles after the firing edge"
        }
        lappend result [list $step [lindex [dict get $records dt] $index] [lindex [dict get $records code] $index] \
            [lindex [dict get $records cycle] $index]]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

namespace eval model {
    variable noise_keys {dco_white_dbc_1mhz dco_flicker_corner_hz input_white_ps sigma_delta_ps sigma_dt_ps}
}

# The dict noise_sizes that a noise sizes file sets, checked key by key
proc model::read_noise_sizes {path} {
    variable noise_keys
    if {![file exists $path]} {
        error "no noise sizes file $path"
    }
    set child [interp create]
    set status [catch {
        $child eval [list source $path]
        $child eval {set noise_sizes}
    } sizes]
    interp delete $child
    if {$status} {
        error "noise sizes file $path: $sizes"
    }
    if {[catch {dict size $sizes}]} {
        error "noise_sizes in $path is not a dict"
    }
    foreach key $noise_keys {
        if {![dict exists $sizes $key]} {
            error "noise_sizes in $path has no $key"
        }
        if {![string is double -strict [dict get $sizes $key]]} {
            error "noise_sizes $key in $path is not a number: '[dict get $sizes $key]'"
        }
    }
    if {[dict get $sizes dco_white_dbc_1mhz] >= 0} {
        error "dco_white_dbc_1mhz must be below 0 dBc/Hz"
    }
    foreach key {dco_flicker_corner_hz input_white_ps sigma_delta_ps sigma_dt_ps} {
        if {[dict get $sizes $key] < 0} {
            error "noise_sizes $key must not be negative"
        }
    }
    return $sizes
}

# Per-cycle noise of the wrapper (ps) from the noise sizes. L(f) = h/f^2 is
# single-sideband, so S_phi = 2 L and the fractional frequency has the white
# density S_y = 2 h / f0^2. Its integral over one reference period tau has
#   sigma_tau^2 = (f_offset / f0)^2 * L(f_offset) * tau,
# the per-cycle step of the time error random walk. The flicker part,
# L = h fc / f^3, gives S_y = 2 h fc / (f0^2 f), so the step carries
#   flicker^2 = 2 fc tau sigma_tau^2
# of variance for each neper of the wrapper's section spread. The
# sigma-delta pattern error adds to the TDC input noise in quadrature.
proc model::noise_steps {sizes {carrier_hz 6.0e9} {offset_hz 1e6}} {
    variable period_ps
    foreach key {dco_white_dbc_1mhz dco_flicker_corner_hz input_white_ps sigma_delta_ps} {
        if {![dict exists $sizes $key]} {
            error "noise sizes have no $key"
        }
    }
    set tau [expr {$period_ps * 1e-12}]
    set level [expr {pow(10.0, [dict get $sizes dco_white_dbc_1mhz] / 10.0)}]
    set white [expr {sqrt(pow($offset_hz / $carrier_hz, 2) * $level * $tau)}]
    set flicker [expr {sqrt(2.0 * [dict get $sizes dco_flicker_corner_hz] * $tau) * $white}]
    set input [expr {hypot([dict get $sizes input_white_ps], [dict get $sizes sigma_delta_ps])}]
    return [dict create white_ps [expr {$white * 1e12}] flicker_ps [expr {$flicker * 1e12}] input_ps $input]
}

# Noise plusargs
proc model::noise_plusargs {steps seeds} {
    set arguments [list +noise+on]
    foreach key {white flicker input} {
        if {![dict exists $steps ${key}_ps] || ![string is double -strict [dict get $steps ${key}_ps]]} {
            error "noise steps have no number ${key}_ps"
        }
        if {![dict exists $seeds $key] || ![string is digit -strict [dict get $seeds $key]]} {
            error "noise seeds have no integer $key seed"
        }
        lappend arguments [format "+noise_%s_ps+%.6g" $key [dict get $steps ${key}_ps]]
    }
    foreach key {white flicker input} {
        lappend arguments "+noise_seed_$key+[dict get $seeds $key]"
    }
    return $arguments
}

# Plusargs of the fine offset: the band the loop runs at, its fine range, and
# the advance, the fraction of a period from a reference edge to the middle of
# the code edges that follow it
proc model::offset_plusargs {params band} {
    variable period_ps
    set params [model::check_params $params]
    set scale [lindex [dict get $params slots] 0 0]
    set bands [dict get $params bands]
    set fmax [expr {$scale * [model::interpolate [lmap row $bands {list [lindex $row 0] [lindex $row 1]}] $band] / 1e9}]
    set fmin [expr {$scale * [model::interpolate [lmap row $bands {list [lindex $row 0] [lindex $row 2]}] $band] / 1e9}]
    set advance [expr {($model::ref_delay + $model::logic_delay + 1e-12 + $model::logic_delay + $model::code_edge / 2.0) \
        / ($period_ps * 1e-12)}]
    return [list +noise_band+$band [format "+noise_fmax_ghz+%.9g" $fmax] [format "+noise_fmin_ghz+%.9g" $fmin] \
        [format "+noise_advance+%.6g" $advance]]
}

# ------------------------------------------------------------------------------
# Resolution tracking figures
# ------------------------------------------------------------------------------

# Tres (ps) at a code: half the lo to hi spacing of the arbiters, each
# threshold linear in code between the searched codes as in the deck
proc model::tres_at {tdc code} {
    set lo [model::interpolate [lmap row $tdc {list [lindex $row 0] [lindex $row 1]}] $code]
    set hi [model::interpolate [lmap row $tdc {list [lindex $row 0] [lindex $row 3]}] $code]
    return [expr {($hi - $lo) / 2.0}]
}

# Flag place at a code: flag - mid over Tres, 2 where the flag sits at 2 Tres
proc model::flag_place {tdc code} {
    set mid  [model::interpolate [lmap row $tdc {list [lindex $row 0] [lindex $row 2]}] $code]
    set flag [model::interpolate [lmap row $tdc {list [lindex $row 0] [lindex $row 4]}] $code]
    set tres [model::tres_at $tdc $code]
    if {$tres <= 0} {
        error "Tres at code $code is not positive: $tres ps"
    }
    return [expr {($flag - $mid) / $tres}]
}

proc model::mean {values} {
    if {[llength $values] == 0} {
        error "mean of no value"
    }
    return [expr {[tcl::mathop::+ 0.0 {*}$values] / [llength $values]}]
}

proc model::deviation {values} {
    if {[llength $values] < 2} {
        error "standard deviation of fewer than two values"
    }
    set mean [model::mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

# ------------------------------------------------------------------------------
# False lock
# ------------------------------------------------------------------------------

# Cycles with locked high while the ring's own frequency, averaged over the
# last 16 cycles that it ran, is more than limit off N x 400 MHz. steps lists
# the cycles at which the run applies a frequency step in lock. For settle
# cycles after each, the ring is off its target until the loop pulls it back,
# so a cycle counts there only where locked is still high latency to 15
# cycles after the time error slipped through half a period, latency being
# the cycles that the logic may take to see a slip. In the model bench at
# commit 6b4b017 the logic dropped lock 10 cycles after dt passed 1.5
# periods in the 2 % step at tt (cycles 33536 and 33546).
proc model::false_lock_cycles {records steps {limit 0.0025} {settle 256} {latency 12}} {
    variable reference_hz
    variable period_ps
    foreach column {cycle locked ring frequency ratio dt} {
        if {![dict exists $records $column]} {
            error "records hold no $column"
        }
    }
    set count [llength [dict get $records cycle]]
    foreach column {locked ring frequency ratio dt} {
        if {[llength [dict get $records $column]] != $count} {
            error "records: $column holds [llength [dict get $records $column]] values for $count cycles"
        }
    }
    foreach step $steps {
        if {![string is integer -strict $step]} {
            error "step cycle '$step' is not an integer"
        }
    }

    set period [expr {$period_ps * 1e-12}]
    set history {}
    set false 0
    set last_lap ""
    set slip_cycle ""
    foreach cycle [dict get $records cycle] locked [dict get $records locked] ring [dict get $records ring]             frequency [dict get $records frequency] ratio [dict get $records ratio] dt [dict get $records dt] {
        set lap [expr {round($dt / $period)}]
        if {$ring && $last_lap ne "" && $lap != $last_lap} {
            set slip_cycle $cycle
        }
        if {!$ring} {
            set history {}
            set last_lap ""
            continue
        }
        lappend history $frequency
        if {[llength $history] > 16} {
            set history [lrange $history end-15 end]
        }
        set settling 0
        foreach step $steps {
            if {$cycle >= $step && $cycle < $step + $settle} {
                set settling 1
            }
        }
        if {$locked && [llength $history] == 16} {
            if {$settling} {
                if {$slip_cycle ne "" && $cycle - $slip_cycle >= $latency && $cycle - $slip_cycle < 16} {
                    incr false
                }
            } else {
                set target [expr {($ratio + 8) * $reference_hz}]
                if {abs([model::mean $history] / $target - 1.0) > $limit} {
                    incr false
                }
            }
        }
        set last_lap $lap
    }
    return $false
}

# Cycles with locked high while the ratio in use differs from the value of
# the RATIO register
proc model::ratio_lock_cycles {records} {
    foreach column {cycle locked ratio ratio_set} {
        if {![dict exists $records $column]} {
            error "records hold no $column"
        }
    }
    set count [llength [dict get $records cycle]]
    foreach column {locked ratio ratio_set} {
        if {[llength [dict get $records $column]] != $count} {
            error "records: $column holds [llength [dict get $records $column]] values for $count cycles"
        }
    }
    set cycles 0
    foreach locked [dict get $records locked] ratio [dict get $records ratio] set [dict get $records ratio_set] {
        foreach value [list $locked $ratio $set] {
            if {![string is integer -strict $value]} {
                error "records hold '$value' where an integer belongs"
            }
        }
        if {$locked && $ratio != $set} {
            incr cycles
        }
    }
    return $cycles
}

# One dict a tracking window of a noise run: end (closing edge), counted,
# flags, hold, code, tres_ps, and the TDC input samples of its decisions from
# its first edge to the one before the closing edge. A window counts only its
# cycles in the tracking gear, which must number length, and their flags in
# the log's cycle lines must add up to the window's own count.
proc model::tracking_windows {records tdc {length 2000}} {
    if {![dict exists $records tdc_in]} {
        error "the records hold no TDC input time error: not a noise run"
    }
    set first [lindex [dict get $records cycle] 0]
    set last  [lindex [dict get $records cycle] end]
    set result {}
    foreach window [dict get $records windows] {
        lassign $window end start counted flags hold accumulator
        set from [expr {$start - $first}]
        set to   [expr {$end - 1 - $first}]
        if {$from < 0 || $end - 1 > $last} {
            error "window ending at edge $end lies outside the logged cycles $first to $last"
        }

        # Only the cycles in the tracking gear count.
        set tracked 0
        set logged 0
        foreach flag [lrange [dict get $records flag] $from $to] gear [lrange [dict get $records gear] $from $to] \
                run [lrange [dict get $records run] $from $to] {
            if {$run && $gear == 3} {
                incr tracked
                incr logged $flag
            }
        }
        if {$tracked != $length} {
            error "window ending at edge $end: $tracked tracking cycles from edge $start, not $length"
        }
        if {$logged != $flags} {
            error "window ending at edge $end: $flags flags counted, $logged in the cycle log"
        }
        if {$counted != min($flags, 7)} {
            error "window ending at edge $end: the loop took $counted of $flags flags"
        }
        set codes [lsort -unique [lrange [dict get $records tres] $from $to]]
        if {[llength $codes] != 1} {
            error "window ending at edge $end runs at Tres codes $codes"
        }
        lappend result [dict create end $end counted $counted flags $flags hold $hold \
            code $codes tres_ps [model::tres_at $tdc $codes] \
            samples [lrange [dict get $records tdc_in] $from $to]]
    }
    return $result
}

# Converged figures over the last count windows: Tres as the mean of their
# Tres, sigma(dt) over all their samples, the error against 1.5 sigma, the
# first window whose Tres lies within 10 % of the converged Tres, and the
# windows the 3-bit counter held at 7.
proc model::tracking_figures {windows {count 32}} {
    if {[llength $windows] < $count} {
        error "[llength $windows] tracking windows, $count needed for the mean"
    }
    set last [lrange $windows end-[expr {$count - 1}] end]
    set tres [model::mean [lmap window $last {dict get $window tres_ps}]]
    set samples {}
    foreach window $last {
        lappend samples {*}[dict get $window samples]
    }
    set sigma [expr {[model::deviation $samples] * 1e12}]
    set error [expr {abs($tres - 1.5 * $sigma) / (1.5 * $sigma) * 100.0}]
    set converged 0
    foreach window $windows {
        incr converged
        if {abs([dict get $window tres_ps] - $tres) <= 0.1 * $tres} {
            break
        }
    }
    set full 0
    set clipped 0
    set lost 0
    foreach window $windows {
        if {[dict get $window counted] == 7} {
            incr full
        }
        if {[dict get $window flags] > 7} {
            incr clipped
            incr lost [expr {[dict get $window flags] - 7}]
        }
    }
    return [dict create tres_ps $tres sigma_ps $sigma error_pct $error \
        converged_windows $converged windows [llength $windows] \
        windows_at_7 $full windows_clipped $clipped flags_lost $lost \
        code [dict get [lindex $windows end] code] \
        code_mean [model::mean [lmap window $last {dict get $window code}]]]
}
