# ==============================================================================
# tdc.tcl  Tres sweep and arbiter thresholds of the TDC
# ==============================================================================

set here [file dirname [info script]]
source [file join $here lib tdc_search.tcl]

set corner [spice::corner]
set vdd    [dict get $corner vdd]
set half   [expr {$vdd / 2.0}]

# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

# The sweep runs in chunks, first at a 3 ps step, because the step sets the
# cost. A chunk that stops is run again at the fixture's smaller steps. The
# sweep clocks the TDC at 300 ps a code instead of 2.5 ns, which shortens
# Tres(127) by less than 0.1 ps.
set sweep_steps [concat 3e-12 $tdc::steps]
set first_edge  50e-12
set quiet_edge  250e-12
set ramp        $tdc::ramp
set ref_high    170e-12
set codes       128
set chunk       16

# Every code of the sweep sees the fb source 55 ps late, and fb later still
# at its port, because the divider's output stage is slower than the
# reference driver. Tres moves by about 0.1 ps between a leading and a
# lagging fb. The fb pulse ends before ref on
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
set edge   $quiet_edge
for {set low 0} {$low < $codes} {incr low $chunk} {
    set cycles [list [sweep_cycle $low]]
    for {set code $low} {$code < $low + $chunk} {incr code} {
        lappend cycles [sweep_cycle $code]
    }
    lappend chunks [list sweep $edge $ref_high $cycles]
    set edge $first_edge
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
lappend chunks [list check $first_edge $ref_high $cycles]

# Early and late cycles at the 2.5 ns reference period, with fb four DCO
# periods wide at N = 15 (6.0 GHz). Every cycle decides the other way from the
# one before, so each arbiter must have precharged in between. An fb 1.1 ns
# late is still high when ref falls, and the early fb after it comes 330 ps
# after it ends.
set early_codes  {22 127}
set early_errors {0.4e-9 -1.1e-9 1.1e-9 -0.4e-9 0.8e-9 -0.8e-9}
set ref_period   2.5e-9
set dco_pulse    [expr {4 / 6.0e9}]
set cycles [list [list [lindex $early_codes 0] -0.4e-9 $dco_pulse $ref_period 0]]
foreach code $early_codes {
    foreach offset $early_errors {
        lappend cycles [list $code $offset $dco_pulse $ref_period [expr {$offset > 0}]]
    }
}
lappend chunks [list early_late 0.5e-9 [expr {$ref_period / 2}] $cycles]

# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------

set taps  {xtdc.ref_mid xtdc.fb_mid xtdc.ref_hi xtdc.fb_hi xtdc.ref_lo xtdc.fb_lo xtdc.ref_flag xtdc.fb_flag}
set ports {ref fb lo mid hi flag}

# Each code is set as ref falls in the cycle before the one that uses it. The
# sources start at the code of the first cycle.
proc chunk_deck {cycles first_edge ref_high} {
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
            set change [expr {[lindex $starts end] + $ref_high}]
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
            [expr {$rise + $ref_high}] $vdd [expr {$rise + $ref_high + $::ramp}] 0
        lappend fb_points $fb_rise 0 [expr {$fb_rise + $::ramp}] $vdd \
            $fb_fall $vdd [expr {$fb_fall + $::ramp}] 0
        set previous $code
        set rise     [expr {$rise + $period}]
    }
    set code_sources {}
    foreach points $code_points {
        lappend code_sources [tdc::pwl $points]
    }
    return [list [tdc::fixture $vdd [tdc::pwl $ref_points] [tdc::pwl $fb_points] $code_sources] $rise $starts]
}

proc run_chunk {name cycles first_edge ref_high} {
    lassign [chunk_deck $cycles $first_edge $ref_high] netlist stop starts
    set file [file join [dict get $::corner dir] $name.dat]
    set vectors {}
    foreach net [concat $::ports $::taps] {
        lappend vectors "v($net)"
    }
    lappend vectors "i(vtdc)"
    tdc::run_tried $::corner $name $::sweep_steps [join [list $netlist "" $tdc::options \
        ".tran 1p $stop 0 @step@" ".control" "run" "wrdata $file [join $vectors { }]" ".endc"] \n]
    return [list [spice::read_wrdata $file [concat $::ports $::taps supply]] $starts]
}

# One rise a cycle
proc rises {waves net count} {
    set found [measure::crossings [dict get $waves time] [dict get $waves $net] $::half rise]
    if {[llength $found] != $count} {
        error "$net rises [llength $found] times in $count cycles"
    }
    return $found
}

