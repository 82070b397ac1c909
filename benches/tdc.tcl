# ==============================================================================
# tdc.tcl  Tres sweep and arbiter thresholds of the TDC
# ==============================================================================

set here [file dirname [info script]]
source [file join $here lib spice.tcl]
source [file join $here lib measure.tcl]

set corner [spice::corner]
set vdd    [dict get $corner vdd]
set half   [expr {$vdd / 2.0}]

# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

# With trap, ASAP7 stops now and then with "timestep too small" as a latch
# resolves: at steps of 4 ps and more, and at the default abstol (1 pA) and
# chgtol (10 fC) at any step. rshunt (1 GOhm on every node), abstol of 0.1 nA
# and chgtol of 0.1 aC make it rare at 3 ps. The sweep therefore runs in
# chunks, and a chunk or the search run that stops is run again with the next
# smaller step. The step sets the cost, so the sweep clocks the TDC at 300 ps
# a code instead of 2.5 ns, which shortens Tres(127) by less than 0.1 ps.
# Gmin stepping is skipped, because at code 0 it fails slowly on the unit
# loads held off and source stepping finds the operating point at once.
set options      ".options abstol=1e-10 chgtol=1e-16 rshunt=1e9 gminsteps=0"
set sweep_steps  {3e-12 2.5e-12 2e-12 1.5e-12}
set search_steps {2.5e-12 2e-12 1.5e-12}
set first_edge  50e-12
set quiet_edge  250e-12
set ramp        15e-12
set ref_high    170e-12
set codes       128
set chunk       16

# Every code of the sweep sees fb 55 ps late, because Tres moves by about
# 0.1 ps between a leading and a lagging fb. The fb pulse ends before ref on
# even codes and after it on odd codes. Four check cycles at the end alternate
# fb between leading and lagging, so that every output switches both ways.
# Each chunk starts with a cycle that is not measured.
set fb_skew      55e-12
set sweep_period 300e-12
set check_period 400e-12

proc sweep_cycle {code} {
    if {$code % 2 == 0} {
        set fb_high [expr {$::ref_high - $::fb_skew - 25e-12}]
    } else {
        set fb_high [expr {$::ref_high - $::fb_skew + 10e-12}]
    }
    return [list $code $::fb_skew $fb_high $::sweep_period 1]
}

set chunks {}
for {set low 0} {$low < $codes} {incr low $chunk} {
    set cycles [list [sweep_cycle $low]]
    for {set code $low} {$code < $low + $chunk} {incr code} {
        lappend cycles [sweep_cycle $code]
    }
    lappend chunks $cycles
}
set cycles [list [list 64 $fb_skew 150e-12 $check_period 1]]
foreach code {127 127 0 0} sign {-1 1 -1 1} {
    if {$sign < 0} {
        set fb_high 150e-12
    } else {
        set fb_high [expr {$ref_high - $fb_skew + 10e-12}]
    }
    lappend cycles [list $code [expr {$sign * $fb_skew}] $fb_high $check_period [expr {$sign > 0}]]
}
lappend chunks $cycles

# ------------------------------------------------------------------------------
# Fixture
# ------------------------------------------------------------------------------

proc pwl {points} {
    set words {}
    foreach {time level} $points {
        lappend words [format "%.6e %s" $time $level]
    }
    return "pwl([join $words { }])"
}

proc inverter {name out in nfin} {
    return [join [list \
        [format "N%-14s %-16s %-16s vdd  vdd  pmos_lvt  l=20n  nfin=%d" ${name}_p $out $in $nfin] \
        [format "N%-14s %-16s %-16s 0    0    nmos_lvt  l=20n  nfin=%d" ${name}_n $out $in $nfin]] \n]
}

proc wire {net} {
    return [format "Cw_%-12s %-16s 0  {wire_cap}" $net $net]
}

