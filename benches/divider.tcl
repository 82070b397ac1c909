# ==============================================================================
# divider.tcl  divider count range, first edge, restart and power
# ==============================================================================

source [file join [file dirname [info script]] lib spice.tcl]

set corner [spice::corner]
set vdd    [dict get $corner vdd]
set dir    [dict get $corner dir]

# Input frequencies in GHz, lowest first. A ratio is checked upward until its
# first failure, and no frequency above that is run.
set frequencies {5.0 6.2 7.0 8.0 9.0 10.0}

# fb periods checked after the first fb edge
set fb_periods 2

# run rises at 50 ps, and the first clk edge reaches the divider about 35 ps
# later, as the ring's first edge does after the reference fires it
set run_ps   50.0
set clock_ps 75.0

# Restart case: N 15 stopped after clk edge 16, while fb is high, then N 11
# after a stop of 500 ps. The second release puts clk edge 1 at 5 ps after run
# crosses 50 %, the closest edge that must still count.
set restart_from   15
set restart_to     11
set restart_edges  16
set restart_stop   500.0
set release_margin 5.0

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

# Piecewise linear source from {time_ps value ...}, one point a line
proc pwl_source {name net points} {
    set lines [list "$name $net 0 pwl("]
    foreach {time value} $points {
        lappend lines [format "+ %.3fp %s" $time $value]
    }
    lappend lines "+ )"
    return [join $lines \n]
}

# Sources for a list of starts, each a dict of run, clock (the first clk pulse,
# in ps), ratio and edges (rising clk edges, 0 until the end of the run). A
# start with edges stops like the ring: run falls a quarter period after the
# last clk edge, while clk is high, and clk then falls and stays low. The
# ratio changes halfway to the next start. All edges take 15 ps.
proc divider_sources {starts period_ps stop_ps} {
    set clock {0 0}
    set run   {0 0}
    set bits  [list {0 0} {0 0} {0 0}]
    set change 20.0
    set fall 0.0
    foreach start $starts {
        set rise [dict get $start run]
        if {$fall > 0.0} {
            set change [expr {($fall + $rise) / 2.0}]
        }
        set code [expr {[dict get $start ratio] - 8}]
        for {set bit 0} {$bit < 3} {incr bit} {
            set level [expr {(($code >> $bit) & 1) ? "{vdd}" : 0}]
            lset bits $bit [concat [lindex $bits $bit] [list $change [lindex [lindex $bits $bit] end] [expr {$change + 15.0}] $level]]
        }

        lappend run $rise 0 [expr {$rise + 15.0}] {{vdd}}

        set edges [dict get $start edges]
        if {$edges == 0} {
            set edges [expr {int(ceil(($stop_ps - [dict get $start clock]) / $period_ps))}]
        }
        for {set k 0} {$k < $edges} {incr k} {
            set time [expr {[dict get $start clock] + $k * $period_ps}]
            lappend clock $time 0 [expr {$time + 15.0}] {{vdd}} \
                [expr {$time + $period_ps / 2.0}] {{vdd}} [expr {$time + $period_ps / 2.0 + 15.0}] 0
        }

        if {[dict get $start edges] > 0} {
            set fall [expr {$time + $period_ps / 4.0}]
            lappend run $fall {{vdd}} [expr {$fall + 15.0}] 0
        }
    }

    set text [list [pwl_source vclock clock_source $clock] [pwl_source vrun run_source $run]]
    for {set bit 0} {$bit < 3} {incr bit} {
        lappend text [pwl_source vp$bit p${bit}_source [lindex $bits $bit]]
    }
    return [join $text \n]
}