# 20 to 80 % rise time of a port on the cycle with the given index, which
# gives the edges of the reference driver and the divider's output stage at
# the ports
proc rise_time {waves net count index} {
    set times [dict get $waves time]
    set values [dict get $waves $net]
    set low  [measure::crossings $times $values [expr {0.2 * $::vdd}] rise]
    set high [measure::crossings $times $values [expr {0.8 * $::vdd}] rise]
    if {[llength $low] != $count || [llength $high] != $count} {
        error "$net crosses 20 % [llength $low] and 80 % [llength $high] times in $count cycles"
    }
    return [expr {([lindex $high $index] - [lindex $low $index]) * 1e12}]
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
set tres        {}
set errors      0
set early_late  0
set settle      -Inf
set hold        Inf
set energy      0.0
set leakage     0.0
set index_chunk 0
foreach chunk $chunks {
    lassign $chunk kind edge high cycles
    set name tdc_$kind
    if {$kind eq "sweep"} {
        append name $index_chunk
    }
    lassign [run_chunk $name $cycles $edge $high] waves starts
    set times [dict get $waves time]
    array unset rise
    foreach net [concat {ref fb} $taps] {
        set rise($net) [rises $waves $net [llength $cycles]]
    }

    if {$kind eq "sweep"} {
        if {$index_chunk == 0} {
            foreach port {ref fb} {
                set port_rise($port) [rise_time $waves $port [llength $cycles] 1]
            }
        }
        for {set index 1} {$index < [llength $cycles]} {incr index} {
            set code [lindex $cycles $index 0]
            lappend tres [pair xtdc.ref_hi xtdc.ref_mid xtdc.fb_hi xtdc.fb_mid $index]
            if {$code == $codes - 1} {
                # longest compare delay: ref port to the flag arbiter at code 127
                set tau_o [expr {([lindex $rise(xtdc.ref_flag) $index] - [lindex $rise(ref) $index]) * 1e12}]
            }
        }
    }

    set captures {}
    set expected {}
    for {set index 1} {$index < [llength $cycles]} {incr index} {
        lappend captures [expr {[lindex $starts $index] + $high}]
        lappend expected [lindex $cycles $index 4]
    }
    foreach output {lo mid hi flag} {
        set values [dict get $waves $output]
        set wrong  [tdc::wrong_decisions $times $values $half $captures $expected]
        if {$kind eq "early_late"} {
            incr early_late $wrong
        } else {
            incr errors $wrong
        }

        set moves [concat \
            [measure::crossings $times $values $half rise] \
            [measure::crossings $times $values $half fall]]
        for {set index 1} {$index < [llength $cycles]} {incr index} {
            lassign [lindex $cycles $index] code offset fb_high period
            set ref_rise [lindex $rise(ref) $index]
            set later    [expr {max($ref_rise, [lindex $rise(fb) $index])}]
            set start    [expr {[lindex $starts $index] + min($offset, 0) - $fb_skew - 10e-12}]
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
    if {$kind eq "sweep"} {
        set supply  [dict get $waves supply]
        set from    [lindex $starts 1]
        set to      [lindex $times end]
        set average [measure::average_power $times $supply $vdd $from $to]
        set energy  [expr {$energy + $average * ($to - $from)}]
        if {$index_chunk == 0} {
            set leakage [measure::average_power $times $supply $vdd \
                [expr {$edge - 100e-12}] [expr {$edge - 10e-12}]]
        }
    }
    incr index_chunk
}
if {[llength $tres] != $codes} {
    error "the sweep measured [llength $tres] codes, not $codes"
}
set step_worst [measure::worst_min [measure::steps $tres]]
set power      [expr {($energy / $codes - $leakage * $sweep_period) / 2.5e-9 * 1e3 + $leakage * 1e3}]

# ------------------------------------------------------------------------------
# Threshold searches
# ------------------------------------------------------------------------------

# Tres at the arbiters is half the lo to hi spacing. The flag must sit
# 2.00 +- 0.10 spacings above the centre over the codes that tracking uses
# (8 to 127), and flag_ratio_worst is the largest miss of 2 among them.
# The searches are those of tdc::thresholds with noopiter added and the
# edges at 20 ps, as in the mismatch bench. Each probe solves the same
# operating point, on which Newton iteration from zero fails after 100 tries
# before source stepping converges, and noopiter goes to source stepping at
# once. The cost of a probe is set by its length at the 1 ps step, and the
# earlier edges take a fifth off it.
set search_codes   {0 8 22 40 64 127}
set tracking_codes {8 22 40 64 127}
set bias_code      22
set outputs        {lo mid hi flag}
set settings       {options noopiter edge 20e-12}

# A full search bisects 2.4 ps around the tap prediction to a 0.075 ps
# bracket. A window of half the width with one halving less, run again at the
# full width if it does not bracket, ends on the same brackets, and so finds
# the same threshold. Code 22 is searched first in the half window, whose
# thresholds lie 0.1 to 0.3 ps above the prediction at tt, ss and ff. Each
# threshold less its prediction gives the bias of that output, which differs
# by up to 0.23 ps at the other codes. Their windows are a quarter of the
# full width, moved by the bias in whole brackets. The centre arbiter sees no
# code, and its threshold repeats to 0.0001 ps at every code, so its window
# is an eighth. A search that does not bracket widens up to three times.
set bracket [expr {2.0 * $tdc::window / 2 ** $tdc::halvings}]
set half    [dict merge $settings [dict create window [expr {$tdc::window / 2}] \
    halvings [expr {$tdc::halvings - 1}] widen 1]]
lassign [tdc::search_bias $corner $bias_code $outputs tdc_code$bias_code $half] found bias
dict set thresholds $bias_code $found

set shift   [dict map {output value} $bias {expr {floor($value / $bracket) * $bracket}}]
set others  [lsearch -all -inline -not -exact $search_codes $bias_code]
set window  [dict create lo [expr {$tdc::window / 4}] mid [expr {$tdc::window / 8}] \
    hi [expr {$tdc::window / 4}] flag [expr {$tdc::window / 4}]]
set halvings [dict create lo [expr {$tdc::halvings - 2}] mid [expr {$tdc::halvings - 3}] \
    hi [expr {$tdc::halvings - 2}] flag [expr {$tdc::halvings - 2}]]
set narrow  [dict merge $settings [dict create window $window halvings $halvings bias $shift widen 3]]
set thresholds [dict merge $thresholds \
    [dict get [tdc::threshold_cases $corner $others $outputs {nominal {}} tdc $narrow] nominal]]

set spacing    {}
set flag_ratio [dict create]
foreach code $search_codes {
    foreach output {lo mid hi flag} {
        set $output [dict get $thresholds $code $output]
    }
    set width [expr {($hi - $lo) / 2.0}]
    lappend spacing $width
    if {$code in $tracking_codes} {
        if {$width <= 0} {
            error [format "code %d: hi threshold %.3f ps is not above lo %.3f ps" $code $hi $lo]
        }
        dict set flag_ratio $code [expr {($flag - $mid) / $width}]
    }
}
set spacing_step [measure::worst_min [measure::steps $spacing]]
set ratio_worst  [mismatch::worst [dict map {code ratio} $flag_ratio {expr {$ratio - 2.0}}]]

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

proc figure {name value} {
    puts [format "%s = %.4f" $name $value]
}

figure tres_min_ps            [lindex $spacing 0]
figure tres_max_ps            [lindex $spacing end]
figure tres_step_min_ps       [lindex $step_worst 1]
figure tres_step_min_code     [expr {[lindex $step_worst 0] + 1}]
figure tres_arb_step_min_ps   [lindex $spacing_step 1]
figure tres_arb_step_min_code [lindex $search_codes [expr {[lindex $spacing_step 0] + 1}]]
foreach code {0 16 32 64 96 127} {
    figure tres_tap_code${code}_ps [lindex $tres $code]
}
foreach code $search_codes width $spacing {
    figure tres_arb_code${code}_ps $width
    foreach output {lo mid hi flag} {
        figure thr_${output}_code${code}_ps [dict get $thresholds $code $output]
    }
    if {[dict exists $flag_ratio $code]} {
        figure flag_ratio_code$code [dict get $flag_ratio $code]
    }
}
figure flag_ratio_worst       [expr {abs([lindex $ratio_worst 1])}]
figure flag_ratio_worst_code  [lindex $ratio_worst 0]
figure tau_o_ps               $tau_o
figure ref_rise_ps            $port_rise(ref)
figure fb_rise_ps             $port_rise(fb)
figure settle_ps              [expr {$settle * 1e12}]
figure hold_ps                [expr {$hold * 1e12}]
figure decision_errors        $errors
figure early_late_errors      $early_late
figure tdc_power_mw           $power
figure cpu_s                  [spice::cpu_seconds]
