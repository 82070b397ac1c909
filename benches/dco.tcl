# ==============================================================================
# dco.tcl  tuning range, band overlap and fine step of the DCO
# ==============================================================================

source [file join [file dirname [info script]] lib spice.tcl]
source [file join [file dirname [info script]] lib measure.tcl]

set corner [spice::corner]
set vdd    [dict get $corner vdd]
set target 6.0e9

# ------------------------------------------------------------------------------
# Deck parts
# ------------------------------------------------------------------------------

# Ref comes through two inverters on their own supply. The osc load is the
# divider clock input (slvt) and the clock buffer input (lvt), each a one-fin
# inverter on vdd_load, so that vdd_dco feeds the bias and the DCO alone.
set fixture {
.subckt bench_inverter vdd vss in out
Np       out in vdd vdd pmos_lvt l=20n nfin=3
Nn       out in vss vss nmos_lvt l=20n nfin=3
.ends bench_inverter

.subckt load_lvt vdd vss in
Np       out in vdd vdd pmos_lvt  l=20n nfin=1
Nn       out in vss vss nmos_lvt  l=20n nfin=1
Cw_out   out vss {wire_cap}
.ends load_lvt

.subckt load_slvt vdd vss in
Np       out in vdd vdd pmos_slvt l=20n nfin=1
Nn       out in vss vss nmos_slvt l=20n nfin=1
Cw_out   out vss {wire_cap}
.ends load_slvt

* supplies
vdco      vdd_dco     0 {vdd}
vdriver   vdd_driver  0 {vdd}
vload     vdd_load    0 {vdd}

* reference, 400 MHz
vref      ref_source  0 pulse(0 {vdd} 100p 15p 15p 1235p 2500p)
rref      ref_source  ref_drive {1000*res_scale}
xref1     vdd_driver  0 ref_drive ref_middle bench_inverter
xref2     vdd_driver  0 ref_middle ref bench_inverter

* control inputs
vtrim     trim_source 0 0
rtrim0    trim_source trim0 {1000*res_scale}
rtrim1    trim_source trim1 {1000*res_scale}
rtrim2    trim_source trim2 {1000*res_scale}

* dut
xbias     vdd_dco 0 vbp bias
xdco      vdd_dco 0 vbp ref arm trim0 trim1 trim2 band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13
+ fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25
+ fine26 fine27 fine28 fine29 fine30 fine31 fine32 fine33 fine34 fine35 fine36 fine37
+ fine38 fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47 fine48 fine49
+ fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61
+ fine62 dither osc run dco

* next stages
xdivider  vdd_load 0 osc load_slvt
xbuffer   vdd_load 0 osc load_lvt
cw_osc    osc      0 {wire_cap}
cw_run    run      0 {wire_cap}
cw_vbp    vbp      0 {wire_cap}
}

# Every run starts from the stopped ring. The operating point is solved
# with these nodes held, because a stopped ring and its flops have more than
# one.
proc initial_state {vdd} {
    set nodes [list xdco.vring $vdd xdco.vgate $vdd xdco.ring1 0 xdco.ring2 $vdd \
        xdco.ring3 0 xdco.armed_n $vdd xdco.fire 0 xdco.fire_n $vdd \
        xdco.stop_n $vdd run 0 xdco.run_n $vdd]
    set line ".ic"
    foreach {node value} $nodes {
        append line " v($node)=$value"
    }
    return $line
}

# Piecewise-linear source through 1 kOhm with 15 ps edges, from a list of
# {time level} steps
proc stepped_source {name net steps} {
    set points {}
    set level [lindex $steps 0 1]
    lappend points 0 $level
    foreach step [lrange $steps 1 end] {
        lassign $step time next
        if {$next != $level} {
            lappend points [format %.4e $time] $level [format %.4e [expr {$time + 15e-12}]] $next
            set level $next
        }
    }
    return "v$name ${net}_source 0 pwl($points)\nr$name ${net}_source $net {1000*res_scale}"
}