# ref and fb come through two inverters each, which give edges of about 20 ps
# at the ports. The code bits come through 1 kOhm, as from a logic output.
proc fixture {ref_source fb_source code_sources} {
    set lines {}
    lappend lines "Vbench vdd 0 {vdd}"
    lappend lines "Vtdc   vdd_tdc 0 {vdd}"

    lappend lines "" "* ref and fb drivers"
    lappend lines "Vref_source ref_source 0 $ref_source"
    lappend lines "Vfb_source  fb_source  0 $fb_source"
    foreach side {ref fb} {
        lappend lines [inverter ${side}_first ${side}_driver ${side}_source 2]
        lappend lines [inverter ${side}_last $side ${side}_driver 1]
        lappend lines [wire ${side}_driver] [wire $side]
    }

    lappend lines "" "* Tres code"
    foreach bit {0 1 2 3 4 5 6} source $code_sources {
        lappend lines "Vtres${bit}_source tres${bit}_source 0 $source"
        lappend lines "Rtres${bit} tres${bit}_source tres${bit} {1e3*res_scale}"
        lappend lines [wire tres$bit]
    }

    # The output latches start at 0. Left to the operating point they sit at
    # their metastable point, which also takes long to find.
    lappend lines "" "* device under test"
    lappend lines "Xtdc vdd_tdc 0 ref fb tres0 tres1 tres2 tres3 tres4 tres5 tres6 lo mid hi flag clk_ref tdc"
    set nodes {}
    foreach output {lo mid hi flag} {
        lappend nodes "v($output)=0" "v(xtdc.${output}_bar)=$::vdd"
    }
    lappend lines ".ic [join $nodes { }]"

    lappend lines "" "* logic inputs of 0.5 fF, and 5 fF of clock"
    foreach output {lo mid hi flag} {
        lappend lines "C${output}_input $output 0 {0.5e-15*cap_scale}" [wire $output]
    }
    lappend lines "Cclock_input clk_ref 0 {5e-15*cap_scale}" [wire clk_ref]
    return [join $lines \n]
}

# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------

set taps  {xtdc.ref_mid xtdc.fb_mid xtdc.ref_hi xtdc.fb_hi xtdc.ref_lo xtdc.fb_lo xtdc.ref_flag xtdc.fb_flag}
set ports {ref fb lo mid hi flag}

# Each code is set as ref falls in the cycle before the one that uses it. The
# sources start at the code of the first cycle.
proc chunk_deck {cycles first_edge} {
    set vdd $::vdd
    set first [lindex $cycles 0 0]
    set ref_points  [list 0 0]
    set fb_points   [list 0 0]
    set code_points {}
    for {set bit 0} {$bit < 7} {incr bit} {
        lappend code_points [list 0 [expr {(($first >> $bit) & 1) * $vdd}]]
    }
    set rise     $first_edge
    set previous $first
    set starts   {}
    foreach cycle $cycles {
        lassign $cycle code offset fb_high period
        if {$code != $previous} {
            set change [expr {[lindex $starts end] + $::ref_high}]
            for {set bit 0} {$bit < 7} {incr bit} {
                set old [expr {(($previous >> $bit) & 1) * $vdd}]
                set new [expr {(($code >> $bit) & 1) * $vdd}]
                if {$old != $new} {
                    lset code_points $bit [concat [lindex $code_points $bit] \
                        [list $change $old [expr {$change + $::ramp}] $new]]
                }
            }
        }
        lappend starts $rise
        set fb_rise [expr {$rise + $offset}]
        set fb_fall [expr {$fb_rise + $fb_high}]
        lappend ref_points $rise 0 [expr {$rise + $::ramp}] $vdd \
            [expr {$rise + $::ref_high}] $vdd [expr {$rise + $::ref_high + $::ramp}] 0
        lappend fb_points $fb_rise 0 [expr {$fb_rise + $::ramp}] $vdd \
            $fb_fall $vdd [expr {$fb_fall + $::ramp}] 0
        set previous $code
        set rise     [expr {$rise + $period}]
    }
    set code_sources {}
    foreach points $code_points {
        lappend code_sources [pwl $points]
    }
    return [list [fixture [pwl $ref_points] [pwl $fb_points] $code_sources] $rise $starts]
}

# A run that stops with "timestep too small" is tried with the next step,
# and any other failure ends the bench.
proc run_tried {name steps deck} {
    foreach step $steps {
        if {![catch {spice::run $::corner $name [string map [list @step@ $step] $deck]} log]} {
            return $log
        }
        if {![string match "*Timestep too small*" $log]} {
            error $log
        }
        puts stderr "$name stopped with a $step s step, run again"
    }
    error $log
}

proc run_chunk {name cycles first_edge} {
    lassign [chunk_deck $cycles $first_edge] netlist stop starts
    set file [file join [dict get $::corner dir] $name.dat]
    set vectors {}
    foreach net [concat $::ports $::taps] {
        lappend vectors "v($net)"
    }
    lappend vectors "i(vtdc)"
    run_tried $name $::sweep_steps [join [list $netlist "" $::options \
        ".tran 1p $stop 0 @step@" ".control" "run" "wrdata $file [join $vectors { }]" ".endc"] \n]
    return [list [spice::read_wrdata $file [concat $::ports $::taps supply]] $starts]
}