# Transient deck for one input frequency and a list of starts. The clock comes
# through 1 kOhm and two inverters, run and p0..p2 through 1 kOhm. fb drives a
# TDC input (about 3 fF) and a logic input, sd a logic input. The drivers and
# loads have their own supply.
proc divider_deck {name frequency stop_ps starts power_window} {
    global dir
    set period_ps [expr {1000.0 / $frequency}]
    set map [list \
        @SOURCES@ [divider_sources $starts $period_ps $stop_ps] \
        @STOP@    [format %.3f $stop_ps] \
        @WAVES@   [file join $dir $name.dat]]
    set body [string map $map {
.subckt bench_inverter vdd vss in out fins=3
Np       out in vdd vdd pmos_lvt l=20n nfin={fins}
Nn       out in vss vss nmos_lvt l=20n nfin={fins}
.ends bench_inverter

* supplies
vdivider vdd_divider 0 {vdd}
vbench   vdd_bench   0 {vdd}

* ring output stand-in, run and ratio from the ring and the logic
@SOURCES@

rclock   clock_source clock_drive {1000*res_scale}
xclock1  vdd_bench 0 clock_drive  clock_middle bench_inverter
xclock2  vdd_bench 0 clock_middle clk          bench_inverter
rrun     run_source run {1000*res_scale}
rp0      p0_source  p0 {1000*res_scale}
rp1      p1_source  p1 {1000*res_scale}
rp2      p2_source  p2 {1000*res_scale}

xdivider vdd_divider 0 clk run p0 p1 p2 fb sd divider

* TDC and logic inputs
xtdc     vdd_bench 0 fb fb_tdc   bench_inverter fins=12
xfblogic vdd_bench 0 fb fb_logic bench_inverter fins=4
xsdlogic vdd_bench 0 sd sd_logic bench_inverter fins=4

cw_drive clock_drive  0 {wire_cap}
cw_mid   clock_middle 0 {wire_cap}
cw_clk   clk 0 {wire_cap}
cw_run   run 0 {wire_cap}
cw_fb    fb  0 {wire_cap}
cw_sd    sd  0 {wire_cap}

.options method=trap
.tran 2p @STOP@p 0 @step@
}]
    # A measure in the deck slows the transient markedly, so the power is
    # measured in the control block after the run.
    append body ".control\nrun\n"
    if {[llength $power_window] == 2} {
        lassign $power_window from to
        append body [format "meas tran supply avg i(vdivider) from=%.3fp to=%.3fp\n" $from $to]
    }
    append body "wrdata @WAVES@ v(clk) v(fb) v(sd) v(run)\n.endc\n"
    return [string map $map $body]
}

proc single_start {ratio} {
    return [list [dict create run $::run_ps clock $::clock_ps ratio $ratio edges 0]]
}

# ------------------------------------------------------------------------------
# Waveform checks
# ------------------------------------------------------------------------------

# Times at which values cross level upward, linearly interpolated
proc rising_edges {times values level} {
    set edges {}
    set last_time  [lindex $times 0]
    set last_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$last_value < $level && $value >= $level} {
            lappend edges [expr {$last_time + ($level - $last_value) / ($value - $last_value) * ($time - $last_time)}]
        }
        set last_time  $time
        set last_value $value
    }
    return $edges
}

proc falling_edges {times values level} {
    return [rising_edges $times [lmap value $values {expr {-$value}}] [expr {-$level}]]
}

proc maximum_between {times values from to} {
    set result 0.0
    foreach time $times value $values {
        if {$time >= $to} {
            break
        }
        if {$time >= $from} {
            set result [expr {max($result, $value)}]
        }
    }
    return $result
}

proc edges_after {edges limit} {
    return [lmap edge $edges {if {$edge > $limit} {set edge} else continue}]
}