# Code sources for a list of segments {start band fine dither ...}, where
# fine is a thermometer code
proc code_sources {vdd segments} {
    set lines {}
    for {set bit 0} {$bit < 6} {incr bit} {
        set steps {}
        foreach segment $segments {
            lassign $segment start band
            lappend steps [list $start [expr {($band >> $bit) & 1 ? $vdd : 0}]]
        }
        lappend lines [stepped_source band$bit band$bit $steps]
    }
    for {set load 0} {$load < 63} {incr load} {
        set steps {}
        foreach segment $segments {
            lassign $segment start band fine
            lappend steps [list $start [expr {$load < $fine ? $vdd : 0}]]
        }
        lappend lines [stepped_source fine$load fine$load $steps]
    }
    set steps {}
    foreach segment $segments {
        lassign $segment start band fine dither
        lappend steps [list $start [expr {$dither ? $vdd : 0}]]
    }
    lappend lines [stepped_source dither dither $steps]
    return [join $lines \n]
}

# Start times of a list of segments {band fine dither settle window}; each
# segment comes back as {start band fine dither settle end}
proc timed {codes} {
    set segments {}
    set time 0.0
    foreach code $codes {
        lassign $code band fine dither settle window
        set end [expr {$time + $settle + $window}]
        lappend segments [list $time $band $fine $dither $settle $end]
        set time $end
    }
    return $segments
}

proc deck_run {corner fixture vdd name sources stop step} {
    set data [file join [dict get $corner dir] $name.txt]
    set body "$fixture\n$sources\n[initial_state $vdd]\n"
    append body ".options klu\n.tran @step@ [format %.4e $stop] 0 @step@\n"
    append body ".control\nrun\nwrdata $data v(osc) i(vdco) v(xdco.vring) v(ref)\n.endc\n"
    spice::run_tried $corner $name [spice::steps_from $step] $body
    return [spice::read_wrdata $data {v(osc) i(vdco) v(xdco.vring) v(ref)}]
}

# The ring runs through every segment, armed from the start.
proc code_run {corner fixture vdd name segments step} {
    set sources "[code_sources $vdd $segments]\n[stepped_source arm arm [list [list 0 $vdd]]]"
    return [deck_run $corner $fixture $vdd $name $sources [lindex $segments end 5] $step]
}

# Frequency of each segment from the rising crossings of osc after it settled
proc segment_frequencies {wave vdd segments} {
    set times  [dict get $wave time]
    set values [dict get $wave v(osc)]
    set result {}
    foreach segment $segments {
        lassign $segment start band fine dither settle end
        if {[catch {measure::frequency $times $values [expr {$vdd / 2.0}] [expr {$start + $settle}] $end} frequency]} {
            error "dco: band $band fine $fine dither $dither: $frequency"
        }
        lappend result $frequency
    }
    return $result
}

# Time average of a sampled waveform over [from, to], by trapezoids
proc mean_between {times values from to} {
    set area 0.0
    foreach time0 [lrange $times 0 end-1] time1 [lrange $times 1 end] \
            value0 [lrange $values 0 end-1] value1 [lrange $values 1 end] {
        if {$time1 <= $from || $time0 >= $to} {
            continue
        }
        set area [expr {$area + ($value0 + $value1) / 2.0 * ($time1 - $time0)}]
    }
    return [expr {$area / ($to - $from)}]
}

# ------------------------------------------------------------------------------
# Band sweep
# ------------------------------------------------------------------------------
# A band change settles in 300 ps and a fine change in 150 ps. The four
# corners of the band table come first. They set the windows of the sweep,
# each of which holds three periods at 7 % below a straight line through
# the corners.

set segments [timed {
    {0  63 1 800e-12 1.9e-9}
    {0  0  0 150e-12 1.7e-9}
    {63 0  0 300e-12 0.6e-9}
    {63 63 1 150e-12 0.6e-9}
}]
set wave [code_run $corner $fixture $vdd dco_ends $segments 2.5e-12]
lassign [segment_frequencies $wave $vdd $segments] bottom(1) bottom(0) top(0) top(1)

# Snake order, so that a band change never comes with a fine change
set codes {}
for {set band 0} {$band < 64} {incr band} {
    if {$band % 2} {
        set order {0 1}
    } else {
        set order {1 0}
    }
    foreach loaded $order {
        set guess [expr {0.93 * ($bottom($loaded) + ($top($loaded) - $bottom($loaded)) * $band / 63.0)}]
        if {$band == 0 && $loaded} {
            set settle 800e-12
        } elseif {$loaded == [lindex $order 0]} {
            set settle 300e-12
        } else {
            set settle 150e-12
        }
        lappend codes [list $band [expr {63 * $loaded}] $loaded $settle [expr {3.05 / $guess}]]
    }
}
set segments [timed $codes]
set wave [code_run $corner $fixture $vdd dco_sweep $segments 2.5e-12]