# Every tap and port must rise once a cycle.
proc rises {waves net count} {
    set found [measure::crossings [dict get $waves time] [dict get $waves $net] $::half rise]
    if {[llength $found] != $count} {
        error "$net rises [llength $found] times in $count cycles"
    }
    return $found
}

# Tres is taken from the hi pair, the switched cell on ref against the plain
# cell on fb, each from its own input.
proc pair {switched switched_in plain plain_in index} {
    upvar rise rise
    return [expr {(([lindex $rise($switched) $index] - [lindex $rise($switched_in) $index]) \
        - ([lindex $rise($plain) $index] - [lindex $rise($plain_in) $index])) * 1e12}]
}

# Each output must hold its decision when ref falls (the capture edge of the
# logic) and must not move before the rising ref. It settles some time after
# the later of the two edges.
set tres    {}
set errors  0
set settle  -Inf
set hold    Inf
set energy  0.0
set leakage 0.0
set last_chunk [expr {[llength $chunks] - 1}]
for {set index_chunk 0} {$index_chunk <= $last_chunk} {incr index_chunk} {
    set cycles [lindex $chunks $index_chunk]
    if {$index_chunk == 0} {
        set edge $quiet_edge
    } else {
        set edge $first_edge
    }
    lassign [run_chunk tdc_sweep$index_chunk $cycles $edge] waves starts
    set times [dict get $waves time]
    array unset rise
    foreach net [concat {ref fb} $taps] {
        set rise($net) [rises $waves $net [llength $cycles]]
    }

    for {set index 1} {$index < [llength $cycles]} {incr index} {
        lassign [lindex $cycles $index] code offset fb_high period expected
        if {$index_chunk < $last_chunk} {
            lappend tres [pair xtdc.ref_hi xtdc.ref_mid xtdc.fb_hi xtdc.fb_mid $index]
            if {$code == $codes / 2} {
                set lo_pair   [pair xtdc.fb_lo xtdc.fb_mid xtdc.ref_lo xtdc.ref_mid $index]
                set flag_pair [pair xtdc.ref_flag xtdc.ref_mid xtdc.fb_flag xtdc.fb_mid $index]
            }
            if {$code == $codes - 1} {
                # longest compare delay: ref port to the flag arbiter at code 127
                set tau_o [expr {([lindex $rise(xtdc.ref_flag) $index] - [lindex $rise(ref) $index]) * 1e12}]
            }
        }
    }

    foreach output {lo mid hi flag} {
        set values [dict get $waves $output]
        set moves  [concat \
            [measure::crossings $times $values $half rise] \
            [measure::crossings $times $values $half fall]]
        for {set index 1} {$index < [llength $cycles]} {incr index} {
            lassign [lindex $cycles $index] code offset fb_high period expected
            set ref_rise [lindex $rise(ref) $index]
            set later    [expr {max($ref_rise, [lindex $rise(fb) $index])}]
            set capture  [lsearch -sorted -real -bisect $times [expr {[lindex $starts $index] + $ref_high}]]
            if {([lindex $values $capture] > $half) != $expected} {
                incr errors
            }
            set start [expr {[lindex $starts $index] - $fb_skew - 10e-12}]
            foreach move $moves {
                if {$move >= $start && $move < $start + $period} {
                    set settle [expr {max($settle, $move - $later)}]
                    set hold   [expr {min($hold, $move - $ref_rise)}]
                }
            }
        }
    }

    # The energy of a code comes from the measured cycles and the leakage
    # from the quiet start of the first chunk, which give the power at a
    # 400 MHz reference.
    if {$index_chunk < $last_chunk} {
        set supply  [dict get $waves supply]
        set from    [lindex $starts 1]
        set to      [lindex $times end]
        set average [measure::average_power $times $supply $vdd $from $to]
        set energy  [expr {$energy + $average * ($to - $from)}]
        if {$index_chunk == 0} {
            set leakage [measure::average_power $times $supply $vdd \
                [expr {$quiet_edge - 100e-12}] [expr {$quiet_edge - 10e-12}]]
        }
    }
}
if {[llength $tres] != $codes} {
    error "the sweep measured [llength $tres] codes, not $codes"
}
set step_worst [measure::worst_min [measure::steps $tres]]
set centre     [expr {$codes / 2}]
set power      [expr {($energy / $codes - $leakage * $sweep_period) / 2.5e-9 * 1e3 + $leakage * 1e3}]

# ------------------------------------------------------------------------------
# Threshold searches
# ------------------------------------------------------------------------------