# Check the last start of a run. Returns a dict with pass (0 or 1), reason,
# first_edge, latency (seconds from that clk edge to the fb edge) and spacing
# (ps from run at 50 % to clk edge 1). With reference latency given, the first
# fb edge must sit where it sat in the reference run. spacing_range gives the
# allowed spacing in ps.
proc check_run {waves ratio frequency reference spacing_range} {
    global vdd fb_periods
    set period [expr {1e-9 / $frequency}]
    set level  [expr {$vdd / 2.0}]
    set times  [dict get $waves time]
    set result [dict create pass 0 reason "" first_edge 0 latency 0.0 spacing 0.0]

    set run_edges [rising_edges $times [dict get $waves run] $level]
    if {[llength $run_edges] == 0} {
        error "divider bench: run never rises"
    }
    set release [lindex $run_edges end]
    set clocks [edges_after [rising_edges $times [dict get $waves clk] $level] $release]
    set spacing [expr {([lindex $clocks 0] - $release) * 1e12}]
    lassign $spacing_range low high
    if {$spacing < $low || $spacing > $high} {
        error "divider bench: first clk edge [format %.1f $spacing] ps after run, expected $low to $high ps"
    }
    dict set result spacing $spacing

    # Outputs must be low while stopped, from 100 ps after run falls
    set hold_from 0.0
    set run_falls [falling_edges $times [dict get $waves run] $level]
    if {[llength $run_falls] > 0} {
        set hold_from [expr {[lindex $run_falls end] + 100e-12}]
    }
    foreach output {fb sd} {
        if {[maximum_between $times [dict get $waves $output] $hold_from $release] > 0.1 * $vdd} {
            dict set result reason "$output is not held low while run is low"
            return $result
        }
    }

    set fb [edges_after [rising_edges $times [dict get $waves fb] $level] $release]
    set sd [edges_after [rising_edges $times [dict get $waves sd] $level] $release]
    if {[llength $fb] != $fb_periods + 1} {
        dict set result reason "[llength $fb] fb edges, expected [expr {$fb_periods + 1}]"
        return $result
    }
    for {set k 1} {$k < [llength $fb]} {incr k} {
        set count [expr {([lindex $fb $k] - [lindex $fb [expr {$k - 1}]]) / $period}]
        if {abs($count - $ratio) > 0.25} {
            dict set result reason "fb period of [format %.2f $count] clk periods, expected $ratio"
            return $result
        }
    }
    set expected_sd [expr {int(([lindex $fb end] - [lindex $clocks 0]) / $period / 4.0)}]
    if {[llength $sd] < $expected_sd} {
        dict set result reason "[llength $sd] sd edges, expected at least $expected_sd"
        return $result
    }
    for {set k 1} {$k < [llength $sd]} {incr k} {
        set count [expr {([lindex $sd $k] - [lindex $sd [expr {$k - 1}]]) / $period}]
        if {abs($count - 4.0) > 0.25} {
            dict set result reason "sd period of [format %.2f $count] clk periods, expected 4"
            return $result
        }
    }

    # first fb edge, counted from clk edge 1 after release
    set first [lindex $fb 0]
    if {$reference eq ""} {
        set edge 0
        foreach clock $clocks {
            if {$clock < $first} {
                incr edge
            }
        }
        set latency [expr {$first - [lindex $clocks [expr {$edge - 1}]]}]
        if {$latency > 0.9 * $period} {
            dict set result reason "fb latency [format %.1f [expr {$latency * 1e12}]] ps is close to a clk period, so the first edge is ambiguous"
            return $result
        }
    } else {
        lassign $reference edge reference_latency
        set latency [expr {$first - [lindex $clocks 0] - ($edge - 1) * $period}]
        if {abs($latency - $reference_latency) > 0.5 * $period} {
            dict set result reason "first fb edge moved by [format %.1f [expr {($latency - $reference_latency) * 1e12}]] ps from the release seen at [lindex $::frequencies 0] GHz"
            return $result
        }
    }
    dict set result first_edge $edge
    dict set result latency $latency
    dict set result pass 1
    return $result
}

# ------------------------------------------------------------------------------
# Count range and first edge
# ------------------------------------------------------------------------------