set fmin [lrepeat 64 0]
set fmax [lrepeat 64 0]
foreach segment $segments frequency [segment_frequencies $wave $vdd $segments] {
    lassign $segment start band fine
    if {$fine} {
        lset fmin $band $frequency
    } else {
        lset fmax $band $frequency
    }
}
set overlaps [measure::band_overlaps $fmin $fmax]
lassign [measure::worst_min $overlaps] worst_band worst_overlap

# start delay, reference to first output edge
set times [dict get $wave time]
set ref_edge [lindex [measure::crossings $times [dict get $wave v(ref)] [expr {$vdd / 2.0}] rise] 0]
set osc_edge [lindex [measure::crossings $times [dict get $wave v(osc)] [expr {$vdd / 2.0}] rise] 0]
if {$ref_edge eq "" || $osc_edge eq "" || $osc_edge < $ref_edge} {
    error "dco: no start edge after the first reference edge"
}

# ------------------------------------------------------------------------------
# Fine step at 6.0 GHz
# ------------------------------------------------------------------------------
# The band that holds 6.0 GHz nearest its centre is taken. Three codes four
# loads apart give the local step, and the middle one the power.

set band6g -1
set best inf
for {set band 0} {$band < 64} {incr band} {
    set low  [lindex $fmin $band]
    set high [lindex $fmax $band]
    if {$low <= $target && $target <= $high} {
        set distance [expr {abs($target - ($low + $high) / 2.0)}]
        if {$distance < $best} {
            set best $distance
            set band6g $band
        }
    }
}
if {$band6g < 0} {
    error "dco: no band holds [expr {$target / 1e9}] GHz"
}
set low  [lindex $fmin $band6g]
set high [lindex $fmax $band6g]
set code [expr {round(64.0 * ($high - $target) / ($high - $low))}]
set code [expr {min(max($code, 4), 59)}]

set segments [timed [list \
    [list $band6g [expr {$code - 4}] 0 800e-12 1.2e-9] \
    [list $band6g $code              0 300e-12 1.2e-9] \
    [list $band6g [expr {$code + 4}] 0 300e-12 1.2e-9]]]
set wave [code_run $corner $fixture $vdd dco_fine $segments 1e-12]
lassign [segment_frequencies $wave $vdd $segments] f_before f_code f_after
set step [expr {($f_before - $f_after) / 8.0}]
if {$step <= 0} {
    error "dco: fine loads do not lower the frequency (step [expr {$step / 1e6}] MHz)"
}
set fine6g [expr {min(max($code + round(($f_code - $target) / $step), 0), 63)}]

# power and header drop over whole periods of the middle code
lassign [lindex $segments 1] start band fine dither settle end
set edges {}
set times [dict get $wave time]
foreach edge [measure::crossings $times [dict get $wave v(osc)] [expr {$vdd / 2.0}] rise] {
    if {$edge >= $start + $settle && $edge <= $end} {
        lappend edges $edge
    }
}
set from  [lindex $edges 0]
set to    [lindex $edges end]
set power [measure::average_power $times [dict get $wave i(vdco)] $vdd $from $to]
set drop  [expr {$vdd - [mean_between $times [dict get $wave v(xdco.vring)] $from $to]}]

# ------------------------------------------------------------------------------
# Stop, band change and restart
# ------------------------------------------------------------------------------
# The ring runs in band 19, is stopped, moved to band 4 with its bits 10 ps
# apart, started again, and taken back the same way. arm changes 300 ps
# after a reference edge, as the logic drives it, so the ring starts on edges
# 0, 2 and 4 and stops after edges 1 and 3.