# Each search bisects dt over 3 ps around its expected threshold, one edge
# pair a run, which lasts until the slowest corner has decided. An output at
# 1 means dt is above the threshold.
set window   1.5e-12
set halvings 5
set searches [list \
    mid_code0   mid  0   0                                   170e-12 \
    mid_code64  mid  64  0                                   170e-12 \
    mid_code127 mid  127 0                                   170e-12 \
    lo_code64   lo   64  [expr {-$lo_pair * 1e-12}]          200e-12 \
    hi_code64   hi   64  [expr {[lindex $tres $centre] * 1e-12}] 220e-12 \
    flag_code64 flag 64  [expr {$flag_pair * 1e-12}]         260e-12]

set control [list "let half = $half"]
foreach {name output code expected length} $searches {
    lappend control "" "* $name"
    for {set bit 0} {$bit < 7} {incr bit} {
        lappend control "alterparam bit$bit = [expr {(($code >> $bit) & 1) * $vdd}]"
    }
    lappend control \
        "let low = [expr {$expected - $window}]" \
        "let high = [expr {$expected + $window}]" \
        "let seen_zero = 0" \
        "let seen_one = 0" \
        "let count = 0" \
        "while count < $halvings" \
        "  let probe = (low + high) / 2" \
        "  alterparam dt = \$&probe" \
        "  reset" \
        "  tran 1p $length 0 @step@" \
        "  let level = v($output)\[length(time) - 1\]" \
        "  if level gt half" \
        "    let high = probe" \
        "    let seen_one = 1" \
        "  else" \
        "    let low = probe" \
        "    let seen_zero = 1" \
        "  end" \
        "  let count = count + 1" \
        "end"
    # a decision never seen is tried at its end of the window
    foreach {seen end test} {seen_one high gt seen_zero low le} {
        lappend control \
            "if $seen eq 0" \
            "  alterparam dt = \$&$end" \
            "  reset" \
            "  tran 1p $length 0 @step@" \
            "  let level = v($output)\[length(time) - 1\]" \
            "  if level $test half" \
            "    let $seen = 1" \
            "  end" \
            "end"
    }
    lappend control "echo search $name \$&low \$&high \$&seen_zero \$&seen_one"
}

set edge 50e-12
set ref_edge  [pwl [list 0 0 $edge 0 [expr {$edge + $ramp}] $vdd]]
set fb_edge   "pwl(0 0 {$edge+dt} 0 {$edge+dt+$ramp} $vdd)"
set code_bits {}
for {set bit 0} {$bit < 7} {incr bit} {
    lappend code_bits "{bit$bit}"
}
set log [run_tried tdc_search $search_steps [join [list \
    ".param dt=0 bit0=0 bit1=0 bit2=0 bit3=0 bit4=0 bit5=0 bit6=0" \
    [fixture $ref_edge $fb_edge $code_bits] \
    "" \
    $options \
    ".control" \
    [join $control \n] \
    ".endc"] \n]]

foreach {name output code expected length} $searches {
    if {![regexp -line "^search $name (\\S+) (\\S+) (\\S+) (\\S+)" $log -> low high zero one]} {
        error "search $name left no result"
    }
    if {!$zero || !$one} {
        error [format "search %s did not bracket its threshold in \[%.3f, %.3f\] ps" \
            $name [expr {$low * 1e12}] [expr {$high * 1e12}]]
    }
    set threshold($name) [expr {($low + $high) / 2.0 * 1e12}]
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

proc figure {name value} {
    puts [format "%s = %.4f" $name $value]
}

figure tres_min_ps            [lindex $tres 0]
figure tres_max_ps            [lindex $tres end]
figure tres_step_min_ps       [lindex $step_worst 1]
figure tres_step_min_code     [expr {[lindex $step_worst 0] + 1}]
foreach code {16 32 64 96} {
    figure tres_code${code}_ps [lindex $tres $code]
}
figure tau_o_ps               $tau_o
figure settle_ps              [expr {$settle * 1e12}]
figure hold_ps                [expr {$hold * 1e12}]
figure decision_errors        $errors
figure thr_mid_ps             $threshold(mid_code64)
figure thr_mid_code0_ps       $threshold(mid_code0)
figure thr_mid_code127_ps     $threshold(mid_code127)
figure thr_hi_minus_mid_ps    [expr {$threshold(hi_code64) - $threshold(mid_code64)}]
figure thr_mid_minus_lo_ps    [expr {$threshold(mid_code64) - $threshold(lo_code64)}]
figure thr_flag_minus_mid_ps  [expr {$threshold(flag_code64) - $threshold(mid_code64)}]
figure tdc_power_mw           $power
figure cpu_s                  [spice::cpu_seconds]
