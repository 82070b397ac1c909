# ==============================================================================
# divider.tcl  divider count range, release and power
# ==============================================================================

source [file join [file dirname [info script]] lib spice.tcl]

set corner [spice::corner]
set vdd    [dict get $corner vdd]
set dir    [dict get $corner dir]

# Input frequencies in GHz, lowest first. A ratio is checked upward until its
# first failure, and no frequency above that is run.
set frequencies {5.0 6.2 7.0 8.0 9.0}

# fb periods checked after the first fb edge
set fb_periods 2

# run rises at 50 ps, and the first clk edge reaches the divider about 35 ps
# later, as the ring's first edge does after the reference fires it
set run_ps   50.0
set clock_ps 75.0

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

# Transient deck for one ratio and input frequency. The clock comes from a
# pulse through 1 kOhm and two inverters, run and p0..p2 through 1 kOhm with
# 15 ps edges. fb drives a TDC input (about 3 fF) and a logic input, sd a
# logic input. The drivers and loads have their own supply.
proc divider_deck {name ratio frequency stop_ps power_window} {
    global vdd dir run_ps clock_ps
    set period_ps [expr {1000.0 / $frequency}]
    set bits [expr {$ratio - 8}]
    set map [list \
        @PERIOD@ [format %.3f $period_ps] \
        @HALF@   [format %.3f [expr {$period_ps / 2.0 - 15.0}]] \
        @CLOCK@  [format %.3f $clock_ps] \
        @RUN@    [format %.3f $run_ps] \
        @RUNUP@  [format %.3f [expr {$run_ps + 15.0}]] \
        @STOP@   [format %.3f $stop_ps] \
        @P0@     [expr {$bits & 1}] \
        @P1@     [expr {($bits >> 1) & 1}] \
        @P2@     [expr {($bits >> 2) & 1}] \
        @WAVES@  [file join $dir $name.dat]]
    set body [string map $map {
.subckt bench_inverter vdd vss in out fins=3
Np       out in vdd vdd pmos_lvt l=20n nfin={fins}
Nn       out in vss vss nmos_lvt l=20n nfin={fins}
.ends bench_inverter

* supplies
vdivider vdd_divider 0 {vdd}
vbench   vdd_bench   0 {vdd}

* ring output stand-in
vclock   clock_source 0 pulse(0 {vdd} @CLOCK@p 15p 15p @HALF@p @PERIOD@p)
rclock   clock_source clock_drive {1000*res_scale}
xclock1  vdd_bench 0 clock_drive  clock_middle bench_inverter
xclock2  vdd_bench 0 clock_middle clk          bench_inverter

* run and ratio from the ring and the logic
vrun     run_source 0 pwl(0 0 @RUN@p 0 @RUNUP@p {vdd})
rrun     run_source run {1000*res_scale}
vp0      p0_source  0 pwl(0 0 20p 0 35p {@P0@*vdd})
vp1      p1_source  0 pwl(0 0 20p 0 35p {@P1@*vdd})
vp2      p2_source  0 pwl(0 0 20p 0 35p {@P2@*vdd})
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
.tran 2p @STOP@p 0 2p
}]
    # A measure placed in the deck doubles the run time, so it is made in the
    # control block after the run.
    append body ".control\nrun\n"
    if {[llength $power_window] == 2} {
        lassign $power_window from to
        append body [format "meas tran supply avg i(vdivider) from=%.3fp to=%.3fp\n" $from $to]
    }
    append body "wrdata @WAVES@ v(clk) v(fb) v(sd) v(run)\n.endc\n"
    return [string map $map $body]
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

proc maximum_before {times values limit} {
    set result 0.0
    foreach time $times value $values {
        if {$time >= $limit} {
            break
        }
        set result [expr {max($result, $value)}]
    }
    return $result
}

# Check one run. Returns a dict with pass (0 or 1), reason, first_edge and
# latency (seconds from that clk edge to the fb edge). With reference latency
# given, the first fb edge must sit where it sat in the reference run.
proc check_run {waves ratio frequency reference} {
    global vdd fb_periods
    set period [expr {1e-9 / $frequency}]
    set level  [expr {$vdd / 2.0}]
    set times  [dict get $waves time]
    set result [dict create pass 0 reason "" first_edge 0 latency 0.0]

    set run_edges [rising_edges $times [dict get $waves run] $level]
    if {[llength $run_edges] != 1} {
        error "divider bench: run has [llength $run_edges] rising edges"
    }
    set release [lindex $run_edges 0]
    set clocks {}
    foreach edge [rising_edges $times [dict get $waves clk] $level] {
        if {$edge > $release} {
            lappend clocks $edge
        }
    }
    set spacing [expr {([lindex $clocks 0] - $release) * 1e12}]
    if {$spacing < 10.0 || $spacing > 80.0} {
        error "divider bench: first clk edge [format %.1f $spacing] ps after run, expected 10 to 80 ps"
    }

    foreach output {fb sd} {
        if {[maximum_before $times [dict get $waves $output] $release] > 0.1 * $vdd} {
            dict set result reason "$output is not held low while run is low"
            return $result
        }
    }

    set fb [rising_edges $times [dict get $waves fb] $level]
    set sd [rising_edges $times [dict get $waves sd] $level]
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
# Count range and release
# ------------------------------------------------------------------------------

foreach ratio {15 8} {
    set fmax($ratio) 0
    set first_edge($ratio) 0
    set reference ""
    foreach frequency $frequencies {
        set period_ps [expr {1000.0 / $frequency}]
        set stop_ps [expr {$clock_ps + ($ratio + $fb_periods * $ratio) * $period_ps + 250.0}]
        set name [format "divider_n%d_%s" $ratio [string map {. p} $frequency]]
        spice::run $corner $name [divider_deck $name $ratio $frequency $stop_ps {}]
        set waves [spice::read_wrdata [file join $dir $name.dat] {clk fb sd run}]
        set outcome [check_run $waves $ratio $frequency $reference]
        if {![dict get $outcome pass]} {
            puts "divider N $ratio fails at $frequency GHz: [dict get $outcome reason]"
            break
        }
        if {$reference eq ""} {
            set first_edge($ratio) [dict get $outcome first_edge]
            set reference [list $first_edge($ratio) [dict get $outcome latency]]
        }
        set fmax($ratio) $frequency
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
set log [spice::run $corner divider_power [divider_deck divider_power 15 6.0 $stop_ps [list $from $to]]]
set power_mw [expr {-1e3 * [spice::value $log supply] * $vdd}]

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

puts [format "fmax_n15_ghz = %.1f" $fmax(15)]
puts [format "fmax_n8_ghz = %.1f" $fmax(8)]
puts "first_edge_n15 = $first_edge(15)"
puts "first_edge_n8 = $first_edge(8)"
puts [format "div_power_mw = %.4f" $power_mw]
puts [format "cpu_s = %.1f" [spice::cpu_seconds]]