set first_edge 100e-12
set period     2.5e-9
set arm_steps [list [list 0 $vdd]]
foreach edge {0 1 2 3} level [list 0 $vdd 0 $vdd] {
    lappend arm_steps [list [expr {$first_edge + $edge * $period + 300e-12}] $level]
}
set sources [list [stepped_source arm arm $arm_steps]]
for {set bit 0} {$bit < 6} {incr bit} {
    set steps {}
    foreach time [list 0 [expr {$first_edge + $period + 1e-9}] [expr {$first_edge + 3 * $period + 1e-9}]] \
            band {19 4 19} {
        lappend steps [list [expr {$time > 0 ? $time + $bit * 10e-12 : 0}] [expr {($band >> $bit) & 1 ? $vdd : 0}]]
    }
    lappend sources [stepped_source band$bit band$bit $steps]
}
for {set load 0} {$load < 63} {incr load} {
    lappend sources [stepped_source fine$load fine$load [list [list 0 [expr {$load < 32 ? $vdd : 0}]]]]
}
lappend sources [stepped_source dither dither {{0 0}}]
set wave [deck_run $corner $fixture $vdd dco_restart [join $sources \n] \
    [expr {$first_edge + 4 * $period + 1.4e-9}] 2.5e-12]

# Output edges split into bursts at gaps longer than a reference half period
set times [dict get $wave time]
set level [expr {$vdd / 2.0}]
set rises [measure::crossings $times [dict get $wave v(osc)] $level rise]
set falls [measure::crossings $times [dict get $wave v(osc)] $level fall]
set bursts {}
set burst {}
foreach rise $rises {
    if {[llength $burst] > 0 && $rise - [lindex $burst end] > $period / 2.0} {
        lappend bursts $burst
        set burst {}
    }
    lappend burst $rise
}
lappend bursts $burst
if {[llength $bursts] != 3} {
    error "dco: the output ran in [llength $bursts] bursts, not 3, over two stops and restarts"
}
set shortest inf
set overspeed 0.0
foreach burst $bursts {
    if {[llength $burst] < 4} {
        error "dco: a burst of [llength $burst] output edges is too short to judge"
    }
    set steady [expr {[lindex $burst end] - [lindex $burst end-1]}]
    foreach rise0 [lrange $burst 0 end-1] rise1 [lrange $burst 1 end] {
        set shortest  [expr {min($shortest, $rise1 - $rise0)}]
        set overspeed [expr {max($overspeed, $steady / ($rise1 - $rise0))}]
    }
}

# narrowest high or low pulse, idle gaps left out
set edges [lsort -real -index 0 [concat [lmap rise $rises {list $rise 1}] [lmap fall $falls {list $fall 0}]]]
set narrowest inf
foreach edge0 [lrange $edges 0 end-1] edge1 [lrange $edges 1 end] {
    set width [expr {[lindex $edge1 0] - [lindex $edge0 0]}]
    if {[lindex $edge0 1] == [lindex $edge1 1]} {
        error "dco: two [expr {[lindex $edge0 1] ? {rising} : {falling}}] output edges in a row"
    }
    if {$width < $period / 2.0} {
        set narrowest [expr {min($narrowest, $width)}]
    }
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

puts [format "f_low_ghz = %.4f" [expr {[lindex $fmin 0] / 1e9}]]
puts [format "f_high_ghz = %.4f" [expr {[lindex $fmax 63] / 1e9}]]
puts [format "overlap_min_pct = %.2f" $worst_overlap]
puts [format "overlap_min_band = %d" $worst_band]
for {set band 0} {$band < 63} {incr band} {
    puts [format "overlap_b%02d_pct = %.2f" $band [lindex $overlaps $band]]
}
for {set band 0} {$band < 64} {incr band} {
    puts [format "fmin_b%02d_ghz = %.4f" $band [expr {[lindex $fmin $band] / 1e9}]]
    puts [format "fmax_b%02d_ghz = %.4f" $band [expr {[lindex $fmax $band] / 1e9}]]
}
puts [format "band6g = %d" $band6g]
puts [format "fine6g = %d" $fine6g]
puts [format "f_fine6g_ghz = %.4f" [expr {$f_code / 1e9}]]
puts [format "ring_power_mw = %.3f" [expr {$power * 1e3}]]
puts [format "header_drop_mv = %.1f" [expr {$drop * 1e3}]]
puts [format "fine_step_mhz = %.3f" [expr {$step / 1e6}]]
puts [format "fine_step_pct = %.4f" [expr {$step / $f_code * 100.0}]]
puts [format "start_delay_ps = %.1f" [expr {($osc_edge - $ref_edge) * 1e12}]]
puts [format "restart_period_min_ps = %.1f" [expr {$shortest * 1e12}]]
puts [format "restart_overspeed = %.4f" $overspeed]
puts [format "restart_pulse_min_ps = %.1f" [expr {$narrowest * 1e12}]]
puts [format "cpu_s = %.1f" [spice::cpu_seconds]]