foreach ratio {15 8} {
    set fmax($ratio) 0
    set first_edge($ratio) 0
    set latency($ratio) 0.0
    set reference ""
    foreach frequency $frequencies {
        set period_ps [expr {1000.0 / $frequency}]
        set stop_ps [expr {$clock_ps + ($ratio - 1 + $fb_periods * $ratio) * $period_ps + 250.0}]
        set name [format "divider_n%d_%s" $ratio [string map {. p} $frequency]]
        spice::run_tried $corner $name [spice::steps_from 2e-12] \
            [divider_deck $name $frequency $stop_ps [single_start $ratio] {}]
        set waves [spice::read_wrdata [file join $dir $name.dat] {clk fb sd run}]
        set outcome [check_run $waves $ratio $frequency $reference {10.0 80.0}]
        if {![dict get $outcome pass]} {
            puts "divider N $ratio fails at $frequency GHz: [dict get $outcome reason]"
            break
        }
        if {$reference eq ""} {
            set first_edge($ratio) [dict get $outcome first_edge]
            set latency($ratio) [dict get $outcome latency]
            set reference [list $first_edge($ratio) $latency($ratio)]
            set spacing($ratio) [dict get $outcome spacing]
        }
        set fmax($ratio) $frequency
    }
}

# ------------------------------------------------------------------------------
# Restart with a ratio change, late release
# ------------------------------------------------------------------------------
# The clk path delay less the run path delay comes from the N 15 run at the
# lowest frequency, which must have passed.

set first_edge($restart_to) 0
if {$fmax($restart_from) > 0} {
    set frequency   [lindex $frequencies 0]
    set period_ps   [expr {1000.0 / $frequency}]
    set skew_ps     [expr {$spacing($restart_from) - ($clock_ps - $run_ps)}]
    set run_again   [expr {$clock_ps + ($restart_edges - 0.75) * $period_ps + $restart_stop}]
    set clock_again [expr {$run_again + $release_margin - $skew_ps}]
    set starts [list \
        [dict create run $run_ps clock $clock_ps ratio $restart_from edges $restart_edges] \
        [dict create run $run_again clock $clock_again ratio $restart_to edges 0]]
    set stop_ps [expr {$clock_again + ($restart_to - 1 + $fb_periods * $restart_to) * $period_ps + 250.0}]
    spice::run_tried $corner divider_restart [spice::steps_from 2e-12] \
        [divider_deck divider_restart $frequency $stop_ps $starts {}]
    set waves [spice::read_wrdata [file join $dir divider_restart.dat] {clk fb sd run}]
    set outcome [check_run $waves $restart_to $frequency "" [list [expr {$release_margin - 1.0}] [expr {$release_margin + 2.0}]]]
    if {[dict get $outcome pass]} {
        set first_edge($restart_to) [dict get $outcome first_edge]
    } else {
        puts "divider restart to N $restart_to fails: [dict get $outcome reason]"
    }
}

# ------------------------------------------------------------------------------
# Power at 6.0 GHz, N 15
# ------------------------------------------------------------------------------
# Averaged over exactly one fb period, after the first fb edge

set period_ps [expr {1000.0 / 6.0}]
set from [expr {$clock_ps + 17.0 * $period_ps}]
set to   [expr {$from + 15.0 * $period_ps}]
set stop_ps [expr {$to + 100.0}]
set log [spice::run_tried $corner divider_power [spice::steps_from 2e-12] \
    [divider_deck divider_power 6.0 $stop_ps [single_start 15] [list $from $to]]]
set power_mw [expr {-1e3 * [spice::value $log supply] * $vdd}]

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

puts [format "fmax_n15_ghz = %.1f" $fmax(15)]
puts [format "fmax_n8_ghz = %.1f" $fmax(8)]
puts "first_edge_n15 = $first_edge(15)"
puts "first_edge_n11 = $first_edge(11)"
puts "first_edge_n8 = $first_edge(8)"
puts [format "fb_latency_ps = %.1f" [expr {1e12 * $latency(15)}]]
puts [format "div_power_mw = %.4f" $power_mw]
puts [format "cpu_s = %.1f" [spice::cpu_seconds]]
